"""Monte Carlo study of the shifters"""

import math
import re
import subprocess

import pytest

from gatespacing import bench, montecarlo
from gatespacing.montecarlo import StudyError, Summary

from .cases.shifter_standins import Standin, netlist
from .conftest import ROOT, edited

PAPER = next(s for s in montecarlo.load()[0] if s.name == "paper")


# Statistics

@pytest.mark.parametrize("values", [[5.0, 1.0, 9.0], [9.0, 1.0, 5.0], [1.0, 9.0, 5.0]], ids=["middle", "high_first", "low_first"])
def test_spread_by_hand(values):
    spread = montecarlo.summarise(values)
    print(spread)
    # mean 5, deviations -4, 0 and 4, so sigma = sqrt(32 / 2) = 4
    assert (spread.count, spread.mean, spread.sigma, spread.least, spread.greatest) == (3, 5.0, 4.0, 1.0, 9.0)


def test_spread_of_nothing_is_none():
    assert montecarlo.summarise([]) is None


@pytest.mark.parametrize("failures, samples, bound", [(0, 100, 0.03), (0, 30, 0.1), (0, 500, 0.006)])
def test_bound_with_no_failure_is_three_over_n(failures, samples, bound):
    assert montecarlo.failure_bound(failures, samples) == pytest.approx(bound)


def test_bound_with_failures_by_hand():
    # One failure in 100: the rate p at which P(at most 1 failure) = 0.99^100 + 100 p 0.99^99... falls to 5%
    bound = montecarlo.failure_bound(1, 100)
    print(bound)
    chance = (1 - bound) ** 100 + 100 * bound * (1 - bound) ** 99
    assert chance == pytest.approx(0.05, abs=1e-6)
    assert bound == pytest.approx(0.0466, abs=5e-4)
    assert montecarlo.failure_bound(2, 100) > bound
    assert montecarlo.failure_bound(30, 30) == 1.0


@pytest.mark.parametrize("failures, samples", [(-1, 10), (11, 10), (0, 0)])
def test_bound_refuses_impossible_counts(failures, samples):
    with pytest.raises(StudyError, match="cannot be bounded"):
        montecarlo.failure_bound(failures, samples)


# One shifter's figures of a run

def test_a_shifter_that_did_not_switch_has_no_figures():
    assert montecarlo.shifter_figures({"rsc_n1_edge_v": 0.9, "bm_delay_ps": 600.0}, "rsc", montecarlo.FIGURES) is None


def test_a_shifter_that_switched_but_lacks_a_figure_fails():
    figures = {"rsc_delay_ps": 400.0, "rsc_vin_min_v": 0.53, "rsc_energy_fj": 80.0}
    with pytest.raises(StudyError, match="lacks rsc_static_na"):
        montecarlo.shifter_figures(figures, "rsc", montecarlo.FIGURES)


def test_delay_energy_product_by_hand():
    # 400 ps and 80 fJ make 3.2e-23 J s
    found = montecarlo.shifter_figures({"rsc_delay_ps": 400.0, "rsc_energy_fj": 80.0}, "rsc", montecarlo.PAPER_FIGURES)
    assert found["product_js"] == pytest.approx(3.2e-23)


def sample(rsc_delay=None):
    figures = {"rsc_n1_edge_v": 0.9}
    if rsc_delay is not None:
        figures.update(rsc_delay_ps=rsc_delay, rsc_energy_fj=80.0)
    return figures


def test_a_sample_that_does_not_switch_counts_as_a_failure_and_not_a_zero():
    result = montecarlo.SetResult(PAPER, sample(400.0), [sample(400.0), sample(), sample(420.0)])
    rsc = next(s for s in montecarlo.study_shifters(result) if s.prefix == "rsc")
    print(rsc)
    assert (rsc.failures, rsc.samples) == (1, 3)
    assert rsc.spreads["delay_ps"].mean == 410.0 and rsc.spreads["delay_ps"].count == 2
    assert rsc.bound == pytest.approx(montecarlo.failure_bound(1, 3))


# Runs of a set

def test_a_failed_sample_fails_the_set(monkeypatch, tmp_path):
    def run_point(study_set, cells_text, folder, seed):
        if seed == 2:
            raise bench.BenchError("ngspice reported an error on log line 7: Error: no such vector")
        return sample(400.0), 1.0
    monkeypatch.setattr(montecarlo, "run_point", run_point)
    with pytest.raises(StudyError, match="sample 2: ngspice reported an error"):
        montecarlo.run_set(PAPER, "", tmp_path, 2, samples=3)


def test_a_sample_that_lacks_a_figure_fails_the_study(monkeypatch, tmp_path):
    broken = {"rsc_n1_edge_v": 0.9, "rsc_delay_ps": 400.0}
    monkeypatch.setattr(montecarlo, "run_point", lambda s, c, f, seed: (sample(400.0) if seed is None else broken, 1.0))
    result = montecarlo.run_set(PAPER, "", tmp_path, 2, samples=2)
    with pytest.raises(StudyError, match="lacks rsc_energy_fj"):
        montecarlo.study_shifters(result)


def test_a_set_whose_nominal_point_does_not_switch_stops_before_its_samples(tmp_path, capsys):
    never = Standin(trip=1.5)
    result = montecarlo.run_set(PAPER, netlist(never, never, never), tmp_path, 2, samples=2)
    error = capsys.readouterr().err
    print(error)
    assert result.samples == [] and "no shifter switches at the nominal point of set paper" in result.stopped
    assert (tmp_path / "paper" / "nominal" / "run.log").is_file()
    assert not list((tmp_path / "paper").glob("sample_*"))
    text = montecarlo.write_report([result], {}, "", montecarlo.load()[1], result.cpu_seconds, "test")
    assert "stopped: no shifter switches" in text


