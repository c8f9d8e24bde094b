"""Power sequencing of the shifters"""

import dataclasses
import re
from pathlib import Path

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


@pytest.mark.parametrize("top, settles", [(1.08, True), (1.0799, False)], ids=["at_90_percent", "just_under"])
def test_power_up_with_vdd_just_under_90_percent(top, settles):
    trace = power_up_trace(1.5, 2.7)
    trace.vdd[2:] = [top] * 4
    if settles:
        print(sequencing.power_up_figures(trace, 1.2, "rsc"))
        return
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


@pytest.mark.parametrize("excess, above", [(0.0099, False), (0.01, False), (0.0101, True)],
                         ids=["under_margin", "at_margin", "past_margin"])
def test_n1_above_at_its_margin(excess, above):
    since, until, last, largest = sequencing.above([0, 1, 2], [1.0, excess, excess], [1.0, 0.0, 0.0],
                                                   sequencing.ABOVE_MARGIN, 0)
    print(since, until, last, largest)
    assert (since is not None) == above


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


def test_vddl_ramp_whose_input_never_ramps_fails():
    times = [t * 1e-6 for t in (0, 3, 4, 5)]
    trace = Trace(times, [1.2] * 4, [0.0, 0.0, 0.05, 0.05], [1.2] * 4, [0.0] * 4, [0.0] * 4)
    with pytest.raises(SequencingError, match="never ramps up"):
        sequencing.vddl_ramp_figures(trace, 1.2, "rsc")


def test_power_down_whose_vdd_never_ramps_down_fails():
    times = [t * 1e-6 for t in (0, 1, 2)]
    trace = Trace(times, [1.2, 1.2, 0.6], [0.8] * 3, [0.0] * 3, [0.0] * 3, [0.0] * 3, [0.9] * 3)
    with pytest.raises(SequencingError, match="never ramps down"):
        sequencing.power_down_figures(trace, 1.2, "rsc")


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


@pytest.mark.parametrize("middle, expected", [(3e-6, (3, 0.05)), (1e-6, (2, 0.1))],
                         ids=["greater_at_lower_level", "greater_at_higher_level"])
def test_static_figures_take_the_greater_level_in_both_orders(middle, expected):
    figures = sequencing.static_figures(levels_trace(middle, middle / 2), 1.2, "rsc")
    print(figures["static_ua"], figures["static_level_v"])
    assert (figures["static_ua"], figures["static_level_v"]) == pytest.approx(expected)


@pytest.mark.parametrize("length, found", [(20e-9, True), (19.9e-9, False)], ids=["at_least_length", "just_short"])
def test_plateau_at_its_least_length(length, found):
    times, values = [0, length / 2, length, length + 1e-9], [0.3, 0.3, 0.3, 0.4]
    assert bool(sequencing.plateaus(times, values)) == found


@pytest.mark.parametrize("drift, count", [(0.5e-3, 1), (0.5001e-3, 0)], ids=["at_tolerance", "just_past"])
def test_plateau_at_its_tolerance(drift, count):
    # the drift comes halfway through 30 ns, so a split leaves two stretches shorter than 20 ns
    times, values = [0, 15e-9, 30e-9], [0.0, drift, drift]
    found = sequencing.plateaus(times, values)
    print(found)
    assert len(found) == count
    if found:
        assert found[0][2] == drift


def stair(steps, vdd=1.2, hold=1e-6, edge=10e-9):
    """A staircase of (level, current, output) in the order of the run, each level held for hold after an edge.
    A current given as (third, last) holds third over the third quarter of the level and last over the last."""
    times, a, supply, y = [], [], [], []
    quarter = edge + 0.75 * (hold - edge)
    for index, (level, current, output) in enumerate(steps):
        third, last = current if isinstance(current, tuple) else (current, current)
        start = index * hold
        for at, value in ((edge, third), (quarter, third), (quarter + 1e-12, last), (hold, last)):
            times.append(start + at)
            a.append(level)
            supply.append(value)
            y.append(output)
    return Trace(times, [vdd] * len(times), a, y, supply, supply)


@pytest.mark.parametrize("last, third, settled", [(1e-6, 1.0999e-6, True), (1e-6, 1.1001e-6, False),
                                                  (50e-9, 59.99e-9, True), (50e-9, 60.01e-9, False)],
                         ids=["share_under", "share_past", "floor_under", "floor_past"])
