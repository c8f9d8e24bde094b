"""Antenna diode slice"""

import math

from ..devices import DrawError, column_contacts, ring, via1
from ..template import snap
from .slice import SUPPLIES, Slice

# Drawn N+ diode in um, the kit's dantenna
WIDTH = 0.30
LENGTH = 2.40


def margin(context):
    """Least distance from the slice edge to the diode's Activ: ring, its pSD frame and the pSD space to N+Activ."""
    t = context.template
    return snap(t.ring_width + context.rules[t.ring_enclosure_rule] + context.rules.pSD_d)


def build(context, name):
    rules = context.rules
    t = context.template
    edge = margin(context)
    sites = math.ceil(round((WIDTH + 2 * edge) / t.site_width, 6))
    ports = [("A", "INPUT", "SIGNAL")] + SUPPLIES
    cell = Slice(context, name, sites, ports, lef_class="CORE ANTENNACELL")
    cell.boundary()
    cell.rails()
    cell.nwell_band()
    cell.nmos_ring = ring(cell.canvas, rules, t, "ptap", (0, 0, cell.width, t.ptap_top))
    cell.pmos_ring = ring(cell.canvas, rules, t, "ntap", (0, t.ntap_bottom, cell.width, t.height))
    canvas = cell.canvas

    # Diode centred on the pin track nearest the slice's middle, and in its ring's hole
    tracks = t.pin_tracks(cell.width)
    x = min(tracks, key=lambda track: abs(track - cell.width / 2))
    bottom = snap((t.ptap_top - LENGTH) / 2)
    x0, x1 = snap(x - WIDTH / 2), snap(x + WIDTH / 2)
    if x0 < edge - 1e-9 or x1 > cell.width - edge + 1e-9 or bottom < edge - 1e-9:
        raise DrawError(f"{name}: a diode of {WIDTH} by {LENGTH} um does not fit its ptap1 ring")
    diode = canvas.rect("Activ", x0, bottom, x1, bottom + LENGTH)
    canvas.rect("Recog.diode", *diode)
    cell.diode = diode

    # Contact column and its Metal1
    contact = rules.Cnt_a
    centres = [snap(bottom + d) for d in column_contacts(rules, LENGTH)]
    for y in centres:
        canvas.rect("Cont", x - contact / 2, y - contact / 2, x + contact / 2, y + contact / 2)
    metal_bottom = centres[0] - contact / 2 - rules.M1_c1
    metal_top = centres[-1] + contact / 2 + rules.M1_c1
    canvas.rect("Metal1", x - contact / 2 - rules.M1_c, metal_bottom, x + contact / 2 + rules.M1_c, metal_top)

    # Input pin over the column, joined by one Via1 at its middle
    middle = snap(bottom + LENGTH / 2)
    via1(canvas, rules, x, middle)
    half = t.pin_width / 2
    length = max(t.pin_min_length, metal_top - metal_bottom)
    canvas.pin("Metal2", "A", x - half, middle - length / 2, x + half, middle + length / 2)
    return cell
