"""Power sequencing of the shifters"""

import dataclasses
import re

import pytest

from gatespacing import bench, sequencing
from gatespacing.sequencing import SequencingError, Trace

from .conftest import ROOT

CORNERS = sequencing.corners()
TYPICAL = CORNERS["typ_1p20V_27C"]
LIMITS = sequencing.read_limits()
REPORT = ROOT / "doc" / "reports" / "sequencing.txt"
TABLE = ROOT / "doc" / "reports" / "sequencing.csv"


def staircase(points):
    """Times and values of a piecewise-linear waveform given as (time, value) corners."""
    return [t for t, _ in points], [v for _, v in points]


# Settling

def test_settling_by_hand():
    # Y climbs from 0 V at 0 us to 1 V at 2 us and stays: it enters 0.9 V at 1.8 us
    times, values = staircase([(0, 0.0), (2, 1.0), (5, 1.0)])
    found = sequencing.settling(times, values, sequencing.rails(1.0), 0, 5)
    print(found)
    assert found[0] == pytest.approx(1.8) and found[1] == pytest.approx((0.9, 1.1))


def test_settling_after_a_dip_counts_from_the_last_entry():
    # at the rail by 2 us, down to 0.8 V at 3 us and back at 4 us: it enters 0.9 V for good at 3.5 us
    times, values = staircase([(0, 0.0), (2, 1.0), (3, 0.8), (4, 1.0), (6, 1.0)])
    assert sequencing.settling(times, values, sequencing.rails(1.0), 0, 6)[0] == pytest.approx(3.5)


def test_settling_on_the_low_rail_from_the_start():
    times, values = staircase([(0, 0.0), (6, 0.02)])
    start, band = sequencing.settling(times, values, sequencing.rails(1.0), 1, 6)
    assert start == 1 and band == pytest.approx((-0.1, 0.1))


def test_a_waveform_that_never_settles():
    # Y falls towards VSS but is still 0.12 V, past 10% of 1 V, at the end of the window
    times, values = staircase([(0, 0.5), (6, 0.12)])
    assert sequencing.settling(times, values, sequencing.rails(1.0), 0, 6) is None


@pytest.mark.parametrize("level, settled", [(0.899, False), (0.9, True), (1.1, True), (1.101, False),
                                            (0.1, True), (0.101, False)],
                         ids=["under_high", "at_high", "at_top", "over_top", "at_low", "over_low"])
def test_rail_band_just_past_its_edges(level, settled):
    times, values = staircase([(0, 0.5), (1, level), (2, level)])
    assert (sequencing.settling(times, values, sequencing.rails(1.0), 0, 2) is not None) == settled


def power_up_trace(rise_from, rise_to):
    """VDD ramps from 0 at 0.1 us to 1.2 V at 1.1 us, and Y from 0 V at rise_from to 1.2 V at rise_to (us)."""
    times = [0, 0.1, 1.1, rise_from, rise_to, 11.0]
    times = [t * 1e-6 for t in times]
    vdd = [0, 0, 1.2, 1.2, 1.2, 1.2]
    y = [0, 0, 0, 0, 1.2, 1.2]
    supply = [0, 0, 2e-6, 1e-6, 1e-6, 1e-6]
    return Trace(times, vdd, [0] * 6, y, supply, [-i for i in supply])


def test_power_up_settling_counts_from_vdd_at_90_percent():
    # VDD passes 1.08 V at 1.0 us; Y rises from 1.5 us at 1 V/us and passes 1.08 V at 2.58 us
    figures = sequencing.power_up_figures(power_up_trace(1.5, 2.7), 1.2, "rsc")
    print(figures)
    assert figures["settle_us"] == pytest.approx(1.58)
    assert figures["peak_ua"] == pytest.approx(2.0) and figures["peak_at_us"] == pytest.approx(1.1)
    assert figures["settled_na"] == pytest.approx(1000.0)


def test_power_up_that_never_settles():
    trace = power_up_trace(1.5, 2.7)
    trace.y[-1] = 0.6
    assert sequencing.power_up_figures(trace, 1.2, "rsc")["settle_us"] is None


def test_power_up_without_vdd_fails():
    trace = power_up_trace(1.5, 2.7)
    trace.vdd[:] = [0.0] * 6
    with pytest.raises(SequencingError, match="never reaches 90%"):
        sequencing.power_up_figures(trace, 1.2, "rsc")


# Peaks, charges and means