def test_level_settled_rule_just_past(last, third, settled):
    trace = stair([(0.0, 1e-9, 1.2), (0.05, (third, last), 1.2), (0.1, 1e-9, 1.2)])
    found = sequencing.level_currents(trace.time, trace.a, trace.supply)
    print(found[50])
    assert found[50].current == pytest.approx(last, rel=1e-4) and found[50].settled == settled


def coarse_trace(peak=8e-6, vdd=1.2):
    """The 10 mV staircase from 0 to 0.1 V and back. Y leaves VDD at 0.06 V going up and comes back at 0.03 V going
    down. The rising branch peaks at 0.05 V with peak, the falling branch draws 1 uA at 0.04 V."""
    up = [(k / 100, peak if k == 5 else 1e-6 * k / 10, vdd if k < 6 else 0.0) for k in range(11)]
    down = [(k / 100, 1e-6 if k == 4 else 0.2e-6, 0.0 if k > 3 else vdd) for k in range(9, -1, -1)]
    return stair(up + down, vdd)


def fine_trace(branch, first, currents, flip_at, vdd=1.2):
    """1 mV steps from first, up for the rising branch and down for the falling one, with the given current at
    some levels (in mV) and a small one elsewhere. Y leaves its rail at flip_at (mV)."""
    sign = 1 if branch == "rising" else -1
    steps = []
    for k in range(31):
        key = round(first * 1000) + sign * k
        before = key < flip_at if branch == "rising" else key > flip_at
        output = (vdd if before else 0.0) if branch == "rising" else (0.0 if before else vdd)
        steps.append((key / 1000, currents.get(key, 0.5e-6), output))
    return stair(steps, vdd)


def test_a_narrow_peak_between_two_staircase_levels_is_found():
    # the rising branch peaks at 20 uA at 57 mV, which the staircase steps over between 50 and 60 mV
    static = sequencing.static_figures(coarse_trace(), 1.2, "rsc")
    print({k: v for k, v in static.items() if not k.startswith("level_")})
    assert static["rising_flip_v"] == pytest.approx(0.06) and static["falling_flip_v"] == pytest.approx(0.03)
    assert static["static_ua"] == pytest.approx(8)
    first = sequencing.fine_first_levels(static, 0.1)
    assert first == pytest.approx({"rising": 0.03, "falling": 0.06})
    fine = {"rising": sequencing.fine_figures(fine_trace("rising", 0.03, {57: 20e-6}, 59), 1.2, "rsc", "rising"),
            "falling": sequencing.fine_figures(fine_trace("falling", 0.06, {36: 2e-6}, 33), 1.2, "rsc", "falling")}
    figures = sequencing.static_peaks(static, fine)
    print({k: v for k, v in figures.items() if not k.startswith("level_")})
    assert figures["static_ua"] == pytest.approx(20) and figures["static_level_v"] == pytest.approx(0.057)
    assert figures["rising_flip_v"] == pytest.approx(0.059) and figures["falling_flip_v"] == pytest.approx(0.033)
    assert figures["falling_peak_ua"] == pytest.approx(2) and figures["falling_peak_v"] == pytest.approx(0.036)
    assert figures["static_decided"] and figures["static_settled"]


@pytest.mark.parametrize("flips, expected", [
    ((0.52, 0.35), (0.49, 0.38)), ((None, None), (0.77, 0.03)), ((0.02, 0.79), (0.0, 0.8)),
], ids=["both_flip", "neither_flips", "clamped"])
def test_fine_steps_start_30_mv_before_each_flip(flips, expected):
    first = sequencing.fine_first_levels({"rising_flip_v": flips[0], "falling_flip_v": flips[1]}, 0.8)
    assert (first["rising"], first["falling"]) == pytest.approx(expected)


def peaks(rising, falling, settled=1.0):
    """Staircase and fine figures whose branches peak at the given currents (uA), the fine steps alone."""
    static = {"static_ua": 0.1, "static_level_v": 0.0, "peak_ua": 1.0}
    fine = {}
    for branch, value, level in (("rising", rising, 0.5), ("falling", falling, 0.4)):
        static.update({f"{branch}_peak_ua": 0.1, f"{branch}_peak_v": 0.0, f"{branch}_peak_settled": 1.0,
                       f"{branch}_peak_leaving": 0.0, f"{branch}_flip_v": level + 0.01})
        fine[branch] = {f"{branch}_peak_ua": value, f"{branch}_peak_v": level, f"{branch}_peak_settled": settled,
                        f"{branch}_peak_leaving": 0.0,
                        f"{branch}_flip_v": level + 0.005, f"{branch}_first_v": level - 0.02,
                        f"{branch}_last_v": level + 0.01, f"{branch}_unsettled_levels": 0.0, "peak_ua": 2.0}
    return sequencing.static_peaks(static, fine)


