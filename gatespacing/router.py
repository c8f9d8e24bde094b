"""Channel router on Metal1 trunks and Metal2 branches"""

from dataclasses import dataclass, field

import networkx as nx

from .devices import via1_boxes
from .template import GRID, snap


# Assignment steps before the router gives up
STEPS = 20000


class RouteError(Exception):
    pass


@dataclass(frozen=True)
class Pin:
    """A terminal that a branch leaves from: below the channel's trunks (bottom) or above them (top)."""

    net: str
    x: float
    y: float
    side: str
    metal1_long: str = "y"


@dataclass(frozen=True)
class Track:
    """A row for trunks; a fixed track already carries its net, such as a ring side on a supply."""

    y: float
    net: str = None


@dataclass
class Channel:
    first: float
    pitch: float
    count: int
    tracks: list
    obstacles: list = field(default_factory=list)


@dataclass
class Subnet:
    net: str
    left: int
    right: int

    @property
    def name(self):
        return f"{self.net}[{self.left}:{self.right}]"


@dataclass
class Routing:
    tracks: dict
    shapes: list
    vias: list
    steps: int

    def boxes(self, rules):
        """Every drawn box as (net, layer, box), via landings included."""
        found = [(net, layer, box) for net, layer, box in self.shapes]
        for net, x, y, metal1_long, metal2_long in self.vias:
            found += [(net, layer, box) for layer, box in via1_boxes(rules, x, y, metal1_long, metal2_long)]
        return found

    def draw(self, canvas, rules):
        for _, layer, box in self.shapes:
            canvas.rect(layer, *box)
        for _, x, y, metal1_long, metal2_long in self.vias:
            for layer, box in via1_boxes(rules, x, y, metal1_long, metal2_long):
                canvas.rect(layer, *box)


def _column(channel, x):
    steps = (x - channel.first) / channel.pitch
    index = round(steps)
    if abs(steps - index) > 1e-6 or not 0 <= index < channel.count:
        raise RouteError(f"pin at x = {x} is off the column grid ({channel.first} + k * {channel.pitch}, "
                         f"k below {channel.count})")
    return index


def _apart(a, b, gap):
    """True if boxes a and b are at least gap apart in x or in y."""
    return (a[2] + gap <= b[0] + 1e-9 or b[2] + gap <= a[0] + 1e-9
            or a[3] + gap <= b[1] + 1e-9 or b[3] + gap <= a[1] + 1e-9)