@pytest.mark.parametrize("values, expected", [([0, 3, 0, -5, 0], (5, 3)), ([0, -5, 0, 3, 0], (5, 1)),
                                              ([0, 5, 0, -3, 0], (5, 1)), ([0, 1, 2, 3, 4], (4, 4))],
                         ids=["negative_later", "negative_first", "positive_first", "peak_last"])
def test_peak_by_hand(values, expected):
    assert sequencing.peak([0, 1, 2, 3, 4], values, 0, 4) == pytest.approx(expected)


@pytest.mark.parametrize("values, expected", [([0, 2, 0, 3, 0], (3, 3)), ([0, 3, 0, 2, 0], (3, 1)),
                                              ([0, -2, -1, -3, 4], (4, 4))],
                         ids=["second_higher", "first_higher", "highest_last"])
def test_highest_by_hand(values, expected):
    assert sequencing.highest([0, 1, 2, 3, 4], values, 0, 4) == pytest.approx(expected)


def test_peak_inside_a_window_interpolates_its_edges():
    # a ramp from 0 to 10 over 10 s, seen from 2.5 to 7.5 s: 7.5 at the window's end
    assert sequencing.peak([0, 10], [0, 10], 2.5, 7.5) == pytest.approx((7.5, 7.5))


def test_positive_integral_by_hand():
    # -1, 1, 1, -1 at 0, 1, 2 and 3 s: triangles of 0.25 either side of a unit square
    times, values = [0, 1, 2, 3], [-1, 1, 1, -1]
    assert sequencing.positive_integral(times, values, 0, 3) == pytest.approx(1.5)
    assert sequencing.positive_integral(times, [-v for v in values], 0, 3) == pytest.approx(0.5)
    assert sequencing.integral(times, values, 0, 3) == pytest.approx(1.0)


def test_mean_by_hand():
    assert sequencing.mean([0, 2], [0, 2], 1, 2) == pytest.approx(1.5)


def test_power_down_figures_by_hand():
    # VDD falls from 1.2 V at 1 us to 0 at 2 us, so the ramp starts at 1.001 us. The back current climbs from 0
    # at 1 us to 100 nA at 2 us and falls to 0 at 4 us: 50 fC less the first ns, then 75 and 25 fC. n1 stands
    # 10 mV above VDD from 1 + 0.31 / 0.9 us, and falls from 0.4 V at 4 us to 0 at 9 us, past 10 mV at 8.875 us.
    times = [t * 1e-6 for t in (0, 1, 2, 3, 4, 9, 10)]
    vdd = [1.2, 1.2, 0, 0, 0, 0, 0]
    into = [0, 0, 100e-9, 50e-9, 0, 0, 0]
    n1 = [0.9, 0.9, 0.6, 0.6, 0.4, 0, 0]
    trace = Trace(times, vdd, [0.8] * 7, [0] * 7, [-i for i in into], into, n1)
    figures = sequencing.power_down_figures(trace, 1.2, "rsc")
    print(figures)
    since = 1 + 0.31 / 0.9
    assert figures["back_na"] == pytest.approx(100) and figures["back_at_us"] == pytest.approx(2)
    assert figures["back_fc"] == pytest.approx((0.1 + 100) / 2 * 0.999 + 75 + 25)
    assert figures["n1_since_us"] == pytest.approx(since - 1.001)
    assert figures["n1_above_us"] == pytest.approx(8.875 - since)
    assert figures["n1_excess_v"] == pytest.approx(0.6) and figures["n1_end_v"] == pytest.approx(0)
    assert figures["window_us"] == pytest.approx(10 - 1.999)


def test_n1_still_above_at_the_end():
    times, vdd, n1 = [0, 1, 2, 3], [1, 0, 0, 0], [0.9, 0.6, 0.55, 0.5]
    since, until, last, largest = sequencing.above(times, n1, vdd, 0.01, 0)
    assert until is None and last == pytest.approx(0.5) and largest == pytest.approx(0.6)
    assert since == pytest.approx(0.11 / 0.7)


def test_n1_never_above():
    assert sequencing.above([0, 1], [0.5, 0.5], [1, 1], 0.01, 0)[:2] == (None, None)


# Following VDDL

