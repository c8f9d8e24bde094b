"""Bank of eight rsc-ls shifters"""

from ..devices import Canvas
from ..template import snap

BITS = 8
# Row order: an end, four shifters, a tap, four shifters, an end
ORDER = ["gr_end"] + ["ls_rsc_x1"] * (BITS // 2) + ["gr_tap"] + ["ls_rsc_x1"] * (BITS // 2) + ["gr_end"]


class Bank:
    """The slices of the bank flattened into one cell, with the bank's own pins and labels only."""

    lef_class = "BLOCK"

    def __init__(self, name, width, height, ports, canvas):
        self.name = name
        self.width = width
        self.height = height
        self.ports = ports
        self.canvas = canvas


def build(context, name, generators):
    t = context.template
    slices = {cell: generators[cell](context) for cell in set(ORDER)}
    canvas = Canvas(name)
    ports = [(f"A[{bit}]", "INPUT", "SIGNAL") for bit in range(BITS)]
    ports += [(f"Y[{bit}]", "OUTPUT", "SIGNAL") for bit in range(BITS)]
    ports += [("VDD", "INOUT", "POWER"), ("VSS", "INOUT", "GROUND")]

    # Copy each slice's shapes in place; its pins, labels and outline stay behind, so that only the bank's own
    # labels name nets
    x = 0.0
    bit = 0
    for cell in ORDER:
        drawn = slices[cell]
        for layer, boxes in drawn.canvas.boxes.items():
            if layer.endswith(".pin") or layer == "prBoundary":
                continue
            for box in boxes:
                canvas.rect(layer, box[0] + x, box[1], box[2] + x, box[3])
        if cell == "ls_rsc_x1":
            for layer, text, lx, ly in drawn.canvas.labels:
                if text not in ("A", "Y"):
                    continue
                pin = next(b for b in drawn.canvas.boxes[layer + ".pin"] if b[0] <= lx <= b[2] and b[1] <= ly <= b[3])
                canvas.pin(layer, f"{text}[{bit}]", pin[0] + x, pin[1], pin[2] + x, pin[3])
            bit += 1
        x = snap(x + drawn.width)

    # Outline and rails of the whole bank
    canvas.rect("prBoundary", 0, 0, x, t.height)
    half = t.rail_width / 2
    canvas.pin("Metal1", "VSS", 0, -half, x, half)
    canvas.pin("Metal1", "VDD", 0, t.height - half, x, t.height + half)
    return Bank(name, x, t.height, ports, canvas)
