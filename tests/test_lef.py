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
    t = context.template
    half = t.rail_width / 2
    assert rects(text, "PIN VSS") == [(0.0, -half, cell.width, half)]

    # Inner Metal1 is an obstruction, and the via landings inside the pins are not repeated there
    obstructions = re.search(r"  OBS\n(.*?)\n  END", text, re.S).group(1)
    assert all(tuple(b) in rects(text, "OBS") for b in cell.canvas.boxes["Metal1"]
               if b[1] > half and b[3] < t.height - half)
    assert "LAYER Metal2" not in obstructions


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


def test_metal_under_a_pin_of_another_layer_stays_an_obstruction(context):
    cell = GENERATORS["ls_bm_x1"](context)
    text = "\n".join(lef.macro(cell, context.template))
    [vddl] = rects(text, "PIN VDDL")
    obstructions = rects(text, "OBS")
    under = [b for b in cell.canvas.boxes["Metal1"] + cell.canvas.boxes["Metal2"]
             if vddl[0] <= b[0] and vddl[1] <= b[1] and b[2] <= vddl[2] and b[3] <= vddl[3]]
    print(f"ls_bm_x1: {len(under)} Metal1 and Metal2 boxes lie within the VDDL pin on Metal3")
    assert under
    assert all(b in obstructions for b in under)
