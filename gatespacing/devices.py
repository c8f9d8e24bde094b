"""Device primitives"""

import math
from collections import defaultdict
from dataclasses import dataclass, field

import gdstk

from .tech import LAYERS
from .template import GRID, snap


class DrawError(Exception):
    pass


class Canvas:
    """A gdstk cell with layers addressed by the kit's names."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.boxes = defaultdict(list)
        self.labels = []

    def rect(self, layer, x0, y0, x1, y1):
        box = (snap(x0), snap(y0), snap(x1), snap(y1))
        if box[2] <= box[0] or box[3] <= box[1]:
            raise DrawError(f"empty {layer} rectangle {box} in {self.cell.name}")
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle(box[:2], box[2:], layer=number, datatype=datatype))
        self.boxes[layer].append(box)
        return box

    def frame(self, layer, outer, inner):
        """Draw a closed rectangular frame as four overlapping sides."""
        x0, y0, x1, y1 = outer
        u0, v0, u1, v1 = inner
        if not (x0 < u0 < u1 < x1 and y0 < v0 < v1 < y1):
            raise DrawError(f"{layer} frame {outer} does not enclose {inner}")
        self.rect(layer, x0, y0, u0, y1)
        self.rect(layer, u1, y0, x1, y1)
        self.rect(layer, u0, y0, u1, v0)
        self.rect(layer, u0, v1, u1, y1)

    def label(self, layer, text, x, y):
        number, datatype = LAYERS[layer + ".text"]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))
        self.labels.append((layer, text, snap(x), snap(y)))

    def pin(self, layer, text, x0, y0, x1, y1):
        self.rect(layer, x0, y0, x1, y1)
        self.rect(layer + ".pin", x0, y0, x1, y1)
        self.label(layer, text, (x0 + x1) / 2, (y0 + y1) / 2)


def contact_positions(start, end, pitch, least):
    """Evenly spaced contact centres from start to end, both included, no farther apart than pitch.

    Centres closer than least, the contact size plus its spacing, are refused.
    """
    length = end - start
    if length < 0:
        raise DrawError(f"contact row runs backwards from {start} to {end}")
    intervals = max(1, math.ceil(round(length / pitch, 6)))
    centres = [snap(start + length * k / intervals) for k in range(intervals + 1)]
    if length > 0 and min(b - a for a, b in zip(centres, centres[1:])) < least - 1e-9:
        raise DrawError(f"contacts from {start} to {end} cannot be {pitch} apart and {least} apart")
    return centres


def via1_boxes(rules, x, y, metal1_long="y", metal2_long="y"):
    """Boxes of a Via1 and its landings, by layer; each landing has its end cap along its long axis."""
    half = rules.V1_a / 2
    boxes = [("Via1", (x - half, y - half, x + half, y + half))]
    for layer, side, cap, long_axis in (
        ("Metal1", rules.V1_c, rules.V1_c1, metal1_long),
        ("Metal2", rules.Vn_c, rules.Vn_c1, metal2_long),
    ):
        across = half + side
        along = half + cap
        if long_axis == "y":
            boxes.append((layer, (x - across, y - along, x + across, y + along)))
        else:
            boxes.append((layer, (x - along, y - across, x + along, y + across)))
    return [(layer, tuple(snap(v) for v in box)) for layer, box in boxes]


def via1(canvas, rules, x, y, metal1_long="y", metal2_long="y"):
    """Via1 with its Metal1 and Metal2 landings."""
    for layer, box in via1_boxes(rules, x, y, metal1_long, metal2_long):
        canvas.rect(layer, *box)


@dataclass
class Ring:
    """A drawn ring: its contact centre line, and how far its Metal1 reaches out from and in from that line."""

    kind: str
    left: float
    bottom: float
    right: float
    top: float
    metal_cap: float
    metal_inner: float


@dataclass
class Mosfet:
    """Where a drawn transistor's terminals are, for the cell that routes it."""

    kind: str
    gates: list
    diffusion_columns: list
    activ: tuple
    pad: tuple
    column_metal: list = field(default_factory=list)