def test_vddl_ramp_by_hand():
    # A ramps from 0 at 3 us to 0.8 V at 4 us, holds to 5 us and falls to 0 at 6 us. Y falls from 1.2 V at 3.6 us
    # to 0 at 3.7 us, entering 0.12 V at 3.69 us with A at 0.552 V, and rises from 0 at 5.6 us to 1.2 V at 5.7 us,
    # entering 1.08 V at 5.69 us with A at 0.248 V.
    times = [t * 1e-6 for t in (0, 3, 3.6, 3.7, 4, 5, 5.6, 5.7, 6, 8)]
    a = [0, 0, 0.48, 0.56, 0.8, 0.8, 0.32, 0.24, 0, 0]
    y = [1.2, 1.2, 1.2, 0, 0, 0, 0, 1.2, 1.2, 1.2]
    supply = [0, 0, 0, 3e-6, 0, 0, 0, 5e-6, 0, 0]
    figures = sequencing.vddl_ramp_figures(Trace(times, [1.2] * 10, a, y, supply, supply), 1.2, "rsc")
    print(figures)
    begin = 3 + 1e-3 / 0.8
    assert figures["follow_us"] == pytest.approx(3.69 - begin) and figures["follow_v"] == pytest.approx(0.552)
    assert figures["release_us"] == pytest.approx(0.69) and figures["release_v"] == pytest.approx(0.248)
    assert figures["peak_ua"] == pytest.approx(5) and figures["peak_at_us"] == pytest.approx(5.7)


def test_vddl_ramp_whose_output_never_returns():
    times = [t * 1e-6 for t in (0, 3, 4, 5, 6, 8)]
    trace = Trace(times, [1.2] * 6, [0, 0, 0.8, 0.8, 0, 0], [0.0] * 6, [0.0] * 6, [0.0] * 6)
    figures = sequencing.vddl_ramp_figures(trace, 1.2, "bm")
    assert figures["follow_us"] == 0 and figures["release_us"] is None and figures["release_v"] is None


# Static current at each level

def levels_trace(first_up, first_down):
    """A staircase 0, 0.05, 0.1, 0.05, 0 V of 1 us levels with 10 ns edges. The supply current is 1 nA at 0 V,
    2 uA at 0.1 V and first_up and first_down (A) on the two visits of 0.05 V, with a 50 uA spike at the start of
    the first visit."""
    levels = [(0.0, 1e-9), (0.05, first_up), (0.1, 2e-6), (0.05, first_down), (0.0, 1e-9)]
    times, a, supply = [], [], []
    for index, (level, current) in enumerate(levels):
        start = index * 1e-6
        points = [start + 10e-9, start + 20e-9, start + 0.5e-6, start + 1e-6]
        spike = [50e-6 if index == 1 else current, current, current, current]
        times += points
        a += [level] * 4
        supply += spike
    return Trace(times, [1.2] * len(times), a, [0] * len(times), supply, supply)


@pytest.mark.parametrize("up, down", [(3e-6, 5e-6), (5e-6, 3e-6)], ids=["down_larger", "up_larger"])
def test_level_takes_the_larger_visit(up, down):
    trace = levels_trace(up, down)
    found = sequencing.level_currents(trace.time, trace.a, trace.supply)
    print(found)
    assert sorted(found) == [0, 50, 100]
    assert found[50].current == pytest.approx(5e-6) and found[50].settled


def test_static_figures_by_hand():
    figures = sequencing.static_figures(levels_trace(3e-6, 1e-6), 1.2, "rsc")
    print(figures)
    assert figures["static_ua"] == pytest.approx(3) and figures["static_level_v"] == pytest.approx(0.05)
    assert figures["level_100mv_ua"] == pytest.approx(2) and figures["peak_ua"] == pytest.approx(50)
    assert figures["unsettled_levels"] == 0


def test_a_level_still_moving_at_the_end_of_its_hold_is_marked():
    trace = levels_trace(3e-6, 1e-6)
    # the 0.1 V level climbs from 2 uA to 4 uA over its hold
    trace.supply[8:12] = [2e-6, 2e-6, 2e-6, 4e-6]
    figures = sequencing.static_figures(trace, 1.2, "rsc")
    assert figures["unsettled_levels"] == 1 and figures["level_100mv_unsettled"] == 1


def test_static_run_without_a_staircase_fails():
    trace = levels_trace(3e-6, 1e-6)
    trace.a[:] = [0.05] * len(trace.a)
    with pytest.raises(SequencingError, match="no staircase"):
        sequencing.static_figures(trace, 1.2, "rsc")


# The worst of several results, and the limits

