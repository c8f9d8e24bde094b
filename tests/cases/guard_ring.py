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
# Contact pitch of the two holes in one tap, and the inward shifts of the upper hole's left and right edges as in
# sg13g2_IOPadVdd
STACK_PITCH = 0.34
INSET = (0.01, 0.005)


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
    # Cells of their own below the case, bottom first, and where the case places them
    parts: list = field(default_factory=list)
    places: list = field(default_factory=list)
    # Findings by cell, with the case's own cell as "", where a case holds them to their level
    where: dict | None = None
    # Anything else drawn in the case's own cell, as draw(canvas, stated)
    draw: object = None

    def suffixes(self):
        """The names that the case's cells below it add to its own."""
        return {"__left", "__right"} if self.slices else {f"__{part.suffix}" for part in self.parts}


@dataclass
class Part:
    """A cell below a case, drawn by draw(canvas, stated), placing other parts as (suffix, x, y, rotation,
    mirrored) with the rotation in degrees."""

    suffix: str
    draw: object = None
    places: list = field(default_factory=list)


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


def draw_stack(canvas, kind, stated, inset=(0.0, 0.0), dropped=(), lower=False, wall=None, count=2):
    """Holes in one tap polygon, one above the other, with a wall between each two of them, of the ring width
    unless wall is given. The left and right edges of every second hole from the bottom move inward by inset, or
    those of the others when lower. Contacts run at STACK_PITCH from every corner of the outer walls' centre lines
    and of the rows, one on each corner, less those at the centres named in dropped. The row in a wall lies on the
    centre line of the hole below it."""
    width = stated["ring_width"]
    wall = width if wall is None else wall
    x0, y0 = SINGLE_HOLE[:2]
    x1 = x0 + HOLE
    edges = (snap(x0 + inset[0]), snap(x1 - inset[1]))
    holes = []
    for index in range(count):
        bottom = snap(y0 + index * (HOLE + wall))
        left, right = edges if index % 2 == (0 if lower else 1) else (x0, x1)
        holes.append((left, bottom, right, snap(bottom + HOLE)))
    for hole in holes:
        draw_ring(canvas, Ring(kind, hole, present=False), stated)

    # Tap: the outer frame, the walls and the strips that the inset leaves beside the moved holes
    top = holes[-1][3]
    outer = (x0 - width, y0 - width, x1 + width, top + width)
    boxes = [(outer[0], outer[1], x0, outer[3]), (x1, outer[1], outer[2], outer[3]), (x0, outer[1], x1, y0),
             (x0, top, x1, outer[3])]
    boxes += [(x0, below[3], x1, above[1]) for below, above in zip(holes, holes[1:])]
    for hole in holes:
        if hole[0] > x0:
            boxes.append((x0, hole[1], hole[0], hole[3]))
        if hole[2] < x1:
            boxes.append((hole[2], hole[1], x1, hole[3]))
    for box in boxes:
        canvas.rect("Activ", *box)
        if kind == "ptap":
            canvas.rect("pSD", box[0] - 0.05, box[1] - 0.05, box[2] + 0.05, box[3] + 0.05)

    # Contacts on the outer walls' centre lines and on the rows, the corners between the holes included
    columns = (snap(x0 - width / 2), snap(x1 + width / 2))
    rows = [snap(y0 - width / 2)] + [snap(hole[3] + width / 2) for hole in holes]
    centres = set()
    for x in columns:
        for low, high in zip(rows, rows[1:]):
            centres.update((x, y) for y in positions(low, high, STACK_PITCH, True))
    for y in rows:
        centres.update((x, y) for x in positions(columns[0], columns[1], STACK_PITCH, True))
    contact = stated["contact_size"]
    for x, y in sorted(centres - set(dropped)):
        canvas.rect("Cont", x - contact / 2, y - contact / 2, x + contact / 2, y + contact / 2)


def stack_corner(stated):
    """The centre of the left contact between the two holes of draw_stack."""
    return snap(SINGLE_HOLE[0] - stated["ring_width"] / 2), snap(SINGLE_HOLE[1] + HOLE + stated["ring_width"] / 2)


def expect(*pairs):
    return frozenset(pairs)


def ring_cell(ring):
    return lambda canvas, stated: draw_ring(canvas, ring, stated)


def narrowing(kind):
    """A shape in a neighbour's cell that takes 0.05 um off the outer edge of the left side of a SINGLE_HOLE ring
    whose left side is one grid step thin, over 0.50 um of its length: NWell from ptap1, pSD from ntap1."""
    def draw(canvas, stated):
        edge = snap(SINGLE_HOLE[0] - stated["ring_width"] + STEP)
        canvas.rect("NWell" if kind == "ptap" else "pSD", edge - 0.50, 1.50, edge + 0.05, 2.00)
    return draw


