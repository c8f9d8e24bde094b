"""Arrays of slices with planted faults"""

import re
from dataclasses import dataclass

import gdstk

from gatespacing import qa, scale
from gatespacing.cells import GENERATORS
from gatespacing.tech import load_rules
from gatespacing.template import snap

from . import guard_ring_antenna as antenna
from .slice_qa import Edit, copy, move_pin, moved, resize_where, same

STEP = 0.005
SIDE = 25
LABEL_LAYERS = {"Metal1": (8, 25)}
# An antenna diode beside the first slice of a row, below the strap, and the right edge of a plate beyond it
DIODE_AT = (-3.5, antenna.STRAP_Y - 1.0)
DIODE_PLATE_RIGHT = -6.0


@dataclass
class Fault:
    rule: str
    about: str
    row: int
    column: int
    edit: object
    # Drawn into the top cell, rather than placed as a cell of its own
    flat: bool = True
    shift: float = 0.0
    # Labels added to the slice, as (layer, text, x, y)
    labels: tuple = ()
    # Findings of the rule that the fault gives, one for each layer where a cumulative ratio is past its limit
    count: int = 1


def base_rows():
    """25 rows of gr_inv_x1 in both flips, with ls_bm_x1 at the end of the first row: 625 slices."""
    return [["gr_inv_x1"] * (SIDE - 1) + ["ls_bm_x1"]] + [["gr_inv_x1"] * SIDE for _ in range(SIDE - 1)]


def boxes_of(drawn, layer, match):
    return [b for b in drawn.canvas.boxes[layer] if match(b)]


