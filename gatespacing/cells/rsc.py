"""rsc-ls level shifters"""

import math
from dataclasses import dataclass

from ..devices import DrawError, Segment, _column_contacts, strip
from ..router import Channel, Pin, Track, route
from ..template import snap
from .slice import SUPPLIES, Slice

LENGTH = 0.13


@dataclass
class Gate:
    net: str
    width: float
    length: float = LENGTH


# Drawn sizes in um. A strip lists its column nets and gates in turn, one grid column each, so that every
# terminal sits on a Metal2 track. Each PMOS strip starts the given columns right of the NMOS strip below it.
def rsc_x1():
    return {
        "diode": 20.0,
        "nmos": [
            ["n5", Gate("A", 1.0), "n2", Gate("A", 1.0), "n5", Gate("n4", 1.0), "VSS", Gate("n4", 1.0), "n5"],
            "string",
            ["n3", Gate("n2", 1.0), "VSS", Gate("n3", 0.74), "Y"],
            ["VSS", Gate("n3", 0.15), "n4"],
        ],
        "pmos": [
            (0, ["n1", Gate("A", 1.0), "n2"]),
            (1, ["n2", Gate("n3", 0.15, 0.30), "VDD"]),
            (0, ["n3", Gate("n2", 0.30), "VDD", Gate("n3", 1.12), "Y"]),
            (0, ["VDD", Gate("n3", 0.30), "n4"]),
        ],
    }


def rsc_x4():
    output = [Gate("n3", 0.74), "Y", Gate("n3", 0.74), "VSS", Gate("n3", 0.74), "Y", Gate("n3", 0.74), "VSS"]
    output_p = [Gate("n3", 1.12), "Y", Gate("n3", 1.12), "VDD", Gate("n3", 1.12), "Y", Gate("n3", 1.12), "VDD"]
    return {
        "diode": 28.0,
        "nmos": [
            ["n5", Gate("A", 1.0), "n2", Gate("A", 1.0), "n5", Gate("n4", 1.0), "VSS", Gate("n4", 1.0), "n5"],
            "string",
            ["VSS", Gate("n2", 0.75), "n3", Gate("n2", 0.75), "VSS"] + output,
            ["VSS", Gate("n3", 0.15), "n4"],
        ],
        "pmos": [
            (0, ["n1", Gate("A", 1.0), "n2"]),
            (1, ["n2", Gate("n3", 0.15, 0.30), "VDD"]),
            (2, ["n3", Gate("n2", 0.60), "VDD"] + output_p),
            (0, ["VDD", Gate("n3", 0.30), "n4"]),
        ],
    }


SIZES = {"ls_rsc_x1": rsc_x1, "ls_rsc_x4": rsc_x4}
STRING = 4


