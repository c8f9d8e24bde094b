"""Comparison with the kit's standard cells"""

import os
import subprocess
import sys

import pytest

from gatespacing import compare, liberty
from gatespacing.liberty import LibertyError

from .conftest import ROOT

# Our file is in ps, fF, mV and nW, so that its energy is in fF mV2 (1e-21 J), and the kit's in ns, pF, V and pW.
# Both are read at 0.1 ns and 0.01 pF, which lies halfway along the slew axis and a quarter of the way along the
# load axis of every table.
OURS = """
library (%(name)s) {
  time_unit : "1ps";
  voltage_unit : "1mV";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, ff);
  nom_voltage : %(vdd)s;
  nom_temperature : %(temp)s;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("50, 150");
    index_2 ("5, 25");
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell (gr_inv_x1) {
    area : 10.8864;
    leakage_power () { when : "A"; value : 0.05; }
    leakage_power () { when : "!A"; value : 0.09; }
    pin (A) { direction : input; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) { values ("100, 200", "140, 260"); }
        cell_fall (delay_2x2) { values ("160, 260", "200, 320"); }
        rise_transition (delay_2x2) { values ("30, 90", "50, 110"); }
        fall_transition (delay_2x2) { values ("40, 100", "60, 140"); }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) { index_1 ("50, 150"); index_2 ("5, 25"); values ("1e6, 2e6", "1.4e6, 2.6e6"); }
        fall_power (energy_2x2) { index_1 ("50, 150"); index_2 ("5, 25"); values ("2e6, 4e6", "2e6, 4e6"); }
      }
    }
  }
  cell (gr_tap) {
    area : 3.0;
    pg_pin (VDD) { pg_type : primary_power; }
  }
  cell (gr_mux2_x1) {
    area : 20.0;
    pin (A) { direction : input; }
    pin (Y) { direction : output; function : "A"; }
  }
  cell (ls_rsc_x1) {
    area : 30.0;
  }
}
"""

KIT = """
library (%(name)s) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  nom_voltage : %(vdd)s;
  nom_temperature : %(temp)s;
  lu_table_template (TIMING_DELAY_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.15");
    index_2 ("0.005, 0.025");
  }
  power_lut_template (POWER_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.15");
    index_2 ("0.005, 0.025");
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    cell_leakage_power : 60;
    leakage_power () { value : 1000; when : "A"; }
    pin (Y) {
      direction : "output";
      function : "!(A)";
      timing () {
        related_pin : "A";
        cell_rise (TIMING_DELAY_2x2) { values ("0.10, 0.30", "0.20, 0.40"); }
        rise_transition (TIMING_DELAY_2x2) { values ("0.04, 0.12", "0.06, 0.14"); }
        cell_fall (TIMING_DELAY_2x2) { values ("0.05, 0.15", "0.09, 0.19"); }
        fall_transition (TIMING_DELAY_2x2) { values ("0.03, 0.09", "0.05, 0.11"); }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_2x2) { values ("0.001, 0.003", "0.002, 0.004"); }
        fall_power (POWER_2x2) { values ("0.0005, 0.0015", "0.0009, 0.0019"); }
      }
    }
    pin (A) { direction : "input"; capacitance : 0.003; }
  }
  cell (sg13g2_nand2_1) {
    area : 7.2576;
  }
}
"""

# By hand: ours rises to (125 + 170) / 2 = 147.5 ps and falls in (185 + 230) / 2 = 207.5 ps, where the kit
# rises in (0.15 + 0.25) / 2 = 0.2 ns and falls in 0.095 ns. Our slews are 55 and 67.5 ps, the kit's 70 and
# 55 ps. Our energy is 1.475 + 2.5 fJ, the kit's 0.002 + 0.00095 pJ. Our leakage is the mean of 0.05 and
# 0.09 nW, the kit's 60 pW from cell_leakage_power.
EXPECTED = {
    "area_um2": (10.8864, 5.4432),
    "delay_ps": (207.5, 200.0),
    "slew_ps": (67.5, 70.0),
    "energy_fj": (3.975, 2.95),
    "leakage_nw": (0.07, 0.06),
}
STATED = "[characterise]\ncompare_slew_ns = 0.1\ncompare_load_pf = 0.01\n"
CORNERS = {"typ": ("1.2", "27", "25"), "slow": ("1.08", "125", "125")}
MILLIVOLTS = {"1.2": "1200", "1.08": "1080"}


