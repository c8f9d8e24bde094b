"""Filler and row end"""

from ..devices import contact_positions, ring
from .slice import SUPPLIES, Slice


def edge_ties(cell, context):
    """Tap strips along both rails, flush with the ring sides of the neighbours.

    A slice with no Activ at its rails would let the rings of two rows that share a rail meet corner to corner.
    """
    t = context.template
    rules = context.rules
    canvas = cell.canvas
    contact = rules.Cnt_a
    columns = contact_positions(t.pin_offset, cell.width - t.pin_offset, t.contact_pitch, contact + rules.Cnt_b)
    for bottom in (0, t.height - t.ring_width):
        canvas.rect("Activ", 0, bottom, cell.width, bottom + t.ring_width)
        y = bottom + t.ring_width / 2
        for x in columns:
            canvas.rect("Cont", x - contact / 2, y - contact / 2, x + contact / 2, y + contact / 2)
        reach = contact / 2 + rules.M1_c1
        canvas.rect("Metal1", columns[0] - contact / 2 - rules.M1_c, y - reach, columns[-1] + contact / 2 + rules.M1_c, y + reach)


def fill(context, name):
    """One site of rails, NWell band, tap strips and the pSD row under the ptap rings, so that neighbours merge across it."""
    t = context.template
    cell = Slice(context, name, 1, SUPPLIES, lef_class="CORE SPACER")
    cell.boundary()
    cell.rails()
    cell.nwell_band()
    edge_ties(cell, context)
    grow = context.rules[t.ring_enclosure_rule]
    cell.canvas.rect("pSD", -grow, -grow, cell.width + grow, t.ptap_top + grow)
    return cell


def end(context, name):
    """Row end: empty closed rings that tie the substrate and the band, which overhangs past the row."""
    t = context.template
    cell = Slice(context, name, 3, SUPPLIES, lef_class="ENDCAP PRE")
    cell.boundary()
    cell.rails()
    cell.nwell_band()
    cell.nmos_ring = ring(cell.canvas, context.rules, t, "ptap", (0, 0, cell.width, t.ptap_top))
    cell.pmos_ring = ring(cell.canvas, context.rules, t, "ntap", (0, t.ntap_bottom, cell.width, t.height))
    return cell
