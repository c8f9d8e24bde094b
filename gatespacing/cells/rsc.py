"""rsc-ls level shifters"""

import math
from dataclasses import dataclass

from ..devices import DrawError, Segment, column_contacts, least_pad_half, strip
from ..router import Channel, Pin, Track, route
from ..template import snap
from .slice import SUPPLIES, Slice

LENGTH = 0.13

@dataclass
class Chain:
    """Gates in series on uncontacted diffusion, as close as the stated gate spacing allows: MN5 to MN8."""

    net: str
    count: int
    width: float
    length: float = LENGTH


@dataclass
class Gate:
    """A finger, with the grid columns from the contact before it and to the contact after it."""

    net: str
    width: float
    length: float = LENGTH
    before: int = 1
    after: int = 1


@dataclass(frozen=True)
class Device:
    width: float
    length: float = LENGTH


# Device values in um by instance of the hand schematic, which LVS holds to these
STRING = ("XMN5", "XMN6", "XMN7", "XMN8")
X1 = {
    "XD0": Device(12.0), "XMR": Device(3.0, 1.44), "XMP1": Device(1.0), "XMN1": Device(2.0), "XMN0": Device(2.0),
    **{name: Device(0.15) for name in STRING}, "XMP0": Device(0.15, 0.30), "XMP2": Device(0.30),
    "XMN2": Device(1.0), "XMP4": Device(0.30), "XMN4": Device(0.15), "XMP3": Device(1.12), "XMN3": Device(0.74),
}
X4 = {**X1, "XMP2": Device(0.60), "XMN2": Device(1.5)}
# Devices that a study variant may leave out of the drawing and the schematic alike
OPTIONAL = ("XMR",)


def changed(devices, changes):
    """Device values with changes in the form of the study's variants applied: 'w=2u l=0.5u', or 'omit'."""
    result = dict(devices)
    for name, text in (changes or {}).items():
        if name not in result:
            raise DrawError(f"no device {name} to change")
        if text.split() == ["omit"]:
            if name not in OPTIONAL:
                raise DrawError(f"device {name} cannot be left out")
            del result[name]
            continue
        values = {}
        for assignment in text.split():
            key, _, value = assignment.partition("=")
            if key not in ("w", "l") or key in values or not value.endswith("u"):
                raise DrawError(f"device {name}: cannot draw {assignment!r}, only w=...u and l=...u")
            try:
                values[key] = float(value[:-1])
            except ValueError:
                raise DrawError(f"device {name}: {assignment!r} is not a length in um") from None
            if values[key] <= 0:
                raise DrawError(f"device {name}: {assignment!r} is not a length")
        if not values:
            raise DrawError(f"device {name} has no values to change")
        device = result[name]
        result[name] = Device(values.get("w", device.width), values.get("l", device.length))
    if len({result[name] for name in STRING}) != 1:
        raise DrawError(f"the string {', '.join(STRING)} is drawn as one strip and needs one size")
    return result


def gate(net, device, before=1, after=1):
    return Gate(net, device.width, device.length, before, after)


def reservoir(device, fingers):
    """XMR: PMOS fingers with their diffusion on n1 and their gates on VSS, ending two columns before the first
    strip of the PMOS row, over D0.

    The gates are on VSS rather than on n1 with the diffusion on VDD, because n1 stands only about a threshold
    below VDD, where a PMOS gate on n1 is hardly inverted and holds far less charge.
    """
    finger = Gate("VSS", snap(device.width / fingers), device.length, before=2, after=2)
    return (-2 - 4 * fingers, ["n1"] + [finger, "n1"] * fingers)


