"""Liberty reader"""

import os
from pathlib import Path

import pytest

from gatespacing import liberty
from gatespacing.liberty import LibertyError, Table

KIT_TYPICAL = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")

HEADER = """
library (small) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  lu_table_template (grid_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("0.01, 0.02, 0.04");
  }
  lu_table_template (load_3) {
    variable_1 : total_output_net_capacitance;
    index_1 ("0.01, 0.02, 0.04");
  }
  power_lut_template (slew_2) {
    variable_1 : input_transition_time;
    index_1 ("0.1, 0.3");
  }
%s
}
"""


def library(body=""):
    return liberty.parse(HEADER % body, "small.lib")


def table(values, kind="cell_rise", template="grid_2x3", extra=""):
    rows = ", ".join(f'"{row}"' for row in values)
    group = liberty.parse(f"{kind} ({template}) {{ {extra} values ({rows}); }}")
    return Table(group, library())


# the kit's own file

@pytest.fixture(scope="module")
def kit():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit's Liberty cannot be read"
    path = Path(root) / KIT_TYPICAL
    print(f"reading {path}")
    return liberty.read(path)


def test_kit_inverter(kit):
    cell = kit.cell("sg13g2_inv_1")
    arc = cell.first("pin", "Y").first("timing")
    rise = Table(arc.first("cell_rise"), kit)
    print(f"{cell.name}: area {cell.get('area')}, related pin {arc.get('related_pin')}, axes {rise.meanings}")
    assert kit.kind == "library" and kit.name == "sg13g2_stdcell_typ_1p20V_25C"
    assert float(cell.get("area")) == 5.4432
    assert rise.meanings == ["slew", "load"]
    assert rise.values[0][0] == 0.0205647
    assert rise.at(slew=0.0186, load=0.001) == 0.0205647
    assert rise.at(slew=2.5074, load=0.3) == 2.05537


def test_kit_units(kit):
    units = liberty.library_units(kit)
    print(units)
    assert units.time == pytest.approx(1e-9, rel=1e-9, abs=0)
    assert units.capacitance == pytest.approx(1e-12, rel=1e-9, abs=0)
    assert units.voltage == 1.0
    assert units.leakage_power == pytest.approx(1e-12, rel=1e-9, abs=0)
    assert units.energy == pytest.approx(1e-12, rel=1e-9, abs=0)


def test_missing_kit_cell_is_named(kit):
    with pytest.raises(LibertyError, match="nokit_inv_1"):
        kit.cell("nokit_inv_1")


# statements

def test_statements_of_every_kind():
    text = r"""/* header
       over two lines */
    library (demo) {
      define (drive_class, cell, string);
      comment : "a, b; c";
      capacitive_load_unit (1,pf);
      voltage_map (VDD, 1.2);
      voltage_map (VDDL, 0.8);
      area : 2.5
      cell (gr_demo) {
        values ( \
          "1, 2", \
          "3, 4" \
        );
        function : "!(A & B)";
        leakage_power () { value : 3; }
        leakage_power () { value : 5; }
      }
      cell (gr_other) { }
    }
    """
    group = liberty.parse(text, "demo.lib")
    cell = group.cell("gr_demo")
    print(group.every)
    assert (group.kind, group.name, group.args) == ("library", "demo", ["demo"])
    assert group.get("define") == ["drive_class", "cell", "string"]
    assert group.get("comment") == "a, b; c"
    assert group.get("capacitive_load_unit") == ["1", "pf"]
    assert group.get("voltage_map") == ["VDDL", "0.8"]
    assert [v for k, v in group.every if k == "voltage_map"] == [["VDD", "1.2"], ["VDDL", "0.8"]]
    assert group.get("area") == "2.5" and group.get("missing", 7) == 7
    assert cell.get("values") == ["1, 2", "3, 4"]
    assert cell.get("function") == "!(A & B)"
    assert [g.get("value") for g in cell.all("leakage_power")] == ["3", "5"]
    assert cell.first("leakage_power").name == ""
    assert [g.name for g in group.all("cell")] == ["gr_demo", "gr_other"]
    assert group.first("cell", "gr_other").line == 19
    assert group.first("pin") is None


@pytest.mark.parametrize("text, line", [
    ("library (a) {\n  cell (b) {\n    area : 1;\n  }\n", 1),
    ("library (a) {\n  area : 1;\n}\n}\n", 4),
    ('library (a) {\n  comment : "open;\n}\n', 2),
    ("library (a) {\n  area 1;\n}\n", 2),
    ("library (a) {\n  area : 1 2 : 3;\n}\n", 2),
    ("library (a) {\n  index_1 (\"1, 2\" ;\n}\n", 2),
    ("library (a) {\n  /* not closed\n}\n", 2),
    ("library (a) {\n  area : ;\n}\n", 2),
    ("", 1),
    ("/* nothing */\n\n", 1),
    ("library (a) { }\nlibrary (b) { }\n", 2),
], ids=["open_brace", "extra_brace", "unterminated_string", "no_colon", "two_values", "open_parenthesis",
        "open_comment", "no_value", "empty", "comment_only", "two_libraries"])
def test_garbled_text_fails_with_its_line(text, line):
    with pytest.raises(LibertyError) as error:
        liberty.parse(text, "garbled.lib")
    print(error.value)
    assert f"garbled.lib, line {line}:" in str(error.value)


def test_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="nokit.lib"):
        liberty.read(tmp_path / "nokit.lib")


# units

