"""Slice QA deck cases"""

import datetime
import math
from dataclasses import dataclass, field

import gdstk

from gatespacing.cells import GENERATORS
from gatespacing.devices import Canvas
from gatespacing.template import snap

STEP = 0.005
BLOCK_HEIGHT = 60.0


@dataclass
class Case:
    name: str
    expected: frozenset
    # A single slice is the generator's cell with its edit. An array is rows of (cells, flip, x, y) and
    # optionally a shift in x by position in the row, with shapes of (layer, box) drawn in the array's own cell.
    cell: str | None = None
    edit: object = None
    rows: list = field(default_factory=list)
    about: str = ""
    drawn: list = field(default_factory=list)
    # Whether the deck must list the case's own cell as not judged as a slice
    not_slice: bool = False


def expect(*pairs):
    return frozenset(pairs)


def same(a, b):
    return all(abs(p - q) < 1e-6 for p, q in zip(a, b))


def moved(box, dx=0.0, dy=0.0):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


class Edit:
    """One change to a drawn cell: each box of a layer may be replaced, and shapes added."""

    def __init__(self, boxes=None, labels=None, added=()):
        self.boxes = boxes or (lambda layer, box: box)
        self.labels = labels or (lambda layer, text, x, y: (x, y))
        self.added = list(added)


def copy(drawn, name, edit=None):
    """Redraw a generated cell under a new name, with one edit."""
    edit = edit or Edit()
    canvas = Canvas(name)
    for layer, boxes in drawn.canvas.boxes.items():
        for box in boxes:
            changed = edit.boxes(layer, box)
            if changed is not None:
                canvas.rect(layer, *changed)
    for layer, text, x, y in drawn.canvas.labels:
        place = edit.labels(layer, text, x, y)
        if place is not None:
            canvas.label(layer, text, *place)
    for layer, box in edit.added:
        canvas.rect(layer, *box)
    return canvas.cell


def move_where(match, dx=0.0, dy=0.0, layers=None):
    """Move every box for which match(layer, box) holds, on the given layers."""
    def boxes(layer, box):
        if (layers is None or layer in layers) and match(layer, box):
            return moved(box, dx, dy)
        return box
    return boxes


def pin_box(drawn, layer, net):
    _, _, x, y = next(entry for entry in drawn.canvas.labels if entry[0] == layer and entry[1] == net)
    return next(b for b in drawn.canvas.boxes[layer + ".pin"] if b[0] <= x <= b[2] and b[1] <= y <= b[3])


def move_pin(drawn, layer, net, dx=0.0, dy=0.0):
    """Move a pin with its drawn metal and its label."""
    box = pin_box(drawn, layer, net)
    return Edit(move_where(lambda _, b: same(b, box), dx, dy, (layer, layer + ".pin")),
                lambda lay, text, x, y: (x + dx, y + dy) if lay == layer and text == net else (x, y))


def resize_where(match, change, layers):
    def boxes(layer, box):
        if layer in layers and match(layer, box):
            return change(box)
        return box
    return boxes


def drawn_width(context, name):
    return GENERATORS[name](context).width


