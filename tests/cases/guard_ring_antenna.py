"""Antenna-aware guard-ring deck cases"""

import datetime
import math
import os
from collections import defaultdict
from dataclasses import dataclass

import gdstk

from gatespacing.cells import GENERATORS
from gatespacing.devices import Canvas, ring
from gatespacing.tech import LAYERS
from gatespacing.template import GRID, snap

TOP = "guard_ring_antenna_cases"
STEP = GRID
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
# Conductors in the order in which the kit's antenna deck joins them to a gate's net
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1",
         "TopVia2", "TopMetal2"]
# The kit's layers that the generator never draws
EXTRA = {"TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
         "Recog.diode": (99, 31)}

# Where the additions sit beside gr_inv_x1: a Metal2 strap from input A to a column of vias at x = JOIN, and
# plates to the left of it
STRAP_Y = 3.78
JOIN = -1.5
LANDING = 0.25
VIA = 0.10
PLATE_RIGHT = JOIN + LANDING
# A diode hangs below the slice on a Metal2 stub that meets the strap
DIODE_X = -0.8
DIODE_Y = -2.3
DIODE_SIZES = {"0p165": (0.30, 0.55), "0p160": (0.40, 0.40), "0p155": (0.31, 0.50)}
# Width of the GatPoly plate on a gate of its own
PROBE_PLATE = 4.0
# The Metal1 plate on the contact of a gate of its own, which grows to the left inside the ring's hole, and the
# Via1 plate that sits on a smaller Metal1 plate there
FIRST_RIGHT = -4.30
FIRST_BOTTOM = 1.00
FIRST_HEIGHT = 4.40
VIA1_PAD = (-6.60, 1.00, -4.30, 3.20)
VIA1_BOTTOM = 2.00
VIA1_HEIGHT = 0.90


@dataclass
class Case:
    name: str
    expected: frozenset
    draw: object
    about: str = ""
    # Findings of this deck that the kit's deck does not give, on a diode without a closed ring of its type
    kit_misses: frozenset = frozenset()
    # Findings, as (rule, layer), whose measured ratio is held to the count by hand
    measured: tuple = ()


def expect(*pairs):
    return frozenset(pairs)


def from_layer(names, rule, first):
    return [(rule, name) for name in names[names.index(first):]]


# Drawing

class Drawing:
    """A flat case cell on the canvas, with the kit's layers that tech.LAYERS leaves out."""

    def __init__(self, name):
        self.canvas = Canvas(name)

    def rect(self, layer, x0, y0, x1, y1):
        if layer in LAYERS:
            return self.canvas.rect(layer, x0, y0, x1, y1)
        box = (snap(x0), snap(y0), snap(x1), snap(y1))
        number, datatype = EXTRA[layer]
        self.canvas.cell.add(gdstk.rectangle(box[:2], box[2:], layer=number, datatype=datatype))
        self.canvas.boxes[layer].append(box)
        return box

    def square(self, layer, x, y, half):
        return self.rect(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x, y):
        self.canvas.label(layer, text, x, y)

    @property
    def boxes(self):
        return self.canvas.boxes


def place(drawing, drawn, flip=False, dy=0.0):
    """Copy a generated slice into a case cell, mirrored about y = dy / 2 when flip."""
    def moved(box):
        x0, y0, x1, y1 = box
        return (x0, dy - y1, x1, dy - y0) if flip else (x0, y0 + dy, x1, y1 + dy)

    for layer, boxes in drawn.canvas.boxes.items():
        for box in boxes:
            drawing.rect(layer, *moved(box))
    for layer, text, x, y in drawn.canvas.labels:
        drawing.label(layer, text, x, dy - y if flip else y + dy)


def strap(drawing, pin, y=STRAP_Y):
    """Metal2 from input A's pin to the via column, ending in a landing."""
    drawing.rect("Metal2", JOIN - LANDING, y - 0.10, pin[0] + 0.10, y + 0.10)
    drawing.square("Metal2", JOIN, y, LANDING)