class Rows:
    """Columns and rows of one rsc slice."""

    def __init__(self, cell):
        self.cell = cell
        self.rules = cell.rules
        self.t = cell.template
        self.canvas = cell.canvas
        self.pins = []
        rules = self.rules
        pad_half = pad_metal = snap(math.sqrt(rules.M1_d) / 2 + 0.01)
        reach = max(rules.Cnt_e + rules.Cnt_a / 2, rules.Cnt_a / 2 + rules.Cnt_d + rules.Gat_d)

        # Pads face the rings, so that Metal2 climbs over each device to the trunks between the rows
        lower, upper = cell.nmos_ring, cell.pmos_ring
        self.pad_y = {"nmos": snap(lower.bottom + lower.metal_cap + rules.M1_b + pad_metal),
                      "pmos": snap(upper.top - upper.metal_cap - rules.M1_b - pad_half)}
        self.edge = {"nmos": snap(self.pad_y["nmos"] + reach), "pmos": snap(self.pad_y["pmos"] - reach)}

    def x(self, column):
        return snap(self.t.pin_offset + column * self.t.pin_pitch)

    def row(self, kind, first, items):
        """Draw one strip of fingers at one grid column each, and give its terminals to the router."""
        side = "bottom" if kind == "nmos" else "top"
        supply = "VSS" if kind == "nmos" else "VDD"
        nets = items[0::2]
        gates = items[1::2]
        segments, pads = [], {}
        for k, gate in enumerate(gates):
            x = self.x(first + 2 * k + 1)
            segments.append(Segment(self.x(first + 2 * k), self.x(first + 2 * k + 2), gate.width,
                                    [(x, gate.length, gate.net)]))
            pads.setdefault(gate.net, x)
        drawn = strip(self.canvas, self.rules, kind, side, self.edge[kind], self.pad_y[kind], segments, pads,
                      self.t.gate_spacing)
        for k, net in enumerate(nets):
            self.terminal(kind, drawn.columns[self.x(first + 2 * k)], net, supply)
        for net, pad in drawn.pads.items():
            self.pins.append(Pin(net, pad.x, pad.y, side))
        return first + 2 * len(gates)

    def terminal(self, kind, column, net, supply):
        """Tie a supply column to its ring, or offer any other column to the router at its contact nearest the trunks."""
        x0, y0, x1, y1 = column.metal
        ring = self.cell.nmos_ring if kind == "nmos" else self.cell.pmos_ring
        if net == supply:
            if kind == "nmos":
                self.canvas.rect("Metal1", x0, ring.bottom, x1, y1)
            else:
                self.canvas.rect("Metal1", x0, y0, x1, ring.top)
            return
        if kind == "nmos":
            self.pins.append(Pin(net, column.x, column.contacts[-1], "bottom"))
        else:
            self.pins.append(Pin(net, column.x, column.contacts[0], "top"))

    def string(self, first):
        """MN5 to MN8: one narrow strip, its inner nodes uncontacted, its gates as close as the stated spacing allows."""
        rules = self.rules
        square = rules.Cnt_a + 2 * rules.Cnt_c
        offset = square / 2 + rules.Gat_d + LENGTH / 2
        pitch = LENGTH + self.t.gate_spacing
        left = self.x(first)
        gates = [snap(left + offset + k * pitch) for k in range(STRING)]
        right = snap(gates[-1] + offset)
        last = first + round((right - left) / self.t.pin_pitch)
        if abs(self.x(last) - right) > 1e-6:
            raise DrawError(f"the string's far contact at x = {right} is off the track grid")
        pad_column = first + 2
        drawn = strip(self.canvas, self.rules, "nmos", "bottom", self.edge["nmos"], self.pad_y["nmos"],
                      [Segment(left, right, 0.15, [(g, LENGTH, "n3") for g in gates])],
                      {"n3": self.x(pad_column)}, self.t.gate_spacing)
        self.terminal("nmos", drawn.columns[left], "n5", "VSS")
        self.terminal("nmos", drawn.columns[right], "VSS", "VSS")
        self.pins.append(Pin("n3", self.x(pad_column), drawn.pads["n3"].y, "bottom"))
        return last, pad_column

    def diode(self, first, width):
        """D0: an NMOS comb with its gates and drains on a VDD bar above and its sources on an n1 bar below."""
        rules = self.rules
        canvas = self.canvas
        contact = rules.Cnt_a
        edge = self.edge["nmos"]
        ring = self.cell.nmos_ring
        ceiling = ring.top - ring.metal_cap - rules.M1_b
        # The n1 bar runs beside the rail for more than a micron, so it keeps the wide-line spacing
        floor = ring.bottom + ring.metal_cap + rules.M1_e
        bar = snap(rules.V1_a + 2 * rules.V1_c)
        for fingers in range(1, 64):
            finger = snap(width / fingers)
            centres = _column_contacts(rules, finger)
            top = edge + finger
            source_top = edge + max(centres) + contact / 2 + rules.M1_c1
            poly = contact / 2 + rules.Cnt_d
            low = snap(max(source_top + rules.M1_b, top + rules.Cnt_e - (bar - contact) / 2,
                           top + rules.Gat_d + poly - bar / 2))
            drain_bottom = edge + min(centres) - contact / 2 - rules.M1_c1
            if low + bar <= ceiling + 1e-9 and drain_bottom - rules.M1_b >= floor + bar - 1e-9:
                break
        else:
            raise DrawError(f"D0 of {width} um does not fit between the rings")
        if abs(fingers * finger - width) > 0.005 * width:
            raise DrawError(f"D0 drawn as {fingers} x {finger} um is not {width} um")

        pitch = snap(LENGTH + self.t.gate_spacing)
        columns = [snap(self.x(first) + k * pitch) for k in range(fingers + 1)]
        gates = [snap(x + pitch / 2) for x in columns[:-1]]
        half = contact / 2 + rules.Cnt_c
        canvas.rect("Activ", columns[0] - half, edge, columns[-1] + half, edge + finger)
        sources, drains = columns[0::2], columns[1::2]
        for x in columns:
            for d in centres:
                y = snap(edge + d)
                canvas.rect("Cont", x - contact / 2, y - contact / 2, x + contact / 2, y + contact / 2)

        # Bars: n1 below on the sources, VDD above on the drains and the gate contacts
        n1 = (floor, snap(floor + bar))
        vdd = (low, snap(low + bar))
        contact_y = snap(low + bar / 2)
        for x in sources:
            canvas.rect("Metal1", x - contact / 2, n1[0], x + contact / 2, snap(source_top))
        for x in drains:
            canvas.rect("Metal1", x - contact / 2, snap(drain_bottom), x + contact / 2, vdd[1])
        poly = contact / 2 + rules.Cnt_d
        canvas.rect("GatPoly", gates[0] - poly, contact_y - poly, gates[-1] + poly, contact_y + poly)
        for x in gates:
            canvas.rect("GatPoly", x - LENGTH / 2, edge - rules.Gat_c, x + LENGTH / 2, contact_y)
            canvas.rect("Cont", x - contact / 2, contact_y - contact / 2, x + contact / 2, contact_y + contact / 2)
        cap = contact / 2 + rules.M1_c1
        n1_box = canvas.rect("Metal1", sources[0] - contact / 2, n1[0], sources[-1] + contact / 2, n1[1])
        vdd_box = canvas.rect("Metal1", gates[0] - cap, vdd[0], max(drains[-1] + contact / 2, gates[-1] + cap), vdd[1])

        # Taps on the grid columns that the bars hold, every other one free for the n1 branch
        landing = rules.V1_a / 2 + rules.V1_c1
        inside = [c for c in range(first, first + 4 * fingers)
                  if vdd_box[0] + landing <= self.x(c) <= vdd_box[2] - landing]
        n1_columns = [c for c in range(first, first + 4 * fingers)
                      if n1_box[0] + landing <= self.x(c) <= n1_box[2] - landing]
        if not inside or not n1_columns:
            raise DrawError("D0 has no grid column for its taps")
        n1_column = n1_columns[-1]
        for c in inside[::4]:
            if abs(c - n1_column) > 1:
                self.pins.append(Pin("VDD", self.x(c), snap(low + bar / 2), "bottom", metal1_long="x"))
        self.pins.append(Pin("n1", self.x(n1_column), snap(floor + bar / 2), "bottom", metal1_long="x"))
        right = columns[-1] + half
        return math.ceil(round((right + rules.Act_b + half - self.t.pin_offset) / self.t.pin_pitch, 6))