def cases(context):
    """Every case of the slice QA deck, with the findings it must give."""
    t = context.template
    drawn = {name: GENERATORS[name](context) for name in ("gr_inv_x1", "ls_rsc_x1", "ls_bm_x1")}
    inverter = drawn["gr_inv_x1"]
    bm = drawn["ls_bm_x1"]
    found = []

    # Rows of slices, abutted from x = 0
    row = ["gr_inv_x1", "gr_tap", "gr_inv_x1"]
    found.append(Case("row_on_pitch", expect(), rows=[(row, "R0", 0.0, 0.0)],
                      about="gr_inv_x1, gr_tap and gr_inv_x1 abutted on the site pitch"))
    found.append(Case("row_middle_off_pitch", expect(("SQ.place", "pitch")),
                      rows=[(row, "R0", 0.0, 0.0, {1: STEP})],
                      about=f"the row's gr_tap moved {STEP} um to the right"))
    height = t.height
    found.append(Case("rows_flipped", expect(),
                      rows=[(row, "R0", 0.0, 0.0), (row, "MX", 0.0, 2 * height), (row, "MY", 0.0, 2 * height),
                            (row, "R180", 0.0, 4 * height)],
                      about="four rows upward: upright, mirrored in x, mirrored in y, and turned by 180 degrees"))
    found.append(Case("rows_flipped_off_row", expect(("SQ.place", "row")),
                      rows=[(row, "R0", 0.0, 0.0), (row, "MX", 0.0, 2 * height + STEP)],
                      about=f"the flipped row {STEP} um above its place"))

    # Signal pins
    half = t.pin_width / 2
    found.append(Case("pin_off_track", expect(("SQ.pin", "track")), "gr_inv_x1",
                      move_pin(inverter, "Metal2", "A", dx=STEP), about=f"pin A {STEP} um right of its track"))
    found.append(Case("pin_off_track_left", expect(("SQ.pin", "track")), "gr_inv_x1",
                      move_pin(inverter, "Metal2", "A", dx=-STEP), about=f"pin A {STEP} um left of its track"))
    found.append(Case("pin_next_track", expect(), "gr_inv_x1", move_pin(inverter, "Metal2", "Y", dx=t.pin_pitch),
                      about="pin Y on the next track to the right"))
    # The shortened pin keeps its label inside it
    a_box = pin_box(inverter, "Metal2", "A")
    label_y = next(y for layer, text, _, y in inverter.canvas.labels if text == "A")
    start = snap(label_y - t.pin_min_length / 2)
    for tag, length, expected in (("pin_at_least_length", t.pin_min_length, expect()),
                                  ("pin_short", snap(t.pin_min_length - STEP), expect(("SQ.pin", "length")))):
        found.append(Case(tag, expected, "gr_inv_x1",
                          Edit(resize_where(lambda _, b: same(b, a_box), lambda b, n=length: (b[0], start, b[2], start + n),
                                            ("Metal2.pin",))),
                          about=f"pin A {length} um long on its longer Metal2"))
    found.append(Case("pin_unlabelled", expect(("SQ.pin", "label")), "gr_inv_x1",
                      Edit(labels=lambda layer, text, x, y: None if text == "A" else (x, y)),
                      about="pin A without its label"))

    # Rails
    vss, rsc_vdd = pin_box(inverter, "Metal1", "VSS"), pin_box(drawn["ls_rsc_x1"], "Metal1", "VDD")
    found.append(Case("rail_narrow", expect(("SQ.rail", "VSS width"), ("SQ.rail", "VSS centre")), "gr_inv_x1",
                      Edit(resize_where(lambda _, b: same(b, vss), lambda b: (b[0], b[1], b[2], b[3] - STEP),
                                        ("Metal1", "Metal1.pin"))),
                      about=f"VSS rail {STEP} um narrower at its upper edge"))
    found.append(Case("rail_moved", expect(("SQ.rail", "VDD centre")), "gr_inv_x1", move_pin(inverter, "Metal1", "VDD", dy=STEP),
                      about=f"VDD rail {STEP} um above the slice height"))
    found.append(Case("rail_short", expect(("SQ.rail", "VDD length")), "ls_rsc_x1",
                      Edit(resize_where(lambda _, b: same(b, rsc_vdd), lambda b: (b[0], b[1], b[2] - STEP, b[3]),
                                        ("Metal1", "Metal1.pin"))),
                      about=f"VDD rail ending {STEP} um before the slice's right edge"))

    # Outline
    outline = inverter.canvas.boxes["prBoundary"][0]
    found.append(Case("slice_wider",
                      expect(("SQ.width", "prBoundary"), ("SQ.rail", "VSS length"), ("SQ.rail", "VDD length"),
                             ("SQ.nwell", "overhang right")),
                      "gr_inv_x1", Edit(resize_where(lambda *_: True, lambda b: (b[0], b[1], b[2] + STEP, b[3]), ("prBoundary",))),
                      about=f"prBoundary {STEP} um wider; the rails and the band stay at the drawn width"))
    found.append(Case("slice_taller", expect(("SQ.height", "prBoundary")), "gr_inv_x1",
                      Edit(resize_where(lambda *_: True, lambda b: (b[0], b[1], b[2], b[3] + STEP), ("prBoundary",))),
                      about=f"prBoundary {STEP} um taller"))
    # Outline heights one height step from the stated one are slices of the wrong height, and 5 nm more are no slice
    step = t.height_step
    for tag, change, flagged in (("slice_step_taller", step, True), ("slice_past_step_taller", snap(step + STEP), False),
                                 ("slice_step_shorter", -step, True), ("slice_past_step_shorter", -snap(step + STEP), False)):
        found.append(Case(tag, expect(("SQ.height", "prBoundary")) if flagged else expect(), "gr_inv_x1",
                          Edit(resize_where(lambda *_: True, lambda b, d=change: (b[0], b[1], b[2], snap(b[3] + d)),
                                            ("prBoundary",))),
                          about=f"prBoundary {snap(t.height + change)} um tall", not_slice=not flagged))

    # A block 60 um tall that places a row of slices and draws its own pin and pSD is an array, not a slice
    row_width = snap(sum(drawn_width(context, name) for name in row))
    block = [("prBoundary", (0.0, 0.0, row_width, BLOCK_HEIGHT)), ("Metal2", (0.50, 20.0, 0.70, 21.0)),
             ("Metal2.pin", (0.50, 20.0, 0.70, 21.0)), ("pSD", (1.00, 30.0, 3.00, 32.0))]
    found.append(Case("block_60um_tall", expect(), rows=[(row, "R0", 0.0, 0.0)], drawn=block, not_slice=True,
                      about=f"a {BLOCK_HEIGHT:g} um tall prBoundary over a row of slices, with an unlabelled pin off its "
                            f"track and a pSD box of its own"))
    found.append(Case("block_60um_tall_off_pitch", expect(("SQ.place", "pitch")), rows=[(row, "R0", 0.0, 0.0, {1: STEP})],
                      drawn=block, not_slice=True, about=f"the same block with the row's gr_tap {STEP} um off the pitch"))

    found.append(Case("slice_off_origin",
                      expect(("SQ.outline", "origin"), ("SQ.rail", "VSS length"), ("SQ.rail", "VDD length"),
                             ("SQ.nwell", "overhang left"), ("SQ.nwell", "overhang right"), ("SQ.pin", "track")),
                      "gr_inv_x1", Edit(move_where(lambda *_: True, dx=STEP, layers=("prBoundary",))),
                      about=f"prBoundary {STEP} um right of the drawing, so the pin tracks move with it"))

    # Metal3
    found.append(Case("metal3_stray", expect(("SQ.metal3", "stray")), "gr_inv_x1",
                      Edit(added=[("Metal3", (0.80, 1.00, 1.60, 1.40))]), about="a Metal3 box in the NMOS region"))
    vddl = pin_box(bm, "Metal3", "VDDL")
    found.append(Case("vddl_off_track", expect(("SQ.metal3", "track")), "ls_bm_x1",
                      move_pin(bm, "Metal3", "VDDL", dy=STEP), about=f"VDDL track {STEP} um above its place"))
    found.append(Case("vddl_narrow", expect(("SQ.metal3", "width")), "ls_bm_x1",
                      Edit(resize_where(lambda _, b: same(b, vddl), lambda b: (b[0], b[1] + STEP, b[2], b[3] - STEP),
                                        ("Metal3", "Metal3.pin"))),
                      about=f"VDDL track {2 * STEP} um narrower, centred"))

    # NWell band and pSD
    band = next(b for b in inverter.canvas.boxes["NWell"])
    found.append(Case("nwell_lower_moved", expect(("SQ.nwell", "lower edge")), "gr_inv_x1",
                      Edit(resize_where(lambda *_: True, lambda b: (b[0], b[1] + STEP, b[2], b[3]), ("NWell",))),
                      about=f"the band's lower edge {STEP} um higher"))
    found.append(Case("nwell_overhang_short", expect(("SQ.nwell", "overhang left")), "gr_inv_x1",
                      Edit(resize_where(lambda *_: True, lambda b: (b[0] + STEP, b[1], b[2], b[3]), ("NWell",))),
                      about=f"the band overhangs the left edge by {STEP} um less"))
    found.append(Case("nwell_gap", expect(("SQ.nwell", "gap")), "gr_inv_x1",
                      Edit(resize_where(lambda *_: True, lambda b: (b[0], b[1], 1.00, b[3]), ("NWell",)),
                           added=[("NWell", (1.50, band[1], band[2], band[3]))]),
                      about="the band of gr_inv_x1 cut from x = 1.00 to 1.50 um, with no island"))
    pmos_implant = max(inverter.canvas.boxes["pSD"], key=lambda b: b[1])
    # Moving one edge outward also stretches the two edges beside it past the ring they follow
    found.append(Case("psd_edge_moved", expect(("SQ.psd", "horizontal"), ("SQ.psd", "vertical")), "gr_inv_x1",
                      Edit(resize_where(lambda _, b: same(b, pmos_implant), lambda b: (b[0], b[1] - STEP, b[2], b[3]),
                                        ("pSD",))),
                      about=f"the PMOS region's pSD {STEP} um lower, toward the ntap1 ring"))
    found.append(Case("psd_edge_raised", expect(("SQ.psd", "horizontal")), "gr_inv_x1",
                      Edit(resize_where(lambda _, b: same(b, pmos_implant), lambda b: (b[0], b[1] + STEP, b[2], b[3]),
                                        ("pSD",))),
                      about=f"the PMOS region's pSD {STEP} um higher, away from the ntap1 ring"))
    frame_top = max(b[3] for b in inverter.canvas.boxes["pSD"] if b[1] < t.nwell_lower)
    found.append(Case("psd_row_moved", expect(("SQ.psd", "horizontal"), ("SQ.psd", "vertical")), "gr_inv_x1",
                      Edit(resize_where(lambda _, b: abs(b[3] - frame_top) < 1e-6, lambda b: (b[0], b[1], b[2], b[3] + STEP),
                                        ("pSD",))),
                      about=f"the upper edge of the ptap1 ring's pSD frame {STEP} um higher"))

    # Island of ls_bm_x1 and the band's end before it
    island = next(b for b in bm.canvas.boxes["NWell"] if b[3] <= t.nwell_lower)
    main_band = next(b for b in bm.canvas.boxes["NWell"] if b[3] > t.nwell_lower)
    found.append(Case("island_as_stated", expect(), "ls_bm_x1",
                      about=f"ls_bm_x1 as drawn, its island from {island[1]} to {island[3]} um"))
    found.append(Case("island_below", expect(("SQ.island", "well")), "ls_bm_x1",
                      Edit(resize_where(lambda _, b: same(b, island), lambda b: (b[0], b[1] - STEP, b[2], b[3]), ("NWell",))),
                      about=f"the island's bottom {STEP} um below the stated one"))
    found.append(Case("island_above", expect(("SQ.island", "well")), "ls_bm_x1",
                      Edit(resize_where(lambda _, b: same(b, island), lambda b: (b[0], b[1], b[2], b[3] + STEP), ("NWell",))),
                      about=f"the island's top {STEP} um above the stated one"))

    # Both edges of the island moved by unequal steps, so that the larger is reported whichever comes first
    for tag, down, up in (("island_taller_above", STEP, 2 * STEP), ("island_taller_below", 2 * STEP, STEP)):
        found.append(Case(tag, expect(("SQ.island", "well")), "ls_bm_x1",
                          Edit(resize_where(lambda _, b: same(b, island), lambda b, d=down, u=up: (b[0], b[1] - d, b[2], b[3] + u),
                                            ("NWell",))),
                          about=f"the island {down} um lower at its bottom and {up} um higher at its top"))

    # The ptap1 ring before the island ends early, and its pSD frame, which stays, no longer follows the ring
    ptap_end = snap(island[0] + t.island_ptap_end)
    ptap_side = next(b for b in bm.canvas.boxes["Activ"] if abs(b[2] - ptap_end) < 1e-6 and b[1] == 0 and b[3] == t.ptap_top)
    found.append(Case("island_ptap_end_moved",
                      expect(("SQ.island", "ptap end"), ("SQ.psd", "vertical"), ("SQ.psd", "horizontal")), "ls_bm_x1",
                      Edit(move_where(lambda _, b: same(b, ptap_side), dx=-STEP, layers=("Activ",))),
                      about=f"the right side of the ptap1 ring before the island {STEP} um to the left"))
    found.append(Case("island_gap_wide", expect(("SQ.island", "band end")), "ls_bm_x1",
                      Edit(resize_where(lambda _, b: same(b, main_band), lambda b: (b[0], b[1], b[2] - STEP, b[3]), ("NWell",))),
                      about=f"the band ends {STEP} um earlier, so the gap is {STEP} um wider than stated"))
    found.append(Case("island_gap_narrow", expect(("SQ.island", "band end")), "ls_bm_x1",
                      Edit(resize_where(lambda _, b: same(b, main_band), lambda b: (b[0], b[1], b[2] + STEP, b[3]), ("NWell",))),
                      about=f"the band ends {STEP} um later"))
    return found