@pytest.mark.parametrize("rising, falling, expected", [(5.0, 3.0, (5.0, 0.5)), (3.0, 5.0, (5.0, 0.4)),
                                                       (4.0, 4.0, (4.0, 0.5))],
                         ids=["rising_larger", "falling_larger", "equal_takes_rising"])
def test_static_peak_of_the_two_branches_in_both_orders(rising, falling, expected):
    figures = peaks(rising, falling)
    print(figures)
    assert (figures["static_ua"], figures["static_level_v"]) == pytest.approx(expected)
    assert figures["peak_ua"] == pytest.approx(2.0)


def test_a_peak_that_has_not_settled_is_reported_as_such():
    static = sequencing.static_figures(coarse_trace(), 1.2, "rsc")
    rising = fine_trace("rising", 0.03, {57: 20e-6}, 59)
    # 57 mV still climbs from 15 to 20 uA in the second half of its hold
    rising = stair([(level, (15e-6, 20e-6) if round(level * 1000) == 57 else current, output)
                    for level, current, output in zip(rising.a[::4], rising.supply[::4], rising.y[::4])])
    fine = {"rising": sequencing.fine_figures(rising, 1.2, "rsc", "rising"),
            "falling": sequencing.fine_figures(fine_trace("falling", 0.06, {}, 33), 1.2, "rsc", "falling")}
    figures = sequencing.static_peaks(static, fine)
    print(figures["static_ua"], figures["static_settled"], figures["rising_unsettled_levels"])
    assert figures["static_ua"] == pytest.approx(20, rel=1e-4) and not figures["static_settled"]
    assert figures["rising_unsettled_levels"] == 1
    assert sequencing.peak_text(figures, "rising") == "20*"


def test_a_peak_whose_output_is_leaving_its_rail_is_marked():
    # at 58 mV Y has fallen to 0.6 V by the end of the hold, drawing 25 uA, and is low from 59 mV on
    static = sequencing.static_figures(coarse_trace(), 1.2, "rsc")
    rising = fine_trace("rising", 0.03, {57: 20e-6, 58: 25e-6}, 59)
    steps = [(level, current, 0.6 if round(level * 1000) == 58 else output)
             for level, current, output in zip(rising.a[::4], rising.supply[::4], rising.y[::4])]
    fine = {"rising": sequencing.fine_figures(stair(steps), 1.2, "rsc", "rising"),
            "falling": sequencing.fine_figures(fine_trace("falling", 0.06, {}, 33), 1.2, "rsc", "falling")}
    figures = sequencing.static_peaks(static, fine)
    print(figures["static_ua"], figures["static_level_v"], figures["rising_flip_v"])
    assert figures["static_ua"] == pytest.approx(25) and figures["static_level_v"] == pytest.approx(0.058)
    assert figures["static_leaving"] and figures["rising_flip_v"] == pytest.approx(0.058)
    assert sequencing.peak_text(figures, "rising") == "25+"
    verdict = judged(static=25.0, leaving=1.0)["static_ua"]
    assert not verdict.passed and "Y between the rails" in verdict.where


def test_fine_steps_without_the_flip_that_the_staircase_found_leave_the_peak_undecided():
    static = sequencing.static_figures(coarse_trace(), 1.2, "rsc")
    fine = {"rising": sequencing.fine_figures(fine_trace("rising", 0.03, {}, 99), 1.2, "rsc", "rising"),
            "falling": sequencing.fine_figures(fine_trace("falling", 0.06, {}, 33), 1.2, "rsc", "falling")}
    figures = sequencing.static_peaks(static, fine)
    assert figures["rising_flip_v"] == pytest.approx(0.06) and not figures["static_decided"]
    assert sequencing.flip_text(figures, "rising") == "0.060 (undecided)"


