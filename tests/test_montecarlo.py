"""Monte Carlo study of the shifters"""

import itertools
import math
import re
import subprocess
from pathlib import Path

import pytest

from gatespacing import bench, montecarlo
from gatespacing.montecarlo import StudyError, Summary

from .cases.shifter_standins import Standin, netlist
from .conftest import ROOT, edited

SETS = {s.name: s for s in montecarlo.load()[0]}
PAPER = SETS["paper"]


# Statistics

@pytest.mark.parametrize("values", [list(order) for order in itertools.permutations([1.0, 5.0, 9.0])],
                         ids=lambda values: "_".join(f"{v:g}" for v in values))
def test_spread_by_hand(values):
    spread = montecarlo.summarise(values)
    print(values, spread)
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


def run_figures(rsc, rsc4, bm):
    """A run's figures in which the three shifters switch with the given delays."""
    figures = {"rsc_n1_edge_v": 0.9}
    for prefix, delay in zip(bench.PREFIXES, (rsc, rsc4, bm)):
        figures.update({f"{prefix}_delay_ps": delay, f"{prefix}_vin_min_v": 0.53, f"{prefix}_energy_fj": 80.0,
                        f"{prefix}_static_na": 2.0})
    return figures


def typical_result():
    # Delays of rsc 400, 410 and 420 ps, rsc4 350, 360 and 370 ps, bm 570, 600 and 630 ps
    samples = [run_figures(400.0, 350.0, 570.0), run_figures(410.0, 360.0, 600.0), run_figures(420.0, 370.0, 630.0)]
    return montecarlo.SetResult(SETS["typical"], run_figures(400.0, 360.0, 600.0), samples)


def cold_result():
    # Delays of rsc 950, 1000 and 1050 ps, rsc4 1050, 1100 and 1150 ps, bm 1500, 1700 and 1900 ps
    samples = [run_figures(950.0, 1050.0, 1500.0), run_figures(1000.0, 1100.0, 1700.0),
               run_figures(1050.0, 1150.0, 1900.0)]
    return montecarlo.SetResult(SETS["cold"], run_figures(1000.0, 1100.0, 2400.0), samples)


# Mean plus three sigma over the nominal delay, figured by hand from the delays above
BY_HAND = {
    ("typ_1p20V_27C", "rsc"): (410 + 3 * 10) / 400,
    ("typ_1p20V_27C", "rsc4"): (360 + 3 * 10) / 360,
    ("typ_1p20V_27C", "bm"): (600 + 3 * 30) / 600,
    ("slow_1p08V_m40C", "rsc"): (1000 + 3 * 50) / 1000,
    ("slow_1p08V_m40C", "rsc4"): (1100 + 3 * 50) / 1100,
    ("slow_1p08V_m40C", "bm"): 1.0,
}


@pytest.mark.parametrize("order", ["typical_first", "cold_first"])
def test_derates_of_the_sets_by_hand(order):
    results = [typical_result(), cold_result()]
    if order == "cold_first":
        results.reverse()
    global_result = montecarlo.SetResult(SETS["global"], run_figures(400.0, 360.0, 600.0),
                                         [run_figures(300.0, 300.0, 300.0), run_figures(900.0, 900.0, 900.0)])
    stopped = montecarlo.SetResult(SETS["typical"], {"rsc_n1_edge_v": 0.9}, stopped="no shifter switches")
    table = montecarlo.derates(results + [global_result, stopped])
    for key, value in sorted(table.items()):
        print(f"{key}: {value:.4f}, by hand {BY_HAND[key]:.4f}")
    assert table == pytest.approx(BY_HAND)


def test_derates_refuse_a_shifter_that_does_not_switch_at_the_nominal_point():
    result = typical_result()
    del result.nominal["bm_delay_ps"]
    with pytest.raises(StudyError, match="bm does not switch at the nominal point of set typical"):
        montecarlo.derates([result])


def report_rows(text, set_name, cell):
    block = text.split(f"Set {set_name}:")[1].split("\n\n")[0]
    rows = {}
    for line in block.splitlines():
        parts = line.split()
        if parts and parts[0] == cell and parts[1] in montecarlo.FIGURES:
            rows[parts[1]] = [float(v) for v in parts[2:]]
    return rows


def test_committed_derate_recomputed_from_the_committed_report():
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