def write_files(tmp_path, monkeypatch, ours=OURS, kit=KIT, stated=STATED):
    """Our two files, the kit's two under a PDK_ROOT of the test's own, and the stated point."""
    kit_folder = tmp_path / "pdk" / compare.KIT_LIB
    kit_folder.mkdir(parents=True)
    (tmp_path / "lib").mkdir()
    for corner in compare.CORNERS:
        vdd, our_temp, kit_temp = CORNERS[corner.name]
        (tmp_path / "lib" / corner.ours).write_text(ours % {"name": corner.ours[:-4], "vdd": MILLIVOLTS[vdd],
                                                             "temp": our_temp})
        (kit_folder / corner.kit).write_text(kit % {"name": corner.kit[:-4], "vdd": vdd, "temp": kit_temp})
    (tmp_path / "library.toml").write_text(stated)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return ["--lib", str(tmp_path / "lib"), "--library", str(tmp_path / "library.toml")]


def run(arguments, capsys):
    status = compare.main(arguments)
    out, err = capsys.readouterr()
    print(err)
    print(out)
    return status, out, err


def rows(text):
    """Figures of the report by corner, cell and figure: (ours, kit, ratio) as printed."""
    found = {}
    corner = None
    for line in text.splitlines():
        words = line.split()
        if line.startswith(("typ:", "slow:")):
            corner = words[0][:-1]
        elif len(words) == 6 and words[2] in compare.FIGURES:
            found[corner, words[0], words[2]] = tuple(words[3:])
    return found


def test_ratios_against_a_hand_calculation(tmp_path, monkeypatch, capsys):
    status, out, _ = run(write_files(tmp_path, monkeypatch), capsys)
    assert status == 0
    found = rows(out)
    assert {(corner, cell) for corner, cell, _ in found} == {("typ", "gr_inv_x1"), ("slow", "gr_inv_x1")}
    for corner in ("typ", "slow"):
        for figure, (ours, kit) in EXPECTED.items():
            printed = found[corner, "gr_inv_x1", figure]
            print(f"{corner} {figure}: printed {printed}, by hand {ours} / {kit} = {ours / kit:.4f}")
            assert float(printed[0]) == pytest.approx(ours, rel=1e-3)
            assert float(printed[1]) == pytest.approx(kit, rel=1e-3)
            assert float(printed[2]) == pytest.approx(ours / kit, abs=6e-4)


def test_figures_in_si(tmp_path):
    path = tmp_path / "ours.lib"
    path.write_text(OURS % {"name": "ours", "vdd": 1200, "temp": 27})
    ours = liberty.read(path)
    figures = compare.figures(ours, ours.cell("gr_inv_x1"), 0.1e-9, 0.01e-12)
    print(figures)
    for figure, (expected, _) in EXPECTED.items():
        assert figures[figure].value == pytest.approx(expected, rel=1e-12)
        assert not figures[figure].extrapolated


def test_report_text(tmp_path, monkeypatch, capsys):
    arguments = write_files(tmp_path, monkeypatch)
    table = tmp_path / "out" / "kit_comparison.txt"
    status, out, err = run(arguments + ["--table", str(table)], capsys)
    assert status == 0
    assert table.read_text() == out
    lines = out.splitlines()
    assert lines[0].startswith("Generated by python -m gatespacing.compare (make compare-kit)")
    assert "input slew of 0.1 ns and an output load of 0.01 pF" in out
    assert "ours gatespacing_typ_1p20V_27C.lib at 1.2 V and 27 C" in out
    assert "ours gatespacing_slow_1p08V_125C.lib at 1.08 V and 125 C" in out
    assert ("The typical corners differ by 2 C: ours is characterised at 27 C, "
            "the kit's typical Liberty at 25 C.") in out
    assert "slow corners differ" not in out
    assert "gr_tap has no logic output and no kit counterpart" in out
    assert "gr_mux2_x1 has no counterpart in the table" in out
    assert "ls_rsc_x1" in lines[-1]
    assert "sg13g2_nand2_1" not in out
    assert "*" not in out
    assert all(line.startswith("compare: ") for line in err.splitlines())


