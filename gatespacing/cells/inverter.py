"""Inverter slices"""

from ..devices import mosfet, via1
from ..template import snap
from .slice import SUPPLIES, Slice

# Drawn sizes in um, as the kit's inverter of drive 1
NMOS_WIDTH = 0.74
PMOS_WIDTH = 1.12
LENGTH = 0.13


def build(context, name, fingers=1):
    rules = context.rules
    t = context.template
    ports = [("A", "INPUT", "SIGNAL"), ("Y", "OUTPUT", "SIGNAL")] + SUPPLIES
    cell = Slice(context, name, 5, ports)
    cell.ringed_frame()
    canvas = cell.canvas
    tracks = t.pin_tracks(cell.width)
    gate_x = tracks[2]
    output_x = tracks[3]

    # NMOS at the top of its ring, pad facing the PMOS
    nmos_ring_metal_bottom = t.ptap_top - t.ring_width / 2 - cell.nmos_ring[4]
    pad_half = snap(0.5 * rules.M1_d ** 0.5 + 0.01)
    pad_centre = nmos_ring_metal_bottom - rules.M1_b - pad_half
    top = snap(pad_centre - rules.Cnt_a / 2 - max(rules.Cnt_e, pad_half - rules.Cnt_a / 2 + rules.M1_b + rules.M1_c1 - rules.Cnt_c))
    nmos = mosfet(canvas, rules, t, "nmos", gate_x, top - NMOS_WIDTH, NMOS_WIDTH, LENGTH, fingers, "top")

    # PMOS at the bottom of its ring, pad facing the NMOS
    pmos_ring_metal_top = t.ntap_bottom + t.ring_width / 2 + cell.pmos_ring[4]
    pad_centre = pmos_ring_metal_top + rules.M1_b + pad_half
    bottom = snap(pad_centre + rules.Cnt_a / 2 + max(rules.Cnt_e, pad_half - rules.Cnt_a / 2 + rules.M1_b + rules.M1_c1 - rules.Cnt_c))
    pmos = mosfet(canvas, rules, t, "pmos", gate_x, bottom, PMOS_WIDTH, LENGTH, fingers, "bottom")

    # Sources to their rings
    ring_metal = cell.nmos_ring[4]
    for k in range(0, len(nmos.column_metal), 2):
        x0, y0, x1, y1 = nmos.column_metal[k]
        canvas.rect("Metal1", x0, cell.nmos_ring[1] - ring_metal, x1, y1)
        x0, y0, x1, y1 = pmos.column_metal[k]
        canvas.rect("Metal1", x0, y0, x1, cell.pmos_ring[3] + ring_metal)

    # Drains to the output track
    drains = []
    for device in (nmos, pmos):
        metal = device.column_metal[1:][::2]
        x_left = min(m[0] for m in metal)
        y_mid = snap((metal[0][1] + metal[0][3]) / 2)
        half = rules.V1_a / 2 + rules.V1_c1
        canvas.rect("Metal1", x_left, y_mid - half, output_x + half, y_mid + half)
        via1(canvas, rules, output_x, y_mid, metal1_long="x")
        drains.append(y_mid)

    # Input pads to the input track
    for device in (nmos, pmos):
        via1(canvas, rules, gate_x, device.pad[1])

    half = t.pin_width / 2
    cap = rules.V1_a / 2 + rules.Vn_c1
    canvas.pin("Metal2", "A", gate_x - half, nmos.pad[1] - cap, gate_x + half, pmos.pad[1] + cap)
    canvas.pin("Metal2", "Y", output_x - half, drains[0] - cap, output_x + half, drains[1] + cap)
    return cell