def test_units_of_another_scale():
    group = liberty.parse('library (a) { time_unit : "1ps"; voltage_unit : "1mV"; leakage_power_unit : "10nW"; '
                          "capacitive_load_unit (1, ff); }")
    units = liberty.library_units(group)
    print(units)
    assert units.time == pytest.approx(1e-12, rel=1e-9, abs=0)
    assert units.voltage == pytest.approx(1e-3, rel=1e-9, abs=0)
    assert units.leakage_power == pytest.approx(1e-8, rel=1e-9, abs=0)
    assert units.capacitance == pytest.approx(1e-15, rel=1e-9, abs=0)
    assert units.energy == pytest.approx(1e-21, rel=1e-9, abs=0)


@pytest.mark.parametrize("change", [
    ('"1ns"', '"1nokit"'),
    ('"1ns"', '"ns"'),
    ('"1V"', '"1A"'),
    ('"1pW"', '"1pJ"'),
    ("(1, pf)", "(1, nokit)"),
    ("(1, pf)", "(pf)"),
    ('time_unit : "1ns";', ""),
    ("capacitive_load_unit (1, pf);", ""),
], ids=["unknown_time", "no_number", "volt_as_amp", "power_as_energy", "unknown_load", "load_without_number",
        "no_time_unit", "no_load_unit"])
def test_unknown_or_missing_unit_fails(change):
    text = HEADER.replace(*change) % ""
    with pytest.raises(LibertyError) as error:
        liberty.library_units(liberty.parse(text))
    print(error.value)


# interpolation

def test_grid_entries_read_back():
    lookup = table(["1, 2, 4", "3, 5, 9"])
    assert [lookup.at(slew=s, load=c) for s in (0.1, 0.3) for c in (0.01, 0.02, 0.04)] == [1, 2, 4, 3, 5, 9]


# At 0.15 ns and 0.03 pF the point is a quarter of the way along slew and half of the way along load. The
# rising table then holds (2 + 4) / 2 = 3 and (5 + 9) / 2 = 7 on its two rows, the falling one 4 and 1.5.
@pytest.mark.parametrize("values, expected", [
    (["1, 2, 4", "3, 5, 9"], 0.75 * 3 + 0.25 * 7),
    (["9, 5, 3", "4, 2, 1"], 0.75 * 4 + 0.25 * 1.5),
], ids=["rising", "falling"])
def test_between_grid_entries(values, expected):
    value = table(values).at(slew=0.15, load=0.03)
    print(f"{values} at 0.15 ns, 0.03 pF: {value}, by hand {expected}")
    assert value == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("slew, load, expected, inside", [
    (0.5, 0.02, 2 + 2 * 3, False),
    (0.0, 0.02, 2 - 0.5 * 3, False),
    (0.1, 0.06, 4 + 1 * 2, False),
    (0.1, 0.005, 1 - 0.5 * 1, False),
    (0.3, 0.04, 9, True),
], ids=["slew_above", "slew_below", "load_above", "load_below", "last_corner"])
def test_beyond_the_grid_extends_the_end_segment(slew, load, expected, inside):
    lookup = table(["1, 2, 4", "3, 5, 9"])
    value = lookup.at(slew=slew, load=load)
    print(f"at {slew} ns, {load} pF: {value}, by hand {expected}")
    assert value == pytest.approx(expected, rel=1e-12)
    assert lookup.covers(slew=slew, load=load) == inside


def test_one_axis_table():
    lookup = table(["0.2, 0.4, 1.0"], template="load_3")
    print(f"axes {lookup.meanings}: {lookup.at(load=0.03)}, {lookup.at(load=0.05)}")
    assert lookup.meanings == ["load"]
    assert lookup.at(load=0.03) == pytest.approx(0.7)
    assert lookup.at(slew=5.0, load=0.015) == pytest.approx(0.3)
    assert lookup.at(load=0.05) == pytest.approx(1.3)
    power = table(["2, 1"], kind="rise_power", template="slew_2")
    assert power.meanings == ["slew"]
    assert power.at(slew=0.25, load=1.0) == pytest.approx(1.25)


def test_scalar_table():
    assert table(["0.7"], template="scalar").at(slew=1, load=1) == 0.7


def test_own_index_overrides_the_template():
    lookup = table(["1, 2", "3, 5"], extra='index_1 ("1, 2"); index_2 ("10, 20");')
    print(lookup.axes)
    assert lookup.axes == [("slew", (1.0, 2.0)), ("load", (10.0, 20.0))]
    assert lookup.at(slew=1.5, load=15) == pytest.approx(2.75)


def test_a_missing_axis_value_fails():
    with pytest.raises(LibertyError, match="load"):
        table(["1, 2, 4", "3, 5, 9"]).at(slew=0.2)


@pytest.mark.parametrize("values, extra, template", [
    (["1, 2, 4", "3, 5"], "", "grid_2x3"),
    (["1, 2", "3, 5", "6, 7"], "", "grid_2x3"),
    (["1, 2, 4"], "", "grid_2x3"),
    (["1, 2, 4, 8", "3, 5, 9, 10"], "", "grid_2x3"),
    (["1, 2, 4", "3, 5, 9"], 'index_2 ("0.01, 0.02");', "grid_2x3"),
    (["0.2, 0.4"], "", "load_3"),
    (["1, 2, x", "3, 5, 9"], "", "grid_2x3"),
    (["1, 2, 4", "3, 5, 9"], 'index_1 ("0.3, 0.1");', "grid_2x3"),
    (["1, 2, 4", "3, 5, 9"], "", "nokit_template"),
], ids=["short_row", "extra_row", "one_row", "long_rows", "own_index_shorter", "one_axis_short", "not_a_number",
        "falling_index", "unknown_template"])
def test_values_that_do_not_fit_fail(values, extra, template):
    with pytest.raises(LibertyError) as error:
        table(values, template=template, extra=extra)
    print(error.value)