def test_a_set_whose_nominal_point_switches_runs_its_samples_with_their_seeds(tmp_path):
    result = montecarlo.run_set(PAPER, netlist(), tmp_path, 2, samples=2)
    assert len(result.samples) == 2
    for seed in (1, 2):
        deck = (tmp_path / "paper" / f"sample_{seed}" / "run.sp").read_text()
        assert f".option seed={seed}" in deck and "mos_tt_mismatch" in deck and "res_typ_mismatch" in deck
    nominal = (tmp_path / "paper" / "nominal" / "run.sp").read_text()
    assert ".option seed" not in nominal and "mos_tt_mismatch" not in nominal
    rsc = next(s for s in montecarlo.study_shifters(result) if s.prefix == "rsc")
    assert rsc.failures == 0 and rsc.spreads["delay_ps"].count == 2


def test_unknown_model_variation_is_refused():
    with pytest.raises(bench.BenchError, match="unknown model variation"):
        bench.header(PAPER.condition, "corner")


# Derates

def test_derate_by_hand():
    # mean 410 ps and sigma 10 ps over a nominal 400 ps: (410 + 30) / 400 = 1.1
    assert montecarlo.derate(400.0, Summary(30, 410.0, 10.0, 390.0, 430.0)) == pytest.approx(1.1)
    assert montecarlo.derate(500.0, Summary(30, 410.0, 10.0, 390.0, 430.0)) == 1.0


@pytest.mark.parametrize("nominal, spread", [(None, Summary(2, 1.0, 1.0, 0.0, 2.0)), (400.0, None),
                                             (400.0, Summary(1, 400.0, math.nan, 400.0, 400.0))],
                         ids=["no_nominal", "no_spread", "one_sample"])
def test_derate_refuses_missing_figures(nominal, spread):
    with pytest.raises(StudyError, match="a derate needs"):
        montecarlo.derate(nominal, spread)


def report_rows(text, set_name, cell):
    block = text.split(f"Set {set_name}:")[1].split("\n\n")[0]
    rows = {}
    for line in block.splitlines():
        parts = line.split()
        if parts and parts[0] == cell and parts[1] in montecarlo.FIGURES:
            rows[parts[1]] = [float(v) for v in parts[2:]]
    return rows


def test_committed_derate_recomputed_from_the_report():
    text = (ROOT / "doc" / "reports" / "montecarlo.txt").read_text()
    delay = report_rows(text, "cold", "ls_rsc_x1")["delay_ps"]
    nominal, mean, sigma = delay[0], delay[1], delay[2]
    by_hand = (mean + 3 * sigma) / nominal
    derates = (ROOT / "block" / "derates.tcl").read_text()
    value = float(re.search(r"shifter_derate\(slow_1p08V_m40C,ls_rsc_x1\) (\S+)", derates).group(1))
    print(f"nominal {nominal} ps, mean {mean} ps, sigma {sigma} ps: {by_hand:.4f} by hand, {value} in block/derates.tcl")
    assert value == pytest.approx(by_hand, abs=2e-3)


# Second check against signoff

@pytest.mark.parametrize("mean, sigma, agrees", [
    (105.0, 14.0, True), (105.1, 14.0, False), (95.0, 6.0, True), (94.9, 6.0, False),
    (100.0, 14.01, False), (100.0, 5.99, False), (200.0, 10.0, False), (100.0, 20.0, False),
], ids=["mean_at", "mean_past", "mean_low_at", "mean_low_past", "sigma_past", "sigma_low_past", "mean_twice",
        "sigma_twice"])
def test_second_check_limits(mean, sigma, agrees):
    theirs = Summary(30, 100.0, 10.0, 80.0, 120.0)
    passed, text = montecarlo.compare(Summary(100, mean, sigma, 0.0, 0.0), theirs, 5, 40)
    print(text)
    assert passed == agrees


def test_second_check_fails_when_signoff_leaves_too_few_runs(monkeypatch, tmp_path):
    monkeypatch.setattr(montecarlo.subprocess, "run", lambda *a, **k: subprocess.CompletedProcess(a, 0, "", ""))
    (tmp_path / "typ_1p20V_27C_sample_1").mkdir()
    with pytest.raises(StudyError, match="left 1 sample runs"):
        montecarlo.signoff_spread("typ_1p20V_27C", 2, folder=tmp_path)


def test_second_check_fails_when_signoff_fails(monkeypatch, tmp_path):
    failed = subprocess.CompletedProcess([], 1, "", "signoff: no such bench")
    monkeypatch.setattr(montecarlo.subprocess, "run", lambda *a, **k: failed)
    with pytest.raises(StudyError, match="signoff sim exited with 1"):
        montecarlo.signoff_spread("typ_1p20V_27C", 2, folder=tmp_path)


# Settings

@pytest.mark.parametrize("change, message", [
    (('models = "stat"', 'models = "corner"'), "not mismatch or stat"),
    (("samples = 500", "samples = 1"), "at least 2 samples"),
    (('condition = "paper_mc"', 'condition = "nocondition"'), "names no bench condition"),
    (("check_sigma_pct = 40\n", ""), "no check_sigma_pct"),
], ids=["models", "samples", "condition", "check"])
def test_bad_settings_are_refused(tmp_path, change, message):
    with pytest.raises(StudyError, match=message):
        montecarlo.load(edited(ROOT / "rules" / "library.toml", change, tmp_path))


def test_missing_settings_file_is_refused(tmp_path):
    with pytest.raises(bench.BenchError, match="cannot read"):
        montecarlo.load(tmp_path / "absent.toml")