def test_a_point_beyond_the_grid_is_marked(tmp_path, monkeypatch, capsys):
    stated = "[characterise]\ncompare_slew_ns = 0.1\ncompare_load_pf = 0.05\n"
    status, out, _ = run(write_files(tmp_path, monkeypatch, stated=stated), capsys)
    assert status == 0
    assert rows(out)["typ", "gr_inv_x1", "delay_ps"][0].endswith("*")
    assert not rows(out)["typ", "gr_inv_x1", "area_um2"][0].endswith("*")
    assert "is extrapolated linearly" in out


SCALAR_CELL = """
library (worse) {
  cell (gr_inv_x1) {
    pin (A) { direction : input; }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (scalar) { values ("%(rise)s"); }
        cell_fall (scalar) { values ("%(fall)s"); }
        rise_transition (scalar) { values ("%(fall)s"); }
        fall_transition (scalar) { values ("%(rise)s"); }
      }
      internal_power () {
        related_pin : "A";
        rise_power (scalar) { values ("0.001"); }
        fall_power (scalar) { values ("0.002"); }
      }
    }
    area : 1;
    cell_leakage_power : 1;
  }
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
}
"""


@pytest.mark.parametrize("rise, fall", [(0.3, 0.2), (0.2, 0.3)], ids=["rise_larger", "fall_larger"])
def test_worse_of_rise_and_fall_in_both_orders(rise, fall):
    library = liberty.parse(SCALAR_CELL % {"rise": rise, "fall": fall})
    figures = compare.figures(library, library.cell("gr_inv_x1"), 0.1e-9, 0.01e-12)
    print(f"rise {rise} ns, fall {fall} ns: delay {figures['delay_ps'].value} ps, slew {figures['slew_ps'].value} ps")
    assert figures["delay_ps"].value == pytest.approx(300)
    assert figures["slew_ps"].value == pytest.approx(300)
    assert figures["energy_fj"].value == pytest.approx(3)


# B comes first among the pins, so the arc from B is read although the arc from A comes first in the pin Y
TWO_INPUTS = """
cell (gr_nand2_x1) {
  pin (Y) {
    direction : output;
    timing () { related_pin : "A"; }
    internal_power () { related_pin : "A"; }
    timing () { related_pin : "%s"; }
    internal_power () { related_pin : "B"; }
  }
  pin (B) { direction : input; }
  pin (A) { direction : input; }
}
"""


@pytest.mark.parametrize("related", ["B", "A B"])
def test_arc_from_the_first_input(related):
    output, timing, power = compare.arc(liberty.parse(TWO_INPUTS % related))
    print(f"{output.name}: timing from {timing.get('related_pin')}, power from {power.get('related_pin')}")
    assert output.name == "Y"
    assert timing.get("related_pin") == related and power.get("related_pin") == "B"


def test_two_arcs_from_the_first_input_fail():
    text = (TWO_INPUTS % "B").replace('"A"; }', '"B"; }', 1)
    with pytest.raises(liberty.LibertyError, match="2 timing groups from B to Y"):
        compare.arc(liberty.parse(text))


# missing and garbled inputs