@pytest.mark.parametrize("items, expected", [
    ([(1.0, "a"), (2.0, "b")], (2.0, "b")), ([(2.0, "a"), (1.0, "b")], (2.0, "a")),
    ([(None, "a"), (2.0, "b")], (None, "a")), ([(2.0, "a"), (None, "b")], (None, "b")),
], ids=["later_worse", "first_worse", "never_first", "never_later"])
def test_worst_in_both_orders(items, expected):
    assert sequencing.worst(items) == expected


def shifter_figures(settle=0.5, floating=0.5, peak=100.0, static=1.0, back=10.0):
    """Figures of every sequence of one shifter, with a switching peak of 100 uA."""
    quiet = {"peak_ua": 1.0}
    return {"power_up": {"settle_us": settle, "peak_ua": peak}, "power_up_floating": {"settle_us": floating, **quiet},
            "vddl_ramp": quiet, "static": {"static_ua": static, "static_level_v": 0.5, **quiet},
            "power_down": {"back_na": back, **quiet}, "switching": {"peak_ua": 100.0}}


def judged(**values):
    figures = {}
    for prefix in bench.PREFIXES:
        for sequence, found in shifter_figures(**values).items():
            figures[("corner", sequence, prefix)] = found
    verdicts = sequencing.verdicts(figures, LIMITS, ["corner"])
    return {v.limit: v for v in verdicts if v.cell == "ls_rsc_x1"}


@pytest.mark.parametrize("values, limit, passed", [
    ({"settle": 2.0}, "settle_us", True), ({"settle": 2.001}, "settle_us", False),
    ({"floating": 2.001}, "settle_us", False), ({"settle": None}, "settle_us", False),
    ({"peak": 200.0}, "peak_over_switching", True), ({"peak": 200.2}, "peak_over_switching", False),
    ({"static": 10.0}, "static_ua", True), ({"static": 10.01}, "static_ua", False),
    ({"back": 1000.0}, "back_ua", True), ({"back": 1001.0}, "back_ua", False),
], ids=["settle_at", "settle_past", "floating_past", "never_settles", "peak_at", "peak_past", "static_at",
        "static_past", "back_at", "back_past"])
def test_limits_just_past(values, limit, passed):
    verdict = judged(**values)[limit]
    print(verdict.text())
    assert verdict.passed == passed


def test_a_missing_sequence_fails_the_verdicts():
    figures = {("corner", s, p): found for p in bench.PREFIXES for s, found in shifter_figures().items()
               if s != "power_down"}
    with pytest.raises(SequencingError, match="no figures of ls_rsc_x1 in power_down"):
        sequencing.verdicts(figures, LIMITS, ["corner"])


def test_limits_are_read_from_the_library(tmp_path):
    assert LIMITS == {"settle_us": 2.0, "peak_over_switching": 2.0, "static_ua": 10.0, "back_ua": 1.0}
    text = (ROOT / "rules" / "library.toml").read_text().replace("static_ua = 10.0", 'static_ua = "ten"')
    (tmp_path / "library.toml").write_text(text)
    with pytest.raises(SequencingError, match="static_ua must be a positive number"):
        sequencing.read_limits(tmp_path / "library.toml")


# Waveform files and runs that fail

def waves_text(rows=3, names=sequencing.COLUMNS):
    lines = [" ".join(names)]
    lines += [" ".join(f"{row * 1e-9 if name == 'time' else 0.5:.6e}" for name in names) for row in range(rows)]
    return "\n".join(lines) + "\n"


def test_waveforms_are_read_by_name(tmp_path):
    (tmp_path / "waves.txt").write_text(waves_text())
    columns = sequencing.read_waves(tmp_path / "waves.txt")
    assert columns["time"] == [0, 1e-9, 2e-9] and columns["y_bm"] == [0.5] * 3


@pytest.mark.parametrize("text, message", [
    (None, "cannot read waveforms"),
    ("", "is empty"),
    (waves_text(names=sequencing.COLUMNS[:-1]), "lacks the columns n1_rsc4"),
    (waves_text().replace("5.000000e-01", "5.0e-01 9", 1), "has 18 values, not 17"),
    (waves_text().replace("5.000000e-01", "garbled", 1), "not a number"),
    (waves_text().replace("5.000000e-01", "nan", 1), "not finite"),
    (waves_text(rows=1), "fewer than two samples"),
    (waves_text().replace("2.000000e-09", "0.500000e-09", 1), "runs backwards"),
], ids=["missing", "empty", "column_missing", "row_long", "garbled", "not_finite", "one_sample", "backwards"])
def test_a_missing_or_garbled_waveform_file_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / "waves.txt").write_text(text)
    with pytest.raises(SequencingError, match=message):
        sequencing.read_waves(tmp_path / "waves.txt")


