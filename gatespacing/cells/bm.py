"""bm-ls level shifter with its VDDL island"""

import math

from ..devices import DrawError, Segment, contact_positions, least_pad_half, ring, strip, via1
from ..router import Pin
from ..template import snap
from .rsc import Gate, Rows, route_rows
from .slice import Slice

PORTS = [("A", "INPUT", "SIGNAL"), ("Y", "OUTPUT", "SIGNAL"), ("VDD", "INOUT", "POWER"),
         ("VDDL", "INOUT", "POWER"), ("VSS", "INOUT", "GROUND")]

# Drawn sizes in um, as the schematic. Strips list their column nets and gates in turn on grid columns, set
# so that n1, n4, r and Y meet their PMOS terminals in one column
NMOS = [
    (3, ["n1", Gate("VDD", 0.15), "VDD", Gate("VDD", 0.15), "n4"]),
    (9, ["l", Gate("A", 1.0), "VSS", Gate("r", 0.74), "Y"]),
]
PMOS = [
    (1, ["l", Gate("A", 0.3), "n1", Gate("r", 0.5), "VDD", Gate("l", 0.5), "n4", Gate("ab", 0.3), "r"]),
    (11, ["VDD", Gate("r", 1.12), "Y"]),
]
# MN1 and MN2 against the cut ptap ring, beside the island, and MP2 inside the island
PARTNER = ["r", Gate("ab", 1.0), "VSS", Gate("A", 0.3), "ab"]
ISLAND = ["VDDL", Gate("A", 0.5), "ab"]


def span(items):
    return sum(gate.before + gate.after for gate in items[1::2])


class IslandSlice(Slice):
    """A slice whose NWell band ends before an island on VDDL, with the rings cut around the island."""

    def __init__(self, context, name, main_end, island_left, sites):
        super().__init__(context, name, sites, PORTS)
        self.main_end = main_end
        self.island_left = island_left

    def island_box(self, box):
        return (snap(self.island_left + box[0]), box[1], snap(self.island_left + box[2]), box[3])

    def frame(self):
        t = self.template
        rules = self.rules
        self.boundary()
        self.rails()
        half = t.vddl_width / 2
        self.canvas.pin("Metal3", "VDDL", 0, t.vddl_y - half, self.width, t.vddl_y + half)

        # Band and PMOS ring up to the gap
        band_end = snap(self.island_left + t.island_band_end)
        if band_end - t.nwell_overhang < self.main_end - 1e-9:
            raise DrawError(f"{self.name}: the band ends at {band_end} before the PMOS ring at {self.main_end}")
        self.canvas.rect("NWell", -t.nwell_overhang, t.nwell_lower, band_end, t.height + t.nwell_overhang)
        ring_end = snap(band_end - t.nwell_overhang)
        self.pmos_ring = ring(self.canvas, rules, t, "ntap", (0, t.ntap_bottom, ring_end, t.height))
        inset = rules[t.pmos_inset_rule]
        self.canvas.rect("pSD", t.ring_width + inset, t.ntap_bottom + t.ring_width + inset,
                         ring_end - t.ring_width - inset, t.height - t.ring_width - inset)

        # NMOS ring cut before the island, and a closed ring after it
        self.nmos_ring = ring(self.canvas, rules, t, "ptap", (0, 0, snap(self.island_left + t.island_ptap_end), t.ptap_top))
        start = snap(self.island_left + t.island_ptap_start)
        if self.width - start < 2 * t.ring_width + rules.Act_a:
            raise DrawError(f"{self.name}: no room for the ptap ring after the island")
        ring(self.canvas, rules, t, "ptap", (start, 0, self.width, t.ptap_top))
        self.tie_under_island(snap(self.island_left + t.island_ptap_end), start)

        # Island on VDDL
        well = self.island_box(t.island_well)
        if self.width - well[2] < t.island_spacing + t.nwell_overhang - 1e-9:
            raise DrawError(f"{self.name}: the island ends {self.width - well[2]:.3f} um before the slice edge")
        self.canvas.rect("NWell", *well)
        outer = self.island_box(t.island_ring)
        if min(outer[0] - well[0], outer[1] - well[1], well[2] - outer[2], well[3] - outer[3]) < rules.NW_e - 1e-9:
            raise DrawError(f"{self.name}: the island's NWell encloses its ring by less than NW.e")
        self.island_ring = ring(self.canvas, rules, t, "ntap", outer)
        self.canvas.rect("pSD", *self.island_box(t.island_implant))


    def tie_under_island(self, left, right):
        """Join the two ptap rings along the VSS edge, under the island.

        Without it the slice would have no Activ at its VSS edge there, and a ring of a row that shares the
        rail could meet one of these rings corner to corner on the site grid.
        """
        t = self.template
        rules = self.rules
        width = t.ring_width
        if t.island_well[1] - width < rules.NW_f - 1e-9:
            raise DrawError(f"{self.name}: the tie under the island comes within NW.f of its NWell")
        self.canvas.rect("Activ", left - width, 0, right + width, width)
        grow = rules[t.ring_enclosure_rule]
        self.canvas.rect("pSD", left - width, -grow, right + width, width + grow)
        contact = rules.Cnt_a
        y = width / 2
        xs = contact_positions(left - width / 2, right + width / 2, t.contact_pitch, contact + rules.Cnt_b)
        for x in xs:
            self.canvas.rect("Cont", x - contact / 2, y - contact / 2, x + contact / 2, y + contact / 2)
        cap = contact / 2 + rules.M1_c1
        self.canvas.rect("Metal1", xs[0] - cap, y - cap, xs[-1] + cap, y + cap)