class Router:
    def __init__(self, rules, channel, pins):
        self.rules = rules
        self.channel = channel
        self.half_via = rules.V1_a / 2
        self.trunk_half = snap(self.half_via + rules.V1_c)
        self.trunk_cap = snap(self.half_via + rules.V1_c1)
        self.branch_half = snap(rules.Mn_a / 2)
        self.fixed = {t.net: t.y for t in channel.tracks if t.net}
        self.free = sorted((t.y for t in channel.tracks if not t.net), reverse=True)
        self.pins = {}
        for pin in sorted(pins, key=lambda p: (p.net, p.x, p.side)):
            if pin.side not in ("bottom", "top"):
                raise RouteError(f"pin of {pin.net} at x = {pin.x} has side {pin.side!r}, not bottom or top")
            key = (_column(channel, pin.x), pin.side)
            if key in self.pins:
                raise RouteError(f"nets {self.pins[key].net} and {pin.net} both have a {pin.side} pin "
                                 f"at x = {pin.x}")
            self.pins[key] = pin
        self.nets = sorted({p.net for p in self.pins.values()})
        for net in self.nets:
            count = sum(1 for p in self.pins.values() if p.net == net)
            if count < 2 and net not in self.fixed:
                raise RouteError(f"net {net} has one pin and no fixed track")
        for pin in self.pins.values():
            if pin.net in self.fixed and (pin.y >= self.fixed[pin.net]) == (pin.side == "bottom"):
                raise RouteError(f"{pin.side} pin of {pin.net} at y = {pin.y} lies on the wrong side of its track "
                                 f"at y = {self.fixed[pin.net]}")
        self.obstacles = list(channel.obstacles)
        for (column, _), pin in self.pins.items():
            self.obstacles += [box for layer, box in via1_boxes(rules, self.x(column), pin.y, pin.metal1_long)
                               if layer == "Metal1"]

    def x(self, column):
        return snap(self.channel.first + column * self.channel.pitch)

    def columns(self, net):
        return sorted({c for (c, _), p in self.pins.items() if p.net == net})

    # Subnets and their vertical constraints
    def subnets(self, doglegs):
        found = []
        for net in self.nets:
            if net in self.fixed:
                continue
            columns = self.columns(net)
            if len(columns) == 1:
                sides = {s for (c, s), p in self.pins.items() if p.net == net}
                if sides != {"bottom", "top"}:
                    raise RouteError(f"net {net} has its pins in one column on one side")
                continue
            pairs = zip(columns, columns[1:]) if doglegs else [(columns[0], columns[-1])]
            found += [Subnet(net, a, b) for a, b in pairs]
        return found

    def at(self, subnets, net, column):
        """Names of what a net's branch at this column reaches: its subnets over the column, or its fixed track."""
        if net in self.fixed:
            return [f"fixed:{net}"]
        return [s.name for s in subnets if s.net == net and s.left <= column <= s.right]

    def constraints(self, subnets):
        graph = nx.DiGraph()
        graph.add_nodes_from(s.name for s in subnets)
        graph.add_nodes_from(f"fixed:{net}" for net in self.fixed)
        for column in range(self.channel.count):
            top, bottom = self.pins.get((column, "top")), self.pins.get((column, "bottom"))
            if top and bottom and top.net != bottom.net:
                for upper in self.at(subnets, top.net, column):
                    for lower in self.at(subnets, bottom.net, column):
                        graph.add_edge(upper, lower)
        return graph

    def blocked(self, subnet, y):
        x0 = self.x(subnet.left) - self.trunk_cap
        x1 = self.x(subnet.right) + self.trunk_cap
        trunk = (x0, y - self.trunk_half, x1, y + self.trunk_half)
        return any(not _apart(trunk, box, self.rules.M1_b) for box in self.obstacles)

    def served(self, subnet):
        """The pin columns of the subnet's net that its trunk reaches."""
        return [c for c in self.columns(subnet.net) if subnet.left <= c <= subnet.right]

    def allowed(self, subnet, y):
        """A trunk lies above the bottom pins and below the top pins that it serves."""
        for column in self.served(subnet):
            for side in ("bottom", "top"):
                pin = self.pins.get((column, side))
                if pin and pin.net == subnet.net and (y <= pin.y if side == "bottom" else y >= pin.y):
                    return False
        return not self.blocked(subnet, y)

    def length(self, subnet, y):
        """Metal2 that a trunk at y needs to reach the pins at its ends."""
        return sum(abs(self.pins[(c, side)].y - y) for c in self.served(subnet) for side in ("bottom", "top")
                   if (c, side) in self.pins and self.pins[(c, side)].net == subnet.net)

    def fits(self, subnet, y, placed, by_name, graph):
        for other in graph.predecessors(subnet.name):
            if other in placed and placed[other] <= y:
                return False
        for other in graph.successors(subnet.name):
            if other in placed and placed[other] >= y:
                return False
        for name, other_y in placed.items():
            other = by_name.get(name)
            if other and other_y == y:
                gap = 0 if other.net == subnet.net else 2
                if other.left < subnet.right + gap and subnet.left < other.right + gap:
                    return False
        return True

    # Assignment in left-edge order, each subnet trying the tracks nearest its pins first, with backtracking
    # bounded by a count of steps
    def assign(self, subnets, graph):
        if not nx.is_directed_acyclic_graph(graph):
            cycle = nx.find_cycle(graph)
            nets = sorted({name.split("[")[0].removeprefix("fixed:") for edge in cycle for name in edge})
            raise RouteError(f"vertical constraints form a cycle among nets {', '.join(nets)}")
        order = sorted(subnets, key=lambda s: (s.left, s.right, s.net))
        by_name = {s.name: s for s in subnets}
        choices = {s.name: sorted((y for y in self.free if self.allowed(s, y)), key=lambda y: (self.length(s, y), -y))
                   for s in order}
        placed = {f"fixed:{net}": y for net, y in self.fixed.items()}
        steps = 0
        deepest = 0

        def search(index):
            nonlocal steps, deepest
            deepest = max(deepest, index)
            if index == len(order):
                return True
            subnet = order[index]
            for y in choices[subnet.name]:
                steps += 1
                if steps > STEPS:
                    return False
                if self.fits(subnet, y, placed, by_name, graph):
                    placed[subnet.name] = y
                    if search(index + 1):
                        return True
                    del placed[subnet.name]
            return False

        if search(0):
            return {s.name: placed[s.name] for s in order}, [], steps
        if steps > STEPS:
            raise RouteError(f"no track assignment was found within {STEPS} steps")
        return {}, [order[min(deepest, len(order) - 1)]], steps

    def route(self):
        attempts = []
        for doglegs in (False, True):
            subnets = self.subnets(doglegs)
            graph = self.constraints(subnets)
            try:
                placed, missing, steps = self.assign(subnets, graph)
            except RouteError as error:
                attempts.append(str(error))
                continue
            if not missing:
                return self.shapes(subnets, placed, steps)
            nets = sorted({s.net for s in missing})
            attempts.append(f"nets {', '.join(nets)} did not fit in {len(self.free)} tracks")
        raise RouteError("; then with doglegs, ".join(attempts))

    # Shapes
    def shapes(self, subnets, placed, steps):
        shapes, vias = [], []
        for s in subnets:
            y = placed[s.name]
            shapes.append((s.net, "Metal1", (self.x(s.left) - self.trunk_cap, y - self.trunk_half,
                                             self.x(s.right) + self.trunk_cap, y + self.trunk_half)))
        for net in self.nets:
            for column in self.columns(net):
                x = self.x(column)
                ends = []
                for side in ("bottom", "top"):
                    pin = self.pins.get((column, side))
                    if pin and pin.net == net:
                        vias.append((net, x, pin.y, pin.metal1_long, "y"))
                        ends.append(pin.y)
                reached = [self.fixed[net]] if net in self.fixed else [placed[n] for n in self.at(subnets, net, column)]
                for y in sorted(set(reached)):
                    vias.append((net, x, y, "x", "x"))
                ends += reached
                shapes.append((net, "Metal2", self.branch(x, ends, column, net)))

            # Join pads of one trunk on neighbouring columns, which would stand too close apart
            for y in sorted({placed[s.name] for s in subnets if s.net == net} | ({self.fixed[net]} if net in self.fixed else set())):
                columns = sorted(c for c in self.columns(net) if y in self.reach(subnets, placed, net, c))
                for a, b in zip(columns, columns[1:]):
                    if b == a + 1:
                        shapes.append((net, "Metal2", (self.x(a), y - self.branch_half, self.x(b), y + self.branch_half)))
        routing = Routing(placed, shapes, vias, steps)
        self.check(routing)
        return routing

    def reach(self, subnets, placed, net, column):
        if net in self.fixed:
            return [self.fixed[net]]
        return [placed[n] for n in self.at(subnets, net, column)]

    def branch(self, x, ends, column, net):
        low, high = min(ends), max(ends)
        pins = [p for (c, _), p in self.pins.items() if c == column and p.net == net]
        least = self.rules.Mn_d / (2 * self.branch_half)
        shortfall = least - (high - low + 2 * (self.half_via + self.rules.Vn_c1))
        if shortfall > 0:
            # Lengthen a short branch past its pin, away from the trunks
            grow = snap(shortfall + GRID)
            if any(p.side == "bottom" for p in pins):
                low -= grow
            else:
                high += grow
        return (x - self.branch_half, low, x + self.branch_half, high)

    def check(self, routing):
        """Refuse a result in which two nets touch or come closer than the layer's spacing."""
        spacing = {"Metal1": self.rules.M1_b, "Metal2": self.rules.Mn_b, "Via1": self.rules.V1_b}
        boxes = routing.boxes(self.rules)
        clashes = set()
        for i, (net_a, layer_a, a) in enumerate(boxes):
            for net_b, layer_b, b in boxes[i + 1:]:
                if layer_a == layer_b and net_a != net_b and not _apart(a, b, spacing[layer_a]):
                    clashes.add(tuple(sorted((net_a, net_b))) + (layer_a,))
        if clashes:
            raise RouteError("routed nets come too close: " +
                             ", ".join(f"{a} and {b} on {layer}" for a, b, layer in sorted(clashes)))


def route(rules, channel, pins):
    return Router(rules, channel, pins).route()