def opening_well(canvas, stated):
    """An NWell in the neighbour's cell that reaches across the ptap1 ring's right side of the slice to its left."""
    canvas.rect("NWell", -0.50, 0.80, 0.50, 1.50)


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

        # Two holes in one tap sharing a wall, with a contact in the corner between them on each side
        found.append(Case(f"{kind}_stack_aligned", expect(),
                          draw=lambda canvas, stated, kind=kind: draw_stack(canvas, kind, stated),
                          about=f"two holes with one {width} um wall, edges aligned, contacts {STACK_PITCH} um "
                                "apart"))
        found.append(Case(f"{kind}_stack_inset", expect(),
                          draw=lambda canvas, stated, kind=kind: draw_stack(canvas, kind, stated, INSET),
                          about=f"the upper hole's left edge {INSET[0]} um and right edge {INSET[1]} um inward"))
        found.append(Case(f"{kind}_stack_inset_no_corner",
                          expect(*[("GR.pitch", f"{tie} {side}") for side in ("left", "top", "bottom")]),
                          draw=lambda canvas, stated, kind=kind: draw_stack(canvas, kind, stated, INSET,
                                                                            [stack_corner(stated)]),
                          about="the upper hole inset, and no contact in the left corner between the holes"))
        found.append(Case(f"{kind}_stack_inset_lower", expect(),
                          draw=lambda canvas, stated, kind=kind: draw_stack(canvas, kind, stated, INSET, lower=True),
                          about=f"the lower hole's left edge {INSET[0]} um and right edge {INSET[1]} um inward"))
        # More holes than the ring judge measures one by one, so that it looks them up on its grid
        found.append(Case(f"{kind}_stack_many_inset", expect(),
                          draw=lambda canvas, stated, kind=kind: draw_stack(canvas, kind, stated, INSET, count=18),
                          about="18 holes in one tap, every second one's edges inward as in the upper hole"))
        found.append(Case(f"{kind}_stack_many_no_corner",
                          expect(*[("GR.pitch", f"{tie} {side}") for side in ("left", "top", "bottom")]),
                          draw=lambda canvas, stated, kind=kind: draw_stack(canvas, kind, stated, INSET,
                                                                            [stack_corner(stated)], count=18),
                          about="18 holes in one tap, and no contact in the left corner between the lowest two"))
        # Contacts just inside and just outside the reach within which the ring judge gives a contact to its hole
        # in bulk, on a wide ring, legal and with sparse top contacts
        for tag, offset in (("inside", 0.236), ("outside", 0.238)):
            for legal in (True, False):
                drawn = pitch if legal else snap(pitch + STEP)
                ring = Ring(kind, SINGLE_HOLE, widths={side: 0.60 for side in SIDES}, pitches={"top": drawn},
                            exact={"top"}, contact_offset=offset)
                found.append(Case(f"{kind}_reach_{tag}_{'legal' if legal else 'past'}",
                                  expect() if legal else expect(("GR.pitch", f"{tie} top")), [ring],
                                  about=f"0.60 um ring, contacts {offset} um out from the hole, top side {drawn} um "
                                        "apart"))
        # A wall wider than the ring, with one row of contacts on the lower hole's centre line: the row lies on
        # the edge of the upper hole's band, or one grid step beyond it
        for tag, wall in (("edge", snap(1.5 * width)), ("past", snap(1.5 * width + STEP))):
            found.append(Case(f"{kind}_stack_band_{tag}",
                              expect() if tag == "edge" else expect(("GR.pitch", f"{tie} bottom")),
                              draw=lambda canvas, stated, kind=kind, wall=wall:
                                  draw_stack(canvas, kind, stated, wall=wall),
                              about=f"a wall of {wall} um, its one row of contacts {snap(wall - width / 2)} um "
                                    "from the upper hole"))

        # One cell placed twice or more: its findings stay in it, and the top adds none
        twice = Part("cell", ring_cell(Ring(kind, SINGLE_HOLE, cut="top")))
        found.append(Case(f"{kind}_unringed_twice", expect(("GR.closed", device)), parts=[twice],
                          places=[("cell", 0.0, 0.0, 0, False), ("cell", 4.0, 0.0, 0, False)],
                          where={"cell": {("GR.closed", device): 1}},
                          about="a cell whose ring is cut across its top side, placed twice"))
        narrow = Part("cell", ring_cell(Ring(kind, SINGLE_HOLE, widths={"left": snap(width - STEP)},
                                             pitches={"top": snap(pitch + STEP)}, exact={"top"})))
        found.append(Case(f"{kind}_turned", expect(("GR.width", f"{tie} left"), ("GR.pitch", f"{tie} top")),
                          parts=[narrow],
                          places=[("cell", 0.0, 0.0, 0, False), ("cell", 8.0, 0.0, 90, False),
                                  ("cell", 16.0, 4.0, 180, False), ("cell", 24.0, 4.0, 0, True)],
                          where={"cell": {("GR.width", f"{tie} left"): 1, ("GR.pitch", f"{tie} top"): 3}},
                          about="a cell with a thin left side and sparse top contacts, placed upright, turned by "
                                "90 and 180 degrees and mirrored"))
        thin = Part("cell", ring_cell(Ring(kind, SINGLE_HOLE, widths={"left": snap(width - STEP)})))
        found.append(Case(f"{kind}_narrowed", expect(("GR.width", f"{tie} left")),
                          parts=[thin, Part("neighbour", narrowing(kind))],
                          places=[("cell", 0.0, 0.0, 0, False), ("neighbour", 0.0, 0.0, 0, False)],
                          where={"cell": {("GR.width", f"{tie} left"): 1}, "": {("GR.width", f"{tie} left"): 1}},
                          about="a cell with a thin left side, which a neighbour's shape narrows further over part "
                                "of its length"))
        leaf = Part("leaf", ring_cell(Ring(kind, SINGLE_HOLE, cut="top")))
        row = Part("row", places=[("leaf", 0.0, 0.0, 0, False), ("leaf", 4.0, 0.0, 0, False)])
        found.append(Case(f"{kind}_three_levels", expect(("GR.closed", device)), parts=[leaf, row],
                          places=[("row", 0.0, 0.0, 0, False), ("row", 0.0, 8.0, 0, True)],
                          where={"leaf": {("GR.closed", device): 1}},
                          about="a cell with a cut ring, twice in a row cell that the top places twice"))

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

    # A legal slice whose ptap1 ring a neighbour's NWell cuts across, so that only the top sees it open
    found.append(Case("pair_opened", expect(("GR.closed", "NMOS")),
                      parts=[Part("left", lambda canvas, stated: draw_slice(canvas, {}, stated)),
                             Part("right", opening_well)],
                      places=[("left", 0.0, 0.0, 0, False), ("right", SLICE, 0.0, 0, False)],
                      where={"": {("GR.closed", "NMOS"): 1}},
                      about="a legal slice beside a cell whose NWell crosses the slice's ptap1 ring"))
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


