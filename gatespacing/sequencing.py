"""Power sequencing of the shifters"""

import argparse
import bisect
import csv
import math
import os
import re
import sys
import textwrap
from dataclasses import dataclass, field, replace
from functools import partial
from pathlib import Path

from . import bench
from .characterise import CharacteriseError, read_corners
from .template import LIBRARY_FILE, ROOT

BENCHES = ROOT / "benches"
CELLS = dict(zip(bench.PREFIXES, bench.CELLS))
RSC = ("rsc", "rsc4")
COLUMNS = (("time",) + tuple(f"{name}_{p}" for p in bench.PREFIXES for name in ("vdd", "a", "y", "i"))
           + ("vddl_bm", "il_bm", "n1_rsc", "n1_rsc4"))
# A rail is within this share of VDD of VSS or of VDD
RAIL_SHARE = 0.1
# Share of VDD that the power-up settling is counted from
VDD_UP_SHARE = 0.9
SETTLED_WINDOW = 200e-9
# An input level is a stretch of at least this length within the tolerance
LEVEL_TOLERANCE = 0.5e-3
LEVEL_SHORTEST = 20e-9
# n1 counts as above VDD beyond this margin, well clear of the solver's noise
ABOVE_MARGIN = 0.01
# Static sweep: a staircase of coarse steps up and down, then fine steps through the span before each flip
COARSE_STEP = 10e-3
FINE_STEP = 1e-3
FINE_SPAN = 30e-3
FINE_PASSES = 3
FINE_EDGE = 10e-9
BRANCHES = ("rising", "falling")
PICTURE_CORNER = "typ_1p20V_27C"
CONVERGENCE = re.compile(r"Timestep too small|simulation\(s\) aborted|singular matrix", re.IGNORECASE)
LIMIT_KEYS = ("settle_us", "peak_over_switching", "static_ua", "back_ua")


class SequencingError(Exception):
    pass


@dataclass(frozen=True)
class Sequence:
    name: str
    deck: Path
    about: str
    params: dict = field(default_factory=dict)


SEQUENCES = (
    Sequence("power_up", BENCHES / "sequence_power_up.sp",
             "VDD ramps up in 1 us with VDDL at 0 V and A driven to 0 V"),
    Sequence("power_up_floating", BENCHES / "sequence_power_up.sp",
             "VDD ramps up in 1 us with VDDL at 0 V and A floating, tied to VSS by 1 Gohm only",
             {"input_resistance": 1e9}),
    Sequence("vddl_ramp", BENCHES / "sequence_vddl.sp",
             "VDD on, then VDDL and A ramp up in 1 us, hold for 1 us and ramp down in 1 us"),
    Sequence("static", BENCHES / "sequence_static.sp",
             "VDD and VDDL on, A held at levels from 0 to VDDL in 10 mV steps, up and back down",
             {"step": COARSE_STEP}),
    Sequence("power_down", BENCHES / "sequence_power_down.sp",
             "VDD ramps down in 1 us, 0.4 us after A rises to VDDL"),
)
SWITCHING = Sequence("switching", BENCHES / "sequence_switching.sp",
                     "three cycles of the shifter bench's input at the corner's VDDL")
FINE = {
    "rising": Sequence("static_rising", BENCHES / "sequence_static_fine.sp",
                       "VDD and VDDL on, A from its DC state at 0 V to each shifter's own levels in 1 mV steps up "
                       "through the 30 mV before the rising flip"),
    "falling": Sequence("static_falling", BENCHES / "sequence_static_fine.sp",
                        "VDD and VDDL on, A from its DC state at VDDL to each shifter's own levels in 1 mV steps down "
                        "through the 30 mV before the falling flip"),
}
PEAK_SEQUENCES = tuple(s.name for s in SEQUENCES)
SETTLE_SEQUENCES = ("power_up", "power_up_floating")


# Limits

def read_limits(library_file=LIBRARY_FILE):
    """The [sequencing] limits of rules/library.toml."""
    try:
        table = bench.read_toml(library_file).get("sequencing")
    except bench.BenchError as error:
        raise SequencingError(str(error)) from error
    if not table:
        raise SequencingError(f"{library_file} has no [sequencing] table")
    limits = {}
    for key in LIMIT_KEYS:
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise SequencingError(f"{library_file}: [sequencing] {key} must be a positive number, not {value!r}")
        limits[key] = float(value)
    return limits


def corners():
    try:
        return read_corners()
    except CharacteriseError as error:
        raise SequencingError(str(error)) from error


# Waveforms

