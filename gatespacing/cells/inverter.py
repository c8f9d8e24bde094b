"""Inverter slices"""

from ..devices import mosfet, pad_clearance, via1
from ..template import snap
from .slice import SUPPLIES, Slice

# Drawn sizes in um, as the kit's inverter of drive 1
NMOS_WIDTH = 0.74
PMOS_WIDTH = 1.12
LENGTH = 0.13


def build(context, name):
    rules = context.rules
    t = context.template
    ports = [("A", "INPUT", "SIGNAL"), ("Y", "OUTPUT", "SIGNAL")] + SUPPLIES
    cell = Slice(context, name, 5, ports)
    cell.ringed_frame()
    canvas = cell.canvas
    tracks = t.pin_tracks(cell.width)
    gate_x = tracks[2]
    output_x = tracks[3]

    # NMOS at the top of its ring and PMOS at the bottom of its own, pads facing each other
    lower, upper = cell.nmos_ring, cell.pmos_ring
    to_activ, to_metal = pad_clearance(rules, NMOS_WIDTH)
    top = snap(min(t.ptap_top - t.ring_width - to_activ, lower.top - lower.metal_cap - to_metal))
    nmos = mosfet(canvas, rules, t, "nmos", gate_x, top - NMOS_WIDTH, NMOS_WIDTH, LENGTH, pad_side="top")
    to_activ, to_metal = pad_clearance(rules, PMOS_WIDTH)
    bottom = snap(max(t.ntap_bottom + t.ring_width + to_activ, upper.bottom + upper.metal_cap + to_metal))
    pmos = mosfet(canvas, rules, t, "pmos", gate_x, bottom, PMOS_WIDTH, LENGTH, pad_side="bottom")

    # Sources to their rings
    for k in range(0, len(nmos.column_metal), 2):
        x0, y0, x1, y1 = nmos.column_metal[k]
        canvas.rect("Metal1", x0, lower.bottom - lower.metal_cap, x1, y1)
        x0, y0, x1, y1 = pmos.column_metal[k]
        canvas.rect("Metal1", x0, y0, x1, upper.top + upper.metal_cap)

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