def faults(context):
    """One fault for each rule of each deck, each in its own slice of the base array."""
    t = context.template
    inverter = GENERATORS["gr_inv_x1"](context)
    bm = GENERATORS["ls_bm_x1"](context)
    found = {"guard_ring": [], "guard_ring_antenna": [], "domain_spacing": [], "slice_qa": []}

    # Guard rings: the ptap1 ring's top side faces the band, so no neighbour closes or widens it
    top_side = next(b for b in inverter.canvas.boxes["Activ"] if b[1] > 3.0 and b[3] <= t.ptap_top + 1e-6
                    and b[2] - b[0] > 1.0)
    top_contacts = sorted(b for b in inverter.canvas.boxes["Cont"] if b[1] > top_side[1] and b[3] < top_side[3]
                          and b[0] > top_side[0] and b[2] < top_side[2])
    first, second = top_contacts[0], top_contacts[1]
    pitch = snap((second[0] - first[0]) + 0.0)
    move = snap(t.ring_contact_pitch + STEP - pitch)
    found["guard_ring"] += [
        Fault("GR.closed", "the ptap1 ring without its top side", 3, 4,
              Edit(lambda layer, b: None if layer == "Activ" and same(b, top_side) else b)),
        Fault("GR.width", f"the ptap1 ring's top side {STEP} um thinner", 8, 11,
              Edit(resize_where(lambda _, b: same(b, top_side), lambda b: (b[0], b[1], b[2], b[3] - STEP), ("Activ",)))),
        Fault("GR.pitch", f"a contact of the ptap1 ring's top side {t.ring_contact_pitch + STEP} um from its neighbour",
              17, 20, Edit(lambda layer, b: moved(b, move) if layer == "Cont" and same(b, second) else b)),
    ]

    # The antenna-aware deck judges the same rings, and the antennas of its own faults
    found["guard_ring_antenna"] += found["guard_ring"] + antenna_faults(context, inverter)

    # Domains and gates, in the NMOS region of gr_inv_x1
    nmos = next(b for b in inverter.canvas.boxes["Activ"] if b[0] > 0.5 and b[3] < t.ptap_top)
    gate = next(b for b in inverter.canvas.boxes["GatPoly"] if b[1] < nmos[1] and b[3] > nmos[3])
    cx, cy = (gate[0] + gate[2]) / 2, (nmos[1] + nmos[3]) / 2
    turn = lambda b: (snap(cx - (b[3] - b[1]) / 2), snap(cy - (b[2] - b[0]) / 2),
                      snap(cx + (b[3] - b[1]) / 2), snap(cy + (b[2] - b[0]) / 2))
    close = snap(gate[2] + t.gate_spacing - STEP)
    island_top = snap(t.nwell_lower - t.domain_nwell_spacing + STEP)
    island = (0.50, 0.40, 1.90, island_top)
    found["domain_spacing"] += [
        Fault("DS.gate_direction", "the NMOS of gr_inv_x1 turned by 90 degrees", 5, 6,
              Edit(lambda layer, b: turn(b) if (layer == "Activ" and same(b, nmos)) or (layer == "GatPoly" and same(b, gate))
                   else b)),
        Fault("DS.gate_space", f"a second NMOS gate {t.gate_spacing - STEP} um from the first", 9, 13,
              Edit(resize_where(lambda _, b: same(b, nmos), lambda b: (b[0], b[1], 2.00, b[3]), ("Activ",)),
                   added=[("GatPoly", (close, gate[1], snap(close + gate[2] - gate[0]), gate[3]))])),
        Fault("DS.gate_shape", "the NMOS gate with a notch over its channel", 12, 2,
              Edit(added=[("GatPoly", (gate[2], cy - 0.05, gate[2] + 0.10, cy + 0.05))])),
        Fault("DS.well_space", f"an NWell on VDDL {t.domain_nwell_spacing - STEP} um below the band", 14, 17,
              Edit(added=[("NWell", island), ("Activ", (1.40, 0.45, 1.70, 0.735)), ("Cont", (1.47, 0.51, 1.63, 0.67)),
                          ("Metal1", (1.42, 0.46, 1.68, 0.72))]),
              labels=(("Metal1", "VDDL", 1.55, 0.59),)),
        Fault("DS.well_supply", "an NWell with no tie below the band", 20, 9,
              Edit(added=[("NWell", (0.50, 0.40, 1.90, 0.70))])),
    ]

    # Slice template, each fault in a cell of its own; the wider slice and the moved one end a row
    outline = inverter.canvas.boxes["prBoundary"][0]
    band = inverter.canvas.boxes["NWell"][0]
    rails = [b for b in inverter.canvas.boxes["Metal1"] if b[2] - b[0] >= outline[2] - outline[0] - 1e-6]
    notch = (1.00, outline[3] - 0.10, 1.40, outline[3])
    pmos_implant = max(inverter.canvas.boxes["pSD"], key=lambda b: b[1])
    island_well = next(b for b in bm.canvas.boxes["NWell"] if b[3] <= t.nwell_lower)
    wider = lambda b: (b[0], b[1], snap(b[2] + STEP), b[3])
    found["slice_qa"] += [
        Fault("SQ.outline", "prBoundary with a notch in its top edge", 0, 2,
              Edit(lambda layer, b: None if layer == "prBoundary" else b,
                   added=[("prBoundary", (outline[0], outline[1], outline[2], notch[1])),
                          ("prBoundary", (outline[0], notch[1], notch[0], outline[3])),
                          ("prBoundary", (notch[2], notch[1], outline[2], outline[3]))]), flat=False),
        Fault("SQ.width", f"the slice, its rails and its band {STEP} um wider", 2, SIDE - 1,
              Edit(lambda layer, b: wider(b) if layer == "prBoundary" or (layer == "NWell" and same(b, band))
                   or (layer in ("Metal1", "Metal1.pin") and any(same(b, r) for r in rails)) else b), flat=False),
        Fault("SQ.height", f"prBoundary {STEP} um taller", 0, 6,
              Edit(resize_where(lambda *_: True, lambda b: (b[0], b[1], b[2], b[3] + STEP), ("prBoundary",))), flat=False),
        Fault("SQ.rail", f"the VDD rail {STEP} um above the slice height", 0, 8,
              move_pin(inverter, "Metal1", "VDD", dy=STEP), flat=False),
        Fault("SQ.pin", f"pin A {STEP} um right of its track", 0, 10, move_pin(inverter, "Metal2", "A", dx=STEP), flat=False),
        Fault("SQ.metal3", "a Metal3 box in the NMOS region", 0, 12, Edit(added=[("Metal3", (0.80, 1.00, 1.60, 1.40))]),
              flat=False),
        Fault("SQ.nwell", f"the band's lower edge {STEP} um higher", 0, 14,
              Edit(resize_where(lambda *_: True, lambda b: (b[0], b[1] + STEP, b[2], b[3]), ("NWell",))), flat=False),
        Fault("SQ.psd", f"the PMOS region's pSD {STEP} um higher, away from the ntap1 ring", 0, 16,
              Edit(resize_where(lambda _, b: same(b, pmos_implant), lambda b: (b[0], b[1] + STEP, b[2], b[3]), ("pSD",))),
              flat=False),
        Fault("SQ.island", f"the island's bottom {STEP} um below the stated one", 0, SIDE - 1,
              Edit(resize_where(lambda _, b: same(b, island_well), lambda b: (b[0], b[1] - STEP, b[2], b[3]), ("NWell",))),
              flat=False),
        Fault("SQ.place", f"the last slice of a row {STEP} um off the pitch", 4, SIDE - 1, Edit(), flat=False, shift=STEP),
    ]
    return found