@pytest.mark.parametrize("ours, theirs, message", [
    (Summary(100, 100.0, 10.0, 0.0, 0.0), Summary(30, 100.0, 0.0, 100.0, 100.0),
     "signoff sim gave ls_rsc_x1 a delay mean of 100.0 ps and a sigma of 0.0 ps over 30 samples"),
    (Summary(100, 100.0, 10.0, 0.0, 0.0), Summary(1, 100.0, math.nan, 100.0, 100.0), "signoff sim .* sigma of nan"),
    (Summary(100, 100.0, 10.0, 0.0, 0.0), Summary(30, 0.0, 10.0, -10.0, 10.0), "signoff sim .* mean of 0.0 ps"),
    (Summary(100, 100.0, 0.0, 100.0, 100.0), Summary(30, 100.0, 10.0, 80.0, 120.0), "the typical set .* sigma of 0.0"),
    (None, Summary(30, 100.0, 10.0, 80.0, 120.0), "the typical set gave no ls_rsc_x1 delay"),
    (Summary(100, 100.0, 10.0, 0.0, 0.0), None, "signoff sim gave no ls_rsc_x1 delay"),
], ids=["their_sigma_zero", "their_sigma_nan", "their_mean_zero", "our_sigma_zero", "ours_missing", "theirs_missing"])
def test_second_check_refuses_a_spread_it_cannot_compare(ours, theirs, message):
    with pytest.raises(StudyError, match=message) as error:
        montecarlo.compare(ours, theirs, 5, 40)
    print(error.value)


def test_second_check_compares_a_sigma_just_above_zero():
    theirs = Summary(30, 100.0, 1e-9, 100.0, 100.0)
    passed, text = montecarlo.compare(Summary(100, 100.0, 10.0, 0.0, 0.0), theirs, 5, 40)
    print(text)
    assert not passed


def run_log(delay):
    """A bench log as signoff sim leaves it, with ls_rsc_x1's delay unless it is None."""
    return "rsc_n1_edge_v = 0.98\n" + (f"rsc_delay_ps = {delay}\n" if delay is not None else "")


def plant_runs(folder, logs, corner="typ_1p20V_27C"):
    """Sample run folders, with the given run.log text or none where it is None."""
    for seed, log in enumerate(logs, 1):
        run = Path(folder) / f"{corner}_sample_{seed}"
        run.mkdir(parents=True)
        if log is not None:
            (run / "run.log").write_text(log)


def fake_sim(monkeypatch, root, logs):
    """Stand in for signoff sim, which leaves its runs under --out or, without it, under gatespacing.sim.shifter."""
    commands = []

    def run(command, **_):
        commands.append(command)
        out = Path(command[command.index("--out") + 1]) if "--out" in command else \
            root / "build" / "signoff" / "gatespacing.sim.shifter"
        plant_runs(out / "spec" / "shifter", logs)
        return subprocess.CompletedProcess(command, 0, "", "")
    monkeypatch.setattr(montecarlo, "ROOT", root)
    monkeypatch.setattr(montecarlo.subprocess, "run", run)
    return commands


def test_second_check_reads_its_own_sim_and_not_an_earlier_signoff_run(monkeypatch, tmp_path):
    plant_runs(tmp_path / "build" / "signoff" / "gatespacing" / "spec" / "shifter", [run_log(900.0), run_log(1000.0)])
    commands = fake_sim(monkeypatch, tmp_path, [run_log(400.0), run_log(420.0)])
    spread = montecarlo.signoff_spread("typ_1p20V_27C", 2)
    print(commands[0], spread)
    assert (spread.count, spread.mean) == (2, 410.0)


def test_second_check_names_its_folder_and_cores_to_signoff(monkeypatch, tmp_path):
    commands = fake_sim(monkeypatch, tmp_path, [run_log(400.0), run_log(420.0)])
    montecarlo.signoff_spread("typ_1p20V_27C", 2, out=tmp_path / "sim", jobs=3)
    print(commands[0])
    assert commands[0][-4:] == ["--out", str(tmp_path / "sim"), "-j", "3"]


@pytest.mark.parametrize("logs, message", [
    ([run_log(400.0), None], r"cannot read .*typ_1p20V_27C_sample_2/run.log"),
    ([run_log(None), run_log(400.0)], r"typ_1p20V_27C_sample_1/run.log has no rsc_delay_ps"),
    ([run_log(400.0), ""], r"typ_1p20V_27C_sample_2/run.log: the log holds no figures"),
], ids=["missing_log", "log_without_delay", "empty_log"])
def test_second_check_fails_on_a_missing_or_garbled_log(monkeypatch, tmp_path, logs, message):
    fake_sim(monkeypatch, tmp_path, logs)
    with pytest.raises(StudyError, match=message) as error:
        montecarlo.signoff_spread("typ_1p20V_27C", 2)
    print(error.value)


@pytest.mark.parametrize("runs, message", [(1, "left 1 sample runs"), (3, "left 3 sample runs")],
                         ids=["one_short", "one_over"])
def test_second_check_fails_when_signoff_leaves_another_count_of_runs(monkeypatch, tmp_path, runs, message):
    fake_sim(monkeypatch, tmp_path, [run_log(400.0)] * runs)
    with pytest.raises(StudyError, match=message) as error:
        montecarlo.signoff_spread("typ_1p20V_27C", 2, out=tmp_path / "sim")
    print(error.value)


