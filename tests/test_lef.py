"""LEF writer"""

import re

import klayout.db as kdb
import pytest

from gatespacing import lef
from gatespacing.cells import GENERATORS, gates as two_row
from gatespacing.cells.rsc import Gate
from gatespacing.cells.slice import SUPPLIES, Slice
from gatespacing.devices import via1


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


# Antenna areas

def antenna(text, pin):
    """The ANTENNA statements of a pin, as {"GATE": um2, "DIFF": um2}."""
    block = re.search(rf"  PIN {re.escape(pin)}\n(.*?)\n  END {re.escape(pin)}\n", text, re.S)
    assert block, f"no PIN {pin} in the LEF"
    body = block.group(1)
    values = {kind: float(value) for kind, value in re.findall(r"ANTENNA(GATE|DIFF)AREA ([\d.]+) ;", body)}
    if "GATE" in values:
        assert re.search(r"ANTENNAMODEL OXIDE1 ;\n\s*ANTENNAGATEAREA", body), body
    return values


def region(cell, layer):
    shapes = kdb.Region()
    for box in cell.canvas.boxes.get(layer, []):
        shapes.insert(kdb.DBox(*box).to_itype(0.001))
    return shapes


def channels(cell):
    """Each drawn gate as the box of Activ under GatPoly, in um."""
    boxes = []
    for polygon in (region(cell, "Activ") & region(cell, "GatPoly")).merged().each():
        assert polygon.is_box(), f"{cell.name}: a gate is not a rectangle"
        box = polygon.bbox().to_dtype(0.001)
        boxes.append((round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)))
    return sorted(boxes)


def overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def pin_x(cell, name):
    [(x0, _, x1, _)] = [b for b in cell.canvas.boxes["Metal2.pin"]
                        if any(t == name and b[0] <= x <= b[2] and b[1] <= y <= b[3]
                               for _, t, x, y in cell.canvas.labels)]
    return (x0 + x1) / 2


def text_of(cell, context):
    return "\n".join(lef.macro(cell, context.template))


def test_inverter_gate_area_is_its_two_gates(context):
    cell = GENERATORS["gr_inv_x1"](context)
    gates = channels(cell)
    for g in gates:
        print(f"gr_inv_x1: gate at x = {g[0]:.3f}, W = {g[3] - g[1]:.3f} um, L = {g[2] - g[0]:.3f} um")
    assert sorted(round(g[3] - g[1], 3) for g in gates) == [0.74, 1.12]
    assert all(round(g[2] - g[0], 3) == 0.13 for g in gates)
    expected = sum((g[3] - g[1]) * (g[2] - g[0]) for g in gates)
    found = antenna(text_of(cell, context), "A")
    print(f"gr_inv_x1 A: hand sum {expected:.4f} um2, LEF {found}")
    assert found == {"GATE": pytest.approx(0.2418, abs=1e-9)}
    assert found["GATE"] == pytest.approx(expected, abs=5e-5)


def test_inverter_diffusion_area_is_its_two_drains(context):
    cell = GENERATORS["gr_inv_x1"](context)
    rules = context.rules
    boxes = cell.canvas.boxes
    gates = channels(cell)
    devices = [a for a in boxes["Activ"] if any(overlaps(a, g) for g in gates)]
    rings = [a for a in boxes["Activ"] if a not in devices]
    assert len(devices) == 2

    # The source column is strapped to its ring on Metal1, the drain column is not
    expected = 0.0
    for device in devices:
        [gate] = [g for g in gates if overlaps(device, g)]
        sides = [(device[0], device[1], gate[0], device[3]), (gate[2], device[1], device[2], device[3])]
        drains = []
        for side in sides:
            contacts = [c for c in boxes["Cont"] if overlaps(c, side)]
            tied = any(overlaps(m, c) and any(overlaps(m, r) for r in rings)
                       for m in boxes["Metal1"] for c in contacts)
            assert contacts
            if not tied:
                drains.append(side)
        [drain] = drains
        width, extension = drain[3] - drain[1], drain[2] - drain[0]
        print(f"gr_inv_x1: drain of W = {width:.3f} um reaches {extension:.3f} um past its gate")
        assert extension == pytest.approx(rules.Cnt_f + rules.Cnt_a + rules.Cnt_c)
        expected += width * extension
    found = antenna(text_of(cell, context), "Y")
    print(f"gr_inv_x1 Y: hand sum {expected:.4f} um2, LEF {found}")
    assert set(found) == {"DIFF"}
    assert found["DIFF"] == pytest.approx(expected, abs=5e-5)


def gates_of(cell, name):
    """The gates under a pin's column, which the two-row gates share with their pads."""
    x = pin_x(cell, name)
    return [g for g in channels(cell) if g[0] <= x <= g[2]]


