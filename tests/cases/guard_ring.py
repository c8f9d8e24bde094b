"""Guard-ring deck cases"""

import datetime
import math
from dataclasses import dataclass, field

import gdstk

from gatespacing.devices import Canvas
from gatespacing.template import snap

SIDES = ("left", "right", "bottom", "top")
CORNERS = {"bottom_left": ("left", "bottom"), "bottom_right": ("right", "bottom"),
           "top_left": ("left", "top"), "top_right": ("right", "top")}
TIES = {"ptap": "ptap1", "ntap": "ntap1"}
DEVICES = {"ptap": "NMOS", "ntap": "PMOS"}
STEP = 0.005
# Hole of every single-ring case, so that its centre line is 2.00 um long at the stated width
HOLE = 1.64
SINGLE_HOLE = (1.0, 1.0, 1.0 + HOLE, 1.0 + HOLE)
# Contact pitch of the sides that a case leaves alone
EASY_PITCH = 0.40


@dataclass
class Ring:
    """One ring drawn around its hole, with a device inside."""

    kind: str
    hole: tuple
    widths: dict = field(default_factory=dict)
    pitches: dict = field(default_factory=dict)
    exact: set = field(default_factory=set)
    corner_gaps: dict = field(default_factory=dict)
    contact_offset: float | None = None
    cut: str | None = None
    missing: str | None = None
    present: bool = True


@dataclass
class Case:
    name: str
    expected: frozenset
    rings: list = field(default_factory=list)
    # Pairs: the two slices side by side, each a cell of its own
    slices: list = field(default_factory=list)
    about: str = ""


def positions(start, end, pitch, exact):
    """Contact centres from start to end: fixed steps of pitch (the last one shorter) or even steps within it."""
    if exact:
        found = []
        k = 0
        while start + k * pitch < end - 1e-9:
            found.append(start + k * pitch)
            k += 1
        return [snap(p) for p in found + [end]]
    count = max(1, math.ceil(round((end - start) / pitch, 6)))
    return [snap(start + (end - start) * k / count) for k in range(count + 1)]


def draw_ring(canvas, spec, stated):
    x0, y0, x1, y1 = spec.hole
    width = {side: spec.widths.get(side, stated["ring_width"]) for side in SIDES}
    outer = (x0 - width["left"], y0 - width["bottom"], x1 + width["right"], y1 + width["top"])
    contact = stated["contact_size"]

    # Device in the middle of the hole
    cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
    canvas.rect("Activ", cx - 0.40, cy - 0.25, cx + 0.40, cy + 0.25)
    canvas.rect("GatPoly", cx - 0.065, cy - 0.43, cx + 0.065, cy + 0.43)
    if spec.kind == "ntap":
        canvas.rect("pSD", cx - 0.50, cy - 0.35, cx + 0.50, cy + 0.35)
        canvas.rect("NWell", outer[0] - 0.50, outer[1] - 0.50, outer[2] + 0.50, outer[3] + 0.50)
    if not spec.present:
        return

    # Ring sides, with an optional cut across one of them or one side left out with its corners kept
    left_end = outer[0] if spec.missing == "left" else x0
    right_end = outer[2] if spec.missing == "right" else x1
    sides = {
        "left": (outer[0], outer[1], x0, outer[3]),
        "right": (x1, outer[1], outer[2], outer[3]),
        "bottom": (left_end, outer[1], right_end, y0),
        "top": (left_end, y1, right_end, outer[3]),
    }
    sides.pop(spec.missing, None)
    cut_box = None
    if spec.cut:
        sx0, sy0, sx1, sy1 = sides[spec.cut]
        if spec.cut in ("left", "right"):
            cut_box = (sx0, cy - 0.10, sx1, cy + 0.10)
        else:
            cut_box = (cx - 0.10, sy0, cx + 0.10, sy1)
    for side, box in sides.items():
        if side == spec.cut:
            bx0, by0, bx1, by1 = box
            if side in ("left", "right"):
                canvas.rect("Activ", bx0, by0, bx1, cut_box[1])
                canvas.rect("Activ", bx0, cut_box[3], bx1, by1)
            else:
                canvas.rect("Activ", bx0, by0, cut_box[0], by1)
                canvas.rect("Activ", cut_box[2], by0, bx1, by1)
        else:
            canvas.rect("Activ", *box)
    if spec.kind == "ptap":
        canvas.frame("pSD", (outer[0] - 0.05, outer[1] - 0.05, outer[2] + 0.05, outer[3] + 0.05),
                     (x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05))

    # Contacts on the ring's own centre line, corners included unless a gap is asked for
    offset = {side: spec.contact_offset if spec.contact_offset is not None
              else snap(min(width[side], stated["ring_width"]) / 2) for side in SIDES}
    line = {"left": x0 - offset["left"], "right": x1 + offset["right"],
            "bottom": y0 - offset["bottom"], "top": y1 + offset["top"]}
    centres = set()
    for side in SIDES:
        if side == spec.missing:
            continue
        vertical = side in ("left", "right")
        start, end = (line["bottom"], line["top"]) if vertical else (line["left"], line["right"])
        low_corner, high_corner = (f"bottom_{side}", f"top_{side}") if vertical else (f"{side}_left", f"{side}_right")
        start += spec.corner_gaps.get(low_corner, 0.0)
        end -= spec.corner_gaps.get(high_corner, 0.0)
        pitch = spec.pitches.get(side, EASY_PITCH)
        for along in positions(start, end, pitch, side in spec.exact):
            centres.add((line[side], along) if vertical else (along, line[side]))
    for x, y in sorted(centres):
        if cut_box and cut_box[0] - contact <= x <= cut_box[2] + contact and cut_box[1] - contact <= y <= cut_box[3] + contact:
            continue
        canvas.rect("Cont", x - contact / 2, y - contact / 2, x + contact / 2, y + contact / 2)


