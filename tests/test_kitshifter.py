"""Kit level shifter runner, on a stand-in and on the kit cell"""

import dataclasses
import re
import subprocess
import sys

import pytest

from gatespacing import bench, kitshifter
from gatespacing.bench import BenchError
from gatespacing.template import load

from .cases.kit_standin import KitStandin, subcircuit

TYPICAL = bench.conditions()["typ_27C"]
COLD = bench.conditions()["slow_m40C"]
VDDL = TYPICAL.vddl
# one sweep step at the top of the range, so that a run holds the figures at VDDL and little else
QUICK = {"sweep_from": 1.2, "sweep_to": 1.2}


def standin_run(folder, standin, condition=TYPICAL, **params):
    condition = dataclasses.replace(condition, params={"tstep": 10e-12, **params})
    figures, switched = kitshifter.run(condition, folder, cells_text=subcircuit(standin))
    print(folder.name, switched, figures)
    return figures, switched


def kit_run(folder, condition=TYPICAL, **params):
    figures, switched = kitshifter.run(dataclasses.replace(condition, params={**QUICK, **params}), folder)
    print(folder.name, switched, figures)
    return figures, switched


# delay, static current and energy on the stand-in

@pytest.mark.parametrize("delays, expected", [
    ((500e-12, 300e-12, 200e-12), ("rise_dc_ps", 500)),
    ((200e-12, 500e-12, 300e-12), ("rise_cycle_ps", 500)),
    ((300e-12, 200e-12, 500e-12), ("fall_cycle_ps", 500)),
], ids=["dc_rise", "cycle_rise", "cycle_fall"])
def test_delay_is_the_worst_edge(tmp_path, delays, expected):
    delay_dc, delay_rise, delay_fall = delays
    standin = KitStandin(delay_dc=delay_dc, delay_rise=delay_rise, delay_fall=delay_fall)
    figures, switched = standin_run(tmp_path, standin, **QUICK)
    edge, value = expected
    assert switched
    assert figures[edge] == pytest.approx(value, abs=10)
    assert figures["delay_ps"] == pytest.approx(value, abs=10)


@pytest.mark.parametrize("currents, expected", [
    ((3e-9, 1e-9, 0.5e-9, 0.2e-9), 3.5),
    ((1e-9, 3e-9, 0.2e-9, 0.5e-9), 3.5),
], ids=["low_input", "high_input"])
def test_static_is_the_larger_state_of_both_supplies(tmp_path, currents, expected):
    io_low, io_high, core_low, core_high = currents
    standin = KitStandin(io_low=io_low, io_high=io_high, core_low=core_low, core_high=core_high)
    figures, _ = standin_run(tmp_path, standin, **QUICK)
    assert figures["static_na"] == pytest.approx(expected, rel=0.01)


def test_energy_counts_both_supplies(tmp_path):
    # 1 uA from iovdd and 2 uA from the core supply over a 10 ns cycle
    figures, _ = standin_run(tmp_path, KitStandin(io_low=1e-6, io_high=1e-6, core_low=2e-6, core_high=2e-6), **QUICK)
    expected = (1e-6 * TYPICAL.vdd + 2e-6 * VDDL) * 10e-9 * 1e15
    assert figures["energy_fj"] == pytest.approx(expected, rel=0.02)


# input sweep with the core supply at the input level

@pytest.mark.parametrize("trip, expected", [(0.5795, 0.58), (0.5805, 0.59)], ids=["below", "above"])
def test_lowest_input_just_past_a_level(tmp_path, trip, expected):
    figures, _ = standin_run(tmp_path, KitStandin(trip=trip), sweep_from=0.5)
    assert figures["vin_min_v"] == pytest.approx(expected)


def characterise_on_standin(monkeypatch, trip):
    """Let kitshifter.characterise run each of its conditions on a stand-in that trips at trip volts."""
    kit_cell_run = kitshifter.run

    def run(condition, folder, **options):
        return kit_cell_run(condition, folder, cells_text=subcircuit(KitStandin(trip=trip)), **options)

    monkeypatch.setattr(kitshifter, "run", run)


def test_no_switching_at_vddl_adds_a_run_at_the_lowest_level(tmp_path, monkeypatch):
    characterise_on_standin(monkeypatch, 0.8195)
    result = kitshifter.characterise(dataclasses.replace(TYPICAL, params={"sweep_from": 0.75}), tmp_path)
    print(result)
    assert not result.switched and "delay_ps" not in result.figures
    assert result.figures["vin_min_v"] == pytest.approx(0.82)
    assert result.lowest.condition.vddl == pytest.approx(0.82)
    assert result.lowest.switched and "delay_ps" in result.lowest.figures