def layout_columns(template, rules):
    """The end of the PMOS ring, the island's left edge and source column, MN2's first column and the sites."""
    t = template
    half_square = (rules.Cnt_a + 2 * rules.Cnt_c) / 2
    pmos_margin = t.ring_width + rules[t.pmos_inset_rule] + rules.pSD_c + half_square
    nmos_margin = t.ring_width + rules[t.ring_enclosure_rule] + rules.pSD_d + half_square
    last_pmos = max(first + span(items) for first, items in PMOS)
    last_nmos = max(first + span(items) for first, items in NMOS)
    main_end = snap(t.pin_offset + last_pmos * t.pin_pitch + pmos_margin)
    band_end = main_end + t.nwell_overhang

    # The island's source column sits as far left as the spacing to the band allows
    source = snap(t.island_implant[0] + rules.pSD_c + half_square)
    column = math.ceil(round((band_end - t.island_band_end + source - t.pin_offset) / t.pin_pitch, 6))
    island_left = snap(t.pin_offset + column * t.pin_pitch - source)

    # MN1 and MN2 as close to the island as the cut ptap ring allows
    last = math.floor(round((island_left + t.island_ptap_end - nmos_margin - t.pin_offset) / t.pin_pitch, 6))
    partner = last - span(PARTNER)
    if partner < last_nmos + 2:
        raise DrawError(f"MN1 and MN2 from column {partner} would overlap the NMOS strips, which end at column {last_nmos}")
    sites = math.ceil(round((island_left + t.island_slice_end) / t.site_width, 6))
    return main_end, island_left, column, partner, sites


def island_device(cell, column):
    """MP2 in the island: its source tied to the island ring, its gate and drain offered to the router."""
    rules = cell.rules
    t = cell.template
    inner = cell.island_ring
    hole_bottom = inner.bottom + t.ring_width / 2
    base = snap(hole_bottom + rules[t.pmos_inset_rule] + rules.pSD_i)
    limit = inner.top - inner.metal_inner - rules.M1_b - least_pad_half(rules)
    x = [snap(t.pin_offset + (column + k) * t.pin_pitch) for k in range(3)]
    gate = ISLAND[1]
    segments = [Segment(x[0], x[2], gate.width, [(x[1], gate.length, gate.net)])]
    drawn = strip(cell.canvas, rules, "pmos", "top", base, limit, segments, {gate.net: x[1]}, t.gate_spacing)
    source = drawn.columns[x[0]]
    cell.canvas.rect("Metal1", source.metal[0], inner.bottom, source.metal[2], source.metal[3])
    pad = drawn.pads[gate.net]
    drain = drawn.columns[x[2]]
    return [Pin(gate.net, pad.x, pad.y, "bottom"), Pin(ISLAND[2], drain.x, drain.contacts[-1], "bottom")], x[0]


def vddl_tap(cell, x):
    """Join the island ring to the VDDL track: Via1 on the ring's top side, Metal2 up, Via2 to Metal3."""
    rules = cell.rules
    t = cell.template
    y_ring = cell.island_ring.top
    via1(cell.canvas, rules, x, y_ring, metal1_long="x")
    half = rules.Vn_a / 2
    low = y_ring - half - rules.Vn_c1
    high = max(t.vddl_y + half + rules.Vn_c1, low + rules.Mn_d / rules.Mn_a + 0.01)
    # One strip of the least Metal2 width serves both vias, so that no wider landing comes near the branches beside it
    cell.canvas.rect("Metal2", x - rules.Mn_a / 2, low, x + rules.Mn_a / 2, high)
    cell.canvas.rect("Via2", x - half, t.vddl_y - half, x + half, t.vddl_y + half)


def build(context, name):
    t = context.template
    rules = context.rules
    main_end, island_left, island_column, partner, sites = layout_columns(t, rules)
    cell = IslandSlice(context, name, main_end, island_left, sites)
    cell.frame()

    # Main rows, MN2 in the ptap ring under the gap, MP2 in the island
    rows = Rows(cell)
    for first, items in NMOS:
        rows.row("nmos", first, items)
    for first, items in PMOS:
        rows.row("pmos", first, items)
    rows.row("nmos", partner, PARTNER)
    pins, source_x = island_device(cell, island_column)
    vddl_tap(cell, source_x)

    route_rows(cell, rows, rows.pins + pins)
    return cell