GOOD_LOG = "Circuit: test\nNo. of Data Rows : 10\nsequence_stop = 6.00000000e-06\n"


@pytest.mark.parametrize("log, message", [
    (GOOD_LOG.replace("No. of", "doAnalyses: TRAN:  Timestep too small; time = 1e-06\nNo. of"), "did not converge"),
    (GOOD_LOG + "tran simulation(s) aborted\n", "did not converge"),
    (GOOD_LOG + "Error: no such vector nowhere\n", "reported an error"),
    (GOOD_LOG.replace("sequence_stop = 6.00000000e-06\n", ""), "did not reach its end"),
    (GOOD_LOG.replace("6.00000000e-06", "6.0e-06x"), "is not a number"),
], ids=["timestep", "aborted", "error", "no_stop", "garbled_stop"])
def test_a_failed_log_fails(log, message):
    with pytest.raises((SequencingError, bench.BenchError), match=message):
        sequencing.check_log(log)
    assert sequencing.check_log(GOOD_LOG) == 6e-6


def tiny_deck(tmp_path, control):
    """A deck of one resistor with the given control lines, standing in for a sequence."""
    deck = tmp_path / "tiny.sp"
    deck.write_text("* tiny\nV1 x 0 1\nR1 x 0 1k\n.control\nset num_threads=1\ntran 1n 10n\n" + control
                    + "\n.endc\n.end\n")
    return dataclasses.replace(sequencing.SEQUENCES[0], deck=deck, params={})


def all_columns():
    lines = [f"let {name} = v(x)" for name in sequencing.COLUMNS if name != "time"]
    return "\n".join(lines) + "\nset wr_singlescale\nset wr_vecnames\nwrdata waves.txt " + " ".join(sequencing.COLUMNS[1:])


def test_an_ngspice_error_fails_the_run(tmp_path):
    sequence = tiny_deck(tmp_path, "let nothing = v(nowhere)\nlet sequence_stop = 10n\nprint sequence_stop")
    with pytest.raises(bench.BenchError, match="ngspice reported an error"):
        sequencing.run_sequence(sequence, TYPICAL, "", tmp_path / "run")


def test_a_failed_convergence_fails_the_run(tmp_path):
    deck = tmp_path / "stuck.sp"
    # two sources that disagree on one node, so the first timepoint has no solution
    deck.write_text("* stuck\nV1 a 0 1\nV2 a 0 2\n.control\nset num_threads=1\ntran 1p 10n\n"
                    "let sequence_stop = 10n\nprint sequence_stop\n.endc\n.end\n")
    sequence = dataclasses.replace(sequencing.SEQUENCES[0], deck=deck, params={})
    with pytest.raises((bench.BenchError, SequencingError), match="ngspice exited with 1|did not converge"):
        sequencing.run_sequence(sequence, TYPICAL, "", tmp_path / "run")


def test_a_run_without_its_waveform_file_fails(tmp_path):
    sequence = tiny_deck(tmp_path, "let sequence_stop = 10n\nprint sequence_stop")
    with pytest.raises(SequencingError, match="cannot read waveforms"):
        sequencing.run_sequence(sequence, TYPICAL, "", tmp_path / "run")


def test_waveforms_that_stop_early_fail_the_run(tmp_path):
    sequence = tiny_deck(tmp_path, all_columns() + "\nlet sequence_stop = 20n\nprint sequence_stop")
    with pytest.raises(SequencingError, match="before the stop time"):
        sequencing.run_sequence(sequence, TYPICAL, "", tmp_path / "run")


def test_a_failed_run_exits_2_and_writes_no_report(monkeypatch, tmp_path, capsys):
    def run_sequence(sequence, condition, cells_text, folder):
        if sequence.name == "static":
            raise bench.BenchError("ngspice exited with 1 at typ_1p20V_27C static")
        return {p: {} for p in bench.PREFIXES}, 1.0
    monkeypatch.setattr(sequencing, "run_sequence", run_sequence)
    status = sequencing.main(["typ_1p20V_27C", "--folder", str(tmp_path), "--report", str(tmp_path / "r.txt")])
    print(capsys.readouterr().err)
    assert status == 2 and not (tmp_path / "r.txt").exists()