# A strip lists its column nets and gates in turn on grid columns, so that every terminal sits on a Metal2
# track. Strips start at the given column counted from the end of D0. Only D0 and MP1 pull n2 up, so n2 is
# kept short, and a free column parts it from n3 where the two would run side by side.
def rsc_x1(changes=None):
    d = changed(X1, changes)
    return {
        "diode": d["XD0"].width,
        "nmos": [
            (0, ["n4", gate("n3", d["XMN4"]), "VSS", gate("n4", d["XMN0"]), "n5", gate("A", d["XMN1"]), "n2"]),
            (9, ["VSS", gate("n2", d["XMN2"], after=2), "n3"]),
            (14, ["Y", gate("n3", d["XMN3"]), "VSS", Chain("n3", 4, d["XMN5"].width), "n5"]),
        ],
        "pmos": [
            (0, ["n4", gate("n3", d["XMP4"]), "VDD"]),
            (4, ["n1", gate("A", d["XMP1"]), "n2", gate("n3", d["XMP0"], before=2), "VDD",
                 gate("n2", d["XMP2"], after=2), "n3"]),
            (14, ["Y", gate("n3", d["XMP3"]), "VDD"]),
            *([reservoir(d["XMR"], 2)] if "XMR" in d else []),
        ],
    }


def rsc_x4(changes=None):
    d = changed(X4, changes)
    n, p = gate("n3", d["XMN3"]), gate("n3", d["XMP3"])
    return {
        "diode": d["XD0"].width,
        "nmos": [
            (0, ["n4", gate("n3", d["XMN4"]), "VSS", gate("n4", d["XMN0"]), "n5", gate("A", d["XMN1"]), "n2"]),
            (9, ["VSS", gate("n2", d["XMN2"], after=2), "n3"]),
            (14, ["VSS", n, "Y", n, "VSS", n, "Y", n, "VSS", Chain("n3", 4, d["XMN5"].width), "n5"]),
        ],
        "pmos": [
            (0, ["n4", gate("n3", d["XMP4"]), "VDD"]),
            (4, ["n1", gate("A", d["XMP1"]), "n2", gate("n3", d["XMP0"], before=2), "VDD",
                 gate("n2", d["XMP2"], after=2), "n3"]),
            (14, ["VDD", p, "Y", p, "VDD", p, "Y", p, "VDD"]),
            *([reservoir(d["XMR"], 2)] if "XMR" in d else []),
        ],
    }


SIZES = {"ls_rsc_x1": rsc_x1, "ls_rsc_x4": rsc_x4}