def place(cell, parts, places):
    for suffix, x, y, rotation, mirrored in places:
        cell.add(gdstk.Reference(parts[suffix], (x, y), rotation=math.radians(rotation), x_reflection=mirrored))


def write(path, stated):
    """Write every case as a top cell of one GDS; a pair's slices are cells of their own below it."""
    library = gdstk.Library("guard_ring_cases", unit=1e-6, precision=1e-9)
    for case in cases(stated):
        top = Canvas(case.name)
        for ring in case.rings:
            draw_ring(top, ring, stated)
        if case.draw:
            case.draw(top, stated)
        parts = {}
        for part in case.parts:
            canvas = Canvas(f"{case.name}__{part.suffix}")
            if part.draw:
                part.draw(canvas, stated)
            place(canvas.cell, parts, part.places)
            parts[part.suffix] = canvas.cell
            library.add(canvas.cell)
        place(top.cell, parts, case.places)
        for index, changes in enumerate(case.slices):
            part = Canvas(f"{case.name}__{'left' if index == 0 else 'right'}")
            draw_slice(part, changes, stated)
            library.add(part.cell)
            top.cell.add(gdstk.Reference(part.cell, (index * SLICE, 0)))
        library.add(top.cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path, timestamp=datetime.datetime(1970, 1, 1))
    return path


def tall_stack(count):
    """A legal ptap1 tap with count holes stacked in one polygon, as in the large rings of the kit's IO cells."""
    return Case(f"ptap_stack_tall_{count}", expect(),
                draw=lambda canvas, stated: draw_stack(canvas, "ptap", stated, INSET, count=count),
                about=f"{count} holes in one tap, every second one's edges inward")


def wide_ring(side):
    """A legal ptap1 ring around a square hole of the given side in um, with contacts about 0.40 um apart."""
    hole = (1.0, 1.0, snap(1.0 + side), snap(1.0 + side))
    return Case(f"ptap_ring_{side}um", expect(), [Ring("ptap", hole)], about=f"one ring around a {side} um hole")


def write_one(path, stated, case):
    """Write one case drawn in its own cell as the only top cell of a GDS."""
    library = gdstk.Library("guard_ring_case", unit=1e-6, precision=1e-9)
    top = Canvas(case.name)
    for ring in case.rings:
        draw_ring(top, ring, stated)
    if case.draw:
        case.draw(top, stated)
    library.add(top.cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path, timestamp=datetime.datetime(1970, 1, 1))
    return path