def test_the_decks_take_the_shifter_bench_cycle_and_loads():
    def params(path):
        return dict(re.findall(r"\b(period|edge|cload|cload4)=(\S+)", "\n".join(
            line for line in path.read_text().splitlines() if line.startswith(".param"))))
    bench_values = params(ROOT / "benches" / "shifter.sp")
    assert set(bench_values) == {"period", "edge", "cload", "cload4"}
    for deck in sorted((ROOT / "benches").glob("sequence_*.sp")):
        values = params(deck)
        print(deck.name, values)
        assert values and all(bench_values[name] == value for name, value in values.items())


# Second simulations on the extracted netlists

def operating_point(folder, cell, level, nodes):
    """Current drawn from the supplies of one shifter at an operating point set to the given state."""
    supplies = "Vvdd vdd 0 {vdd}\nVvddl vddl 0 {vddl}\n"
    ports = "a y vdd vddl 0" if cell == "ls_bm_x1" else "a y vdd 0"
    drawn = "-i(vvdd) - i(vvddl)" if cell == "ls_bm_x1" else "-i(vvdd)"
    nodeset = " ".join(f"v({node})={value:g}" for node, value in nodes.items())
    deck = (supplies + f"Va a 0 {level:g}\nXcell {ports} {cell}\nCy y 0 20f\n.nodeset {nodeset}\n"
            f".control\nset num_threads=1\nop\nlet op_drawn = {drawn}\nlet op_y = v(y)\nprint op_drawn\nprint op_y\n"
            ".endc\n.end\n")
    text = bench.header(TYPICAL) + bench.cell_netlists("extracted", cells=(cell,)) + deck
    log, _ = bench.run_ngspice(text, folder, f"op {cell} at {level:g} V")
    figures = bench.read_figures(log, {"op_drawn", "op_y"})
    assert set(figures) == {"op_drawn", "op_y"}, log
    return figures


def test_settled_current_after_power_up_against_an_operating_point(tmp_path):
    sequence = sequencing.SEQUENCES[0]
    figures, cpu = sequencing.run_sequence(sequence, TYPICAL, bench.cell_netlists("extracted"), tmp_path / "power_up")
    rsc = figures["rsc"]
    vdd = TYPICAL.vdd
    print(f"power_up at typ_1p20V_27C, {cpu:.1f} s CPU: ls_rsc_x1 settles at Y = {rsc['y_end_v']:.3f} V, "
          f"{rsc['settled_na']:.4g} nA")
    assert rsc["y_end_v"] > 0.9 * vdd
    point = operating_point(tmp_path / "op", "ls_rsc_x1", 0, {"xcell.n2": vdd, "xcell.n3": 0, "xcell.n4": vdd, "y": vdd})
    print(f"operating point with A at 0 V: Y = {point['op_y']:.3f} V, {point['op_drawn'] * 1e9:.4g} nA")
    assert point["op_y"] > 0.9 * vdd
    assert rsc["settled_na"] == pytest.approx(point["op_drawn"] * 1e9, rel=0.1)


def test_static_currents_against_operating_points(tmp_path):
    # A shorter hold than the run's own, which is long for the cold corner only
    sequence = dataclasses.replace(sequencing.SEQUENCES[3], params={"hold": 300e-9})
    figures, cpu = sequencing.run_sequence(sequence, TYPICAL, bench.cell_netlists("extracted"), tmp_path / "static")
    vdd = TYPICAL.vdd
    # Both shifters hold Y high below their trip point, where the largest current flows
    for prefix, nodes in (("rsc", {"xcell.n2": vdd, "xcell.n3": 0, "xcell.n4": vdd, "y": vdd}),
                          ("bm", {"xcell.l": vdd, "xcell.r": 0, "y": vdd})):
        found = figures[prefix]
        level = found["static_level_v"]
        point = operating_point(tmp_path / f"op_{prefix}", sequencing.CELLS[prefix], level, nodes)
        print(f"{sequencing.CELLS[prefix]} at A = {level:.2f} V: {found['static_ua']:.4g} uA in the staircase, "
              f"{point['op_drawn'] * 1e6:.4g} uA at the operating point with Y = {point['op_y']:.3f} V")
        assert point["op_y"] > 0.9 * vdd
        assert found["static_ua"] == pytest.approx(point["op_drawn"] * 1e6, rel=0.1)