class Rows:
    """The NMOS row in the ptap ring and the PMOS row in the ntap ring of one rsc slice."""

    def __init__(self, cell):
        self.cell = cell
        self.rules = cell.rules
        self.t = cell.template
        self.canvas = cell.canvas
        self.pins = []
        self.last = 0
        rules = self.rules
        t = self.t

        # Gates keep the kit's pSD spacing (NMOS) and enclosure (PMOS) from each ring; pads lie between the
        # rows, facing each other
        self.base = {"nmos": snap(t.ring_width + rules[t.ring_enclosure_rule] + rules.pSD_j),
                     "pmos": snap(t.height - t.ring_width - rules[t.pmos_inset_rule] - rules.pSD_i)}
        lower, upper = cell.nmos_ring, cell.pmos_ring
        self.pad_limit = {"nmos": lower.top - lower.metal_inner - rules.M1_b - least_pad_half(rules),
                          "pmos": upper.bottom + upper.metal_inner + rules.M1_b + least_pad_half(rules)}

    def x(self, column):
        return snap(self.t.pin_offset + column * self.t.pin_pitch)

    def draw(self, kind, segments, pads):
        side = "top" if kind == "nmos" else "bottom"
        drawn = strip(self.canvas, self.rules, kind, side, self.base[kind], self.pad_limit[kind],
                      segments, pads, self.t.gate_spacing)
        for net, pad in drawn.pads.items():
            self.pins.append(Pin(net, pad.x, pad.y, "bottom" if kind == "nmos" else "top"))
        return drawn

    def row(self, kind, first, items):
        """Draw one strip of fingers on grid columns, and give its terminals to the router."""
        column = first
        terminals = [(column, items[0])]
        segments, pads = [], {}
        previous = None
        for gate, net in zip(items[1::2], items[2::2]):
            if isinstance(gate, Chain):
                xs, span = self.chain(column, gate)
                pad = self.x(column + span // 2)
            else:
                xs, span = [self.x(column + gate.before)], gate.before + gate.after
                pad = xs[0]
            segments.append(Segment(self.x(column), self.x(column + span), gate.width,
                                    [(x, gate.length, gate.net) for x in xs]))
            if gate.net in pads and previous != gate.net:
                raise DrawError(f"gates of {gate.net} in one strip must stand together")
            pads.setdefault(gate.net, pad)
            previous = gate.net
            column += span
            terminals.append((column, net))
        drawn = self.draw(kind, segments, pads)
        for column, net in terminals:
            self.terminal(kind, drawn.columns[self.x(column)], net)
        self.last = max(self.last, column)

    def chain(self, column, chain):
        """Gate positions of a chain from a contacted column, and the grid columns to its far contact."""
        rules = self.rules
        square = rules.Cnt_a + 2 * rules.Cnt_c
        offset = square / 2 + rules.Gat_d + chain.length / 2
        pitch = chain.length + self.t.gate_spacing
        left = self.x(column)
        xs = [snap(left + offset + k * pitch) for k in range(chain.count)]
        right = snap(xs[-1] + offset)
        span = round((right - left) / self.t.pin_pitch)
        if abs(self.x(column + span) - right) > 1e-6:
            raise DrawError(f"the far contact of the {chain.net} chain at x = {right} is off the track grid")
        return xs, span

    def terminal(self, kind, column, net):
        """Tie a supply column to its ring, or offer any other column to the router at its contact nearest the trunks."""
        x0, y0, x1, y1 = column.metal
        if kind == "nmos" and net == "VSS":
            self.canvas.rect("Metal1", x0, self.cell.nmos_ring.bottom, x1, y1)
        elif kind == "pmos" and net == "VDD":
            self.canvas.rect("Metal1", x0, y0, x1, self.cell.pmos_ring.top)
        elif kind == "nmos":
            self.pins.append(Pin(net, column.x, column.contacts[-1], "bottom"))
        else:
            self.pins.append(Pin(net, column.x, column.contacts[0], "top"))

    def diode(self, first, width):
        """D0: an NMOS comb with its gates and drains on a VDD bar above and its sources on an n1 bar below.

        Returns the first grid column free of it.
        """
        rules = self.rules
        canvas = self.canvas
        contact = rules.Cnt_a
        poly = contact / 2 + rules.Cnt_d
        ring = self.cell.nmos_ring
        ceiling = ring.top - ring.metal_inner - rules.M1_b
        # The n1 bar runs beside the rail for more than a micron, so it keeps the wide-line spacing
        floor = max(ring.bottom + ring.metal_inner, self.t.rail_width / 2) + rules.M1_e
        bar = snap(rules.V1_a + 2 * rules.V1_c)
        for fingers in range(1, 64):
            finger = snap(width / fingers)
            centres = column_contacts(rules, finger)
            edge = snap(max(self.base["nmos"], floor + bar + rules.M1_b - min(centres) + contact / 2 + rules.M1_c1))
            top = edge + finger
            source_top = edge + max(centres) + contact / 2 + rules.M1_c1
            low = snap(max(source_top + rules.M1_b, top + rules.Cnt_e - (bar - contact) / 2,
                           top + rules.Gat_d + poly - bar / 2))
            if low + bar <= ceiling + 1e-9:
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
        n1 = (snap(floor), snap(floor + bar))
        vdd = (low, snap(low + bar))
        contact_y = snap(low + bar / 2)
        drain_bottom = snap(edge + min(centres) - contact / 2 - rules.M1_c1)
        for x in sources:
            canvas.rect("Metal1", x - contact / 2, n1[0], x + contact / 2, snap(source_top))
        for x in drains:
            canvas.rect("Metal1", x - contact / 2, drain_bottom, x + contact / 2, vdd[1])
        canvas.rect("GatPoly", gates[0] - poly, contact_y - poly, gates[-1] + poly, contact_y + poly)
        for x in gates:
            canvas.rect("GatPoly", x - LENGTH / 2, edge - rules.Gat_c, x + LENGTH / 2, contact_y)
            canvas.rect("Cont", x - contact / 2, contact_y - contact / 2, x + contact / 2, contact_y + contact / 2)
        cap = contact / 2 + rules.M1_c1
        n1_box = canvas.rect("Metal1", sources[0] - contact / 2, n1[0], sources[-1] + contact / 2, n1[1])
        vdd_box = canvas.rect("Metal1", gates[0] - cap, vdd[0], max(drains[-1] + contact / 2, gates[-1] + cap), vdd[1])

        # Taps on the grid columns that the bars hold: n1 at the right end now, VDD once the PMOS row is drawn
        landing = rules.V1_a / 2 + rules.V1_c1
        inside = [c for c in range(first, first + 4 * fingers)
                  if vdd_box[0] + landing <= self.x(c) <= vdd_box[2] - landing]
        n1_columns = [c for c in range(first, first + 4 * fingers)
                      if n1_box[0] + landing <= self.x(c) <= n1_box[2] - landing]
        if not inside or not n1_columns:
            raise DrawError("D0 has no grid column for its taps")
        n1_column = n1_columns[-1]
        self.vdd_taps = ([c for c in inside if abs(c - n1_column) > 1], contact_y)
        self.pins.append(Pin("n1", self.x(n1_column), snap(floor + bar / 2), "bottom", metal1_long="x"))
        right = columns[-1] + half
        return math.ceil(round((right + rules.Act_b + half - self.t.pin_offset) / self.t.pin_pitch, 6))

    def diode_taps(self):
        """Tie D0's VDD bar to the ring at least four columns apart.

        A column that carries a pin of the PMOS row is skipped, because that pin's branch comes down it.
        """
        columns, y = self.vdd_taps
        above = {round((p.x - self.t.pin_offset) / self.t.pin_pitch) for p in self.pins if p.side == "top"}
        last = None
        for column in columns:
            if column not in above and (last is None or column - last >= 4):
                self.pins.append(Pin("VDD", self.x(column), y, "bottom", metal1_long="x"))
                last = column
        if last is None:
            raise DrawError("D0 has no free column for a VDD tap")


def draw_rows(context, name, sizes, sites, ports):
    cell = Slice(context, name, sites, ports)
    cell.ringed_frame()
    rows = Rows(cell)
    origin = rows.diode(1, sizes["diode"])
    for kind in ("nmos", "pmos"):
        for offset, items in sizes[kind]:
            if origin + offset < 1:
                raise DrawError(f"{name}: a {kind} strip starts {1 - origin - offset} columns left of the ring")
            rows.row(kind, origin + offset, items)
    rows.diode_taps()
    return cell, rows


def build(context, name, changes=None):
    sizes = SIZES[name](changes)
    ports = [("A", "INPUT", "SIGNAL"), ("Y", "OUTPUT", "SIGNAL")] + SUPPLIES

    # Draw once on a wide slice to find the last column, then again on a slice that ends one column past it
    _, rows = draw_rows(context, name, sizes, 400, ports)
    cell, rows = draw_rows(context, name, sizes, rows.last + 2, ports)

    route_rows(cell, rows, rows.pins)
    return cell


def route_rows(cell, rows, pins, labels=("A", "Y")):
    """Route the pins on Metal1 trunks between the two rows and put the cell's pins on branches long enough."""
    t = cell.template
    rules = cell.rules

    # Trunks between the rows; the ring sides below and above the channel carry VSS and VDD
    lower, upper = cell.nmos_ring, cell.pmos_ring
    tracks = []
    for k in range(1, round(t.height / t.metal1_track)):
        y = snap(k * t.metal1_track)
        if abs(y - lower.top) < 1e-6:
            tracks.append(Track(y, "VSS"))
        elif abs(y - upper.bottom) < 1e-6:
            tracks.append(Track(y, "VDD"))
        elif rows.base["nmos"] < y < rows.base["pmos"]:
            tracks.append(Track(y))
    channel = Channel(t.pin_offset, t.pin_pitch, round(cell.width / t.pin_pitch), tracks,
                      list(cell.canvas.boxes["Metal1"]))
    routing = route(rules, channel, pins)
    routing.draw(cell.canvas, rules)

    # Pins on the branches that join their two rows in one column
    for net in labels:
        branch = min((box for n, layer, box in routing.shapes if n == net and layer == "Metal2"
                      and box[3] - box[1] >= t.pin_min_length), key=lambda b: (b[0], b[1]), default=None)
        if branch is None:
            raise DrawError(f"{cell.name}: no Metal2 branch of {net} is long enough for its pin")
        cell.canvas.pin("Metal2", net, *branch)
    cell.routing = routing