def added(drawing, inverter):
    """The boxes of an antenna case drawing that gr_inv_x1 as drawn does not hold, as an edit that adds them."""
    drawn = {layer: {antenna.nanometres(box) for box in boxes} for layer, boxes in inverter.canvas.boxes.items()}
    return Edit(added=[(layer, box) for layer, boxes in drawing.boxes.items() for box in boxes
                       if antenna.nanometres(box) not in drawn.get(layer, set())])


def antenna_faults(context, inverter):
    """Antenna faults in slices of upright rows, spaced two rows apart. A fault that needs room for a plate, a
    diode or a gate of its own draws it left of the first slice of its row, outside the array."""
    t = context.template
    stated = qa.DECKS["guard_ring_antenna"].variables(t, load_rules())
    builder = antenna.Builder(context, stated)
    metals = len(antenna.METALS) - 1
    vias = len(antenna.VIAS) - 1

    # A diode left of the slice, joined to the strap by Metal2 that reaches from right into a plate beyond it
    def with_diode(size, right):
        def build(drawing):
            builder.slice(drawing)
            antenna.diode_block(drawing, context, size, at=DIODE_AT)
            drawing.rect("Metal2", right - 0.50, antenna.STRAP_Y - 0.10, antenna.JOIN, antenna.STRAP_Y + 0.10)
        return build

    def fault(rule, about, row, drawing, count=1):
        return Fault(rule, about, row, 0, added(drawing, inverter), flat=False, count=count)

    small = antenna.Drawing("gr_inv_x1__Ant_g")
    with_diode("0p155", DIODE_AT[0])(small)

    # Recog.diode over a piece of the ptap1 ring's top side and of the ntap1 ring's bottom side, beside the band
    rings = [b for b in inverter.canvas.boxes["Activ"]
             if b[2] - b[0] > 1.0 and t.ptap_top - 1.0 < b[1] < t.nwell_lower + 1.0]
    ptap_side = next(b for b in rings if b[3] <= t.ptap_top + 1e-6)
    ntap_side = next(b for b in rings if b[1] >= t.nwell_lower)
    piece = lambda side: (0.80, side[1], 1.20, side[3])

    return [
        fault("Ant.a", "a gate of its own beside the row, its GatPoly over field just past Ant.a", 2,
              antenna.poly_case(builder, "gr_inv_x1__Ant_a", True)),
        fault("Ant.c", "a gate of its own beside the row, with the fewest contacts past Ant.c", 4,
              antenna.contact_case(builder, "gr_inv_x1__Ant_c", True)),
        fault("Ant.b", "a Metal2 plate on input A, the net just past Ant.b from Metal2 up", 6,
              builder.fit("gr_inv_x1__Ant_b", builder.slice, "Metal2", "metal Metal2", stated["ant_b"], True, 6.0),
              metals),
        fault("Ant.d", "a Via2 plate on input A, the net just past Ant.d from Via2 up", 8,
              builder.fit("gr_inv_x1__Ant_d", builder.slice, "Via2", "via Via2", stated["ant_d"], True, 2.0, "Metal2"),
              vias),
        fault("Ant.g", "a ringed dantenna of 0.155 um2 on input A", 10, small),
        Fault("Ant.h", "Recog.diode over the ntap1 ring, an N+ diode inside NWell", 12, 6,
              Edit(added=[("Recog.diode", piece(ntap_side))]), flat=False),
        Fault("Ant.i", "Recog.diode over the ptap1 ring, a P+ diode outside NWell", 14, 8,
              Edit(added=[("Recog.diode", piece(ptap_side))]), flat=False),
        fault("Ant.f", "a ringed dantenna of 0.165 um2 and a Via2 plate on input A, just past Ant.f from Via2 up", 16,
              builder.fit("gr_inv_x1__Ant_f", with_diode("0p165", DIODE_PLATE_RIGHT), "Via2", "via Via2",
                          stated["ant_f"], True, 10.0, "Metal2", right=DIODE_PLATE_RIGHT), vias),
        fault("Ant.e", "a ringed dantenna of 0.165 um2 and a Metal2 plate on input A, just past Ant.e from Metal2 up",
              22, builder.fit("gr_inv_x1__Ant_e", with_diode("0p165", DIODE_PLATE_RIGHT), "Metal2", "metal Metal2",
                              stated["ant_e"], True, 40.0, right=DIODE_PLATE_RIGHT), metals),
    ]