def bench_energy(cell, condition="typ_27C"):
    """A shifter's energy in the committed report of make corners on the extracted netlists."""
    text = (ROOT / "doc" / "reports" / "shifter_corners_extracted.txt").read_text()
    block = text.split(f"\n{cell} (")[1].split("\n\n")[0]
    row = next(line.split() for line in block.splitlines() if line.split()[:1] == [condition])
    return float(row[3])


def test_switching_run_against_the_shifter_bench_energy(tmp_path):
    # The charge drawn over the last full cycle of the switching run, times VDD, is the bench's energy figure
    figures, cpu = sequencing.run_sequence(sequencing.SWITCHING, TYPICAL, bench.cell_netlists("extracted"),
                                           tmp_path / "switching")
    traces = sequencing.traces(sequencing.read_waves(tmp_path / "switching" / "waves.txt"))
    period = 10e-9
    for prefix in sequencing.RSC:
        trace = traces[prefix]
        energy = sequencing.integral(trace.time, trace.supply, 1e-9 + 2.5 * period, 1e-9 + 3.5 * period) * TYPICAL.vdd
        expected = bench_energy(sequencing.CELLS[prefix])
        print(f"{sequencing.CELLS[prefix]}: switching peak {figures[prefix]['peak_ua']:.4g} uA, "
              f"{energy * 1e15:.4g} fJ in the last cycle against {expected} fJ in the shifter bench")
        assert energy * 1e15 == pytest.approx(expected, rel=0.03)


# Committed results held to the limits

# Results over their limits in doc/reports/sequencing.csv, with the measured values
MISSES = {
    ("settle_us", "ls_bm_x1", "slow_1p08V_m40C"):
        "Y settles at VSS 5.10 us after VDD reaches 90% in the power-up with A at 0 V and VDDL off, over settle_us",
    ("static_ua", "ls_rsc_x1", "typ_1p20V_27C"): "13.97 uA at A = 0.50 V, over static_ua",
    ("static_ua", "ls_rsc_x1", "fast_1p32V_m40C"): "19.01 uA at A = 0.50 V, over static_ua",
    ("static_ua", "ls_rsc_x4", "typ_1p20V_27C"): "14.40 uA at A = 0.50 V, over static_ua",
    ("static_ua", "ls_rsc_x4", "fast_1p32V_m40C"): "19.15 uA at A = 0.50 V, over static_ua",
}


def committed():
    return sequencing.read_csv(TABLE)


def limit_cases():
    cases = []
    for limit in sequencing.LIMIT_KEYS:
        for cell in bench.CELLS:
            for corner in CORNERS:
                reason = MISSES.get((limit, cell, corner))
                marks = [pytest.mark.xfail(strict=True, reason=reason)] if reason else []
                cases.append(pytest.param(limit, cell, corner, marks=marks, id=f"{limit}-{cell}-{corner}"))
    return cases


@pytest.mark.parametrize("limit, cell, corner", limit_cases())
def test_committed_result_within_its_limit(limit, cell, corner):
    verdict = next(v for v in sequencing.verdicts(committed(), LIMITS, list(CORNERS))
                   if (v.limit, v.cell, v.corner) == (limit, cell, corner))
    print(verdict.text())
    assert verdict.passed


def test_committed_report_names_its_generator_and_every_corner():
    text = REPORT.read_text()
    assert text.splitlines()[0].startswith("Generated by python -m gatespacing.sequencing")
    for corner in CORNERS:
        assert corner in text


@pytest.mark.parametrize("edit, message", [
    (lambda text: "corner,cell,figure,value\n" + text.split("\n", 1)[1], "does not start with the header"),
    (lambda text: text.replace(",ls_rsc_x1,", ",ls_rsc_x9,", 1), "garbled"),
    (lambda text: re.sub(r",settle_us,[^\n]*", ",settle_us,garbled", text, count=1), "not a number"),
], ids=["header", "cell", "value"])
def test_a_garbled_committed_table_fails(tmp_path, edit, message):
    (tmp_path / "table.csv").write_text(edit(TABLE.read_text()))
    with pytest.raises(SequencingError, match=message):
        sequencing.read_csv(tmp_path / "table.csv")


def test_a_missing_committed_table_fails(tmp_path):
    with pytest.raises(SequencingError, match="cannot read"):
        sequencing.read_csv(tmp_path / "none.csv")
