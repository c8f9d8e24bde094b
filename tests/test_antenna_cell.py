"""Antenna diode cell"""

import os
import re
from pathlib import Path

import klayout.db as kdb
import numpy as np
import pytest

from gatespacing import characterise, liberty
from gatespacing.cells import GENERATORS, antenna
from gatespacing.tech import LAYERS

from .conftest import ROOT

NAME = "gr_antenna"
TYPICAL = ROOT / "build" / "lib" / "gatespacing_typ_1p20V_27C.lib"


@pytest.fixture(scope="module")
def drawn(built):
    layout = kdb.Layout()
    layout.read(str(built / "gds" / f"{NAME}.gds"))
    cell = layout.top_cell()

    def region(number, datatype):
        index = layout.find_layer(number, datatype)
        return kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index)).merged()

    layers = {name: region(*LAYERS[name]) for name in ("Activ", "pSD", "NWell", "Cont", "Metal1", "Via1", "Metal2",
                                                        "Metal2.pin", "Recog.diode")}
    return layout, cell, layers


def um2(layout, region):
    return region.area() * layout.dbu ** 2


def boxes(layout, region):
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]


def test_diode_area_equals_the_drawn_box(context, drawn):
    layout, _, layers = drawn
    drawn_box = GENERATORS[NAME](context).diode
    expected = (drawn_box[2] - drawn_box[0]) * (drawn_box[3] - drawn_box[1])

    # The kit's dantenna: N+ Activ under the recognition layer, outside NWell
    diode = (layers["Activ"] & layers["Recog.diode"]) - layers["pSD"] - layers["NWell"]
    found = um2(layout, diode)
    print(f"{NAME}: diode {boxes(layout, diode)}, {found:.4f} um2; drawn box {drawn_box}, {expected:.4f} um2")
    assert diode.count() == 1
    assert found == pytest.approx(expected, abs=1e-6)
    assert found == pytest.approx(antenna.WIDTH * antenna.LENGTH, abs=1e-6)
    assert um2(layout, layers["Recog.diode"]) == pytest.approx(found, abs=1e-6)


def test_diode_sits_in_a_closed_ptap1_ring(drawn):
    layout, _, layers = drawn
    diode = layers["Activ"] & layers["Recog.diode"]
    ptap = (layers["Activ"] & layers["pSD"]) - layers["NWell"]
    rings = [polygon for polygon in ptap.each() if polygon.holes() > 0]
    print(f"{NAME}: {ptap.count()} ptap1 pieces, {len(rings)} with a hole")

    # A hole of one ptap1 polygon holds the whole diode, with no Activ between them
    holding = []
    for polygon in rings:
        for hole in range(polygon.holes()):
            inside = kdb.Region(kdb.Polygon(list(polygon.each_point_hole(hole))))
            if (diode - inside).is_empty():
                holding.append((polygon, inside))
    assert len(holding) == 1
    polygon, inside = holding[0]
    print(f"{NAME}: ring {polygon.bbox().to_dtype(layout.dbu)}, hole {inside.bbox().to_dtype(layout.dbu)}")
    assert ((layers["Activ"] & inside) - diode).is_empty()

    # The ring's contacts reach the VSS rail on Metal1
    contacts = layers["Cont"] & kdb.Region(polygon)
    assert not contacts.is_empty()
    metal = layers["Metal1"].interacting(contacts)
    assert metal.bbox().to_dtype(layout.dbu).bottom < 0


def test_no_p_diode_and_no_nwell_over_the_diode(drawn):
    layout, _, layers = drawn
    recognised = layers["Recog.diode"]
    p_diffusion = layers["Activ"] & layers["pSD"]
    print(f"{NAME}: P+ Activ under the recognition layer {um2(layout, p_diffusion & recognised):.4f} um2, "
          f"P+ Activ in NWell {um2(layout, p_diffusion & layers['NWell']):.4f} um2, "
          f"NWell over the diode {um2(layout, layers['NWell'] & recognised):.4f} um2")
    assert (p_diffusion & recognised).is_empty()
    assert (p_diffusion & layers["NWell"]).is_empty()
    assert (layers["NWell"] & recognised).is_empty()
    assert (layers["pSD"] & recognised).is_empty()


def test_pin_on_its_track_and_joined_to_the_diode(context, drawn):
    layout, cell, layers = drawn
    t = context.template
    labels = [shape.text.string for shape in cell.each_shape(layout.find_layer(*LAYERS["Metal2.text"]))]
    (pin,) = boxes(layout, layers["Metal2.pin"])
    print(f"{NAME}: Metal2 labels {labels}, pin {pin}")
    assert labels == ["A"]
    track = (pin.center().x - t.pin_offset) / t.pin_pitch
    assert track == pytest.approx(round(track), abs=1e-6)
    assert pin.width() == pytest.approx(t.pin_width, abs=1e-6)
    assert pin.height() >= t.pin_min_length - 1e-6

    # Pin, Via1, Metal1 and the diode's contacts form one path
    diode = layers["Activ"] & layers["Recog.diode"]
    vias = layers["Via1"].interacting(layers["Metal2.pin"])
    metal = layers["Metal1"].interacting(vias)
    assert not vias.is_empty()
    assert not (layers["Cont"].interacting(metal) & diode).is_empty()


