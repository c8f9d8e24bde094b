"""Well and substrate tap"""

from ..devices import contact_positions
from .slice import SUPPLIES, Slice


def build(context, name):
    rules = context.rules
    t = context.template
    cell = Slice(context, name, 2, SUPPLIES, lef_class="CORE WELLTAP")
    cell.boundary()
    cell.rails()
    cell.nwell_band()
    canvas = cell.canvas
    tie = 2 * t.ring_width
    contact = rules.Cnt_a

    # Ties under both rails, two contact rows each
    for bottom, implant in ((0, True), (t.height - tie, False)):
        canvas.rect("Activ", 0, bottom, cell.width, bottom + tie)
        if implant:
            grow = rules[t.ring_enclosure_rule]
            canvas.rect("pSD", -grow, bottom - grow, cell.width + grow, bottom + tie + grow)
        rows = [bottom + t.ring_width / 2, bottom + tie - t.ring_width / 2]
        tracks = t.pin_tracks(cell.width)
        columns = contact_positions(tracks[0], tracks[-1], t.contact_pitch, contact + rules.Cnt_b)
        for y in rows:
            for x in columns:
                canvas.rect("Cont", x - contact / 2, y - contact / 2, x + contact / 2, y + contact / 2)
        canvas.rect("Metal1", columns[0] - contact / 2 - rules.M1_c1, rows[0] - contact / 2,
                    columns[-1] + contact / 2 + rules.M1_c1, rows[1] + contact / 2)
    return cell
