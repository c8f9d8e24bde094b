"""Shifter bench on stand-in cells, and its runner"""

import dataclasses

import pytest

from gatespacing import bench, study

from .cases.shifter_standins import Standin, netlist

TYPICAL = bench.conditions()["typ_27C"]
VDDL = TYPICAL.vddl


def run(tmp_path, rsc=Standin(), rsc4=Standin(), bm=Standin(), **params):
    condition = dataclasses.replace(TYPICAL, params={"tstep": 10e-12, **params})
    figures = bench.run(condition, tmp_path, cells_text=netlist(rsc, rsc4, bm))
    print(figures)
    return figures


def transients(tmp_path):
    return (tmp_path / "run.log").read_text().count("Initial Transient Solution")


# input sweep

@pytest.mark.parametrize("trips, expected", [
    ((0.575, 0.625, 0.525), (0.58, 0.63, 0.53)),
    ((0.675, 0.525, 0.615), (0.68, 0.53, 0.62)),
], ids=["bm_rsc_rsc4", "rsc4_bm_rsc"])
def test_three_shifters_switch_in_different_steps(tmp_path, trips, expected):
    figures = run(tmp_path, *(Standin(trip=t) for t in trips))
    assert (figures["rsc_vin_min_v"], figures["rsc4_vin_min_v"], figures["bm_vin_min_v"]) == pytest.approx(expected)


def test_trip_just_past_a_level(tmp_path):
    figures = run(tmp_path, Standin(trip=0.5795), Standin(trip=0.5805), Standin(trip=0.5795))
    assert figures["rsc_vin_min_v"] == pytest.approx(0.58)
    assert figures["rsc4_vin_min_v"] == pytest.approx(0.59)


def test_first_and_second_level(tmp_path):
    figures = run(tmp_path, Standin(trip=0.40), Standin(trip=0.455), Standin(trip=0.40))
    assert figures["rsc_vin_min_v"] == pytest.approx(0.45)
    assert figures["rsc4_vin_min_v"] == pytest.approx(0.46)


def test_last_level_and_beyond(tmp_path):
    figures = run(tmp_path, Standin(trip=1.195), Standin(trip=0.495), Standin(trip=1.205))
    assert figures["rsc_vin_min_v"] == pytest.approx(1.20)
    assert "bm_vin_min_v" not in figures
    assert figures["rsc4_vin_min_v"] == pytest.approx(0.50)


def test_bm_vddl_follows_the_input_level(tmp_path):
    # This bm stand-in works only once its VDDL passes 0.595 V; at the corner's VDDL it would switch at 0.45 V
    figures = run(tmp_path, Standin(trip=0.40), Standin(trip=0.40), Standin(trip=0.595, trip_on_vddl=True))
    assert figures["bm_vin_min_v"] == pytest.approx(0.60)
    assert "bm_delay_ps" in figures


def test_sweep_stops_once_all_have_switched(tmp_path):
    run(tmp_path, Standin(trip=0.40), Standin(trip=0.40), Standin(trip=0.40))
    # the figures run, one sweep step and the static run
    assert transients(tmp_path) == 3


def test_sweep_goes_on_while_one_has_not_switched(tmp_path):
    run(tmp_path, Standin(trip=0.40), Standin(trip=0.40), Standin(trip=1.3))
    # the figures run, sixteen 50 mV steps from 0.45 V to 1.20 V and the static run
    assert transients(tmp_path) == 18


# switching judged within 10% of each rail

@pytest.mark.parametrize("levels", [(0.905, 0.895), (0.895, 0.905)], ids=["rsc_reaches", "bm_reaches"])
def test_high_level_just_past_the_limit(tmp_path, levels):
    figures = run(tmp_path, Standin(high=levels[0]), Standin(), Standin(high=levels[1]))
    for prefix, level in zip(("rsc", "bm"), levels):
        assert (f"{prefix}_vin_min_v" in figures) == (level > 0.9)
        assert (f"{prefix}_delay_ps" in figures) == (level > 0.9)
        assert (f"{prefix}_static_na" in figures) == (level > 0.9)
    assert "delay_ratio" not in figures and "static_ratio" not in figures


@pytest.mark.parametrize("levels", [(0.095, 0.105), (0.105, 0.095)], ids=["rsc_reaches", "bm_reaches"])
def test_low_level_just_past_the_limit(tmp_path, levels):
    figures = run(tmp_path, Standin(low=levels[0]), Standin(), Standin(low=levels[1]))
    log = (tmp_path / "run.log").read_text()
    for prefix, level in zip(("rsc", "bm"), levels):
        assert (f"{prefix}_vin_min_v" in figures) == (level < 0.1)
        assert (f"{prefix}: rejected, Y starts at" in log) == (level > 0.1)