def test_no_switching_at_any_level_reads_the_top_of_the_sweep(tmp_path, monkeypatch):
    characterise_on_standin(monkeypatch, 1.3)
    result = kitshifter.characterise(dataclasses.replace(TYPICAL, params={"sweep_from": 1.15}), tmp_path)
    print(result)
    assert not result.switched and "vin_min_v" not in result.figures and result.lowest is None
    assert result.top.condition.vddl == pytest.approx(1.2) and not result.top.switched


# switching judged within 10% of each rail

@pytest.mark.parametrize("high, switched", [(0.905, True), (0.895, False)], ids=["reaches", "short"])
def test_deck_high_level_just_past_the_limit(tmp_path, high, switched):
    figures, judged = standin_run(tmp_path, KitStandin(high=high), **QUICK)
    assert judged == switched
    assert ("delay_ps" in figures) == switched


SWITCHING = {"y_start_v": 0.0, "y_dc_high_v": 1.2, "y_cycle_rise_v": 1.2, "y_cycle_low_v": 0.0,
             "y_cycle_fall_v": 0.0, "y_cycle_high_v": 1.2}


@pytest.mark.parametrize("level, inside, outside", [
    ("y_start_v", 0.119, 0.121),
    ("y_dc_high_v", 1.081, 1.079),
    ("y_cycle_rise_v", 0.601, 0.599),
    ("y_cycle_low_v", 0.119, 0.121),
    ("y_cycle_fall_v", 0.599, 0.601),
    ("y_cycle_high_v", 1.081, 1.079),
])
def test_switch_judgement_just_past_each_limit(level, inside, outside):
    assert kitshifter.switches({**SWITCHING, level: inside}, 1.2)
    assert not kitshifter.switches({**SWITCHING, level: outside}, 1.2)


# table

def result(switched, condition=TYPICAL, lowest=None, top=None, **figures):
    levels = SWITCHING if switched else {**SWITCHING, "y_cycle_low_v": 1.1}
    return kitshifter.Result(condition, {**levels, "vddl_v": condition.vddl, **figures}, switched, lowest, top)


def test_table_says_no_switching_never_a_number():
    figures = {"vin_min_v": 0.84, "delay_ps": 7700.0, "energy_fj": 90.0, "static_na": 1.5,
               "rise_dc_ps": 63700.0, "rise_cycle_ps": 7000.0, "fall_cycle_ps": 7700.0}
    lowest = result(True, dataclasses.replace(COLD, vddl=0.84), **figures)
    cold = result(False, COLD, lowest, **figures)
    paper_condition = dataclasses.replace(TYPICAL, name="paper_800fF")
    paper = result(False, paper_condition, top=result(False, dataclasses.replace(paper_condition, vddl=1.2)),
                   static_na=2.0)
    text = kitshifter.write_table([result(True, **figures), cold, paper], {"cell": (1.0, 2.0)}, "title")
    print(text)

    rows = text.split("edges of the delay")[0].splitlines()
    cold_row = next(r for r in rows if r.startswith("slow_m40C "))
    assert cold_row.split()[3] == "0.84"
    assert cold_row.count("no switching") == 3
    assert not re.search(r"\d", cold_row.split("0.84", 1)[1].replace("no switching", ""))
    paper_row = next(r for r in rows if r.startswith("paper_800fF"))
    assert paper_row.count("no switching") == 4
    assert "No input level of the sweep switches at paper_800fF," in text
    assert re.search(r"^paper_800fF top +1.2 +0.000 +1.200 +1.200 +1.100 ", text, re.M)

    lowest_rows = [r for r in rows if r.startswith("slow_m40C lowest")]
    assert len(lowest_rows) == 1 and lowest_rows[0].split()[3:5] == ["0.84", "0.84"]
    assert "7700" in lowest_rows[0] and "no switching" not in lowest_rows[0]
    assert "typ_27C" in text and "7700" in next(r for r in rows if r.startswith("typ_27C"))


def test_table_refuses_a_number_where_the_run_did_not_switch():
    text = kitshifter.write_table([result(False, COLD, delay_ps=500.0, static_na=1.0)], {}, "title")
    assert "500" not in text and "no switching" in text