def test_fine_steps_that_flip_at_their_first_level_leave_the_peak_undecided():
    static = sequencing.static_figures(coarse_trace(), 1.2, "rsc")
    fine = {"rising": sequencing.fine_figures(fine_trace("rising", 0.03, {}, 59), 1.2, "rsc", "rising"),
            "falling": sequencing.fine_figures(fine_trace("falling", 0.06, {}, 70), 1.2, "rsc", "falling")}
    figures = sequencing.static_peaks(static, fine)
    print(figures["falling_flip_v"], figures["falling_decided"])
    assert figures["rising_decided"] and not figures["falling_decided"] and not figures["static_decided"]


@pytest.mark.parametrize("branch, first, flip, expected", [
    ("rising", 0.49, 0.519, None), ("rising", 0.49, 0.49, 0.46), ("rising", 0.49, None, 0.52),
    ("rising", 0.01, 0.01, 0.0), ("rising", 0.0, 0.0, None), ("rising", 0.77, None, None),
    ("falling", 0.38, 0.362, None), ("falling", 0.32, 0.32, 0.35), ("falling", 0.38, None, 0.35),
    ("falling", 0.79, 0.79, 0.8), ("falling", 0.03, None, None),
], ids=["rising_held", "rising_at_once", "rising_never", "rising_clamped", "rising_at_zero", "rising_at_top",
        "falling_held", "falling_at_once", "falling_never", "falling_clamped", "falling_at_bottom"])
def test_fine_window_moves_until_it_holds_the_flip(branch, first, flip, expected):
    moved = sequencing.next_window({f"{branch}_flip_v": flip}, branch, first, 0.8)
    print(branch, first, flip, moved)
    assert moved == (None if expected is None else pytest.approx(expected))


@pytest.mark.parametrize("branch, firsts, lead", [
    ("rising", {"rsc": 0.49, "rsc4": 0.487, "bm": 0.39}, 4.9e-6),
    ("falling", {"rsc": 0.35, "rsc4": 0.32, "bm": 0.5}, 4.8e-6),
], ids=["rising", "falling"])
def test_fine_run_leads_by_its_longest_ramp(branch, firsts, lead):
    params = sequencing.fine_params(branch, firsts, 0.8)
    print(params)
    assert params["lead"] == pytest.approx(lead) and params["dir"] == (1 if branch == "rising" else -1)
    assert params["count"] == 31 and params["first_rsc4"] == firsts["rsc4"]


def test_fine_steps_run_again_where_the_flip_came_at_once(monkeypatch, tmp_path):
    # From its DC state ls_bm_x1 flips back at 0.37 V, above the first level of its falling window (0.36 V), so its
    # first run flips at once and a second run starts 30 mV higher. Every other window holds its flip.
    calls = []

    def run_sequence(sequence, condition, cells_text, folder):
        branch = "rising" if sequence.params["dir"] > 0 else "falling"
        calls.append((Path(folder).name, sequence.params["first_bm"]))
        figures = {}
        for prefix in bench.PREFIXES:
            first = sequence.params[f"first_{prefix}"]
            flip = 0.37 if (prefix, branch) == ("bm", "falling") else first + (0.02 if branch == "rising" else -0.02)
            flip = first if branch == "falling" and flip > first else flip
            figures[prefix] = {f"{branch}_flip_v": round(flip, 3), f"{branch}_first_v": first}
        return figures, 1.0

    monkeypatch.setattr(sequencing, "run_sequence", run_sequence)
    results = sequencing.Results(conditions={"typ_1p20V_27C": TYPICAL})
    for prefix in bench.PREFIXES:
        results.figures[("typ_1p20V_27C", "static", prefix)] = {"rising_flip_v": 0.52, "falling_flip_v": 0.33}
    sequencing.run_fine(results, "", tmp_path, 1)
    print(calls)
    assert sorted(calls) == [("static_falling", 0.36), ("static_falling_2", 0.39), ("static_rising", 0.49)]
    kept = results.figures[("typ_1p20V_27C", "static_falling", "bm")]
    assert kept["falling_pass"] == 2 and kept["falling_flip_v"] == pytest.approx(0.37)
    assert results.figures[("typ_1p20V_27C", "static_falling", "rsc")]["falling_pass"] == 1
    assert results.cpu_seconds == 3.0 and not results.failed


def test_fine_steps_of_too_few_levels_fail():
    with pytest.raises(SequencingError, match="no fine staircase"):
        sequencing.fine_figures(stair([(0.5, 1e-6, 1.2), (0.501, 1e-6, 1.2)]), 1.2, "rsc", "rising")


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