def draw_rows(context, name, sizes, sites, ports):
    cell = Slice(context, name, sites, ports)
    cell.ringed_frame()
    rows = Rows(cell)
    column = rows.diode(1, sizes["diode"])
    last = column
    for item, (offset, pmos) in zip(sizes["nmos"], sizes["pmos"]):
        if item == "string":
            end, _ = rows.string(column)
        else:
            end = rows.row("nmos", column, item)
        last = max(end, rows.row("pmos", column + offset, pmos))
        column = last + 2
    return cell, rows, last


def build(context, name):
    sizes = SIZES[name]()
    t = context.template
    rules = context.rules
    ports = [("A", "INPUT", "SIGNAL"), ("Y", "OUTPUT", "SIGNAL")] + SUPPLIES

    # Draw once on a wide slice to find the last column, then again on a slice that ends one column past it
    _, _, last = draw_rows(context, name, sizes, 400, ports)
    cell, rows, _ = draw_rows(context, name, sizes, last + 2, ports)

    # Trunks between the rows, over the two ring sides that carry the supplies
    lower, upper = cell.nmos_ring, cell.pmos_ring
    tracks = []
    for k in range(1, round(t.height / t.metal1_track)):
        y = snap(k * t.metal1_track)
        if abs(y - lower.top) < 1e-6:
            tracks.append(Track(y, "VSS"))
        elif abs(y - upper.bottom) < 1e-6:
            tracks.append(Track(y, "VDD"))
        elif rows.edge["nmos"] < y < rows.edge["pmos"]:
            tracks.append(Track(y))
    channel = Channel(t.pin_offset, t.pin_pitch, round(cell.width / t.pin_pitch), tracks,
                      list(cell.canvas.boxes["Metal1"]))
    routing = route(rules, channel, rows.pins)
    routing.draw(cell.canvas, rules)

    # Pins A and Y on the branches that join their two rows in one column
    for net in ("A", "Y"):
        branch = min((box for n, layer, box in routing.shapes if n == net and layer == "Metal2"
                      and box[3] - box[1] >= t.pin_min_length), key=lambda b: (b[0], b[1]), default=None)
        if branch is None:
            raise DrawError(f"{name}: no Metal2 branch of {net} is long enough for its pin")
        cell.canvas.pin("Metal2", net, *branch)
    cell.routing = routing
    return cell