def _contact_rows(rules, width):
    """Contact rows of a source or drain column: count, and the Metal1 span from the Activ's lower edge."""
    contact = rules.Cnt_a
    rows = max(1, int((width - 2 * rules.Cnt_c + rules.Cnt_b) // (contact + rules.Cnt_b) + 1e-9))
    span = rows * contact + (rows - 1) * rules.Cnt_b
    first = (width - span) / 2
    bottom, top = first - rules.M1_c1, first + span + rules.M1_c1
    shortfall = rules.M1_d / contact - (top - bottom)
    if shortfall > 0:
        grow = snap(shortfall / 2 + GRID)
        bottom, top = bottom - grow, top + grow
    return rows, first, bottom, top


def pad_metal_half(rules):
    """Half the side of a poly pad's square Metal1, large enough for the kit's least Metal1 area."""
    return snap(math.sqrt(rules.M1_d) / 2 + 0.01)


def least_pad_half(rules):
    """Half the side of the least square Metal1 pad that holds the kit's least Metal1 area."""
    return snap(math.sqrt(rules.M1_d) / 2 + GRID)


def pad_offset(rules, width):
    """Distance from the Activ edge to the centre of the poly pad beyond it."""
    _, _, bottom, top = _contact_rows(rules, width)
    column_overhang = max(top - width, -bottom)
    return snap(max(rules.Cnt_e + rules.Cnt_a / 2, column_overhang + rules.M1_b + pad_metal_half(rules)))


def pad_clearance(rules, width):
    """Least distance from the Activ edge to a ring's inner Activ edge and to its Metal1 on the pad side."""
    pad_half = rules.Cnt_a / 2 + rules.Cnt_d
    offset = pad_offset(rules, width)
    return snap(offset + pad_half + rules.Gat_d), snap(offset + pad_metal_half(rules) + rules.M1_b)


def mosfet(canvas, rules, template, kind, x_first_gate, y_bottom, width, length, fingers=1, pad_side="top"):
    """Draw a MOSFET with vertical straight gates, contacted source and drain columns and one poly pad.

    Fingers share their source and drain columns. Columns alternate source and drain, starting with source.
    """
    if kind not in ("nmos", "pmos"):
        raise DrawError(f"unknown device kind {kind}")
    if pad_side not in ("top", "bottom"):
        raise DrawError(f"pad side {pad_side} is neither top nor bottom")
    contact = rules.Cnt_a
    if width < contact + 2 * rules.Cnt_c - 1e-9:
        raise DrawError(f"{kind} width {width} is too narrow for a source or drain contact")

    extension = rules.Cnt_f + contact + rules.Cnt_c
    pitch = snap(max(length + 2 * rules.Cnt_f + contact, length + template.gate_spacing))
    gates = [snap(x_first_gate + k * pitch) for k in range(fingers)]
    columns = [snap(gates[0] - length / 2 - rules.Cnt_f - contact / 2)]
    columns += [snap(g + length / 2 + rules.Cnt_f + contact / 2) for g in gates]
    x0 = gates[0] - length / 2 - extension
    x1 = gates[-1] + length / 2 + extension
    y1 = y_bottom + width
    canvas.rect("Activ", x0, y_bottom, x1, y1)

    # Source and drain contacts
    rows, first, metal_bottom, metal_top = _contact_rows(rules, width)
    column_metal = []
    for x in columns:
        for k in range(rows):
            y = y_bottom + first + k * (contact + rules.Cnt_b)
            canvas.rect("Cont", x - contact / 2, y, x + contact / 2, y + contact)
        column_metal.append(canvas.rect("Metal1", x - contact / 2, y_bottom + metal_bottom,
                                        x + contact / 2, y_bottom + metal_top))

    # Gate poly and its contact pad
    pad_size = contact + 2 * rules.Cnt_d
    pad_x = (gates[0] + gates[-1]) / 2
    half = pad_metal_half(rules)
    if pad_side == "top":
        centre = snap(y1 + pad_offset(rules, width))
        for g in gates:
            canvas.rect("GatPoly", g - length / 2, y_bottom - rules.Gat_c, g + length / 2, centre)
    else:
        centre = snap(y_bottom - pad_offset(rules, width))
        for g in gates:
            canvas.rect("GatPoly", g - length / 2, centre, g + length / 2, y1 + rules.Gat_c)
    canvas.rect("GatPoly", min(gates[0] - length / 2, pad_x - pad_size / 2), centre - pad_size / 2,
                max(gates[-1] + length / 2, pad_x + pad_size / 2), centre + pad_size / 2)
    canvas.rect("Cont", pad_x - contact / 2, centre - contact / 2, pad_x + contact / 2, centre + contact / 2)
    pad_metal = canvas.rect("Metal1", pad_x - half, centre - half, pad_x + half, centre + half)

    return Mosfet(kind, gates, columns, (snap(x0), snap(y_bottom), snap(x1), snap(y1)),
                  (pad_x, centre, pad_metal), column_metal)


def ring(canvas, rules, template, kind, box, width=None, pitch=None):
    """Draw a closed ptap1 or ntap1 ring whose outer edge is box, with contacts on its centre line.

    Returns the ring's centre line, for the straps that tie devices to it.
    """
    if kind not in ("ptap", "ntap"):
        raise DrawError(f"unknown ring kind {kind}")
    width = width if width is not None else template.ring_width
    pitch = pitch if pitch is not None else template.contact_pitch
    x0, y0, x1, y1 = box
    inner = (x0 + width, y0 + width, x1 - width, y1 - width)
    if inner[2] - inner[0] <= 0 or inner[3] - inner[1] <= 0:
        raise DrawError(f"{kind} ring {box} has no room inside")
    canvas.frame("Activ", box, inner)
    if kind == "ptap":
        grow = rules[template.ring_enclosure_rule]
        canvas.frame("pSD", (x0 - grow, y0 - grow, x1 + grow, y1 + grow),
                     (inner[0] + grow, inner[1] + grow, inner[2] - grow, inner[3] - grow))

    # Contacts on the centre line, one at each corner
    half = width / 2
    left, right, bottom, top = x0 + half, x1 - half, y0 + half, y1 - half
    least = rules.Cnt_a + rules.Cnt_b
    centres = set()
    for x in contact_positions(left, right, pitch, least):
        centres.add((x, snap(bottom)))
        centres.add((x, snap(top)))
    for y in contact_positions(bottom, top, pitch, least):
        centres.add((snap(left), y))
        centres.add((snap(right), y))
    contact = rules.Cnt_a
    for x, y in sorted(centres):
        canvas.rect("Cont", x - contact / 2, y - contact / 2, x + contact / 2, y + contact / 2)

    # Metal1 over the contacts. The sides along the slice edges stay at the contact width so that
    # abutted rings keep Metal1 spacing; the other two carry, on their outer edge only, the end cap
    # that corner contacts need.
    side = contact / 2 + rules.M1_c
    cap = contact / 2 + rules.M1_c1
    canvas.frame("Metal1", (left - side, bottom - cap, right + side, top + cap),
                 (left + side, bottom + side, right - side, top - side))
    return Ring(kind, snap(left), snap(bottom), snap(right), snap(top), cap, side)


@dataclass
class Segment:
    """Diffusion between two contacted columns, crossed by gates of one width: (x, length, group) each."""

    left: float
    right: float
    width: float
    gates: list


@dataclass
class Column:
    x: float
    contacts: list
    metal: tuple


@dataclass
class Pad:
    x: float
    y: float
    metal: tuple


@dataclass
class Strip:
    kind: str
    columns: dict
    pads: dict
    gates: list


def column_contacts(rules, width):
    """Contact centres of a column, as distances from the Activ edge that the strip starts from."""
    contact = rules.Cnt_a
    square = contact + 2 * rules.Cnt_c
    if width < square - 1e-9:
        return [square / 2]
    rows, first, _, _ = _contact_rows(rules, width)
    start = snap(first + contact / 2)
    return [snap(start + k * (contact + rules.Cnt_b)) for k in range(rows)]


def strip(canvas, rules, kind, pad_side, base, limit, segments, pads, gate_space):
    """Draw one Activ strip of contacted columns and vertical gates, with a poly pad for each gate group.

    The Activ starts at base, on the side away from the pads. Below the contact size a segment narrows
    between contact squares, as the kit's own devices are drawn. Gates of one group are joined by a
    poly bar beside the strip, whose pad centre may reach limit and no farther.
    """
    if kind not in ("nmos", "pmos"):
        raise DrawError(f"unknown device kind {kind}")
    if pad_side not in ("top", "bottom"):
        raise DrawError(f"pad side {pad_side} is neither top nor bottom")
    sign = 1 if pad_side == "top" else -1
    contact = rules.Cnt_a
    square = contact + 2 * rules.Cnt_c
    half_square = square / 2

    def span(near, far):
        a, b = base + sign * near, base + sign * far
        return (min(a, b), max(a, b))

    # Diffusion, and the channel of each gate
    gates = []
    widths = {}
    extents = []
    reach = max(rules.Cnt_e + contact / 2, contact / 2 + rules.Cnt_d + rules.Gat_d)
    for segment in segments:
        if segment.right <= segment.left or segment.width < rules.Act_a - 1e-9:
            raise DrawError(f"{kind} segment {segment} is empty or narrower than Activ allows")
        if segment.width < square - 1e-9:
            low, high = span((square - segment.width) / 2, (square + segment.width) / 2)
            canvas.rect("Activ", segment.left, low, segment.right, high)
            square_low, square_high = span(0, square)
            for x in (segment.left, segment.right):
                canvas.rect("Activ", x - half_square, square_low, x + half_square, square_high)
            clearance = half_square + rules.Gat_d
            extents.append(((segment.left - half_square, segment.right + half_square), square))
        else:
            low, high = span(0, segment.width)
            canvas.rect("Activ", segment.left - half_square, low, segment.right + half_square, high)
            clearance = contact / 2 + rules.Cnt_f
            extents.append(((segment.left - half_square, segment.right + half_square), segment.width))
        # A column between segments takes the contacts of the wider one, whose Activ covers it whole
        for x in (segment.left, segment.right):
            widths[x] = max(widths.get(x, segment.width), segment.width)
        lengths = {g[0]: g[1] for g in segment.gates}
        xs = sorted(lengths)
        for x, length, group in segment.gates:
            if x - length / 2 - segment.left < clearance - 1e-9 or segment.right - x - length / 2 < clearance - 1e-9:
                raise DrawError(f"{kind} gate at x = {x} comes too close to a contact")
            gates.append((x, length, group, low, high))
        for a, b in zip(xs, xs[1:]):
            if b - lengths[b] / 2 - (a + lengths[a] / 2) < gate_space - 1e-9:
                raise DrawError(f"{kind} gates at x = {a} and {b} are closer than {gate_space}")

    # Gates of neighbouring segments across a shared column keep the spacing too
    ordered = sorted(gates)
    for a, b in zip(ordered, ordered[1:]):
        if b[0] - b[1] / 2 - (a[0] + a[1] / 2) < gate_space - 1e-9:
            raise DrawError(f"{kind} gates at x = {a[0]} and {b[0]} are closer than {gate_space}")

    # Contacted columns
    columns = {}
    least_metal = rules.M1_d / contact
    for x in sorted(widths):
        centres = [snap(base + sign * d) for d in column_contacts(rules, widths[x])]
        for y in centres:
            canvas.rect("Cont", x - contact / 2, y - contact / 2, x + contact / 2, y + contact / 2)
        bottom = min(centres) - contact / 2 - rules.M1_c1
        top = max(centres) + contact / 2 + rules.M1_c1
        shortfall = least_metal - (top - bottom)
        if shortfall > 0:
            grow = snap(shortfall / 2 + GRID)
            bottom, top = bottom - grow, top + grow
        metal = canvas.rect("Metal1", x - contact / 2 - rules.M1_c, bottom, x + contact / 2 + rules.M1_c, top)
        columns[x] = Column(x, sorted(centres), metal)

    # Gate poly, and each group's pad just beyond the Activ that its bar passes
    pad_half = contact / 2 + rules.Cnt_d
    metal_half = least_pad_half(rules)
    placed = {}
    for group, pad_x in pads.items():
        members = [g for g in gates if g[2] == group]
        if not members:
            raise DrawError(f"{kind} pad for gate group {group} has no gate")
        left = min([g[0] - g[1] / 2 for g in members] + [pad_x - pad_half])
        right = max([g[0] + g[1] / 2 for g in members] + [pad_x + pad_half])
        under = [w for (x0, x1), w in extents if x0 < right + rules.Gat_d and left - rules.Gat_d < x1]
        pad_y = snap(base + sign * (max(under) + reach))
        if sign * (pad_y - limit) > 1e-9:
            raise DrawError(f"{kind} pad of {group} at y = {pad_y} passes the limit {limit}")
        canvas.rect("GatPoly", left, pad_y - pad_half, right, pad_y + pad_half)
        for x, length, _, low, high in members:
            far = low - rules.Gat_c if sign > 0 else high + rules.Gat_c
            canvas.rect("GatPoly", x - length / 2, min(pad_y, far), x + length / 2, max(pad_y, far))
        canvas.rect("Cont", pad_x - contact / 2, pad_y - contact / 2, pad_x + contact / 2, pad_y + contact / 2)
        metal = canvas.rect("Metal1", pad_x - metal_half, pad_y - metal_half, pad_x + metal_half, pad_y + metal_half)
        placed[group] = Pad(snap(pad_x), snap(pad_y), metal)
    missing = {g[2] for g in gates} - set(pads)
    if missing:
        raise DrawError(f"{kind} gate groups {sorted(missing)} have no pad")
    return Strip(kind, columns, placed, [(g[0], g[1], g[2]) for g in gates])