# Reflection about the x axis, rotation, and whether the slice then lies left of its origin
FLIPS = {
    "R0": (False, 0.0, False),
    "MX": (True, 0.0, False),
    "R180": (False, math.pi, True),
    "MY": (True, math.pi, True),
}


def write(path, context):
    """Write every case as a top cell of one GDS; a row's slices are cells of their own below it."""
    library = gdstk.Library("slice_qa_cases", unit=1e-6, precision=1e-9)
    drawn = {}
    for case in cases(context):
        if case.cell:
            source = drawn.setdefault(case.cell, GENERATORS[case.cell](context))
            library.add(copy(source, case.name, case.edit))
            continue
        canvas = Canvas(case.name)
        for layer, box in case.drawn:
            canvas.rect(layer, *box)
        top = canvas.cell
        parts = {}
        for number, entry in enumerate(case.rows):
            names, flip, x, y = entry[:4]
            shifts = entry[4] if len(entry) > 4 else {}
            reflect, rotation, back = FLIPS[flip]
            for index, name in enumerate(names):
                source = drawn.setdefault(name, GENERATORS[name](context))
                part_name = f"{case.name}__{name}"
                if part_name not in parts:
                    parts[part_name] = copy(source, part_name)
                    library.add(parts[part_name])
                origin = (snap(x + (source.width if back else 0.0) + shifts.get(index, 0.0)), y)
                top.add(gdstk.Reference(parts[part_name], origin, rotation=rotation, x_reflection=reflect))
                x = snap(x + source.width)
        library.add(top)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path, timestamp=datetime.datetime(1970, 1, 1))
    return path