# log parsing

GOOD_LOG = "".join(f"kit_{name} = {value}\n" for name, value in {**SWITCHING, "vddl_v": 0.8}.items())


def test_parse_reads_figures():
    figures = kitshifter.parse(GOOD_LOG + "kit_delay_ps = 3.2e+03\n")
    assert figures["delay_ps"] == 3200.0 and figures["vddl_v"] == 0.8


@pytest.mark.parametrize("log, message", [
    (GOOD_LOG + "kit_delay_ps = 3.2e+0x3\n", "kit_delay_ps is not a number on log line 8"),
    (GOOD_LOG + "kit_static_na = nan\n", "kit_static_na is not finite"),
    (GOOD_LOG + "kit_delay_ps = 3.2e+03\nkit_delay_ps = 3.3e+03\n", "kit_delay_ps is printed twice"),
    (GOOD_LOG + "Error: measure  t_dc  when(WHEN) : out of interval\n", "ngspice reported an error"),
    (GOOD_LOG.replace("kit_vddl_v", "kit_other"), "lacks kit_vddl_v"),
    ("", "did not reach its end"),
], ids=["garbled", "not_finite", "twice", "error", "unfinished", "empty"])
def test_parse_refuses_a_bad_log(log, message):
    with pytest.raises(BenchError, match=message):
        kitshifter.parse(log)


@pytest.mark.parametrize("line, message", [
    ("kit_energy_fj = 9.8e+0l\n", "kit_energy_fj is not a number"),
    ("kit_energy_fj = 98\nkit_energy_fj = 98\n", "kit_energy_fj is printed twice"),
], ids=["garbled", "twice"])
def test_bad_log_exits_2(tmp_path, monkeypatch, capsys, line, message):
    monkeypatch.setattr(bench, "run_ngspice", lambda text, folder, name: (GOOD_LOG + line, 0.0))
    monkeypatch.setattr(kitshifter, "bounding_box", lambda path, name: (1.0, 1.0))
    assert kitshifter.main(["typ_27C", "--folder", str(tmp_path)]) == 2
    assert message in capsys.readouterr().err


# kit files

def partial_kit(tmp_path):
    """A kit folder with the thin-oxide models and .spiceinit but no thick-oxide models."""
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    (models / "cornerMOSlv.lib").write_text("* empty\n")
    (models.parent / ".spiceinit").write_text("* empty\n")
    return tmp_path


def test_missing_thick_oxide_models_exit_2(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(partial_kit(tmp_path / "kit")))
    assert kitshifter.main(["typ_27C", "--folder", str(tmp_path / "runs")]) == 2
    error = capsys.readouterr().err
    print(error)
    assert "no thick-oxide models (cornerMOShv.lib) at" in error
    with pytest.raises(BenchError, match="no thick-oxide models"):
        kitshifter.run(TYPICAL, tmp_path / "runs")
    assert not (tmp_path / "runs" / "run.sp").exists()


def test_unset_kit_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(BenchError, match="PDK_ROOT is not set"):
        kitshifter.thick_oxide_models()