def column(drawing, top):
    """Vias and landings from the Metal2 landing up to the landing on conductor top."""
    for name in STACK[STACK.index("Via2"):STACK.index(top) + 1]:
        drawing.square(name, JOIN, STRAP_Y, VIA if name in VIAS else LANDING)


def plate(drawing, layer, width, height, right=PLATE_RIGHT):
    return drawing.rect(layer, right - width, STRAP_Y - height / 2, right, STRAP_Y + height / 2)


def diode_block(drawing, context, size, kind="dantenna", ringed="closed", joined=True, at=(DIODE_X, DIODE_Y)):
    """An antenna diode below the slice, or at another place below the strap, on a Metal2 stub up to the strap's
    height. kind is dantenna (N+ outside NWell), dpantenna (P+ inside NWell), n_in_nwell or p_outside_nwell;
    ringed is closed, open, none or ntap."""
    rules, t = context.rules, context.template
    dx, dy = DIODE_SIZES[size]
    x, y = at
    drawing.rect("Activ", x - dx / 2, y - dy / 2, x + dx / 2, y + dy / 2)
    drawing.rect("Recog.diode", x - dx / 2 - 0.10, y - dy / 2 - 0.10, x + dx / 2 + 0.10, y + dy / 2 + 0.10)
    if kind in ("dpantenna", "p_outside_nwell"):
        drawing.rect("pSD", x - dx / 2 - 0.10, y - dy / 2 - 0.10, x + dx / 2 + 0.10, y + dy / 2 + 0.10)
    contact = rules.Cnt_a
    drawing.square("Cont", x, y, contact / 2)
    drawing.square("Metal1", x, y, 0.15)
    drawing.square("Via1", x, y, VIA)
    drawing.square("Metal2", x, y, 0.15)
    drawing.rect("Metal2", x - 0.10, y, x + 0.10, STRAP_Y if joined else -0.80)

    # Ring around the diode, with room for the pad inside
    reach = t.ring_width + 0.90
    box = (snap(x - reach), snap(y - reach), snap(x + reach), snap(y + reach))
    well = (box[0] - 0.40, box[1] - 0.40, box[2] + 0.40, box[3] + 0.40)
    if kind in ("dpantenna", "n_in_nwell"):
        drawing.rect("NWell", *well)
    if ringed == "none":
        return
    tap = "ntap" if kind == "dpantenna" or ringed == "ntap" else "ptap"
    scratch = Canvas("scratch")
    ring(scratch, rules, t, tap, box)
    if ringed == "ntap":
        # NWell under the ring band only, so that the diode in the hole stays outside it
        inner = t.ring_width + 0.30
        drawing.canvas.frame("NWell", well, (box[0] + inner, box[1] + inner, box[2] - inner, box[3] - inner))
    gap = (box[2] - t.ring_width, y - 0.10, box[2], y + 0.10) if ringed == "open" else None
    for layer, boxes in scratch.boxes.items():
        for part in boxes:
            if gap and layer in ("Activ", "Cont") and overlaps(part, gap):
                # Cut the right side across, dropping the contacts on the cut
                if layer == "Activ":
                    drawing.rect(layer, part[0], part[1], part[2], gap[1])
                    drawing.rect(layer, part[0], gap[3], part[2], part[3])
                continue
            drawing.rect(layer, *part)


def overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def probe(drawing, context, poly_height=0.0, contacts=0):
    """An NMOS of its own in a wide ptap1 ring, its gate on a GatPoly plate of the given height with a square of
    contacts on it. Returns the gate's box."""
    rules, t = context.rules, context.template
    box = (-8.0, -1.0, -1.0, 6.0)
    ring(drawing.canvas, rules, t, "ptap", box)
    cx, bottom = -4.5, 0.0
    drawing.rect("Activ", cx - 0.30, bottom, cx + 0.30, bottom + 0.50)
    gate = (cx - 0.065, bottom, cx + 0.065, bottom + 0.50)
    drawing.rect("GatPoly", cx - 0.065, bottom - 0.18, cx + 0.065, bottom + 0.80)
    if poly_height:
        drawing.rect("GatPoly", cx - PROBE_PLATE / 2, bottom + 0.80, cx + PROBE_PLATE / 2, bottom + 0.80 + poly_height)
    side = math.ceil(math.sqrt(contacts)) if contacts else 0
    pitch = snap(rules.Cnt_a + rules.Cnt_b + 0.02)
    for k in range(contacts):
        x = cx + (k % side - (side - 1) / 2) * pitch
        y = bottom + 1.00 + (k // side + 0.5) * pitch
        drawing.square("Cont", snap(x), snap(y), rules.Cnt_a / 2)
    return gate


# Nets by hand: conductors joined where they overlap or touch, without the kit's deck

def nanometres(box):
    return tuple(round(v * 1000) for v in box)


def touches(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def merged_area(boxes, window=None):
    """Area in um2 of the union of boxes given in nanometres, or of its part inside a window."""
    if not boxes:
        return 0.0
    shapes = [gdstk.rectangle((b[0], b[1]), (b[2], b[3])) for b in boxes]
    union = gdstk.boolean(shapes, [], "or")
    if window:
        union = gdstk.boolean(union, [gdstk.rectangle(window[:2], window[2:])], "and")
    return sum(p.area() for p in union) * 1e-6


class Nets:
    """The gates of a drawn case and the nets that each stage of the kit's deck gives them."""

    def __init__(self, boxes):
        self.boxes = {layer: [nanometres(b) for b in found] for layer, found in boxes.items()}
        self.gates = []
        for poly in self.boxes.get("GatPoly", []):
            for activ in self.boxes.get("Activ", []):
                cut = (max(poly[0], activ[0]), max(poly[1], activ[1]), min(poly[2], activ[2]), min(poly[3], activ[3]))
                if cut[0] < cut[2] and cut[1] < cut[3]:
                    self.gates.append((cut, poly))

    def net(self, seed, layers):
        """Boxes by layer that join the GatPoly box seed through the given conductors."""
        joins = {("GatPoly", "Cont"), ("Cont", "Metal1")} | set(zip(STACK, STACK[1:]))
        found = defaultdict(set)
        found["GatPoly"].add(seed)
        frontier = [("GatPoly", seed)]
        while frontier:
            layer, box = frontier.pop()
            for other in layers:
                if other != layer and (layer, other) not in joins and (other, layer) not in joins:
                    continue
                for candidate in self.boxes.get(other, []):
                    if candidate not in found[other] and touches(box, candidate):
                        found[other].add(candidate)
                        frontier.append((other, candidate))
        return found

    def gate_area(self, net):
        return merged_area([cut for cut, poly in self.gates if poly in net["GatPoly"]])

    def gate_boxes(self):
        return [tuple(v / 1000 for v in cut) for cut, _ in self.gates]

    def ratios(self, gate):
        """Each rule's ratio for one gate (a box in um) as the kit's deck adds them up, layer by layer."""
        cut, seed = next((c, p) for c, p in self.gates if c == nanometres(gate))
        base = ["GatPoly", "Cont"]
        net = self.net(seed, base)
        area = self.gate_area(net)
        activ = [gdstk.rectangle((b[0], b[1]), (b[2], b[3])) for b in self.boxes.get("Activ", [])]
        poly = [gdstk.rectangle((b[0], b[1]), (b[2], b[3])) for b in net["GatPoly"]]
        field_area = sum(p.area() for p in gdstk.boolean(poly, activ, "not")) * 1e-6
        found = {"Ant.a": field_area / area, "Ant.c": merged_area(list(net["Cont"])) / area}
        for k, name in enumerate(STACK):
            net = self.net(seed, base + STACK[:k + 1])
            found[f"gates {name}"] = self.gate_area(net)
            found[name] = merged_area(list(net[name])) / found[f"gates {name}"]
        for names, rule in ((METALS, "metal"), (VIAS, "via")):
            total = 0.0
            for name in names:
                total += found[name]
                found[f"{rule} {name}"] = total
        return found


# Cases

def sized(ratio_without, added_per_um, limit, past):
    """Length on the grid of a plate side that brings a ratio from ratio_without to at least the limit (past), or
    one grid step less (under)."""
    steps = math.ceil(round((limit - ratio_without) / added_per_um / STEP, 6))
    if ratio_without + steps * STEP * added_per_um < limit:
        steps += 1
    return snap((steps if past else steps - 1) * STEP)


class Builder:
    """gr_inv_x1 as the generator draws it, and plates sized against the kit's limits by the nets by hand."""

    def __init__(self, context, stated):
        self.context = context
        self.stated = stated
        self.inverter = GENERATORS["gr_inv_x1"](context)
        canvas = self.inverter.canvas
        x, y = next((x, y) for layer, text, x, y in canvas.labels if layer == "Metal2" and text == "A")
        self.pin = next(box for box in canvas.boxes["Metal2.pin"] if box[0] <= x <= box[2] and box[1] <= y <= box[3])
        # Metal1 pads over the GatPoly pads, NMOS first
        pads = [p for p in canvas.boxes["GatPoly"] if abs((p[2] - p[0]) - (p[3] - p[1])) < 1e-6]
        self.pads = sorted((m for m in canvas.boxes["Metal1"] for p in pads
                            if m[0] <= p[0] and m[2] >= p[2] and m[1] <= p[1] and m[3] >= p[3]),
                           key=lambda m: m[1])
        gates = [(max(g[0], a[0]), max(g[1], a[1]), min(g[2], a[2]), min(g[3], a[3]))
                 for g in canvas.boxes["GatPoly"] for a in canvas.boxes["Activ"] if overlaps(g, a)]
        self.gates = dict(zip(("nmos", "pmos"), sorted(gates, key=lambda g: g[1])))

    def inverter_gate(self, kind):
        return self.gates[kind]

    def slice(self, drawing, **options):
        place(drawing, self.inverter, **options)
        strap(drawing, self.pin, y=options.get("dy", 0.0) - STRAP_Y if options.get("flip") else STRAP_Y)

    def fit(self, name, build, layer, key, limit, past, height, under=None, right=PLATE_RIGHT):
        """Draw a case whose plate on layer, ending at right, brings the worst gate's ratio key to at least the
        limit (past) or just under it. build(drawing) draws all but the plate. A via plate sits on a plate of the
        metal under it."""
        edge = right
        right = right - 0.10 if under else right
        trial = Drawing(name)
        build(trial)
        nets = Nets(trial.boxes)
        worst = max((nets.ratios(gate) for gate in nets.gate_boxes()), key=lambda found: found[key])
        gate_area = worst[f"gates {layer}"]
        # The plate covers what its layer already holds near its right edge, such as a landing
        window = nanometres((right - 1.0, STRAP_Y - height / 2, right, STRAP_Y + height / 2))
        covered = merged_area([nanometres(box) for box in trial.boxes.get(layer, [])], window)
        width = sized(worst[key] - covered / gate_area, height / gate_area, limit, past)
        drawing = Drawing(name)
        build(drawing)
        if under:
            plate(drawing, under, width + 0.20, height + 0.20, edge)
        plate(drawing, layer, width, height, right)
        return drawing


def plate_height(limit):
    """A plate about as tall as it is wide, for a ratio of limit on a gate of gr_inv_x1."""
    return max(6.0, snap(math.sqrt(limit * 0.25)))


def cases(context, stated):
    """Every case of the antenna-aware guard-ring deck, with the findings it must give."""
    builder = Builder(context, stated)
    found = []

    def flagged_from(rule="Ant.b", first="Metal2"):
        return from_layer(METALS, rule, first)

    def tag(past):
        return "past" if past else "under"

    # Metal on each layer from Metal2 up, just under and just past Ant.b, cumulative from Metal1
    for layer in METALS[1:]:
        for past in (False, True):
            def build(drawing, layer=layer):
                builder.slice(drawing)
                column(drawing, layer)
            found.append(Case(f"metal_{layer}_{tag(past)}", expect(*flagged_from(first=layer)) if past else expect(),
                              lambda name, build=build, layer=layer, past=past:
                              builder.fit(name, build, layer, f"metal {layer}", stated["ant_b"], past, 6.0),
                              f"cumulative metal up to {layer} just {tag(past)} Ant.b",
                              measured=(("Ant.b", layer),) if past else ()))

    # Vias on each layer from Via2 up, on a plate of the metal under them, just under and just past Ant.d
    for via in VIAS[1:]:
        under = STACK[STACK.index(via) - 1]
        for past in (False, True):
            def build(drawing, under=under):
                builder.slice(drawing)
                column(drawing, under)
            found.append(Case(f"via_{via}_{tag(past)}", expect(*from_layer(VIAS, "Ant.d", via)) if past else expect(),
                              lambda name, build=build, via=via, under=under, past=past:
                              builder.fit(name, build, via, f"via {via}", stated["ant_d"], past, 2.0, under),
                              f"cumulative via up to {via} just {tag(past)} Ant.d",
                              measured=(("Ant.d", via),) if past else ()))

    # Metal1 alone and Via1 alone on a gate of its own, the first layer of each sum, just under and just past
    for layer, rule, names in (("Metal1", "Ant.b", METALS), ("Via1", "Ant.d", VIAS)):
        for past in (False, True):
            family = "metal" if layer == "Metal1" else "via"
            found.append(Case(f"{family}_{layer}_{tag(past)}",
                              expect(*from_layer(names, rule, layer)) if past else expect(),
                              lambda name, layer=layer, past=past: first_layer_case(builder, name, layer, past),
                              f"{layer} alone on a gate of its own just {tag(past)} {rule}",
                              measured=((rule, layer),) if past else ()))

    # GatPoly and Cont of a gate of its own, just under and just past Ant.a and Ant.c
    for past in (False, True):
        found.append(Case(f"poly_{tag(past)}", expect(("Ant.a", "GatPoly")) if past else expect(),
                          lambda name, past=past: poly_case(builder, name, past),
                          f"GatPoly over field just {tag(past)} Ant.a",
                          measured=(("Ant.a", "GatPoly"),) if past else ()))
        found.append(Case(f"contact_{tag(past)}", expect(("Ant.c", "Cont")) if past else expect(),
                          lambda name, past=past: contact_case(builder, name, past),
                          "the fewest contacts past Ant.c" if past else "one contact fewer, just under Ant.c",
                          measured=(("Ant.c", "Cont"),) if past else ()))

    # Ringed diodes around the least diode area, each on a net past Ant.b
    for size, flagged in (("0p165", expect()), ("0p160", expect(*flagged_from())),
                          ("0p155", expect(*flagged_from(), ("Ant.g", "dantenna")))):
        found.append(Case(f"diode_{size}", flagged, lambda name, size=size: diode_case(builder, name, size),
                          f"dantenna of {size.replace('p', '.')} um2 in a closed ptap1 ring, on a net past Ant.b"))
    found.append(Case("dpantenna_0p165", expect(), lambda name: diode_case(builder, name, "0p165", kind="dpantenna"),
                      "dpantenna of 0.165 um2 in a closed ntap1 ring, on a net past Ant.b"))
    found.append(Case("dpantenna_0p155", expect(*flagged_from(), ("Ant.g", "dpantenna")),
                      lambda name: diode_case(builder, name, "0p155", kind="dpantenna"),
                      "dpantenna of 0.155 um2 in a closed ntap1 ring, on a net past Ant.b"))
    for past in (False, True):
        found.append(Case(f"diode_ant_e_{tag(past)}", expect(*flagged_from("Ant.e")) if past else expect(),
                          lambda name, past=past: diode_case(builder, name, "0p165", rule="ant_e", past=past),
                          f"ringed dantenna of 0.165 um2, metal just {tag(past)} Ant.e",
                          measured=(("Ant.e", "Metal2"),) if past else ()))
        found.append(Case(f"diode_ant_f_{tag(past)}", expect(*from_layer(VIAS, "Ant.f", "Via2")) if past else expect(),
                          lambda name, past=past: diode_via_case(builder, name, past),
                          f"ringed dantenna of 0.165 um2, Via2 just {tag(past)} Ant.f",
                          measured=(("Ant.f", "Via2"),) if past else ()))

    # Diodes that this deck does not count and the kit's deck does
    for case_name, ringed, about in (("diode_unringed", "none", "dantenna without a ring"),
                                     ("diode_open_ring", "open", "dantenna in a ptap1 ring cut across its right side"),
                                     ("diode_ntap_ring", "ntap", "dantenna in a closed ntap1 ring, the other kind")):
        differs = expect(("GR.closed", "dantenna"), *flagged_from())
        found.append(Case(case_name, differs,
                          lambda name, ringed=ringed: diode_case(builder, name, "0p165", ringed=ringed),
                          f"{about}, on a net past Ant.b", kit_misses=differs))

    found.append(Case("diode_other_net", expect(*flagged_from()),
                      lambda name: diode_case(builder, name, "0p165", joined=False),
                      "ringed dantenna of 0.165 um2 on a net of its own, beside a gate past Ant.b"))
    found.append(Case("diode_in_nwell", expect(("Ant.h", "dantenna")),
                      lambda name: diode_case(builder, name, "0p165", kind="n_in_nwell", ringed="none"),
                      "N+ diode under Recog.diode inside NWell, on a net past Ant.b"))
    found.append(Case("diode_outside_nwell", expect(("Ant.i", "dpantenna")),
                      lambda name: diode_case(builder, name, "0p165", kind="p_outside_nwell", ringed="none"),
                      "P+ diode under Recog.diode outside NWell, on a net past Ant.b"))

    # Two slices on one net, their gate areas summed
    for past in (False, True):
        found.append(Case(f"shared_net_{tag(past)}", expect(*flagged_from()) if past else expect(),
                          lambda name, past=past: shared_case(builder, name, past),
                          f"inputs of two slices on one Metal2 net, just {tag(past)} Ant.b with the area of all "
                          "four gates", measured=(("Ant.b", "Metal2"),) if past else ()))

    # The worse of two gates on one net, below or above the other
    for worse in ("nmos", "pmos"):
        found.append(Case(f"worst_{worse}", expect(*flagged_from()),
                          lambda name, worse=worse: worst_case(builder, name, worse),
                          f"the {worse.upper()} gate's own Metal1 pad grown, on a net past Ant.b",
                          measured=(("Ant.b", "Metal2"),)))

    found.append(Case("inverter", expect(), lambda name: plain_case(builder, name), "gr_inv_x1 as drawn"))
    return found


def plain_case(builder, name):
    drawing = Drawing(name)
    place(drawing, builder.inverter)
    return drawing


def poly_case(builder, name, past):
    limit = builder.stated["ant_a"]
    trial = Drawing(name)
    gate = probe(trial, builder.context)
    without = Nets(trial.boxes).ratios(gate)["Ant.a"]
    area = (gate[2] - gate[0]) * (gate[3] - gate[1])
    # Ant.a flags a ratio above the limit, not at it
    height = sized(without, PROBE_PLATE / area, limit * (1 + 1e-9), past)
    drawing = Drawing(name)
    probe(drawing, builder.context, poly_height=height)
    return drawing


def contact_case(builder, name, past):
    contact = builder.stated["contact_size"] ** 2
    trial = Drawing(name)
    gate = probe(trial, builder.context)
    area = (gate[2] - gate[0]) * (gate[3] - gate[1])
    count = math.floor(builder.stated["ant_c"] * area / contact) + 1
    drawing = Drawing(name)
    probe(drawing, builder.context, poly_height=2.8, contacts=count if past else count - 1)
    return drawing


def diode_case(builder, name, size, kind="dantenna", ringed="closed", joined=True, rule="ant_b", past=True):
    def build(drawing):
        builder.slice(drawing)
        diode_block(drawing, builder.context, size, kind, ringed, joined)
    limit = builder.stated[rule]
    return builder.fit(name, build, "Metal2", "metal Metal2", limit, past, plate_height(limit))


def diode_via_case(builder, name, past=True):
    def build(drawing):
        builder.slice(drawing)
        diode_block(drawing, builder.context, "0p165")
    return builder.fit(name, build, "Via2", "via Via2", builder.stated["ant_f"], past, 10.0, "Metal2")


def first_layer_case(builder, name, layer, past):
    """A gate of its own with one contact on its GatPoly plate, and a Metal1 plate on the contact or a Via1 plate
    on a Metal1 pad there, its width sized so that the first layer of the sum alone lies just past or just under
    Ant.b or Ant.d."""
    key, limit, height = ((f"metal {layer}", builder.stated["ant_b"], FIRST_HEIGHT) if layer == "Metal1"
                          else (f"via {layer}", builder.stated["ant_d"], VIA1_HEIGHT))

    def build(drawing):
        gate = probe(drawing, builder.context, poly_height=0.6, contacts=1)
        if layer == "Via1":
            drawing.rect("Metal1", *VIA1_PAD)
        return gate

    trial = Drawing(name)
    gate = build(trial)
    ratios = Nets(trial.boxes).ratios(gate)
    width = sized(ratios[key], height / ratios[f"gates {layer}"], limit, past)
    drawing = Drawing(name)
    build(drawing)
    if layer == "Metal1":
        box = drawing.rect("Metal1", FIRST_RIGHT - width, FIRST_BOTTOM, FIRST_RIGHT, FIRST_BOTTOM + FIRST_HEIGHT)
    else:
        right = VIA1_PAD[2] - 0.10
        box = drawing.rect("Via1", right - width, VIA1_BOTTOM, right, VIA1_BOTTOM + VIA1_HEIGHT)
        # Keep the via plate on its Metal1 pad, so that the pad alone joins it to the gate
        if box[0] < VIA1_PAD[0] + 0.10:
            raise ValueError(f"{name}: the Via1 plate of {width} um overhangs its Metal1 pad")
    # Keep the plate clear of the ring's Metal1, which would join it to the ring instead
    if box[0] < -7.50:
        raise ValueError(f"{name}: the {layer} plate of {width} um reaches the ring")
    return drawing


def shared_case(builder, name, past):
    height = builder.context.template.height

    def build(drawing):
        builder.slice(drawing)
        builder.slice(drawing, flip=True, dy=2 * height)
        drawing.rect("Metal2", JOIN - LANDING, STRAP_Y, JOIN + LANDING, 2 * height - STRAP_Y)
    span = 2 * height - 2 * STRAP_Y + 1.0
    return builder.fit(name, build, "Metal2", "metal Metal2", builder.stated["ant_b"], past, span)


def worst_case(builder, name, worse):
    # One gate's own Metal1 pad grown to the left, clear of the source column and the ring's Metal1
    pad = builder.pads[0 if worse == "nmos" else 1]

    def build(drawing):
        builder.slice(drawing)
        drawing.rect("Metal1", 0.40, pad[1], pad[0], pad[3])
    return builder.fit(name, build, "Metal2", "metal Metal2", builder.stated["ant_b"], True, 6.0)


def write(path, context, stated):
    """Write every case as a cell of its own, placed in rows under one top cell. Returns each case's origin and
    outline in the top cell, by name."""
    library = gdstk.Library("guard_ring_antenna_cases", unit=1e-6, precision=1e-9)
    top = gdstk.Cell(TOP)
    outlines = {}
    x, y, row_height = 0.0, 0.0, 0.0
    for case in cases(context, stated):
        cell = case.draw(case.name).canvas.cell
        (x0, y0), (x1, y1) = cell.bounding_box()
        if x > 0 and x + (x1 - x0) > 300.0:
            x, y, row_height = 0.0, y + row_height + 20.0, 0.0
        origin = (snap(x - x0), snap(y - y0))
        top.add(gdstk.Reference(cell, origin))
        library.add(cell)
        outlines[case.name] = (origin, (snap(x0 + origin[0]), snap(y0 + origin[1]), snap(x1 + origin[0]),
                                        snap(y1 + origin[1])))
        x += (x1 - x0) + 20.0
        row_height = max(row_height, y1 - y0)
    library.add(top)
    path.parent.mkdir(parents=True, exist_ok=True)
    # Write beside the file and move it into place, so that a deck run of another test worker never reads half
    partial = path.with_name(f".{path.name}.{os.getpid()}")
    library.write_gds(partial, timestamp=datetime.datetime(1970, 1, 1))
    os.replace(partial, path)
    return outlines