def expect(*pairs):
    return frozenset(pairs)


def cases(stated):
    """Every case of the guard-ring deck, with the findings it must give."""
    width, pitch = stated["ring_width"], stated["contact_pitch"]
    found = []
    for kind in ("ptap", "ntap"):
        tie, device = TIES[kind], DEVICES[kind]

        # Width and pitch on each side, at the stated value and one grid step past it
        for side in SIDES:
            for legal in (True, False):
                tag = "legal" if legal else "past"
                drawn = width if legal else snap(width - STEP)
                found.append(Case(f"{kind}_width_{side}_{tag}",
                                  expect() if legal else expect(("GR.width", f"{tie} {side}")),
                                  [Ring(kind, SINGLE_HOLE, widths={side: drawn})],
                                  about=f"{side} side {drawn} um wide"))
                drawn = pitch if legal else snap(pitch + STEP)
                found.append(Case(f"{kind}_pitch_{side}_{tag}",
                                  expect() if legal else expect(("GR.pitch", f"{tie} {side}")),
                                  [Ring(kind, SINGLE_HOLE, pitches={side: drawn}, exact={side})],
                                  about=f"{side} side contacts {drawn} um apart"))

        # Corner contact left out, its neighbours at half the pitch from the corner or one step more
        for corner, (vertical_side, horizontal_side) in CORNERS.items():
            for legal in (True, False):
                gap = snap(pitch / 2) if legal else snap(pitch / 2 + STEP)
                found.append(Case(f"{kind}_corner_{corner}_{'legal' if legal else 'past'}",
                                  expect() if legal else expect(("GR.pitch", f"{tie} {vertical_side}"),
                                                                ("GR.pitch", f"{tie} {horizontal_side}")),
                                  [Ring(kind, SINGLE_HOLE, corner_gaps={corner: gap})],
                                  about=f"no contact on the {corner} corner, neighbours {gap} um from it"))

        found.append(Case(f"{kind}_pitch_0p60", expect(("GR.pitch", f"{tie} top")),
                          [Ring(kind, SINGLE_HOLE, pitches={"top": 0.60}, exact={"top"})],
                          about="top side contacts 0.60 um apart"))
        for side in SIDES:
            found.append(Case(f"{kind}_open_{side}", expect(("GR.closed", device)),
                              [Ring(kind, SINGLE_HOLE, cut=side)], about=f"ring cut across its {side} side"))
        found.append(Case(f"{kind}_no_ring", expect(("GR.closed", device)),
                          [Ring(kind, SINGLE_HOLE, present=False)], about="device with no ring"))

        # A wide ring with its contacts on its own centre line
        wide = 0.60
        for legal in (True, False):
            drawn = pitch if legal else snap(pitch + STEP)
            ring = Ring(kind, SINGLE_HOLE, widths={side: wide for side in SIDES},
                        pitches={side: drawn for side in SIDES}, exact=set(SIDES), contact_offset=wide / 2)
            found.append(Case(f"{kind}_wide_{'legal' if legal else 'past'}",
                              expect() if legal else expect(*[("GR.pitch", f"{tie} {side}") for side in SIDES]),
                              [ring], about=f"{wide} um ring, contacts {drawn} um apart on its own centre line"))

        # Two rings drawn in one cell, sharing one wall; each hole owns the contacts nearer to it
        left_hole = SINGLE_HOLE
        right_hole = (left_hole[2] + 2 * width, left_hole[1], left_hole[2] + 2 * width + HOLE, left_hole[3])
        found.append(Case(f"{kind}_shared_wall_legal", expect(),
                          [Ring(kind, left_hole), Ring(kind, right_hole)],
                          about="two rings drawn flat with one wall of twice the ring width"))
        found.append(Case(f"{kind}_shared_wall_sparse", expect(("GR.pitch", f"{tie} left")),
                          [Ring(kind, left_hole), Ring(kind, right_hole, pitches={"left": 0.60}, exact={"left"})],
                          about="the right ring's row in the shared wall 0.60 um apart, the left ring's legal"))

        # A ring inside a ring, both around the same device
        inner = SINGLE_HOLE
        margin = width + 0.60
        outer = (inner[0] - margin, inner[1] - margin, inner[2] + margin, inner[3] + margin)
        found.append(Case(f"{kind}_nested_legal", expect(), [Ring(kind, outer), Ring(kind, inner)],
                          about="a legal ring inside a legal ring"))

    # Abutted pairs of slices with both rings, the left slice's ring beside the shared edge altered
    found.append(Case("pair_legal", expect(), slices=[{}, {}], about="two legal slices side by side"))
    for kind in ("ptap", "ntap"):
        tie, device = TIES[kind], DEVICES[kind]
        found.append(Case(f"pair_thin_{kind}", expect(("GR.width", f"{tie} right")),
                          slices=[{kind: {"widths": {"right": 0.20}}}, {}],
                          about=f"left slice's {tie} right side 0.20 um, beside a legal neighbour"))
        found.append(Case(f"pair_missing_{kind}", expect(("GR.closed", device)),
                          slices=[{kind: {"missing": "right"}}, {}],
                          about=f"left slice's {tie} right side left out, beside a legal neighbour"))
    return found


SLICE = 2.36


def draw_slice(canvas, changes, stated):
    """A slice with a ptap ring at the bottom and an ntap ring above it, both reaching its side edges."""
    width = stated["ring_width"]
    for kind, bottom in (("ptap", 0.0), ("ntap", SLICE + 1.0)):
        change = changes.get(kind, {})
        widths = change.get("widths", {})
        hole = (width, bottom + width, SLICE - widths.get("right", width), bottom + SLICE - width)
        draw_ring(canvas, Ring(kind, hole, widths=widths, missing=change.get("missing")), stated)


def write(path, stated):
    """Write every case as a top cell of one GDS; a pair's slices are cells of their own below it."""
    library = gdstk.Library("guard_ring_cases", unit=1e-6, precision=1e-9)
    for case in cases(stated):
        top = Canvas(case.name)
        for ring in case.rings:
            draw_ring(top, ring, stated)
        for index, changes in enumerate(case.slices):
            part = Canvas(f"{case.name}__{'left' if index == 0 else 'right'}")
            draw_slice(part, changes, stated)
            library.add(part.cell)
            top.cell.add(gdstk.Reference(part.cell, (index * SLICE, 0)))
        library.add(top.cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path, timestamp=datetime.datetime(1970, 1, 1))
    return path