def test_lef_diffusion_area_of_a_is_the_drawn_diode(context, drawn):
    layout, _, layers = drawn
    diode = (layers["Activ"] & layers["Recog.diode"]) - layers["pSD"] - layers["NWell"]
    text = (ROOT / "lef" / f"{NAME}.lef").read_text()
    pin = text[text.index("PIN A"):text.index("END A")]
    found = float(re.search(r"ANTENNADIFFAREA ([\d.]+) ;", pin).group(1))
    print(f"{NAME}: ANTENNADIFFAREA {found} um2 on A, drawn diode {um2(layout, diode):.4f} um2")
    assert found == pytest.approx(um2(layout, diode), abs=1e-4)
    assert "ANTENNAGATEAREA" not in pin and "CLASS CORE ANTENNACELL ;" in text


def test_cell_is_an_antenna_cell_of_three_sites(context):
    cell = GENERATORS[NAME](context)
    print(f"{NAME}: {cell.width} x {cell.height} um, class {cell.lef_class}, ports {cell.ports}")
    assert cell.lef_class == "CORE ANTENNACELL"
    assert [name for name, _, _ in cell.ports] == ["A", "VDD", "VSS"]
    assert cell.width == pytest.approx(3 * context.template.site_width)


def test_schematic_holds_one_dantenna_of_the_drawn_size():
    text = (ROOT / "cells" / NAME / f"{NAME}.spice").read_text()
    devices = [line.split() for line in text.splitlines() if line[:1].upper() == "X"]
    print(f"{NAME}: devices {devices}")
    assert [words[3] for words in devices] == ["dantenna"]
    words = devices[0]
    assert words[1:3] == ["VSS", "A"]
    values = dict(word.split("=") for word in words[4:])
    assert float(values["w"].rstrip("u")) == pytest.approx(antenna.WIDTH)
    assert float(values["l"].rstrip("u")) == pytest.approx(antenna.LENGTH)


def test_liberty_has_the_input_and_no_function():
    cell = liberty.read(TYPICAL).cell(NAME)
    pins = cell.all("pin")
    print(f"{NAME}: pins {[pin.name for pin in pins]}, leakage {[g.get('value') for g in cell.all('leakage_power')]}")
    assert [pin.name for pin in pins] == ["A"]
    (pin,) = pins
    assert pin.get("direction") == "input"
    assert pin.get("function") is None
    assert not pin.all("timing")
    for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
        assert float(pin.get(key)) > 0
    assert sorted(group.get("when") for group in cell.all("leakage_power")) == ["!A", "A"]
    assert sorted(pin.name for pin in cell.all("pg_pin")) == ["VDD", "VSS"]


def junction_model(name):
    """cj, m and vj of a diode card in the kit's diodes.lib."""
    text = (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "diodes.lib").read_text()
    card = re.search(rf"^\.MODEL\s+{name}\s+D\s*\(([^)]*)\)", text, re.M | re.I)[1]
    values = {key.lower(): float(value) for key, value in re.findall(r"(\w+)\s*=\s*([-+\d.eE]+)", card)}
    return values.get("cj0", values.get("cj")), values["m"], values["vj"]


def test_capacitance_against_the_junction_formula(tmp_path):
    netlist = ROOT / "build" / "extracted" / f"{NAME}.spice"
    assert netlist.is_file(), "run make extract first"
    corner = characterise.read_corners()["typ_1p20V_27C"]
    view = characterise.cell_view(NAME)
    result, seconds = characterise.characterise_input(view, corner, netlist, "A", tmp_path / "capacitance")
    measured = result.charge[True] / corner.vdd

    # Depletion charge of the area and perimeter over the swing, and the extracted wiring on A
    volts = np.linspace(0, corner.vdd, 241)
    area, perimeter = antenna.WIDTH * antenna.LENGTH, 2 * (antenna.WIDTH + antenna.LENGTH)
    junction = np.zeros_like(volts)
    for model, size in (("darea", area), ("dperim", perimeter)):
        cj, m, vj = junction_model(model)
        junction += cj * size / (1 + volts / vj) ** m
    wiring = sum(float(value) for a, b, value in re.findall(r"^C\w+\s+(\S+)\s+(\S+)\s+(\S+)", netlist.read_text(), re.M)
                 if "A" in (a, b))
    expected = characterise.integral(volts, junction) / corner.vdd + wiring
    print(f"{NAME}: small-signal {measured * 1e15:.4f} fF in {seconds:.1f} s CPU; junction and wiring "
          f"{expected * 1e15:.4f} fF, of which wiring {wiring * 1e15:.4f} fF")
    assert result.charge[True] == result.charge[False]
    assert measured == pytest.approx(expected, rel=0.08)