def read_waves(path):
    """Columns of a waveform file that a deck writes with wrdata, by name. A missing, short or garbled file fails."""
    path = Path(path)
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise SequencingError(f"cannot read waveforms {path}: {error}") from error
    if not lines:
        raise SequencingError(f"{path} is empty")
    names = lines[0].split()
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise SequencingError(f"{path} lacks the columns {', '.join(missing)}")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise SequencingError(f"{path} line {number} has {len(fields)} values, not {len(names)}")
        try:
            values = [float(text) for text in fields]
        except ValueError:
            raise SequencingError(f"{path} line {number} holds a value that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise SequencingError(f"{path} line {number} holds a value that is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    times = columns["time"]
    if len(times) < 2:
        raise SequencingError(f"{path} holds fewer than two samples")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise SequencingError(f"{path} has a time that runs backwards")
    return columns


@dataclass
class Trace:
    """One shifter's waveforms in a run. supply is the current drawn from VDD, and for ls_bm_x1 from VDDL as well;
    into_vdd is the current that flows back into VDD."""
    time: list
    vdd: list
    a: list
    y: list
    supply: list
    into_vdd: list
    n1: list = None


def traces(columns):
    found = {}
    for prefix in bench.PREFIXES:
        drawn = columns[f"i_{prefix}"]
        supply = [i + l for i, l in zip(drawn, columns["il_bm"])] if prefix == "bm" else list(drawn)
        found[prefix] = Trace(columns["time"], columns[f"vdd_{prefix}"], columns[f"a_{prefix}"], columns[f"y_{prefix}"],
                              supply, [-i for i in drawn], columns.get(f"n1_{prefix}"))
    return found


# Measurements on waveforms

def interpolate(times, values, at):
    """Value at a time, linear between samples."""
    index = bisect.bisect_left(times, at)
    if index == 0:
        return values[0]
    if index >= len(times):
        return values[-1]
    t0, t1 = times[index - 1], times[index]
    if t1 == t0:
        return values[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (at - t0) / (t1 - t0)


def reaches(times, values, level, rising=True, start=None):
    """First time from start at which the values reach level from below (rising) or from above; None if never."""
    sign = 1 if rising else -1
    previous = None
    for time, value in zip(times, values):
        if start is not None and time < start:
            continue
        if sign * (value - level) >= 0:
            if previous is None:
                return time
            t0, v0 = previous
            return t0 + (time - t0) * (level - v0) / (value - v0)
        previous = (time, value)
    return None


def window(times, values, start, end):
    """Samples strictly inside start and end, with the values at both ends interpolated."""
    if end <= start:
        raise SequencingError(f"empty window from {start:g} to {end:g} s")
    points = [(start, interpolate(times, values, start))]
    points += [(t, v) for t, v in zip(times, values) if start < t < end]
    points.append((end, interpolate(times, values, end)))
    return points


def rails(vdd):
    return ((-RAIL_SHARE * vdd, RAIL_SHARE * vdd), ((1 - RAIL_SHARE) * vdd, (1 + RAIL_SHARE) * vdd))


def settling(times, values, bands, start, end):
    """The time from which the values stay inside one band up to end, and that band. None when the value at end
    lies in no band, which is an output that never settles."""
    points = window(times, values, start, end)
    band = next((b for b in bands if b[0] <= points[-1][1] <= b[1]), None)
    if band is None:
        return None
    low, high = band
    for index in range(len(points) - 2, -1, -1):
        t0, v0 = points[index]
        if not low <= v0 <= high:
            t1, v1 = points[index + 1]
            edge = low if v0 < low else high
            return t0 + (t1 - t0) * (edge - v0) / (v1 - v0), band
    return start, band


def peak(times, values, start, end):
    """Largest magnitude in the window and its time, the first of equal peaks."""
    best = None
    for time, value in window(times, values, start, end):
        if best is None or abs(value) > best[0]:
            best = (abs(value), time)
    return best


def highest(times, values, start, end):
    """Highest value in the window and its time, the first of equal values."""
    best = None
    for time, value in window(times, values, start, end):
        if best is None or value > best[0]:
            best = (value, time)
    return best


def integral(times, values, start, end):
    points = window(times, values, start, end)
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def mean(times, values, start, end):
    return integral(times, values, start, end) / (end - start)


def positive_integral(times, values, start, end):
    """Integral of the positive part of the values, split exactly where they cross zero."""
    total = 0.0
    points = window(times, values, start, end)
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 >= 0 and v1 >= 0:
            total += (t1 - t0) * (v0 + v1) / 2
        elif v0 > 0 or v1 > 0:
            crossing = t0 + (t1 - t0) * v0 / (v0 - v1)
            total += v0 * (crossing - t0) / 2 if v0 > 0 else v1 * (t1 - crossing) / 2
    return total


def plateaus(times, values, tolerance=LEVEL_TOLERANCE, shortest=LEVEL_SHORTEST):
    """Stretches over which the values hold one level within tolerance for at least shortest: (start, end, level),
    where the level is the value halfway through the stretch, clear of the edges at either end."""
    found = []
    begin = 0
    for index in range(1, len(times) + 1):
        if index == len(times) or abs(values[index] - values[begin]) > tolerance:
            start, end = times[begin], times[index - 1]
            if end - start >= shortest:
                found.append((start, end, interpolate(times, values, (start + end) / 2)))
            begin = index
    return found


@dataclass(frozen=True)
class Visit:
    """One stretch of the input at a level: the current over the last quarter of the hold, whether it had settled,
    and the output at the end of the hold."""
    level: float
    current: float
    settled: bool
    output: float = None

    @property
    def key(self):
        return round(self.level * 1000)


def settled(last, third):
    """A current has settled when the third quarter of its hold is within 10% or 10 nA of the last."""
    return abs(last - third) <= max(0.1 * abs(last), 10e-9)


def visits(times, levels, currents, outputs=None):
    """Every stretch of the input at one level, in the order of the run."""
    found = []
    for start, end, level in plateaus(times, levels):
        quarter = (end - start) / 4
        last = mean(times, currents, end - quarter, end)
        third = mean(times, currents, end - 2 * quarter, end - quarter)
        output = None if outputs is None else interpolate(times, outputs, end)
        found.append(Visit(level, last, settled(last, third), output))
    return found


def level_currents(times, levels, currents):
    """Static current at each input level, the larger of its visits. Keys are the levels in mV."""
    found = {}
    for visit in visits(times, levels, currents):
        if visit.key not in found or visit.current > found[visit.key].current:
            found[visit.key] = visit
    return found


def flip(branch, band):
    """The first visit whose output has left band by the end of its hold, or None."""
    return next((visit for visit in branch if not band[0] <= visit.output <= band[1]), None)


def branch_peak(branch):
    """The visit with the largest current, the first of equal ones."""
    if not branch:
        raise SequencingError("a branch of the static sweep holds no level")
    return max(branch, key=lambda visit: visit.current)


def above(times, first, second, margin, start):
    """When first stands more than margin above second, from start on: (first time above, last time above or None
    while it is still above at the end, difference at the end, largest difference)."""
    excess = [f - s for f, s in zip(first, second)]
    points = window(times, excess, start, times[-1])
    since = until = None
    largest = max(v for _, v in points)
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if since is None and v1 > margin:
            since = t0 + (t1 - t0) * (margin - v0) / (v1 - v0) if v0 <= margin else t0
        if v0 > margin >= v1:
            until = t0 + (t1 - t0) * (v0 - margin) / (v0 - v1)
    if points[-1][1] > margin:
        until = None
    return since, until, points[-1][1], largest


def worst(items):
    """The worst of (value, label) pairs, where None stands for an event that never came and is worst of all."""
    chosen = None
    for value, label in items:
        if chosen is None or (chosen[0] is not None and (value is None or value > chosen[0])):
            chosen = (value, label)
    if chosen is None:
        raise SequencingError("nothing to pick the worst of")
    return chosen


# Figures of each sequence

def power_up_figures(trace, vdd, prefix):
    t90 = reaches(trace.time, trace.vdd, VDD_UP_SHARE * vdd)
    if t90 is None:
        raise SequencingError(f"VDD of {prefix} never reaches {VDD_UP_SHARE:.0%} of {vdd:g} V")
    end = trace.time[-1]
    settled = settling(trace.time, trace.y, rails(vdd), trace.time[0], end)
    peak_value, peak_time = peak(trace.time, trace.supply, trace.time[0], end)
    return {
        "settle_us": None if settled is None else max(0.0, settled[0] - t90) * 1e6,
        "y_end_v": trace.y[-1],
        "a_end_v": trace.a[-1],
        "peak_ua": peak_value * 1e6,
        "peak_at_us": peak_time * 1e6,
        "settled_na": mean(trace.time, trace.supply, end - SETTLED_WINDOW, end) * 1e9,
        "before_na": mean(trace.time, trace.supply, end - 2 * SETTLED_WINDOW, end - SETTLED_WINDOW) * 1e9,
    }


def vddl_ramp_figures(trace, vdd, prefix):
    top = max(trace.a)
    begin = reaches(trace.time, trace.a, 1e-3)
    if top < 0.1 or begin is None:
        raise SequencingError(f"the input of {prefix} never ramps up")
    held = max(t for t, a in zip(trace.time, trace.a) if a >= top - 1e-3)
    end = trace.time[-1]
    low, high = rails(vdd)
    follows = settling(trace.time, trace.y, (low,), begin, held)
    releases = settling(trace.time, trace.y, (high,), held, end)
    peak_value, peak_time = peak(trace.time, trace.supply, begin, end)
    figures = {"follow_us": None, "follow_v": None, "release_us": None, "release_v": None,
               "peak_ua": peak_value * 1e6, "peak_at_us": peak_time * 1e6}
    if follows:
        figures.update(follow_us=(follows[0] - begin) * 1e6, follow_v=interpolate(trace.time, trace.a, follows[0]))
    if releases:
        figures.update(release_us=(releases[0] - held) * 1e6,
                       release_v=interpolate(trace.time, trace.a, releases[0]))
    return figures


def branch_figures(name, branch, vdd, rising):
    """Peak and flip of one branch of the static sweep, which starts with Y high on the rising branch and low on the
    falling one. The flip is None when the output never leaves that rail. The peak is marked as leaving when its
    output ends between the rails."""
    low, high = rails(vdd)
    top = branch_peak(branch)
    flipped = flip(branch, high if rising else low)
    between = not any(band[0] <= top.output <= band[1] for band in (low, high))
    return {f"{name}_peak_ua": top.current * 1e6, f"{name}_peak_v": top.level,
            f"{name}_peak_settled": float(top.settled), f"{name}_peak_leaving": float(between),
            f"{name}_flip_v": None if flipped is None else flipped.level}


def static_figures(trace, vdd, prefix):
    """The 10 mV staircase up from the DC state with A low and back down: the current at each level, and each
    branch's peak and flip. The top level ends the rising branch."""
    found = visits(trace.time, trace.a, trace.supply, trace.y)
    levels = level_currents(trace.time, trace.a, trace.supply)
    if len(levels) < 3 or min(levels) != 0 or abs(max(levels) - round(max(trace.a) * 1000)) > 1:
        raise SequencingError(f"the input of {prefix} holds no staircase from 0 V to its top")
    top = next(index for index, visit in enumerate(found) if visit.key == max(levels))
    rising, falling = found[:top + 1], found[top + 1:]
    if not falling:
        raise SequencingError(f"the input of {prefix} never comes back down from its top")
    level = max(levels, key=lambda key: (levels[key].current, -key))
    peak_value, peak_time = peak(trace.time, trace.supply, trace.time[0], trace.time[-1])
    figures = {"static_ua": levels[level].current * 1e6, "static_level_v": level / 1000,
               "unsettled_levels": float(sum(not visit.settled for visit in levels.values())),
               "peak_ua": peak_value * 1e6, "peak_at_us": peak_time * 1e6}
    figures.update(branch_figures("rising", rising, vdd, True))
    figures.update(branch_figures("falling", falling, vdd, False))
    for key, visit in sorted(levels.items()):
        figures[f"level_{key}mv_ua"] = visit.current * 1e6
        if not visit.settled:
            figures[f"level_{key}mv_unsettled"] = 1.0
    return figures


def fine_figures(trace, vdd, prefix, branch):
    """The 1 mV steps of one branch: its peak and flip, its first and last level, and its unsettled levels."""
    found = visits(trace.time, trace.a, trace.supply, trace.y)
    if len(found) < 3:
        raise SequencingError(f"the input of {prefix} holds no fine staircase on the {branch} branch")
    peak_value, peak_time = peak(trace.time, trace.supply, trace.time[0], trace.time[-1])
    figures = branch_figures(branch, found, vdd, branch == "rising")
    figures.update({f"{branch}_first_v": found[0].level, f"{branch}_last_v": found[-1].level,
                    f"{branch}_unsettled_levels": float(sum(not visit.settled for visit in found)),
                    "peak_ua": peak_value * 1e6, "peak_at_us": peak_time * 1e6})
    return figures


def fine_first_levels(static, vddl):
    """First level of each branch's fine steps: FINE_SPAN before the branch's flip in the staircase, or before
    the end of the branch where it never flips."""
    rising = static["rising_flip_v"]
    falling = static["falling_flip_v"]
    rising_end = vddl if rising is None else rising
    falling_end = 0.0 if falling is None else falling
    return {"rising": round(max(0.0, rising_end - FINE_SPAN), 3), "falling": round(min(vddl, falling_end + FINE_SPAN), 3)}


def fine_steps():
    return round(FINE_SPAN / FINE_STEP) + 1


def fine_params(branch, firsts, vddl):
    """Deck parameters of one fine run: each shifter's first level, and the lead time of the longest ramp to one
    from the DC level at the rate of a fine step's edge (1 mV in 10 ns)."""
    start = 0.0 if branch == "rising" else vddl
    longest = max(abs(firsts[prefix] - start) for prefix in bench.PREFIXES)
    params = {"dir": 1 if branch == "rising" else -1, "fine": FINE_STEP, "count": fine_steps(),
              "lead": math.ceil(round(longest / FINE_STEP * FINE_EDGE * 1e9, 6)) * 1e-9}
    params.update({f"first_{prefix}": firsts[prefix] for prefix in bench.PREFIXES})
    return params


def static_peaks(static, fine):
    """The static figures of a shifter, with the fine steps of each branch folded into its peak. A branch whose fine
    steps flip at their first level, or hold no flip where the staircase found one, leaves the peak undecided."""
    figures = dict(static)
    for branch in BRANCHES:
        steps = fine[branch]
        figures[f"{branch}_staircase_flip_v"] = static[f"{branch}_flip_v"]
        figures[f"{branch}_first_v"] = steps[f"{branch}_first_v"]
        figures[f"{branch}_last_v"] = steps[f"{branch}_last_v"]
        figures[f"{branch}_unsettled_levels"] = steps[f"{branch}_unsettled_levels"]
        if steps[f"{branch}_peak_ua"] > static[f"{branch}_peak_ua"]:
            for name in ("peak_ua", "peak_v", "peak_settled", "peak_leaving"):
                figures[f"{branch}_{name}"] = steps[f"{branch}_{name}"]
        if steps[f"{branch}_flip_v"] is not None:
            figures[f"{branch}_flip_v"] = steps[f"{branch}_flip_v"]
        fine_flip = steps[f"{branch}_flip_v"]
        at_once = fine_flip is not None and round(fine_flip * 1000) == round(steps[f"{branch}_first_v"] * 1000)
        found = not at_once and (static[f"{branch}_flip_v"] is None or fine_flip is not None)
        figures[f"{branch}_decided"] = float(found)
        figures[f"{branch}_pass"] = steps.get(f"{branch}_pass", 1.0)
        figures["peak_ua"] = max(figures["peak_ua"], steps["peak_ua"])
    chosen = "falling" if figures["falling_peak_ua"] > figures["rising_peak_ua"] else "rising"
    figures.update(static_ua=figures[f"{chosen}_peak_ua"], static_level_v=figures[f"{chosen}_peak_v"],
                   static_settled=figures[f"{chosen}_peak_settled"], static_leaving=figures[f"{chosen}_peak_leaving"],
                   static_decided=float(all(figures[f"{branch}_decided"] for branch in BRANCHES)))
    return figures


def power_down_figures(trace, vdd, prefix):
    begin = reaches(trace.time, trace.vdd, (1 - 1e-3) * trace.vdd[0], rising=False)
    zero = reaches(trace.time, trace.vdd, 1e-3 * trace.vdd[0], rising=False)
    if begin is None or zero is None:
        raise SequencingError(f"VDD of {prefix} never ramps down")
    end = trace.time[-1]
    back_value, back_time = highest(trace.time, trace.into_vdd, begin, end)
    peak_value, peak_time = peak(trace.time, trace.supply, begin, end)
    figures = {
        "back_na": max(0.0, back_value) * 1e9,
        "back_at_us": back_time * 1e6,
        "back_fc": positive_integral(trace.time, trace.into_vdd, begin, end) * 1e15,
        "peak_ua": peak_value * 1e6,
        "peak_at_us": peak_time * 1e6,
        "window_us": (end - zero) * 1e6,
    }
    if prefix in RSC:
        since, until, last, largest = above(trace.time, trace.n1, trace.vdd, ABOVE_MARGIN, begin)
        figures.update(n1_excess_v=largest, n1_end_v=last,
                       n1_above_us=None if since is None or until is None else (until - since) * 1e6,
                       n1_since_us=None if since is None else (since - begin) * 1e6)
    return figures


def switching_figures(trace, vdd, prefix):
    peak_value, peak_time = peak(trace.time, trace.supply, trace.time[0], trace.time[-1])
    return {"peak_ua": peak_value * 1e6, "peak_at_us": peak_time * 1e6}


MEASURES = {"power_up": power_up_figures, "power_up_floating": power_up_figures, "vddl_ramp": vddl_ramp_figures,
            "static": static_figures, "power_down": power_down_figures, "switching": switching_figures,
            "static_rising": partial(fine_figures, branch="rising"),
            "static_falling": partial(fine_figures, branch="falling")}


# Runs

def check_log(log):
    """The stop time that the deck printed at its end; an ngspice error or a failed convergence fails."""
    for number, line in enumerate(log.splitlines(), 1):
        if CONVERGENCE.search(line):
            raise SequencingError(f"ngspice did not converge, log line {number}: {line.strip()}")
    figures = bench.read_figures(log, {"sequence_stop"})
    if "sequence_stop" not in figures:
        raise SequencingError("the log holds no stop time: the deck did not reach its end")
    return figures["sequence_stop"]


def measure(sequence_name, columns, condition):
    return {prefix: MEASURES[sequence_name](trace, condition.vdd, prefix) for prefix, trace in traces(columns).items()}


def run_sequence(sequence, condition, cells_text, folder):
    """One run of a sequence at a corner, the three shifters side by side: their figures and the CPU seconds."""
    folder = Path(folder)
    deck_condition = replace(condition, params=dict(sequence.params))
    text = bench.header(deck_condition) + cells_text + bench.deck_body(deck_condition, sequence.deck)
    waves = folder / "waves.txt"
    waves.unlink(missing_ok=True)
    log, cpu = bench.run_ngspice(text, folder, f"{condition.name} {sequence.name}")
    stop = check_log(log)
    columns = read_waves(waves)
    if columns["time"][-1] < stop * (1 - 1e-6):
        raise SequencingError(f"the waveforms of {sequence.name} at {condition.name} end at {columns['time'][-1]:g} s, "
                              f"before the stop time {stop:g} s")
    return measure(sequence.name, columns, condition), cpu


@dataclass
class Results:
    figures: dict = field(default_factory=dict)
    conditions: dict = field(default_factory=dict)
    cpu_seconds: float = 0.0
    failed: list = field(default_factory=list)


def next_window(figures, branch, first, vddl):
    """Where a shifter's fine steps go next: None once they hold the flip past their first level, or the first level
    one span earlier in the branch where the flip came at once, or one span later where it never came. None too
    where the window cannot move further inside 0 to VDDL."""
    sign = 1 if branch == "rising" else -1
    flipped = figures[f"{branch}_flip_v"]
    if flipped is not None and round(flipped * 1000) != round(first * 1000):
        return None
    moved = first + (-sign if flipped is not None else sign) * FINE_SPAN
    lowest, highest = (0.0, vddl - FINE_SPAN) if branch == "rising" else (FINE_SPAN, vddl)
    moved = round(min(max(moved, lowest), highest), 3)
    return None if moved == round(first, 3) else moved


def run_pool(runs, cells_text, folder, jobs, results):
    """Runs of (condition, sequence, folder name) on a pool: their figures by corner and sequence name."""
    def one(run):
        condition, sequence, name = run
        figures, cpu = run_sequence(sequence, condition, cells_text, Path(folder) / condition.name / name)
        print(f"sequencing: {condition.name} {name} done, {cpu:.1f} s CPU", file=sys.stderr)
        return figures, cpu

    found = {}
    for (condition, sequence, name), outcome in zip(runs, bench.on_pool(one, runs, jobs,
                                                                          (bench.BenchError, SequencingError))):
        if isinstance(outcome, Exception):
            print(f"sequencing: {condition.name} {name} failed: {outcome}", file=sys.stderr)
            results.failed.append(f"{condition.name} {name}: {outcome}")
            continue
        figures, cpu = outcome
        results.cpu_seconds += cpu
        found[(condition.name, sequence.name)] = figures
    return found


def run_fine(results, cells_text, folder, jobs):
    """The fine steps of both branches at every corner whose staircase ran, each shifter from its own first level.
    A shifter whose steps do not hold its flip past their first level is run again with its window moved, up to
    FINE_PASSES runs in all."""
    windows = {}
    for name, condition in results.conditions.items():
        if all((name, "static", prefix) in results.figures for prefix in bench.PREFIXES):
            for prefix in bench.PREFIXES:
                first = fine_first_levels(results.figures[(name, "static", prefix)], condition.vddl)
                for branch in BRANCHES:
                    windows[(name, branch, prefix)] = first[branch]
    kept = {}
    for number in range(1, FINE_PASSES + 1):
        open_pairs = sorted({(name, branch) for (name, branch, prefix) in windows
                             if (name, branch, prefix) not in kept})
        if not open_pairs:
            break
        runs = []
        for name, branch in open_pairs:
            params = fine_params(branch, {prefix: windows[(name, branch, prefix)] for prefix in bench.PREFIXES},
                                 results.conditions[name].vddl)
            folder_name = FINE[branch].name + ("" if number == 1 else f"_{number}")
            runs.append((results.conditions[name], replace(FINE[branch], params=params), folder_name))
        print(f"sequencing: pass {number} of fine steps, {len(runs)} runs", file=sys.stderr)
        found = run_pool(runs, cells_text, folder, jobs, results)
        for (name, branch, prefix), first in list(windows.items()):
            figures = found.get((name, FINE[branch].name), {}).get(prefix)
            if (name, branch, prefix) in kept or figures is None:
                continue
            figures[f"{branch}_pass"] = float(number)
            moved = next_window(figures, branch, first, results.conditions[name].vddl)
            if moved is None or number == FINE_PASSES:
                kept[(name, branch, prefix)] = figures
            else:
                print(f"sequencing: {name} {CELLS[prefix]} {branch} steps from {first:.3f} V hold no flip past their "
                      f"first level, again from {moved:.3f} V", file=sys.stderr)
                windows[(name, branch, prefix)] = moved
    for (name, branch, prefix), figures in kept.items():
        results.figures[(name, FINE[branch].name, prefix)] = figures


def run_all(chosen, cells_text, folder, jobs):
    """Every sequence and the switching run at every chosen corner on a pool of workers, then the fine steps of the
    static sweep, which start from the flips that its staircase found."""
    runs = [(condition, sequence, sequence.name) for condition in chosen for sequence in SEQUENCES + (SWITCHING,)]
    # Start the long staircases first, so that the pool does not end on them
    runs.sort(key=lambda run: run[1].name != "static")
    results = Results(conditions={c.name: c for c in chosen})
    print(f"sequencing: {len(runs)} runs on the extracted netlists, {jobs} at a time", file=sys.stderr)
    for (name, sequence), figures in run_pool(runs, cells_text, folder, jobs, results).items():
        for prefix, values in figures.items():
            results.figures[(name, sequence, prefix)] = values

    run_fine(results, cells_text, folder, jobs)
    for name in results.conditions:
        for prefix in bench.PREFIXES:
            keys = [(name, FINE[branch].name, prefix) for branch in BRANCHES]
            if (name, "static", prefix) in results.figures and all(key in results.figures for key in keys):
                results.figures[(name, "static", prefix)] = static_peaks(
                    results.figures[(name, "static", prefix)],
                    {branch: results.figures[key] for branch, key in zip(BRANCHES, keys)})
    return results


# Limits held to the figures

@dataclass
class Verdict:
    limit: str
    cell: str
    corner: str
    value: float
    bound: float
    where: str
    decided: bool = True

    @property
    def passed(self):
        return self.decided and self.value is not None and self.value <= self.bound

    def text(self):
        shown = "never" if self.value is None else f"{self.value:.4g}"
        verdict = "met" if self.passed else "MISSED" if self.decided else "UNDECIDED"
        return f"{self.limit:<19} {self.cell:<10} {self.corner:<16} {shown:>10} {self.bound:>8g}  {verdict} ({self.where})"


def verdicts(figures, limits, corner_names):
    """One verdict for each limit, shifter and corner: the later power-up settling, the largest peak over the
    switching peak, the largest static current of either branch and the largest current back into VDD."""
    found = []
    for prefix in bench.PREFIXES:
        for corner in corner_names:
            def get(sequence, name):
                key = (corner, sequence, prefix)
                if key not in figures:
                    raise SequencingError(f"no figures of {CELLS[prefix]} in {sequence} at {corner}")
                if name not in figures[key]:
                    raise SequencingError(f"no figure {name} of {CELLS[prefix]} in {sequence} at {corner}")
                return figures[key][name]

            settle = worst((get(s, "settle_us"), s) for s in SETTLE_SEQUENCES)
            switching = get("switching", "peak_ua")
            if switching is None or switching <= 0:
                raise SequencingError(f"{CELLS[prefix]} has no switching peak at {corner}")
            ratio = worst((get(s, "peak_ua") / switching, s) for s in PEAK_SEQUENCES)
            branch = "falling" if get("static", "falling_peak_ua") > get("static", "rising_peak_ua") else "rising"
            decided = bool(get("static", "static_decided"))
            where = f"{branch} branch at {get('static', 'static_level_v'):.3f} V"
            if not get("static", "static_settled"):
                where += ", not settled"
            if get("static", "static_leaving"):
                where += ", Y between the rails"
            if not decided:
                where += ", a branch's fine steps hold no flip"
            found += [
                Verdict("settle_us", CELLS[prefix], corner, settle[0], limits["settle_us"], settle[1]),
                Verdict("peak_over_switching", CELLS[prefix], corner, ratio[0], limits["peak_over_switching"],
                        f"{ratio[1]}, switching peak {switching:.4g} uA"),
                Verdict("static_ua", CELLS[prefix], corner, get("static", "static_ua"), limits["static_ua"], where,
                        decided),
                Verdict("back_ua", CELLS[prefix], corner, get("power_down", "back_na") / 1000, limits["back_ua"],
                        "power_down"),
            ]
    return found


# Report, table and pictures

CSV_TITLE = "# Generated by python -m gatespacing.sequencing (make sequencing); rerun it rather than editing."


def write_csv(figures, path):
    with open(path, "w", newline="") as handle:
        handle.write(CSV_TITLE + "\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "sequence", "cell", "figure", "value"])
        for (corner, sequence, prefix), values in figures.items():
            for name, value in values.items():
                writer.writerow([corner, sequence, CELLS[prefix], name, "-" if value is None else f"{value:.6g}"])


def read_csv(path):
    """Figures of a table that write_csv wrote, keyed as the runs key them; '-' is an event that never came."""
    prefixes = {cell: prefix for prefix, cell in CELLS.items()}
    figures = {}
    try:
        with open(path, newline="") as handle:
            title = handle.readline().rstrip("\n")
            rows = list(csv.reader(handle))
    except OSError as error:
        raise SequencingError(f"cannot read {path}: {error}") from error
    if title != CSV_TITLE:
        raise SequencingError(f"{path} does not start with the title line of the sequencing table")
    if not rows or rows[0] != ["corner", "sequence", "cell", "figure", "value"]:
        raise SequencingError(f"{path} does not start with the header of the sequencing table")
    for number, row in enumerate(rows[1:], 3):
        if len(row) != 5 or row[2] not in prefixes:
            raise SequencingError(f"{path} line {number} is garbled")
        corner, sequence, cell, name, text = row
        try:
            value = None if text == "-" else float(text)
        except ValueError:
            raise SequencingError(f"{path} line {number}: {text!r} is not a number") from None
        if value is not None and not math.isfinite(value):
            raise SequencingError(f"{path} line {number}: {text!r} is not finite")
        figures.setdefault((corner, sequence, prefixes[cell]), {})[name] = value
    return figures


def shown(value, digits=3, never="never"):
    if value is None:
        return never
    return f"{value:.{digits}g}" if abs(value) < 10 ** digits else f"{value:.0f}"


def level_text(figures, level):
    value = figures.get(f"level_{level}mv_ua")
    mark = "*" if figures.get(f"level_{level}mv_unsettled") else ""
    return shown(value, never="-") + mark


def peak_text(figures, branch):
    marks = ("" if figures[f"{branch}_peak_settled"] else "*") + ("+" if figures[f"{branch}_peak_leaving"] else "")
    return shown(figures[f"{branch}_peak_ua"]) + marks


def flip_text(figures, branch):
    value = figures[f"{branch}_flip_v"]
    if value is None:
        return "none"
    return f"{value:.3f}" + ("" if figures[f"{branch}_decided"] else " (undecided)")


def rail(value, vdd):
    low, high = rails(vdd)
    if low[0] <= value <= low[1]:
        return "VSS"
    if high[0] <= value <= high[1]:
        return "VDD"
    return "none"


def table(header, rows):
    widths = [max(len(str(r[i])) for r in [header] + rows) for i in range(len(header))]
    return ["  " + "  ".join(f"{str(v):<{w}}" if i < 2 else f"{str(v):>{w}}" for i, (v, w) in enumerate(zip(r, widths)))
            for r in [header] + rows]


def paragraph(text):
    return textwrap.wrap(text, 110) + [""]


def write_report(results, limits, command):
    figures = results.figures
    names = list(results.conditions)
    keys = [(prefix, corner) for prefix in bench.PREFIXES for corner in names]
    switching = {(p, c): figures[(c, "switching", p)]["peak_ua"] for p, c in keys}
    about = {s.name: s.about for s in SEQUENCES}
    lines = [f"Generated by {command}; rerun it rather than editing.", ""]
    lines += paragraph(
        "Power sequencing of the shifters on the netlists that signoff extract writes. Each run places the three "
        "shifters side by side, each on its own VDD source, with the loads of the shifter bench (20 fF, 80 fF on "
        "ls_rsc_x4). The supply current is the current drawn from VDD, and for ls_bm_x1 from VDD and VDDL together. "
        "Y is at a rail within 10% of VDD of VSS or of VDD. 'never' is an event that did not come within the run's "
        "window. Times are in us and currents in uA unless a heading says otherwise, and 'at' is the time of a peak "
        "in its run.")

    lines += paragraph(
        "Switching peak: the largest supply current in three cycles of the shifter bench's input (100 MHz, 100 ps "
        "edges, from the DC state with A high) at the corner's VDDL.")
    lines += table(["cell", "corner", "switching peak"], [[CELLS[p], c, shown(switching[(p, c)])] for p, c in keys])

    for sequence in SETTLE_SEQUENCES:
        lines += [""] + paragraph(
            f"{sequence}: {about[sequence]}. Settling counts from VDD at 90% of its level to the time from which Y "
            "stays at a rail, and 0 is a Y at a rail by then. The settled current is the mean over the last 200 ns "
            "of the window, and 'before' the mean over the 200 ns before that.")
        rows = []
        for p, c in keys:
            f = figures[(c, sequence, p)]
            rows.append([CELLS[p], c, shown(f["settle_us"]), rail(f["y_end_v"], results.conditions[c].vdd),
                         shown(f["y_end_v"]), shown(f["a_end_v"]), shown(f["peak_ua"]), shown(f["peak_at_us"]),
                         shown(f["peak_ua"] / switching[(p, c)]), shown(f["settled_na"]), shown(f["before_na"])])
        lines += table(["cell", "corner", "settle", "rail", "Y end (V)", "A end (V)", "peak", "at",
                        "peak/switching", "settled (nA)", "before (nA)"], rows)

    lines += [""] + paragraph(
        f"vddl_ramp: {about['vddl_ramp']}. Y follows A once it is within 10% of VSS and stays there to the end of "
        "the hold, and returns once it is within 10% of VDD and stays there to the end of the window. Each is given "
        "as the time from the start of its ramp and as the level of A then, and a time of 0 is a Y that was there "
        "before the ramp began. The peak is taken from the start of the rising ramp.")
    rows = []
    for p, c in keys:
        f = figures[(c, "vddl_ramp", p)]
        rows.append([CELLS[p], c, shown(f["follow_us"]), shown(f["follow_v"], never="-"), shown(f["release_us"]),
                     shown(f["release_v"], never="-"), shown(f["peak_ua"]), shown(f["peak_at_us"]),
                     shown(f["peak_ua"] / switching[(p, c)])])
    lines += table(["cell", "corner", "follows", "A (V)", "returns", "A (V)", "peak", "at", "peak/switching"], rows)

    lines += [""] + paragraph(
        f"static: {about['static']}. Each level is held for 1 us after a 10 ns edge, and its current is the mean "
        "over the last quarter of the hold. The rising branch runs up from the DC state with A low and ends at the "
        "top level, and the falling branch runs back down from there. A branch flips at the first level after whose "
        "hold Y has left the rail that it started on. Each branch is then run again from its own DC state, each "
        "shifter at its own levels, in 1 mV steps through the 30 mV before the flip (before the end of the branch "
        "where it never flips), and a branch's peak is the larger of both runs. Its flip is the 1 mV level where "
        "the fine steps found one. Fine steps that flip at their first level, or never where the staircase flipped, "
        f"are run again with their window moved by 30 mV, up to {FINE_PASSES} runs, and a flip that they still do "
        "not hold is marked undecided, which fails the limit. A star marks a peak whose current still moved by more than 10% and 10 nA between "
        "the third and the last quarter of its hold, and a plus a peak at a level where Y ended the hold between the "
        "rails, on its way to the other state. The unsettled levels are counted over the staircase and both fine "
        "runs.")
    rows = []
    for p, c in keys:
        f = figures[(c, "static", p)]
        branch = "falling" if f["falling_peak_ua"] > f["rising_peak_ua"] else "rising"
        unsettled = f["unsettled_levels"] + f["rising_unsettled_levels"] + f["falling_unsettled_levels"]
        row = [CELLS[p], c, peak_text(f, branch), branch]
        for side in BRANCHES:
            row += [peak_text(f, side), f"{f[f'{side}_peak_v']:.3f}", flip_text(f, side)]
        rows.append(row + [f"{unsettled:.0f}", shown(f["peak_ua"]), shown(f["peak_ua"] / switching[(p, c)])])
    lines += table(["cell", "corner", "largest static", "branch", "rising peak", "at A (V)", "flips at (V)",
                    "falling peak", "at A (V)", "flips at (V)", "unsettled levels", "peak", "peak/switching"], rows)
    lines += [""] + paragraph(
        "Static current (uA) at each level of A (V) in the 10 mV staircase, the larger of its two visits. A star "
        "marks a level whose current still moved by more than 10% and 10 nA between the third and the last quarter "
        "of its hold.")
    for c in names:
        levels = sorted({int(n[6:-5]) for p in bench.PREFIXES for n in figures[(c, "static", p)]
                         if n.startswith("level_") and n.endswith("mv_ua")})
        rows = [[f"{level / 1000:.2f}", c] + [level_text(figures[(c, "static", p)], level) for p in bench.PREFIXES]
                for level in levels]
        lines += table(["A", "corner"] + [CELLS[p] for p in bench.PREFIXES], rows) + [""]

    lines += paragraph(
        f"power_down: {about['power_down']}. Figures are taken from the start of the ramp to the end of the window. "
        "'back' is the current that flows back into VDD, its peak (nA), when it comes and its charge (fC). n1 of the "
        f"rsc cells counts as above VDD while it stands more than {ABOVE_MARGIN * 1000:g} mV above it, from a time "
        "after the start of the ramp and for a time, which is 'never' when n1 is still above VDD at the end of the "
        "window.")
    rows = []
    for p, c in keys:
        f = figures[(c, "power_down", p)]
        rsc = p in RSC
        rows.append([CELLS[p], c, shown(f["back_na"]), shown(f["back_at_us"]), shown(f["back_fc"]), shown(f["peak_ua"]),
                     shown(f["peak_ua"] / switching[(p, c)]), shown(f["n1_excess_v"]) if rsc else "-",
                     shown(f["n1_since_us"]) if rsc else "-", shown(f["n1_above_us"]) if rsc else "-",
                     shown(f["n1_end_v"]) if rsc else "-", shown(f["window_us"])])
    lines += table(["cell", "corner", "back (nA)", "at", "back (fC)", "peak", "peak/switching", "n1 over VDD (V)",
                    "n1 from", "n1 above", "n1 at end (V)", "window after VDD at 0"], rows)

    lines += [""] + paragraph(
        "Limits of rules/library.toml [sequencing]: the later settling of the two power-ups (us), the largest peak of "
        "any sequence over the switching peak, the largest static current (uA) and the peak current back into VDD at "
        "power-down (uA).")
    lines += [f"  {'limit':<19} {'cell':<10} {'corner':<16} {'value':>10} {'bound':>8}  verdict"]
    lines += ["  " + v.text() for v in verdicts(figures, limits, names)]
    lines += ["", f"CPU time of the ngspice runs: {results.cpu_seconds:.0f} s"]
    return "\n".join(lines) + "\n"


def pictures(folder, corner, out, figures):
    """One picture for each sequence at a corner, with the three shifters in it."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    colours = dict(zip(bench.PREFIXES, ("tab:blue", "tab:orange", "tab:green")))
    written = []
    for sequence in SEQUENCES:
        found = traces(read_waves(Path(folder) / corner / sequence.name / "waves.txt"))
        if sequence.name == "static":
            figure, axes = pyplot.subplots(figsize=(6.0, 3.2), dpi=90)
            for prefix, trace in found.items():
                levels = level_currents(trace.time, trace.a, trace.supply)
                keys = sorted(levels)
                axes.semilogy([k / 1000 for k in keys], [max(levels[k].current * 1e6, 1e-6) for k in keys], marker="o",
                              markersize=3, color=colours[prefix], label=CELLS[prefix],
                              linestyle="--" if prefix == "rsc4" else "-")
                for branch, marker in zip(BRANCHES, ("^", "v")):
                    number = int(figures[(corner, "static", prefix)][f"{branch}_pass"])
                    name = FINE[branch].name + ("" if number == 1 else f"_{number}")
                    steps = traces(read_waves(Path(folder) / corner / name / "waves.txt"))[prefix]
                    points = visits(steps.time, steps.a, steps.supply)
                    axes.semilogy([v.level for v in points], [max(v.current * 1e6, 1e-6) for v in points],
                                  marker=marker, markersize=2, linestyle="none", color=colours[prefix])
            axes.set_xlabel("A (V)")
            axes.set_ylabel("static current (uA)")
            axes.set_title("circles: 10 mV staircase; triangles: 1 mV steps up and down", fontsize=7)
            axes.legend(fontsize=7)
        else:
            figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6.0, 4.4), dpi=90, sharex=True)
            # The power-down window runs on for n1, and its first microseconds hold the input edge and the ramp
            shown_from, shown_to = {"vddl_ramp": (2.5, None), "power_down": (0.3, 10.0)}.get(sequence.name, (0, None))
            kept = [k for k, t in enumerate(found["rsc"].time)
                    if t * 1e6 >= shown_from and (shown_to is None or t * 1e6 <= shown_to)]

            def part(values, scale=1.0):
                return [values[k] * scale for k in kept]

            time = part(found["rsc"].time, 1e6)
            upper.plot(time, part(found["rsc"].vdd), color="black", linewidth=1, label="VDD")
            if sequence.name == "vddl_ramp":
                upper.plot(time, part(found["rsc"].a), color="grey", linewidth=1, label="A and VDDL")
            for prefix, trace in found.items():
                style = dict(color=colours[prefix], linestyle="--" if prefix == "rsc4" else "-")
                if sequence.name == "power_up_floating":
                    upper.plot(time, part(trace.a), linewidth=1, label=f"A {CELLS[prefix]}", color=colours[prefix],
                               linestyle=":")
                if sequence.name == "power_down" and prefix in RSC:
                    upper.plot(time, part(trace.n1), linewidth=1, label=f"n1 {CELLS[prefix]}", color=colours[prefix],
                               linestyle="-.")
                upper.plot(time, part(trace.y), linewidth=1.2, label=f"Y {CELLS[prefix]}", **style)
                if sequence.name == "power_down":
                    lower.plot(time, part(trace.into_vdd, 1e9), linewidth=1, label=CELLS[prefix], **style)
                else:
                    lower.plot(time, part(trace.supply, 1e6), linewidth=1, label=CELLS[prefix], **style)
            lower.set_ylabel("back into VDD (nA)" if sequence.name == "power_down" else "supply current (uA)")
            upper.set_ylabel("V")
            upper.legend(fontsize=6, ncol=3)
            lower.set_xlabel("time (us)")
            lower.legend(fontsize=7)
        figure.suptitle(f"{sequence.name} at {corner}", fontsize=9)
        figure.tight_layout()
        path = Path(out) / f"seq_{sequence.name}.png"
        figure.savefig(path, metadata={"Software": None})
        pyplot.close(figure)
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gatespacing.sequencing",
                                     description="Run the shifters through power sequencing at the corners of the "
                                                 "specification.")
    parser.add_argument("corners", nargs="*", help="corner names (default: every corner of the specification)")
    parser.add_argument("--folder", default=str(ROOT / "build" / "sequencing"), help="one run folder per run under it")
    parser.add_argument("--jobs", type=int, default=min(6, os.cpu_count() or 1))
    parser.add_argument("--report", help="write the report here")
    parser.add_argument("--csv", help="write the figures here")
    parser.add_argument("--images", help="write the pictures into this folder")
    arguments = parser.parse_args(argv)
    command = "python -m gatespacing.sequencing (make sequencing)"

    try:
        limits = read_limits()
        table_of_corners = corners()
        unknown = [name for name in arguments.corners if name not in table_of_corners]
        if unknown:
            raise SequencingError(f"unknown corners: {', '.join(unknown)}")
        chosen = [table_of_corners[name] for name in arguments.corners or table_of_corners]
        cells_text = bench.cell_netlists("extracted")
        results = run_all(chosen, cells_text, arguments.folder, arguments.jobs)
        if results.failed:
            raise SequencingError(f"{len(results.failed)} runs failed, first {results.failed[0]}")
        text = write_report(results, limits, command)
    except (SequencingError, bench.BenchError) as error:
        print(f"sequencing: error: {error}", file=sys.stderr)
        return 2

    print(text)
    if arguments.report:
        Path(arguments.report).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.report).write_text(text)
    if arguments.csv:
        Path(arguments.csv).parent.mkdir(parents=True, exist_ok=True)
        write_csv(results.figures, arguments.csv)
    if arguments.images and PICTURE_CORNER in results.conditions:
        Path(arguments.images).mkdir(parents=True, exist_ok=True)
        for path in pictures(arguments.folder, PICTURE_CORNER, arguments.images, results.figures):
            print(f"sequencing: wrote {path}", file=sys.stderr)
    misses = [v for v in verdicts(results.figures, limits, list(results.conditions)) if not v.passed]
    print(f"sequencing: {results.cpu_seconds:.0f} s of ngspice CPU, {len(misses)} results over their limits",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