def test_second_check_fails_when_signoff_fails(monkeypatch, tmp_path):
    failed = subprocess.CompletedProcess([], 1, "", "signoff: no such bench")
    monkeypatch.setattr(montecarlo.subprocess, "run", lambda *a, **k: failed)
    with pytest.raises(StudyError, match="signoff sim exited with 1"):
        montecarlo.signoff_spread("typ_1p20V_27C", 2, out=tmp_path)


# Exit codes of the command

@pytest.mark.parametrize("theirs, code", [
    (Summary(30, 410.0, 10.0, 390.0, 430.0), 0), (Summary(30, 391.0, 10.0, 370.0, 410.0), 0),
    (Summary(30, 390.0, 10.0, 370.0, 410.0), 1), (Summary(30, 410.0, 20.0, 370.0, 450.0), 1),
    (Summary(30, 410.0, 0.0, 410.0, 410.0), 2),
], ids=["agrees", "mean_just_inside", "mean_just_past", "sigma_past", "their_sigma_zero"])
def test_exit_code_of_the_second_check(monkeypatch, tmp_path, capsys, theirs, code):
    monkeypatch.setattr(montecarlo.bench, "cell_netlists", lambda *a, **k: "")
    monkeypatch.setattr(montecarlo, "run_set", lambda study_set, *a, **k: typical_result())
    monkeypatch.setattr(montecarlo, "signoff_spread", lambda *a, **k: theirs)
    found = montecarlo.main(["typical", "--folder", str(tmp_path), "--jobs", "1"])
    error = capsys.readouterr().err
    print(error)
    assert found == code
    if code == 2:
        assert "montecarlo: error: signoff sim gave ls_rsc_x1 a delay mean of 410.0 ps and a sigma of 0.0 ps" in error


def test_exit_code_of_a_failed_run(monkeypatch, tmp_path, capsys):
    def run_set(study_set, *a, **k):
        raise StudyError("set typical has failed runs, sample 2: ngspice exited with 1")
    monkeypatch.setattr(montecarlo.bench, "cell_netlists", lambda *a, **k: "")
    monkeypatch.setattr(montecarlo, "run_set", run_set)
    assert montecarlo.main(["typical", "--folder", str(tmp_path), "--jobs", "1"]) == 2
    assert "montecarlo: error: set typical has failed runs" in capsys.readouterr().err


# Settings

@pytest.mark.parametrize("change, message", [
    (('models = "stat"', 'models = "corner"'), "not mismatch or stat"),
    (("samples = 500", "samples = 1"), "at least 2 samples"),
    (('condition = "paper_mc"', 'condition = "nocondition"'), "names no bench condition"),
    (("check_sigma_pct = 40\n", ""), "no check_sigma_pct"),
    (('check_corner = "typ_1p20V_27C"', 'check_corner = ""'), "check_corner names no corner"),
    (("check_samples = 30", "check_samples = 1"), "check_samples needs at least 2, not 1"),
    (("check_mean_pct = 5", "check_mean_pct = 0"), "check_mean_pct must be a number above 0, not 0"),
    (("paper_product_text = [184.2e-24, 64.3e-24]", "paper_product_text = [184.2e-24]"),
     r"paper_product_text must be a mean and a sigma in J s, both above 0, not \[1.842e-22\]"),
    (("paper_product_text = [184.2e-24, 64.3e-24]", "paper_product_text = [184.2e-24, 64.3e-24, 1.0]"),
     "paper_product_text must be a mean and a sigma"),
    (("paper_product_text = [184.2e-24, 64.3e-24]", 'paper_product_text = "184.2e-24, 64.3e-24"'),
     "paper_product_text must be a mean and a sigma"),
    (("paper_product_text = [184.2e-24, 64.3e-24]", "paper_product_text = [184.2e-24, 0.0]"),
     "paper_product_text must be a mean and a sigma"),
    (("paper_product_figure = [174.56e-24, 1.64e-24]", "paper_product_figure = [-174.56e-24, 1.64e-24]"),
     "paper_product_figure must be a mean and a sigma"),
    (("paper_product_figure = [174.56e-24, 1.64e-24]", 'paper_product_figure = [174.56e-24, "1.64e-24"]'),
     "paper_product_figure must be a mean and a sigma"),
], ids=["models", "samples", "condition", "check", "check_corner", "check_samples", "check_mean_pct",
        "paper_one_number", "paper_three_numbers", "paper_text", "paper_sigma_zero", "paper_figure_negative",
        "paper_figure_text"])
def test_bad_settings_are_refused(tmp_path, change, message):
    with pytest.raises(StudyError, match=message) as error:
        montecarlo.load(edited(ROOT / "rules" / "library.toml", change, tmp_path))
    print(error.value)


def test_missing_settings_file_is_refused(tmp_path):
    with pytest.raises(bench.BenchError, match="cannot read"):
        montecarlo.load(tmp_path / "absent.toml")
