"""LEF writer"""

import re

import pytest

from gatespacing import lef
from gatespacing.cells import GENERATORS
from gatespacing.cells.slice import SUPPLIES, Slice


def rects(text, section):
    block = re.search(rf"{section}\n(.*?)\n  END", text, re.S)
    assert block, f"no {section} in the LEF"
    return [tuple(float(v) for v in m.groups())
            for m in re.finditer(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", block.group(1))]


def test_inverter_abstract(context):
    cell = GENERATORS["gr_inv_x1"](context)
    text = "\n".join(lef.macro(cell, context.template))
    print(text.splitlines()[:8])
    assert "SIZE 2.400 BY 7.560 ;" in text
    assert "SITE gsSite ;" in text
    for name in ("A", "Y"):
        [drawn] = [b for b in cell.canvas.boxes["Metal2.pin"]
                   if any(t == name for _, t, x, y in cell.canvas.labels if b[0] <= x <= b[2] and b[1] <= y <= b[3])]
        assert rects(text, f"PIN {name}") == [drawn]
    assert rects(text, "PIN VSS") == [(0.0, -0.3, 2.4, 0.3)]

    # Every Metal1 shape of the layout lies under a pin or an obstruction
    covered = rects(text, "PIN VSS") + rects(text, "PIN VDD") + rects(text, "OBS")
    for box in cell.canvas.boxes["Metal1"]:
        assert any(c[0] <= box[0] and c[1] <= box[1] and box[2] <= c[2] and box[3] <= c[3] for c in covered), box


def test_pin_without_label_is_refused(context):
    cell = Slice(context, "unlabelled", 2, SUPPLIES)
    cell.canvas.rect("Metal1.pin", 0, 0, 0.96, 0.3)
    with pytest.raises(ValueError, match="has labels"):
        lef.macro(cell, context.template)


def test_declared_port_without_shape_is_refused(context):
    cell = Slice(context, "portless", 2, SUPPLIES + [("A", "INPUT", "SIGNAL")])
    cell.rails()
    with pytest.raises(ValueError, match="but pin shapes"):
        lef.macro(cell, context.template)
