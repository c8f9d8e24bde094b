"""Slice frame shared by every cell"""

from dataclasses import dataclass

from ..devices import Canvas, ring
from ..template import snap


@dataclass
class Context:
    template: object
    rules: object


SUPPLIES = [("VDD", "INOUT", "POWER"), ("VSS", "INOUT", "GROUND")]


class Slice:
    """Rails, NWell band, rings and boundary of one slice on the template."""

    def __init__(self, context, name, sites, ports, lef_class="CORE"):
        self.ports = ports
        self.lef_class = lef_class
        self.template = context.template
        self.rules = context.rules
        self.name = name
        self.width = snap(sites * self.template.site_width)
        self.height = self.template.height
        self.canvas = Canvas(name)

    def boundary(self):
        self.canvas.rect("prBoundary", 0, 0, self.width, self.height)

    def rails(self):
        half = self.template.rail_width / 2
        self.canvas.pin("Metal1", "VSS", 0, -half, self.width, half)
        self.canvas.pin("Metal1", "VDD", 0, self.height - half, self.width, self.height + half)

    def nwell_band(self):
        overhang = self.template.nwell_overhang
        self.canvas.rect("NWell", -overhang, self.template.nwell_lower, self.width + overhang, self.height + overhang)

    def rings(self):
        t = self.template
        self.nmos_ring = ring(self.canvas, self.rules, t, "ptap", (0, 0, self.width, t.ptap_top))
        self.pmos_ring = ring(self.canvas, self.rules, t, "ntap", (0, t.ntap_bottom, self.width, self.height))

    def pmos_implant(self):
        t = self.template
        inset = self.rules[t.pmos_inset_rule]
        self.canvas.rect("pSD", t.ring_width + inset, t.ntap_bottom + t.ring_width + inset,
                         self.width - t.ring_width - inset, self.height - t.ring_width - inset)

    def ringed_frame(self):
        self.boundary()
        self.rails()
        self.nwell_band()
        self.rings()
        self.pmos_implant()