def shifter_figures(settle=0.5, floating=0.5, peak=100.0, static=1.0, back=10.0, switching=100.0, decided=1.0,
                    settled=1.0, leaving=0.0):
    """Figures of every sequence of one shifter, with a switching peak of 100 uA."""
    quiet = {"peak_ua": 1.0}
    return {"power_up": {"settle_us": settle, "peak_ua": peak}, "power_up_floating": {"settle_us": floating, **quiet},
            "vddl_ramp": dict(quiet),
            "static": {"static_ua": static, "static_level_v": 0.5, "rising_peak_ua": static, "falling_peak_ua": 0.1,
                       "static_decided": decided, "static_settled": settled, "static_leaving": leaving, **quiet},
            "power_down": {"back_na": back, **quiet}, "switching": {"peak_ua": switching}}


def all_figures(**values):
    figures = {}
    for prefix in bench.PREFIXES:
        for sequence, found in shifter_figures(**values).items():
            figures[("corner", sequence, prefix)] = found
    return figures


def judged(**values):
    verdicts = sequencing.verdicts(all_figures(**values), LIMITS, ["corner"])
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


@pytest.mark.parametrize("sequence", sequencing.PEAK_SEQUENCES)
def test_peak_ratio_worst_in_each_sequence_in_turn(sequence):
    figures = all_figures(peak=1.0)
    figures[("corner", sequence, "rsc")]["peak_ua"] = 150.0
    verdict = {v.limit: v for v in sequencing.verdicts(figures, LIMITS, ["corner"]) if v.cell == "ls_rsc_x1"}
    ratio = verdict["peak_over_switching"]
    print(ratio.text())
    assert ratio.value == pytest.approx(1.5) and ratio.where.startswith(sequence + ",")


@pytest.mark.parametrize("switching", [0.0, -1.0, None], ids=["zero", "negative", "never"])
def test_a_switching_peak_of_zero_fails_the_verdicts(switching):
    with pytest.raises(SequencingError, match="has no switching peak"):
        sequencing.verdicts(all_figures(switching=switching), LIMITS, ["corner"])


@pytest.mark.parametrize("sequence, name", [("power_down", "back_na"), ("static", "static_decided"),
                                            ("power_up", "settle_us")])
def test_a_missing_figure_fails_the_verdicts_with_its_name(sequence, name):
    figures = all_figures()
    del figures[("corner", sequence, "rsc")][name]
    with pytest.raises(SequencingError, match=f"no figure {name} of ls_rsc_x1 in {sequence}"):
        sequencing.verdicts(figures, LIMITS, ["corner"])


def test_an_undecided_static_peak_fails_its_limit():
    verdict = judged(static=1.0, decided=0.0)["static_ua"]
    print(verdict.text())
    assert not verdict.passed and "UNDECIDED" in verdict.text()


def test_an_unsettled_static_peak_is_named_in_its_verdict():
    verdict = judged(static=1.0, settled=0.0)["static_ua"]
    print(verdict.text())
    assert verdict.passed and "not settled" in verdict.where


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
    # A shorter hold and coarser steps than the run's own, to keep the test short
    sequence = dataclasses.replace(sequencing.SEQUENCES[3], params={"hold": 300e-9, "step": 0.05})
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


def dc_sweep(folder, cell, top):
    """Current drawn by one rsc shifter and its output in a DC sweep of A from 0 V in 1 mV steps, which follows the
    branch of the state with A low from its first point."""
    vdd = TYPICAL.vdd
    deck = (f"Vvdd vdd 0 {vdd:g}\nVa a 0 0\nXcell a y vdd 0 {cell}\nCy y 0 20f\n"
            f".nodeset v(xcell.n2)={vdd:g} v(xcell.n3)=0 v(xcell.n4)={vdd:g} v(y)={vdd:g}\n"
            f".control\nset num_threads=1\ndc va 0 {top:g} 0.001\nlet drawn = -i(vvdd)\nlet out = v(y)\n"
            "set wr_singlescale\nset wr_vecnames\noption numdgt=8\nwrdata sweep.txt drawn out\n.endc\n.end\n")
    text = bench.header(TYPICAL) + bench.cell_netlists("extracted", cells=(cell,)) + deck
    bench.run_ngspice(text, folder, f"dc sweep of {cell}")
    lines = (Path(folder) / "sweep.txt").read_text().split("\n")
    assert lines[0].split()[1:] == ["drawn", "out"], lines[0]
    return [tuple(float(value) for value in line.split()) for line in lines[1:] if line.strip()]