# delay, the worse edge

def test_worse_of_rise_and_fall_in_both_orders(tmp_path):
    # With a 1 ns input ramp, a trip at 30% of VDDL makes the rising output 200 ps later, at 70% the falling one
    figures = run(tmp_path, Standin(trip=0.3 * VDDL), Standin(), Standin(trip=0.7 * VDDL), edge=1e-9)
    assert figures["rsc_delay_ps"] == pytest.approx(400, abs=15)
    assert figures["bm_delay_ps"] == pytest.approx(400, abs=15)


def test_worse_of_dc_edge_and_cycle_in_both_orders(tmp_path):
    trip = VDDL / 2
    figures = run(tmp_path, Standin(trip=trip, delay_dc=500e-12, delay_cycle=200e-12), Standin(trip=trip),
                  Standin(trip=trip, delay_dc=200e-12, delay_cycle=500e-12))
    assert figures["rsc_delay_ps"] == pytest.approx(500, abs=15)
    assert figures["bm_delay_ps"] == pytest.approx(500, abs=15)
    assert figures["rsc4_delay_ps"] == pytest.approx(200, abs=15)
    assert figures["rsc_rise_dc_ps"] == pytest.approx(500, abs=15)
    assert figures["rsc_rise_cycle_ps"] == pytest.approx(200, abs=15)
    assert figures["bm_rise_cycle_ps"] == pytest.approx(500, abs=15)
    assert figures["delay_ratio"] == pytest.approx(1.0, abs=0.05)


def test_edge_from_the_dc_state_must_switch_within_its_half_period(tmp_path):
    # 4 ns to half of VDD leaves the output short of 90% when the input rises again 5 ns after the edge
    figures = run(tmp_path, Standin(delay_dc=4e-9), Standin(), Standin())
    assert "rsc_vin_min_v" not in figures and "rsc_delay_ps" not in figures
    assert "bm_delay_ps" in figures


# runner and its inputs

GOOD_LOG = "rsc_n1_edge_v = 8.7e-01\nrsc_delay_ps = 4.5e+02\n"


def test_parse_reads_figures():
    assert bench.parse(GOOD_LOG) == {"rsc_n1_edge_v": 0.87, "rsc_delay_ps": 450.0}


@pytest.mark.parametrize("log", [
    GOOD_LOG + "Error: measure  t_dc  when(WHEN) : out of interval\n",
    GOOD_LOG + "Warning from checkvalid: vector y_low is not available or has zero length.\n",
    GOOD_LOG + "rsc_static_na = abc\n",
    GOOD_LOG + "rsc_static_na = nan\n",
    GOOD_LOG + "rsc_delay_ps = 4.6e+02\n",
    "rsc_delay_ps = 4.5e+02\n",
    "",
], ids=["error", "missing_vector", "garbled", "not_finite", "twice", "unfinished", "empty"])
def test_parse_refuses_a_bad_log(log):
    with pytest.raises(bench.BenchError):
        bench.parse(log)


def test_run_fails_on_a_missing_cell(tmp_path):
    cells = netlist().replace(".subckt ls_bm_x1", ".subckt other_cell")
    with pytest.raises(bench.BenchError):
        bench.run(TYPICAL, tmp_path, cells_text=cells)


def test_run_fails_without_the_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(bench.BenchError, match="no ngspice models"):
        bench.run(TYPICAL, tmp_path, cells_text=netlist())


def test_unknown_parameter_is_refused():
    with pytest.raises(bench.BenchError, match="no single .param"):
        bench.deck_body(dataclasses.replace(TYPICAL, params={"nokit": 1}))


def write_library(tmp_path, text):
    path = tmp_path / "library.toml"
    path.write_text(text)
    return path


def test_condition_takes_the_corner_and_its_own_values(tmp_path):
    path = write_library(tmp_path, '[[bench.condition]]\nname = "cold"\ncorner = "slow_1p08V_125C"\ntemp = -40\n')
    cold = bench.conditions(path)["cold"]
    assert (cold.process, cold.vdd, cold.vddl, cold.temp, cold.res) == ("ss", 1.08, 0.72, -40, "wcs")


@pytest.mark.parametrize("text", [
    '[[bench.condition]]\nname = "x"\ncorner = "nokit"\n',
    '[[bench.condition]]\nname = "x"\ncorner = "typ_1p20V_27C"\nprocess = "nokit"\n',
    '[bench]\n',
    '[[bench.condition]\n',
], ids=["unknown_corner", "unknown_process", "no_conditions", "garbled"])
def test_bad_conditions_are_refused(tmp_path, text):
    with pytest.raises(bench.BenchError):
        bench.conditions(write_library(tmp_path, text))