BROKEN = {
    "missing_counterpart": ("kit", "cell (sg13g2_inv_1)", "cell (sg13g2_inv_2)", "sg13g2_inv_1"),
    "unbalanced_brace": ("ours", "primary_power; }\n  }\n", "primary_power; }\n", "line 2: library"),
    "unterminated_string": ("kit", 'function : "!(A)";', 'function : "!(A);', "unterminated string"),
    "empty_file": ("ours", OURS, "", "empty"),
    "values_off_index": ("kit", '("0.10, 0.30", "0.20, 0.40")', '("0.10, 0.30", "0.20")', "cell_rise"),
    "unknown_unit": ("ours", '"1ps"', '"1nokit"', "time_unit"),
    "missing_table": ("ours", 'fall_power (energy_2x2) { index_1 ("50, 150");', 'rise_power (energy_2x2) {'
                      ' index_1 ("50, 150");', "fall_power"),
    "missing_arc": ("ours", 'related_pin : "A";\n        cell_rise', 'related_pin : "B";\n        cell_rise',
                    "0 timing groups"),
    "missing_area": ("kit", "area : 5.4432;", "", "area"),
    "missing_temperature": ("kit", "nom_temperature", "nom_process", "nom_temperature"),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_input_exits_2(tmp_path, monkeypatch, capsys, case):
    which, old, new, named = BROKEN[case]
    texts = {"ours": OURS, "kit": KIT}
    assert old in texts[which]
    texts[which] = texts[which].replace(old, new, 1)
    status, out, err = run(write_files(tmp_path, monkeypatch, **texts), capsys)
    assert status == 2
    assert out == ""
    assert err.splitlines()[-1].startswith("compare: ")
    assert named in err.splitlines()[-1]


def test_missing_pdk_root_exits_2(tmp_path, monkeypatch, capsys):
    arguments = write_files(tmp_path, monkeypatch)
    monkeypatch.delenv("PDK_ROOT")
    status, _, err = run(arguments, capsys)
    assert status == 2
    assert err.startswith("compare: PDK_ROOT is not set")


def test_missing_kit_file_exits_2(tmp_path, monkeypatch, capsys):
    arguments = write_files(tmp_path, monkeypatch)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    status, _, err = run(arguments, capsys)
    assert status == 2
    assert str(tmp_path / "nokit" / compare.KIT_LIB / compare.CORNERS[0].kit) in err


def test_missing_own_file_exits_2(tmp_path, monkeypatch, capsys):
    arguments = write_files(tmp_path, monkeypatch)
    (tmp_path / "lib" / compare.CORNERS[1].ours).unlink()
    status, _, err = run(arguments, capsys)
    assert status == 2
    assert compare.CORNERS[1].ours in err.splitlines()[-1]


@pytest.mark.parametrize("stated", [
    "[bench]\n",
    "[characterise]\ncompare_slew_ns = 0.1\n",
    "[characterise]\ncompare_slew_ns = 0.1\ncompare_load_pf = 0\n",
    "[characterise]\ncompare_slew_ns = \"0.1\"\ncompare_load_pf = 0.01\n",
    "[characterise\n",
], ids=["no_table", "no_load", "zero_load", "slew_as_text", "garbled"])
def test_unstated_point_exits_2(tmp_path, monkeypatch, capsys, stated):
    status, _, err = run(write_files(tmp_path, monkeypatch, stated=stated), capsys)
    assert status == 2
    assert "library.toml" in err


def test_missing_library_file_exits_2(tmp_path, monkeypatch, capsys):
    arguments = write_files(tmp_path, monkeypatch)
    (tmp_path / "library.toml").unlink()
    status, _, err = run(arguments, capsys)
    assert status == 2
    assert "cannot read" in err and "library.toml" in err


def test_run_as_a_module_without_the_kit(tmp_path):
    environment = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    result = subprocess.run([sys.executable, "-m", "gatespacing.compare", "--lib", str(tmp_path)], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 2
    assert result.stderr.startswith("compare: PDK_ROOT is not set")


def test_antenna_diode_against_the_kit_by_hand():
    ours = compare.read_library(ROOT / "lib" / "gatespacing_typ_1p20V_27C.lib")
    kit = compare.read_library(compare.kit_folder() / "sg13g2_stdcell_typ_1p20V_25C.lib")
    mine = compare.diode_figures(ours, ours.first("cell", "gr_antenna"))
    theirs = compare.diode_figures(kit, kit.first("cell", "sg13g2_antennanp"))
    print({k: v.value for k, v in mine.items()}, {k: v.value for k, v in theirs.items()})
    # Both files state capacitance in pF, so 0.0010804 pF is 1.0804 fF, and the kit's 4.32 pW leakage is 0.00432 nW
    assert theirs["capacitance_ff"].value == pytest.approx(1.0804)
    assert theirs["leakage_nw"].value == pytest.approx(0.00432, rel=1e-3)
    assert theirs["area_um2"].value == pytest.approx(5.4432)
    assert mine["area_um2"].value == pytest.approx(1.44 * 7.56)


def test_a_diode_cell_with_two_inputs_fails():
    ours = compare.read_library(ROOT / "lib" / "gatespacing_typ_1p20V_27C.lib")
    with pytest.raises(LibertyError, match="2 inputs, not one"):
        compare.diode_figures(ours, ours.first("cell", "gr_nand2_x1"))