def draw(context, name, with_faults=()):
    """The base array as a top cell, with the given faults planted, and the slices it places."""
    t = context.template
    drawn = {cell: GENERATORS[cell](context) for cell in ("gr_inv_x1", "ls_bm_x1")}
    slices = {cell: copy(drawn[cell], cell) for cell in drawn}
    rows = base_rows()
    flat, shifts = set(), {}
    for fault in with_faults:
        source = rows[fault.row][fault.column]
        part = f"{source}__{fault.rule.replace('.', '_')}"
        cell = copy(drawn[source], part, fault.edit)
        for layer, text, x, y in fault.labels:
            cell.add(gdstk.Label(text, (x, y), layer=LABEL_LAYERS[layer][0], texttype=LABEL_LAYERS[layer][1]))
        slices[part] = cell
        rows[fault.row][fault.column] = part
        if fault.flat:
            flat.add((fault.row, fault.column))
        if fault.shift:
            shifts[(fault.row, fault.column)] = fault.shift
    top = scale.array(name, slices, rows, t.height, flat=flat, shifts=shifts)
    used = {cell for r, row in enumerate(rows) for c, cell in enumerate(row) if (r, c) not in flat}
    return top, [slices[cell] for cell in sorted(used)], rows


def write(path, context, name, with_faults=()):
    top, cells, rows = draw(context, name, with_faults)
    library = gdstk.Library("array_cases", unit=1e-6, precision=1e-9)
    for cell in cells:
        library.add(cell)
    library.add(top)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path), timestamp=scale.STAMP)
    return rows


NUMBER = re.compile(r"-?\d+(?:\.\d+)?")


def slice_at(finding, rows, widths, height):
    """The (row, column) of the slice that a finding lies in: its own cell, or where its shape's centre falls. A
    shape left of a row, where the antenna faults draw what does not fit in a slice, belongs to its first slice."""
    for r, row in enumerate(rows):
        for c, cell in enumerate(row):
            if finding.cell == cell and "__" in cell:
                return r, c
    values = [float(v) for v in NUMBER.findall(finding.shape)]
    xs, ys = values[0::2], values[1::2]
    x, y = (min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2
    r = int(y // height)
    if x < 0:
        return r, 0
    left = 0.0
    for c, cell in enumerate(rows[r]):
        if left <= x < left + widths[cell.split("__")[0]]:
            return r, c
        left += widths[cell.split("__")[0]]
    return r, None