# Edits that give one finding in each gr_inv_x1 of a flat row: pin A off its track, or the PMOS region's pSD raised
ROW_EDITS = {
    "pin": ("SQ.pin", "track", lambda drawn: move_pin(drawn, "Metal2", "A", dx=STEP)),
    "psd": ("SQ.psd", "horizontal", lambda drawn: Edit(resize_where(
        lambda _, b: same(b, max(drawn.canvas.boxes["pSD"], key=lambda box: box[1])),
        lambda b: (b[0], b[1] + STEP, b[2], b[3]), ("pSD",)))),
}


def flat_row(path, context, count, edit="pin"):
    """Write one slice drawn flat from count copies of gr_inv_x1 abutted in a row, each with the same edit, so
    that the deck gives count findings of one rule in one cell."""
    source = GENERATORS["gr_inv_x1"](context)
    copied = copy(source, f"{edit}_row_copy", ROW_EDITS[edit][2](source))
    row = gdstk.Cell(f"{edit}_row_{count}")
    row.add(gdstk.Reference(copied, (0.0, 0.0), columns=count, rows=1, spacing=(source.width, 0.0)))
    row.flatten()
    library = gdstk.Library("slice_qa_rows", unit=1e-6, precision=1e-9)
    library.add(row)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path, timestamp=datetime.datetime(1970, 1, 1))
    return path