def test_fine_peak_of_the_rising_branch_against_a_dc_sweep(tmp_path):
    # The DC sweep finds the flip of ls_rsc_x1 at typ_1p20V_27C and its peak before the flip. The fine steps then
    # start 30 mV before that flip, as they would after the staircase, and must find the same peak.
    vdd = TYPICAL.vdd
    points = dc_sweep(tmp_path / "dc", "ls_rsc_x1", TYPICAL.vddl)
    flip = next(level for level, _, out in points if out < 0.5 * vdd)
    before = [(drawn, level) for level, drawn, out in points if level < flip]
    dc_peak, dc_level = max(before)
    print(f"DC sweep: flips at {flip:.3f} V, peak {dc_peak * 1e6:.4g} uA at {dc_level:.3f} V")

    first = round(flip - sequencing.FINE_SPAN, 3)
    params = sequencing.fine_params("rising", {prefix: first for prefix in bench.PREFIXES}, TYPICAL.vddl)
    sequence = dataclasses.replace(sequencing.FINE["rising"], params=params)
    figures, cpu = sequencing.run_sequence(sequence, TYPICAL, bench.cell_netlists("extracted"), tmp_path / "fine")
    rsc = figures["rsc"]
    print(f"fine steps from {first:.3f} V, {cpu:.1f} s CPU: peak {rsc['rising_peak_ua']:.4g} uA at "
          f"{rsc['rising_peak_v']:.3f} V, flips at {rsc['rising_flip_v']}")
    assert rsc["rising_peak_ua"] == pytest.approx(dc_peak * 1e6, rel=0.05)
    assert abs(rsc["rising_peak_v"] - dc_level) <= 0.002
    assert rsc["rising_flip_v"] is not None and abs(rsc["rising_flip_v"] - flip) <= 0.002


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
    ("static_ua", "ls_rsc_x1", "typ_1p20V_27C"): "18.63 uA at A = 0.518 V on the rising branch, over static_ua",
    ("static_ua", "ls_rsc_x1", "slow_1p08V_m40C"): "11.70 uA at A = 0.597 V on the rising branch, over static_ua",
    ("static_ua", "ls_rsc_x1", "fast_1p32V_m40C"): "34.06 uA at A = 0.536 V on the rising branch, over static_ua",
    ("static_ua", "ls_rsc_x4", "typ_1p20V_27C"): "21.48 uA at A = 0.516 V on the rising branch, over static_ua",
    ("static_ua", "ls_rsc_x4", "slow_1p08V_125C"): "10.41 uA at A = 0.469 V on the rising branch, over static_ua",
    ("static_ua", "ls_rsc_x4", "slow_1p08V_m40C"): "11.75 uA at A = 0.596 V on the rising branch, over static_ua",
    ("static_ua", "ls_rsc_x4", "fast_1p32V_m40C"): "44.23 uA at A = 0.535 V on the rising branch, over static_ua",
    ("static_ua", "ls_bm_x1", "typ_1p20V_27C"): "10.19 uA at A = 0.418 V on the rising branch, over static_ua",
    ("static_ua", "ls_bm_x1", "fast_1p32V_m40C"): "13.54 uA at A = 0.447 V on the falling branch, over static_ua",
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
    (lambda text: text.split("\n", 1)[1], "does not start with the title line"),
    (lambda text: text.replace("corner,sequence,cell,figure,value", "corner,cell,figure,value"),
     "does not start with the header"),
    (lambda text: text.replace(",ls_rsc_x1,", ",ls_rsc_x9,", 1), "garbled"),
    (lambda text: re.sub(r",settle_us,[^\n]*", ",settle_us,garbled", text, count=1), "not a number"),
], ids=["title", "header", "cell", "value"])
def test_a_garbled_committed_table_fails(tmp_path, edit, message):
    (tmp_path / "table.csv").write_text(edit(TABLE.read_text()))
    with pytest.raises(SequencingError, match=message):
        sequencing.read_csv(tmp_path / "table.csv")


def test_a_missing_committed_table_fails(tmp_path):
    with pytest.raises(SequencingError, match="cannot read"):
        sequencing.read_csv(tmp_path / "none.csv")