def test_netlist_without_the_cell_is_refused(tmp_path, monkeypatch):
    netlist = tmp_path / kitshifter.KIT_NETLIST
    netlist.parent.mkdir(parents=True)
    netlist.write_text(".subckt sg13g2_LevelUp vdd iovdd vss i o\n.ends\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(BenchError, match="holds no subcircuit sg13g2_LevelUpInv"):
        kitshifter.kit_netlist()


def test_paper_conditions_drop_only_the_x4_load():
    paper = bench.conditions()["paper_800fF"]
    assert kitshifter.deck_condition(paper).params == {"period": 2e-9, "cload": 800e-15}
    assert "cload=8e-13" in bench.deck_body(kitshifter.deck_condition(paper), kitshifter.DECK)
    with pytest.raises(BenchError, match="no single .param"):
        bench.deck_body(dataclasses.replace(TYPICAL, params={"nokit": 1}), kitshifter.DECK)
    assert kitshifter.sweep_top(TYPICAL) == 1.2
    assert kitshifter.sweep_top(dataclasses.replace(TYPICAL, params={"sweep_to": 1.0})) == 1.0


# areas

def test_bounding_boxes(tmp_path):
    width, height = kitshifter.bounding_box(kitshifter.kit_file(kitshifter.KIT_GDS, "GDS"), kitshifter.CELL)
    assert (round(width, 3), round(height, 3)) == (4.75, 20.04)

    built = subprocess.run([sys.executable, "-m", "gatespacing", "build", "ls_rsc_x1", "--out", str(tmp_path)],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    width, height = kitshifter.bounding_box(tmp_path / "gds" / "ls_rsc_x1.gds", "ls_rsc_x1")

    # By hand: the slice outline of the LEF, grown by the NWell overhang on both sides and half a rail above and below
    template = load()
    size = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", (tmp_path / "lef" / "ls_rsc_x1.lef").read_text())
    expected = ((float(size[1]) + 2 * template.nwell_overhang), (float(size[2]) + template.rail_width))
    print(f"kit cell 95.19 um2, ls_rsc_x1 {width:.2f} x {height:.2f} um, by hand {expected[0]:.2f} x {expected[1]:.2f} um")
    assert (width, height) == pytest.approx(expected, abs=1e-6)

    with pytest.raises(BenchError, match="holds 0 cells named"):
        kitshifter.bounding_box(tmp_path / "gds" / "ls_rsc_x1.gds", kitshifter.CELL)
    with pytest.raises(BenchError, match="no GDS file"):
        kitshifter.bounding_box(tmp_path / "none.gds", kitshifter.CELL)
    (tmp_path / "garbled.gds").write_bytes(b"garbled")
    with pytest.raises(BenchError, match="cannot read"):
        kitshifter.bounding_box(tmp_path / "garbled.gds", kitshifter.CELL)


# the kit cell itself

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return kit_run(tmp_path_factory.mktemp("typical"))[0]


def operating_point(folder, state):
    """Current drawn from both supplies at an operating point set to the state that the input gives."""
    vdd = TYPICAL.vdd
    level, left, right, y = (TYPICAL.vddl, 0, vdd, 0) if state == "high" else (0, vdd, 0, vdd)
    lines = [
        f".include {kitshifter.kit_netlist()}",
        "Vio iovdd 0 {vdd}", "Vcore core 0 {vddl}", f"Va a 0 {level:g}",
        "Xkit core iovdd 0 a y sg13g2_LevelUpInv",
        f".nodeset v(xkit.lvld)={left} v(xkit.lvld_n)={right} v(y)={y}",
        ".control", "set num_threads=1", "op",
        "let op_drawn = -i(vio) - i(vcore)", "let op_y = v(y)", "print op_drawn", "print op_y", ".endc", ".end",
    ]
    log, _ = bench.run_ngspice(kitshifter.header(TYPICAL) + "\n".join(lines) + "\n", folder, f"op {state}")
    values = dict(re.findall(r"^(op_\w+) = (\S+)$", log, re.M))
    assert len(values) == 2, log
    return {name: float(value) for name, value in values.items()}


def test_kit_energy_against_the_load_charge(typical, tmp_path):
    # Per cycle iovdd charges the load once, so the energy grows by C VDD^2 over an unloaded run
    unloaded, _ = kit_run(tmp_path, cload=0)
    added = typical["energy_fj"] - unloaded["energy_fj"]
    expected = 20e-15 * TYPICAL.vdd ** 2 * 1e15
    print(f"{added:.2f} fJ added by the load, C VDD^2 = {expected:.2f} fJ")
    assert added == pytest.approx(expected, rel=0.1)


def test_kit_static_against_operating_points(typical, tmp_path):
    high = operating_point(tmp_path / "high", "high")
    low = operating_point(tmp_path / "low", "low")
    assert high["op_y"] < 0.1 * TYPICAL.vdd < 0.9 * TYPICAL.vdd < low["op_y"]
    expected = max(high["op_drawn"], low["op_drawn"]) * 1e9
    print(f"{typical['static_na']:.4g} nA after the transient, {expected:.4g} nA at DC")
    assert typical["static_na"] == pytest.approx(expected, rel=0.1)


def test_kit_cell_does_not_switch_cold_at_vddl(tmp_path):
    figures, switched = kit_run(tmp_path, COLD)
    assert not switched
    assert "delay_ps" not in figures and "energy_fj" not in figures
    text = kitshifter.write_table([kitshifter.Result(COLD, figures, switched)], {}, "title")
    print(text)
    assert next(r for r in text.splitlines() if r.startswith("slow_m40C")).count("no switching") == 4