def test_device_override():
    text = "XMP0 n2 n3 VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1 m=1\n"
    assert "w=0.3u l=0.13u" in bench.override_device(text, "XMP0", "w=0.3u l=0.13u")
    with pytest.raises(bench.BenchError):
        bench.override_device(text, "XMP9", "w=1u")
    with pytest.raises(bench.BenchError):
        bench.override_device(text, "XMP0", "nokit=1u")


def test_device_omitted():
    text = "XD0 VDD VDD n1 VSS sg13_lv_nmos w=12u\nXMR n1 VSS n1 VDD sg13_lv_pmos w=3u l=1.5u\n"
    assert bench.override_device(text, "XMR", "omit") == "XD0 VDD VDD n1 VSS sg13_lv_nmos w=12u\n"
    with pytest.raises(bench.BenchError, match="exactly once"):
        bench.override_device(text, "XMP9", "omit")


def test_extracted_netlists_from_a_folder_of_their_own(tmp_path):
    for cell in ("ls_rsc_x1", "ls_rsc_x4"):
        (tmp_path / f"{cell}.spice").write_text(f"* {cell} from the variant\n")
    text = bench.cell_netlists("extracted", schematic=["ls_bm_x1"], extracted=tmp_path)
    assert "* ls_rsc_x1 from the variant" in text and "* ls_rsc_x4 from the variant" in text
    assert ".subckt ls_bm_x1" in text
    (tmp_path / "ls_rsc_x4.spice").unlink()
    with pytest.raises(bench.BenchError, match="no extracted netlist for ls_rsc_x4"):
        bench.cell_netlists("extracted", schematic=["ls_bm_x1"], extracted=tmp_path)


@pytest.mark.parametrize("missing", ["rsc", "bm"])
def test_cold_check_names_the_shifter_that_did_not_switch(missing):
    cold = dataclasses.replace(TYPICAL, temp=-40)
    figures = {f"{p}_{f}": 1.0 for p in bench.PREFIXES for f in ("vin_min_v", "delay_ps")}
    del figures[f"{missing}_delay_ps"]
    assert bench.cold_failures(cold, figures) == [missing]
    assert bench.cold_failures(TYPICAL, figures) == []


def test_main_refuses_an_unknown_condition(capsys):
    assert bench.main(["nokit"]) == 2
    assert "unknown conditions: nokit" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [
    ('[[variant]]\nname = "x"\nls_rsc_x1 = {XMP9 = "w=1u"}\n', "XMP9"),
    ('[[variant]]\nname = "x"\nnokit = {XMP0 = "w=1u"}\n', "unknown keys"),
    ('[[variant]]\nabout = "no name"\n', "no name"),
    ('', "no \\[\\[variant\\]\\]"),
], ids=["unknown_device", "unknown_cell", "no_name", "empty"])
def test_study_refuses_a_bad_variant(tmp_path, text, message):
    path = tmp_path / "study.toml"
    path.write_text(text)
    with pytest.raises(bench.BenchError, match=message):
        study.variants(path)


def test_study_variants_of_the_project_apply():
    names = [variant.name for variant in study.variants()]
    assert "chosen" in names and "first" in names


# netlist choice

def test_undrawn_cell_takes_its_schematic_among_extracted_netlists(tmp_path, monkeypatch):
    def path(cell, kind):
        return tmp_path / f"{cell}.{kind}"

    for cell in bench.CELLS:
        for kind in ("schematic", "extracted"):
            path(cell, kind).write_text(f"* {cell} {kind}\n")
    monkeypatch.setattr(bench, "netlist_path", path)
    text = bench.cell_netlists("extracted", schematic=["ls_bm_x1"])
    assert "* ls_rsc_x1 extracted" in text and "* ls_rsc_x4 extracted" in text
    assert "* ls_bm_x1 schematic" in text and "ls_bm_x1 extracted" not in text


def test_schematic_stand_in_for_a_cell_outside_the_bench_is_refused():
    with pytest.raises(bench.BenchError, match="no_such_cell are not in the bench"):
        bench.cell_netlists("extracted", schematic=["no_such_cell"])


def test_missing_extracted_netlist_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "netlist_path", lambda cell, kind: tmp_path / f"{cell}.{kind}")
    with pytest.raises(bench.BenchError, match="no extracted netlist for ls_rsc_x1"):
        bench.cell_netlists("extracted", schematic=["ls_bm_x1"])