@pytest.mark.parametrize("widths", [None, (1.0, 0.74), (0.74, 1.0)], ids=["drawn", "wide A", "wide B"])
def test_each_input_of_a_nand_has_its_own_gates(context, monkeypatch, widths):
    if widths:
        drawn = two_row.STRIPS["gr_nand2_x1"]
        nmos = [(1, ["Y", Gate("A", widths[0]), "n1", Gate("B", widths[1]), "VSS"])]
        monkeypatch.setitem(two_row.STRIPS, "gr_nand2_x1", {"nmos": nmos, "pmos": drawn["pmos"]})
    cell = GENERATORS["gr_nand2_x1"](context)
    text = text_of(cell, context)
    found = {}
    for name in ("A", "B"):
        own = gates_of(cell, name)
        expected = sum((g[3] - g[1]) * (g[2] - g[0]) for g in own)
        found[name] = antenna(text, name)
        print(f"gr_nand2_x1 {name}: {len(own)} gates, W {[round(g[3] - g[1], 3) for g in own]}, "
              f"hand sum {expected:.4f} um2, LEF {found[name]}")
        assert len(own) == 2
        assert set(found[name]) == {"GATE"}
        assert found[name]["GATE"] == pytest.approx(expected, abs=5e-5)
    if widths is None:
        assert found["A"] == found["B"]
    else:
        wider = "A" if widths[0] > widths[1] else "B"
        narrower = "B" if wider == "A" else "A"
        assert found[wider]["GATE"] - found[narrower]["GATE"] == pytest.approx(abs(widths[0] - widths[1]) * 0.13, abs=5e-5)


def test_bank_bits_have_the_areas_of_their_shifter(context):
    shifter = text_of(GENERATORS["ls_rsc_x1"](context), context)
    bank = text_of(GENERATORS["ls_bank8"](context), context)
    single = {name: antenna(shifter, name) for name in ("A", "Y")}
    print(f"ls_rsc_x1: A {single['A']}, Y {single['Y']}")
    assert set(single["A"]) == {"GATE"} and set(single["Y"]) == {"DIFF"}
    for bit in range(8):
        found = {name: antenna(bank, f"{name}[{bit}]") for name in ("A", "Y")}
        print(f"ls_bank8 bit {bit}: A {found['A']}, Y {found['Y']}")
        assert found == single
    assert antenna(bank, "VDD") == antenna(bank, "VSS") == {}


def probe(context):
    """A diode on input A, an input B on a bare Metal2 pin, in a slice of the antenna cells' class."""
    ports = SUPPLIES + [("A", "INPUT", "SIGNAL"), ("B", "INPUT", "SIGNAL")]
    cell = Slice(context, "antenna_probe", 5, ports, lef_class="CORE ANTENNACELL")
    cell.ringed_frame()
    canvas = cell.canvas
    canvas.rect("Activ", 0.9, 1.2, 1.5, 1.8)
    canvas.rect("Cont", 1.12, 1.42, 1.28, 1.58)
    canvas.rect("Metal1", 1.0, 1.3, 1.4, 1.7)
    via1(canvas, context.rules, 1.2, 1.5)
    canvas.pin("Metal2", "A", 1.1, 1.0, 1.3, 2.2)
    canvas.pin("Metal2", "B", 1.58, 1.0, 1.78, 2.2)
    return cell


def test_antenna_cell_class_and_diode_input(context):
    text = text_of(probe(context), context)
    print("\n".join(line for line in text.splitlines() if "CLASS" in line or "SITE" in line or "ANTENNA" in line))
    assert "  CLASS CORE ANTENNACELL ;" in text
    assert "  SITE gsSite ;" in text
    found = {name: antenna(text, name) for name in ("A", "B", "VDD", "VSS")}
    print(f"antenna_probe: {found}")
    assert found["A"] == {"DIFF": pytest.approx(0.36, abs=1e-9)}
    assert found["B"] == found["VDD"] == found["VSS"] == {}


def test_tap_on_a_net_adds_no_diffusion(context):
    cell = probe(context)
    canvas = cell.canvas
    canvas.rect("Activ", 0.9, 2.0, 1.5, 2.4)
    canvas.rect("pSD", 0.8, 1.9, 1.6, 2.5)
    canvas.rect("Cont", 1.12, 2.12, 1.28, 2.28)
    canvas.rect("Metal1", 1.0, 1.3, 1.4, 2.36)
    found = antenna(text_of(cell, context), "A")
    print(f"antenna_probe with a ptap1 tie on A: {found}")
    assert found == {"DIFF": pytest.approx(0.36, abs=1e-9)}


@pytest.mark.parametrize("box", [(1.0, 1.0, 0.5, 2.0), (1.0, 1.0, 2.0), ("1.0", "x", 2.0, 2.0)])
def test_garbled_shape_is_refused(context, box):
    cell = GENERATORS["gr_inv_x1"](context)
    cell.canvas.boxes["Activ"].append(box)
    with pytest.raises(ValueError, match=r"gr_inv_x1: Activ shape .* is not a box") as error:
        lef.macro(cell, context.template)
    print(error.value)


@pytest.mark.parametrize("lef_class", [None, "CORE ANTENNA", "ANTENNACELL", "", "ENDCAP"])
def test_unknown_macro_class_is_refused(context, lef_class):
    cell = GENERATORS["gr_inv_x1"](context)
    if lef_class is None:
        del cell.lef_class
    else:
        cell.lef_class = lef_class
    with pytest.raises(ValueError, match="is unknown to LEF 5.8") as error:
        lef.macro(cell, context.template)
    print(error.value)
