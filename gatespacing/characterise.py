"""Cell characteriser"""

import argparse
import itertools
import os
import re
import shutil
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import liberty
from .bench import MOS_SECTIONS, BenchError, Condition, models_folder, on_pool, read_toml, run_ngspice
from .cells import LOGIC
from .template import LIBRARY_FILE, ROOT

LIMITS_FILE = ROOT / "signoff" / "gatespacing.limits.toml"
KIT = "ihp-sg13g2"
SUPPLY = re.compile(r"VDD\w*|VSS\w*", re.I)
NAME = re.compile(r"[A-Za-z_]\w*(?:\[\d+\])?")
BIT = re.compile(r"(\w+)\[(\d+)\]")
GROUND = re.compile(r"VSS\w*", re.I)
# Slew thresholds as shares of the swing, written into the Liberty header
LOWER, MIDDLE, UPPER = 0.2, 0.5, 0.8
# Time before the input edge, so that the operating point stands alone in the waveform
LEAD = 50e-12
OPTIONS = "method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
# Small-signal frequency and steps over the swing at which an input that drives no output is measured
SIGNAL_HZ = 1e6
SWING_STEPS = 12


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Grid:
    slews: tuple
    loads: tuple
    settle: float
    hold: float
    verilog_slew: int
    verilog_load: int


@dataclass
class CellView:
    """A cell's ports and logic, as its schematic and the logic table state them."""

    name: str
    ports: list
    inputs: list
    outputs: list
    functions: dict
    supplies: list
    low_inputs: tuple
    drive: int
    area: float
    parallel: bool = False

    def swing(self, corner, pin):
        if pin in self.low_inputs:
            return corner.vddl
        return corner.vdd

    def supply_volts(self, corner, port):
        if GROUND.fullmatch(port):
            return 0.0
        return corner.vddl if port.upper() == "VDDL" else corner.vdd

    @property
    def powered(self):
        return [port for port in self.supplies if not GROUND.fullmatch(port)]

    @property
    def idle_inputs(self):
        """Inputs that drive no output, such as the diode's input of an antenna cell."""
        return [pin for pin in self.inputs if not any(side_states(self, pin, output) for output in self.outputs)]

    @property
    def leaking(self):
        """Ports whose power is the cell's leakage. With no output, the inputs feed the leakage too."""
        return self.powered + ([] if self.outputs else list(self.inputs))

    def port_volts(self, corner, port, levels):
        if port in self.inputs:
            return levels[port] * self.swing(corner, port)
        return self.supply_volts(corner, port)


# Corners and grid

def read_corners(limits_file=LIMITS_FILE):
    try:
        limits = read_toml(limits_file)
    except BenchError as error:
        raise CharacteriseError(str(error)) from error
    if limits.get("kit") != KIT:
        raise CharacteriseError(f"{limits_file} names kit {limits.get('kit')!r}; the characteriser knows only {KIT}")
    corners = {}
    for entry in limits.get("corner", []):
        try:
            process = entry["process"]
            corners[entry["name"]] = Condition(entry["name"], process, float(entry["vdd"]), float(entry["params"]["vddl"]),
                                               float(entry["temp"]), entry.get("res", "typ"), entry.get("cap", "typ"))
        except (KeyError, TypeError, ValueError) as error:
            raise CharacteriseError(f"corner {entry.get('name')!r} of {limits_file} lacks {error}") from None
        if process not in MOS_SECTIONS:
            raise CharacteriseError(f"corner {entry['name']} has an unknown process {process}")
    if not corners:
        raise CharacteriseError(f"{limits_file} states no corner")
    return corners


def read_grid(library_file=LIBRARY_FILE):
    try:
        table = read_toml(library_file)["characterise"]
        grid = Grid(tuple(float(s) * 1e-9 for s in table["slews_ns"]), tuple(float(c) * 1e-12 for c in table["loads_pf"]),
                    float(table["settle_ns"]) * 1e-9, float(table["leakage_hold_us"]) * 1e-6,
                    int(table["verilog_slew_index"]), int(table["verilog_load_index"]))
    except BenchError as error:
        raise CharacteriseError(str(error)) from error
    except (KeyError, TypeError, ValueError) as error:
        raise CharacteriseError(f"{library_file} has no complete [characterise] table: {error}") from None
    for name, values in (("slews_ns", grid.slews), ("loads_pf", grid.loads)):
        if len(values) < 2 or any(b <= a for a, b in zip(values, values[1:])) or values[0] <= 0:
            raise CharacteriseError(f"{name} in {library_file} must rise from a positive value")
    if not (0 <= grid.verilog_slew < len(grid.slews) and 0 <= grid.verilog_load < len(grid.loads)):
        raise CharacteriseError(f"the Verilog entry of {library_file} lies outside the grid")
    return grid


# Cells

def subckt_ports(path, name):
    """The ports of a .subckt line, with continuation lines joined."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CharacteriseError(f"cannot read {path}: {error}") from None
    text = re.sub(r"\n\+", " ", text)
    found = re.findall(rf"(?im)^\.subckt\s+{re.escape(name)}\s+([^\n]*)", text)
    if len(found) != 1:
        raise CharacteriseError(f"{path} has no single .subckt {name}")
    return [word for word in found[0].split() if "=" not in word]


def lef_area(path, name):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CharacteriseError(f"cannot read {path}: {error}") from None
    sizes = re.findall(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.M)
    if len(sizes) != 1:
        raise CharacteriseError(f"{path} has no single SIZE for {name}")
    return float(sizes[0][0]) * float(sizes[0][1])


def cell_view(name, schematic=None, lef=None):
    if name not in LOGIC:
        raise CharacteriseError(f"no logic is stated for cell {name}; known: {', '.join(sorted(LOGIC))}")
    logic = LOGIC[name]
    ports = subckt_ports(schematic or ROOT / "cells" / name / f"{name}.spice", name)
    supplies = [port for port in ports if SUPPLY.fullmatch(port)]
    signals = [port for port in ports if port not in supplies]
    outputs = [pin for pin in signals if pin in logic.functions]
    inputs = [pin for pin in signals if pin not in logic.functions]
    missing = sorted(set(logic.functions) - set(outputs)) + sorted(set(logic.low_inputs) - set(inputs))
    if missing:
        raise CharacteriseError(f"{name}: the logic table names {', '.join(missing)}, which the .subckt line lacks")
    for output, function in logic.functions.items():
        strangers = sorted(set(NAME.findall(function)) - set(inputs))
        if strangers:
            raise CharacteriseError(f"{name}: the function of {output} reads {', '.join(strangers)}, which is no input")
    area = lef_area(lef or ROOT / "build" / "lef" / f"{name}.lef", name)
    if logic.parallel and any(len(NAME.findall(logic.functions[pin])) != 1 for pin in outputs):
        raise CharacteriseError(f"{name}: a cell characterised bit by bit needs one input for each output")
    return CellView(name, ports, inputs, outputs, dict(logic.functions), supplies, tuple(logic.low_inputs), logic.drive,
                    area, logic.parallel)


def evaluate(function, levels):
    """A Liberty function of !, &, |, ^ and parentheses, at 0 or 1 for each input."""
    names = set(NAME.findall(function))
    if names - set(levels):
        raise CharacteriseError(f"function {function!r} reads {', '.join(sorted(names - set(levels)))}")
    # Bits such as A[0] become plain names before the function is evaluated
    plain = {name: BIT.sub(r"\1__\2", name) for name in names}
    text = NAME.sub(lambda match: plain[match[0]], function)
    text = text.replace("!", " not ").replace("&", " and ").replace("*", " and ").replace("|", " or ").replace("+", " or ")
    text = text.replace("^", " != ")
    try:
        return int(bool(eval(text, {"__builtins__": {}}, {plain[name]: bool(levels[name]) for name in names})))
    except SyntaxError:
        raise CharacteriseError(f"cannot read the function {function!r}") from None


def side_states(view, related, output):
    """Levels of the other inputs at which output follows related, and the sense of each."""
    others = [pin for pin in view.inputs if pin != related]
    found = []
    for values in itertools.product((0, 1), repeat=len(others)):
        levels = dict(zip(others, values))
        low = evaluate(view.functions[output], levels | {related: 0})
        high = evaluate(view.functions[output], levels | {related: 1})
        if low != high:
            found.append((levels, "positive_unate" if high > low else "negative_unate"))
    return found


def timing_sense(states):
    senses = {sense for _, sense in states}
    return senses.pop() if len(senses) == 1 else "non_unate"


# Decks

def node(port):
    return re.sub(r"\W", "_", port.lower())


def header(corner, title):
    models = models_folder() / "models"
    # The kit's diodes have typical, slow and fast sections only
    diodes = f"dio_{corner.process}" if corner.process in ("ss", "ff") else "dio_tt"
    return "\n".join([
        f"* {title}",
        f".lib {models / 'cornerMOSlv.lib'} {MOS_SECTIONS[corner.process]}",
        f".lib {models / 'cornerRES.lib'} res_{corner.res}",
        f".lib {models / 'cornerCAP.lib'} cap_{corner.cap}",
        f".lib {models / 'cornerDIO.lib'} {diodes}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g} vddl={corner.vddl:g}",
    ]) + "\n"


def circuit(view, corner, netlist, levels):
    """The cell, its supplies, a source on every input at the given levels, and a load on every output."""
    lines = [f".include {netlist}", f"xdut {' '.join(node(p) for p in view.ports)} {view.name}"]
    lines += [f"v{node(p)} {node(p)} 0 {view.supply_volts(corner, p):g}" for p in view.supplies]
    lines += [f"v{node(p)} {node(p)} 0 pwl(0 {levels[p] * view.swing(corner, p):g} 1 {levels[p] * view.swing(corner, p):g})"
              for p in view.inputs]
    lines += [f"cload_{node(p)} {node(p)} 0 1f" for p in view.outputs]
    return lines


@dataclass(frozen=True)
class Trial:
    """One transient: an input edge from the DC state of the levels before it."""

    levels: tuple  # (pin, level) before the edge
    related: str
    rising: bool  # the input's edge
    slew: int
    load: int
    file: str


def ramp(slew):
    """The whole length of a straight ramp whose 20% to 80% time is slew."""
    return slew / (UPPER - LOWER)


def arc_deck(view, corner, grid, netlist, related, output, states):
    """One ngspice deck for an arc at a corner, looping over side states, grid and both input edges."""
    trials, lines = [], []
    swing = view.swing(corner, related)
    for (levels, _), (i, slew), (j, load), rising in itertools.product(
            states, enumerate(grid.slews), enumerate(grid.loads), (True, False)):
        before = dict(levels) | {related: 0 if rising else 1}
        start, end = (0, swing) if rising else (swing, 0)
        length = ramp(slew)
        stop = LEAD + length + grid.settle
        step = min(10e-12, max(1e-12, length / 10))
        trial = Trial(tuple(sorted(before.items())), related, rising, i, j, f"t{len(trials)}.txt")
        trials.append(trial)
        lines += [f"alter @v{node(p)}[pwl] = [ 0 {before[p] * view.swing(corner, p):g} 1 {before[p] * view.swing(corner, p):g} ]"
                  for p in view.inputs if p != related]
        lines += [f"alter @v{node(related)}[pwl] = [ 0 {start:g} {LEAD:.6g} {start:g} {LEAD + length:.6g} {end:g} 1 {end:g} ]",
                  f"alter cload_{node(output)} = {load * view.drive:.6g}",
                  f"tran {step / 10:.4g} {stop:.6g} 0 {step:.4g}",
                  f"wrdata {trial.file} {probes(view, related, output)}",
                  "destroy all"]
    first = {p: 0 for p in view.inputs}
    deck = header(corner, f"{view.name} {related} to {output} at {corner.name}")
    deck += "\n".join(circuit(view, corner, netlist, first) + [f".option {OPTIONS}", ".control", "set num_threads=1",
                                                               "set wr_singlescale", *lines, "quit", ".endc", ".end"]) + "\n"
    return deck, trials


def probes(view, related, output):
    return " ".join([f"v({node(related)})", f"v({node(output)})", *(f"i(v{node(p)})" for p in view.powered),
                     f"i(v{node(related)})"])


def leakage_states(view):
    """Every input state, or all inputs low and all high for independent bits."""
    if view.parallel:
        return [(0,) * len(view.inputs), (1,) * len(view.inputs)]
    return list(itertools.product((0, 1), repeat=len(view.inputs))) or [()]


def leakage_deck(view, corner, grid, netlist):
    """One deck holding each input state after a real edge into it, for the leakage of every state."""
    states = leakage_states(view)
    lines, trials = [], []
    for k, state in enumerate(states):
        levels = dict(zip(view.inputs, state))
        before = dict(levels)
        if view.inputs:
            before[view.inputs[0]] = 1 - levels[view.inputs[0]]
        for pin in view.inputs:
            swing = view.swing(corner, pin)
            lines.append(f"alter @v{node(pin)}[pwl] = [ 0 {before[pin] * swing:g} {LEAD:.6g} {before[pin] * swing:g} "
                         f"{2 * LEAD:.6g} {levels[pin] * swing:g} 1 {levels[pin] * swing:g} ]")
        file = f"s{k}.txt"
        trials.append((levels, file))
        watched = [f"v({node(p)})" for p in view.outputs] + [f"i(v{node(p)})" for p in view.powered]
        lines += [f"tran {grid.hold / 2000:.4g} {grid.hold:.6g} 0 {grid.hold / 200:.4g}",
                  f"wrdata {file} {' '.join(watched) or 'v(' + node(view.supplies[0]) + ')'}",
                  f"wrnodev s{k}.nodes", "destroy all"]
    deck = header(corner, f"{view.name} leakage at {corner.name}")
    deck += "\n".join(circuit(view, corner, netlist, {p: 0 for p in view.inputs})
                      + [f".option {OPTIONS}", ".control", "set num_threads=1", "set wr_singlescale", *lines,
                         "quit", ".endc", ".end"]) + "\n"
    return deck, trials


def parallel_deck(view, corner, grid, netlist, slew):
    """One deck in which every input switches alike at one slew, over every load and both edges."""
    trials, lines = [], []
    length = ramp(grid.slews[slew])
    stop = LEAD + length + grid.settle
    step = min(10e-12, max(1e-12, length / 10))
    for j, rising in itertools.product(range(len(grid.loads)), (True, False)):
        before = {pin: 0 if rising else 1 for pin in view.inputs}
        trial = Trial(tuple(sorted(before.items())), "*", rising, slew, j, f"t{len(trials)}.txt")
        trials.append(trial)
        for pin in view.inputs:
            start, end = (0, view.swing(corner, pin)) if rising else (view.swing(corner, pin), 0)
            lines.append(f"alter @v{node(pin)}[pwl] = [ 0 {start:g} {LEAD:.6g} {start:g} {LEAD + length:.6g} {end:g} 1 {end:g} ]")
        lines += [f"alter cload_{node(pin)} = {grid.loads[j] * view.drive:.6g}" for pin in view.outputs]
        lines += [f"tran {step / 10:.4g} {stop:.6g} 0 {step:.4g}", f"wrdata {trial.file} {parallel_probes(view)}", "destroy all"]
    deck = header(corner, f"{view.name} all bits at slew {grid.slews[slew] * 1e12:g} ps at {corner.name}")
    deck += "\n".join(circuit(view, corner, netlist, {p: 0 for p in view.inputs})
                      + [f".option {OPTIONS}", ".control", "set num_threads=1", "set wr_singlescale", *lines,
                         "quit", ".endc", ".end"]) + "\n"
    return deck, trials


def parallel_probes(view):
    return " ".join([*(f"v({node(p)})" for p in view.inputs), *(f"v({node(p)})" for p in view.outputs),
                     *(f"i(v{node(p)})" for p in view.powered), *(f"i(v{node(p)})" for p in view.inputs)])


def input_deck(view, corner, netlist, related):
    """One deck of the small-signal capacitance of an input that drives no output, at even steps over its swing."""
    swing = view.swing(corner, related)
    source = f"v{node(related)}"
    lines = [f"alter @{source}[acmag] = 1"]
    for k in range(SWING_STEPS + 1):
        volts = swing * k / SWING_STEPS
        lines += [f"alter @{source}[pwl] = [ 0 {volts:.6g} 1 {volts:.6g} ]", f"ac lin 1 {SIGNAL_HZ:g} {SIGNAL_HZ:g}",
                  f"let c{k} = -imag(i({source})) / (2 * pi * {SIGNAL_HZ:g})", f"print c{k}", "destroy all"]
    deck = header(corner, f"{view.name} {related} capacitance at {corner.name}")
    deck += "\n".join(circuit(view, corner, netlist, {p: 0 for p in view.inputs})
                      + [f".option {OPTIONS}", ".control", "set num_threads=1", *lines, "quit", ".endc", ".end"]) + "\n"
    return deck


def bit_pairs(view):
    """(input, output) of each bit, by the output's function."""
    return [(NAME.findall(view.functions[output])[0], output) for output in view.outputs]


def characterise_bits(view, corner, grid, netlist, folder, slew):
    """Every bit at one slew; returns {(output, edge, slew, load): figures} and {(output, rising): charge}."""
    deck, trials = parallel_deck(view, corner, grid, netlist, slew)
    seconds = run_deck(deck, folder)
    supplies = [view.supply_volts(corner, p) for p in view.powered]
    count, bits = len(view.inputs), len(view.outputs)
    found, charges = {}, {}
    for trial in trials:
        data = read_waves(Path(folder) / trial.file, 2 * count + bits + len(supplies))
        currents = data[1 + count + bits:1 + count + bits + len(supplies)]
        load = grid.loads[trial.load] * view.drive
        for related, output in bit_pairs(view):
            k, m = view.inputs.index(related), view.outputs.index(output)
            rows = np.vstack([data[0], data[1 + k], data[1 + count + m], currents, data[1 + count + bits + len(supplies) + k]])
            output_rises = evaluate(view.functions[output], dict(trial.levels)) == 0
            try:
                figures = measure(rows, view.swing(corner, related), corner.vdd, supplies, trial.rising, output_rises, load,
                                  share=bits)
            except CharacteriseError as error:
                raise CharacteriseError(f"{view.name} {related} to {output} at {corner.name}, slew "
                                        f"{grid.slews[slew] * 1e12:g} ps, load {load * 1e15:g} fF: {error}") from None
            found[(output, "rise" if output_rises else "fall", slew, trial.load)] = figures
            if trial.load == 0:
                charges[(output, trial.rising)] = figures["charge"]
    return {"found": found, "charges": charges}, seconds


def assemble_bits(view, grid, parts):
    """The arcs of a cell characterised bit by bit, from the results of every slew."""
    found, charges = {}, {}
    for part in parts:
        found |= part["found"]
        charges |= part["charges"]
    arcs = []
    for related, output in bit_pairs(view):
        result = ArcResult(related, output, timing_sense(side_states(view, related, output)))
        for edge in ("rise", "fall"):
            rows = {kind: [] for kind in ("delay", "transition", "energy")}
            for i in range(len(grid.slews)):
                for kind in rows:
                    rows[kind].append([found[(output, edge, i, j)][kind] for j in range(len(grid.loads))])
            result.tables[edge] = rows
        result.charge = {rising: charges[(output, rising)] for rising in (True, False)}
        arcs.append(result)
    return arcs


# Runs

def run_deck(deck, folder):
    """Run one deck in a fresh folder through the bench's runner; return the CPU seconds that ngspice took.

    An error line in the log fails the run as well as a non-zero exit.
    """
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    try:
        text, seconds = run_ngspice(deck, folder, folder.name)
    except BenchError as error:
        raise CharacteriseError(f"ngspice failed in {folder}: {error}") from None
    errors = [line.strip() for line in text.splitlines()
              if re.match(r"\s*(Error|ERROR|Fatal)\b|.*simulation\(s\) aborted|.*Timestep too small", line)]
    if errors:
        raise CharacteriseError(f"ngspice failed in {folder}: {errors[0]}")
    return seconds


def read_waves(path, columns):
    """Rows of a wrdata file with one time column; a missing, short or garbled file fails."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError:
        raise CharacteriseError(f"ngspice wrote no {path.name} in {path.parent}") from None
    try:
        values = np.array(text.split(), dtype=float)
    except ValueError:
        raise CharacteriseError(f"{path} holds a value that is not a number") from None
    if values.size == 0 or values.size % (columns + 1):
        raise CharacteriseError(f"{path} does not hold rows of {columns + 1} numbers")
    data = values.reshape(-1, columns + 1).T
    if data.shape[1] < 3 or not np.isfinite(data).all() or (np.diff(data[0]) < 0).any():
        raise CharacteriseError(f"{path} holds no usable waveform")
    return data


def crossing(times, volts, level, rising, after=-np.inf):
    """First time after the given one that the wave crosses level in the given direction, by linear interpolation."""
    over = (volts - level) * (1 if rising else -1)
    at = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0) & (times[1:] > after))
    if not at.size:
        return None
    k = at[0]
    return float(times[k] + (times[k + 1] - times[k]) * over[k] / (over[k] - over[k + 1]))


def integral(times, values, start=None, stop=None):
    keep = np.ones(len(times), bool)
    if start is not None:
        keep &= times >= start
    if stop is not None:
        keep &= times <= stop
    t, v = times[keep], values[keep]
    return float(np.sum((v[1:] + v[:-1]) / 2 * np.diff(t)))


def measure(data, swing_in, vdd, supplies, rising_in, output_rises, load, share=1):
    """Delay, output slew, internal energy and input charge of one transient.

    data rows: time, input, output, one current per powered supply, the input source's current.
    supplies: the volts of each powered supply, in the order of the rows.
    share: how many outputs switched alike from the same supplies, which draw their energy together.
    """
    times, vin, vout = data[0], data[1], data[2]
    currents, source = data[3:3 + len(supplies)], data[3 + len(supplies)]
    start, end = (0.0, vdd) if output_rises else (vdd, 0.0)
    if abs(vout[0] - start) > 0.1 * vdd:
        raise CharacteriseError(f"the output starts at {vout[0]:.3g} V, not within 10% of {start:g} V")
    if abs(vout[-1] - end) > 0.02 * vdd:
        raise CharacteriseError(f"the output ends at {vout[-1]:.3g} V, not within 2% of {end:g} V: the settling time is short")
    t_in = crossing(times, vin, MIDDLE * swing_in, rising_in)
    if t_in is None:
        raise CharacteriseError("the input never crosses half its swing")
    edge = times[np.flatnonzero(vin != vin[0])[0] - 1] if (vin != vin[0]).any() else t_in
    marks = {}
    for name, level in (("lower", LOWER), ("middle", MIDDLE), ("upper", UPPER)):
        marks[name] = crossing(times, vout, level * vdd, output_rises, after=edge)
        if marks[name] is None:
            raise CharacteriseError(f"the output never crosses {level:.0%} of VDD after the input edge")

    # Supply energy less the standing currents before and after the edge
    energy = 0.0
    for volts, current in zip(supplies, currents):
        drawn = -current
        tail = drawn[times >= times[-1] - 0.05 * (times[-1] - edge)]
        whole = integral(times, drawn)
        standing = drawn[0] * (edge - times[0]) + float(np.mean(tail)) * (times[-1] - edge)
        energy += volts * (whole - standing)
    energy /= share
    if output_rises:
        energy -= load * vdd ** 2

    charge = abs(integral(times, -source - (-source[-1])))
    return {
        "delay": marks["middle"] - t_in,
        "transition": abs(marks["upper"] - marks["lower"]),
        "energy": energy,
        "charge": charge,
    }


@dataclass
class ArcResult:
    related: str
    output: str
    sense: str
    tables: dict = field(default_factory=dict)  # rise and fall: delay, transition, energy, as lists of rows
    charge: dict = field(default_factory=dict)  # input edge (True rising): coulombs over the side states


def pick_slowest(results):
    """The figures of the side state with the largest delay; results are (levels, figures) pairs."""
    if not results:
        raise CharacteriseError("no side state gave a figure")
    return max(results, key=lambda pair: pair[1]["delay"])[1]


def characterise_arc(view, corner, grid, netlist, related, output, folder):
    states = side_states(view, related, output)
    if not states:
        raise CharacteriseError(f"{view.name}: {output} never follows {related}")
    deck, trials = arc_deck(view, corner, grid, netlist, related, output, states)
    seconds = run_deck(deck, folder)
    supplies = [view.supply_volts(corner, p) for p in view.powered]
    found, charges = {}, {}
    for trial in trials:
        levels = dict(trial.levels)
        output_rises = evaluate(view.functions[output], levels) == 0
        data = read_waves(Path(folder) / trial.file, 3 + len(supplies))
        load = grid.loads[trial.load] * view.drive
        try:
            figures = measure(data, view.swing(corner, related), corner.vdd, supplies, trial.rising, output_rises, load)
        except CharacteriseError as error:
            raise CharacteriseError(f"{view.name} {related} to {output} at {corner.name}, slew {grid.slews[trial.slew] * 1e12:g} ps, "
                                    f"load {load * 1e15:g} fF, input {'rising' if trial.rising else 'falling'}: {error}") from None
        edge = "rise" if output_rises else "fall"
        found.setdefault((edge, trial.slew, trial.load), []).append((trial.levels, figures))
        if (trial.slew, trial.load) == (0, 0):
            charges.setdefault(trial.rising, []).append(figures["charge"])
    result = ArcResult(related, output, timing_sense(states))
    for edge in ("rise", "fall"):
        rows = {kind: [] for kind in ("delay", "transition", "energy")}
        for i in range(len(grid.slews)):
            picked = [pick_slowest(found[(edge, i, j)]) for j in range(len(grid.loads))]
            for kind in rows:
                rows[kind].append([figures[kind] for figures in picked])
        result.tables[edge] = rows

    # Input charge at the quickest slew and lightest load, the greatest over the side states
    result.charge = {rising: max(values) for rising, values in charges.items()}
    return result, seconds


def characterise_input(view, corner, netlist, related, folder):
    """The charge of an input that drives no output over its swing, as an arc without output or tables.

    The charge is the small-signal capacitance integrated over the swing, the same on both edges. A transient
    cannot give it: ngspice starts the breakdown current of the kit's dantenna card as a step at 3 n Vt of
    reverse bias, its transit time turns that into a step in charge, and the transient stalls there.
    """
    seconds = run_deck(input_deck(view, corner, netlist, related), folder)
    found = dict(re.findall(r"^c(\d+)\s*=\s*(\S+)\s*$", (Path(folder) / "run.log").read_text(errors="replace"), re.M))
    try:
        farads = np.array([float(found[str(k)]) for k in range(SWING_STEPS + 1)])
    except (KeyError, ValueError):
        raise CharacteriseError(f"the small-signal run in {folder} did not print a capacitance at every step") from None
    if not np.isfinite(farads).all() or (farads <= 0).any():
        raise CharacteriseError(f"the small-signal run in {folder} gave a capacitance that is no positive number")
    charge = integral(np.linspace(0, view.swing(corner, related), SWING_STEPS + 1), farads)
    return ArcResult(related, None, None, charge={True: charge, False: charge}), seconds


def held_state(path):
    """The node voltages at the end of a hold, as .nodeset lines for an operating point."""
    try:
        text = Path(path).read_text()
    except OSError:
        raise CharacteriseError(f"ngspice wrote no {Path(path).name} in {Path(path).parent}") from None
    found = re.findall(r"^\.ic\s+v\((\S+)\)\s*=\s*(\S+)\s*$", text, re.M)
    if not found:
        raise CharacteriseError(f"{path} holds no node voltage")
    return [f".nodeset v({name})={value}" for name, value in found]


def operating_point(view, corner, netlist, levels, nodeset, folder):
    """Leakage currents and output levels at the DC operating point of one input state, started from nodeset."""
    probes = [f"v({node(p)})" for p in view.outputs] + [f"i(v{node(p)})" for p in view.leaking]
    deck = header(corner, f"{view.name} operating point at {corner.name}")
    deck += "\n".join(circuit(view, corner, netlist, levels) + nodeset
                      + [f".option {OPTIONS}", ".control", "set num_threads=1", "op",
                         *(f"print {probe}" for probe in probes), "quit", ".endc", ".end"]) + "\n"
    seconds = run_deck(deck, folder)
    text = (Path(folder) / "run.log").read_text(errors="replace")
    values = {}
    for probe in probes:
        found = re.findall(rf"^{re.escape(probe)}\s*=\s*(\S+)\s*$", text, re.M | re.I)
        if len(found) != 1:
            raise CharacteriseError(f"the operating point in {folder} printed {probe} {len(found)} times")
        try:
            values[probe] = float(found[0])
        except ValueError:
            raise CharacteriseError(f"the operating point in {folder} printed {probe} as {found[0]!r}") from None
    return values, seconds


def characterise_leakage(view, corner, grid, netlist, folder):
    """Leakage of every input state, at the operating point reached from a hold after a real edge into it.

    A bare operating point can land on a false state of a latch or keeper loop, and a hold alone leaves a
    floating stack node far from its DC level, so the hold's end state seeds the operating point.
    """
    if not view.outputs:
        return resting_leakage(view, corner, netlist, folder)
    deck, trials = leakage_deck(view, corner, grid, netlist)
    seconds = run_deck(deck, folder)
    powers = []
    for k, (levels, file) in enumerate(trials):
        data = read_waves(Path(folder) / file, len(view.outputs) + len(view.powered) or 1)
        expected = [evaluate(view.functions[pin], levels) for pin in view.outputs]
        name = f"{view.name} at {corner.name} with {' '.join(f'{p}={v}' for p, v in levels.items()) or 'no input'}"
        check_levels(name, view.outputs, [data[1 + m][-1] for m in range(len(view.outputs))], expected, corner.vdd)
        if not view.leaking:
            powers.append((levels, 0.0))
            continue
        values, more = operating_point(view, corner, netlist, levels, held_state(Path(folder) / f"s{k}.nodes"),
                                       Path(folder) / f"op{k}")
        seconds += more
        check_levels(name + " at its operating point", view.outputs,
                     [values[f"v({node(p)})"] for p in view.outputs], expected, corner.vdd)
        powers.append((levels, leakage_power(view, corner, levels, values)))
    return powers, seconds


def resting_leakage(view, corner, netlist, folder):
    """Leakage of a cell with no output, which holds no state: the bare operating point of each input state."""
    powers, seconds = [], 0.0
    for k, state in enumerate(leakage_states(view)):
        levels = dict(zip(view.inputs, state))
        values, more = operating_point(view, corner, netlist, levels, [], Path(folder) / f"op{k}")
        seconds += more
        powers.append((levels, leakage_power(view, corner, levels, values)))
    return powers, seconds


def leakage_power(view, corner, levels, values):
    return sum(view.port_volts(corner, p, levels) * -values[f"i(v{node(p)})"] for p in view.leaking)


def check_levels(name, outputs, volts, expected, vdd):
    for pin, value, level in zip(outputs, volts, expected):
        if abs(value - level * vdd) > 0.1 * vdd:
            raise CharacteriseError(f"{name}: {pin} stands at {value:.3g} V, not within 10% of {level * vdd:g} V")


# Liberty

def number(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def index(values, scale):
    return '"' + ", ".join(number(v / scale) for v in values) + '"'


def table(kind, template, slews, loads, rows, scale, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{", f"{pad}  index_1 ({index(slews, 1e-9)});", f"{pad}  index_2 ({index(loads, 1e-12)});",
             f"{pad}  values ( \\"]
    body = [f'{pad}    "' + ", ".join(number(v / scale) for v in row) + '"' for row in rows]
    lines += [line + ", \\" for line in body[:-1]] + [body[-1] + " \\", f"{pad}  );", f"{pad}}}"]
    return lines


def library_name(corner):
    return f"gatespacing_{corner.name}"


def write_liberty(corner, grid, views, results, generator):
    """A whole Liberty library of the given cells at one corner."""
    size = f"{len(grid.slews)}x{len(grid.loads)}"
    lines = [f"/* Generated by {generator}; edit the characteriser, not this file */",
             f"library ({library_name(corner)}) {{",
             "  delay_model : table_lookup;",
             '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1uA";', '  leakage_power_unit : "1pW";',
             '  pulling_resistance_unit : "1kohm";', "  capacitive_load_unit (1, pf);"]
    for edge in ("rise", "fall"):
        lines += [f"  input_threshold_pct_{edge} : {MIDDLE * 100:g};", f"  output_threshold_pct_{edge} : {MIDDLE * 100:g};",
                  f"  slew_lower_threshold_pct_{edge} : {LOWER * 100:g};", f"  slew_upper_threshold_pct_{edge} : {UPPER * 100:g};"]
    lines += ["  slew_derate_from_library : 1;", "  nom_process : 1;", f"  nom_temperature : {corner.temp:g};",
              f"  nom_voltage : {corner.vdd:g};",
              f"  voltage_map (VDD, {corner.vdd:g});", f"  voltage_map (VDDL, {corner.vddl:g});", "  voltage_map (VSS, 0);",
              f"  operating_conditions ({corner.name}) {{", "    process : 1;", f"    temperature : {corner.temp:g};",
              f"    voltage : {corner.vdd:g};", "  }", f"  default_operating_conditions : {corner.name};",
              f"  lu_table_template (delay_{size}) {{", "    variable_1 : input_net_transition;",
              "    variable_2 : total_output_net_capacitance;", f"    index_1 ({index(grid.slews, 1e-9)});",
              f"    index_2 ({index(grid.loads, 1e-12)});", "  }",
              f"  power_lut_template (energy_{size}) {{", "    variable_1 : input_transition_time;",
              "    variable_2 : total_output_net_capacitance;", f"    index_1 ({index(grid.slews, 1e-9)});",
              f"    index_2 ({index(grid.loads, 1e-12)});", "  }"]
    lines += bus_types(views)
    for view in views:
        lines += cell_group(view, corner, grid, results[view.name], size)
    lines.append("}")
    return "\n".join(lines) + "\n"


def buses(names):
    """{base: [its bits, highest first]} of the names that are bits of a bus, and the names that are not."""
    grouped, single = {}, []
    for name in names:
        match = BIT.fullmatch(name)
        if match:
            grouped.setdefault(match[1], []).append(name)
        else:
            single.append(name)
    for bits in grouped.values():
        bits.sort(key=lambda bit: -int(BIT.fullmatch(bit)[2]))
    return grouped, single


def bus_type(bits):
    indexes = [int(BIT.fullmatch(bit)[2]) for bit in bits]
    if sorted(indexes) != list(range(min(indexes), max(indexes) + 1)):
        raise CharacteriseError(f"bus {bits[0]} has gaps in its bits: {', '.join(bits)}")
    return f"bus_{max(indexes)}_{min(indexes)}", max(indexes), min(indexes)


def bus_types(views):
    """Liberty type groups for every bus of the cells."""
    found = {}
    for view in views:
        for bits in buses(view.inputs + view.outputs)[0].values():
            name, high, low = bus_type(bits)
            found[name] = [f"  type ({name}) {{", "    base_type : array;", "    data_type : bit;",
                           f"    bit_width : {high - low + 1};", f"    bit_from : {high};", f"    bit_to : {low};",
                           "    downto : true;", "  }"]
    return [line for name in sorted(found) for line in found[name]]


def cell_group(view, corner, grid, result, size):
    arcs, leakage = result["arcs"], result["leakage"]
    lines = [f"  cell ({view.name}) {{", f"    area : {view.area:.4f};"]
    if view.low_inputs:
        lines += ["    is_level_shifter : true;", "    level_shifter_type : LH;"]
    mean = sum(power for _, power in leakage) / len(leakage)
    lines.append(f"    cell_leakage_power : {number(mean / 1e-12)};")
    for levels, power in leakage:
        if levels:
            when = " & ".join(pin if level else f"!{pin}" for pin, level in levels.items())
            lines += ["    leakage_power () {", f'      when : "{when}";', f"      value : {number(power / 1e-12)};", "    }"]
    for port in view.supplies:
        kind = "primary_ground" if GROUND.fullmatch(port) else "primary_power"
        lines += [f"    pg_pin ({port}) {{", f"      voltage_name : {port.upper()};", f"      pg_type : {kind};"]
        if port.upper() == "VDD" and any(p.upper() == "VDDL" for p in view.supplies):
            lines.append("      std_cell_main_rail : true;")
        lines.append("    }")

    # Pins, with the bits of a bus inside their bus group
    pins = {pin: input_pin(view, corner, grid, arcs, pin) for pin in view.inputs}
    pins |= {pin: output_pin(view, grid, arcs, pin, size) for pin in view.outputs}
    grouped, single = buses(view.inputs + view.outputs)
    for pin in single:
        lines += ["    " + line for line in pins[pin]]
    for base, bits in grouped.items():
        direction = "input" if bits[0] in view.inputs else "output"
        lines += [f"    bus ({base}) {{", f"      bus_type : {bus_type(bits)[0]};", f"      direction : {direction};"]
        for pin in sorted(bits, key=lambda bit: int(BIT.fullmatch(bit)[2])):
            lines += ["      " + line for line in pins[pin]]
        lines.append("    }")
    lines.append("  }")
    return lines


def rails(view):
    power = next(p for p in view.supplies if p.upper() == "VDD")
    ground = next(p for p in view.supplies if GROUND.fullmatch(p))
    low_rail = next((p for p in view.supplies if p.upper() == "VDDL"), None)
    return power, ground, low_rail


def input_pin(view, corner, grid, arcs, pin):
    power, ground, low_rail = rails(view)
    charges = [arc.charge for arc in arcs if arc.related == pin]
    if not charges:
        raise CharacteriseError(f"{view.name}: input {pin} drives no output, so its capacitance was not measured")
    swing = view.swing(corner, pin)
    rise = max(charge[True] for charge in charges) / swing
    fall = max(charge[False] for charge in charges) / swing
    lines = [f"pin ({pin}) {{", "  direction : input;",
             f"  related_power_pin : {low_rail if pin in view.low_inputs and low_rail else power};",
             f"  related_ground_pin : {ground};"]
    if pin in view.low_inputs:
        lines += ["  level_shifter_data_pin : true;", "  input_signal_level : VDDL;"]
    lines += [f"  capacitance : {number((rise + fall) / 2 / 1e-12)};", f"  rise_capacitance : {number(rise / 1e-12)};",
              f"  fall_capacitance : {number(fall / 1e-12)};", f"  max_transition : {number(grid.slews[-1] / 1e-9)};", "}"]
    return lines


def power_down(view):
    """When a level shifter's output is undefined: with VDD off, and for a cell with a VDDL pin with VDDL off too."""
    power, ground, low_rail = rails(view)
    return " + ".join([f"!{power}"] + ([f"!{low_rail}"] if low_rail else []) + [ground])


def output_pin(view, grid, arcs, pin, size):
    power, ground, _ = rails(view)
    loads = [load * view.drive for load in grid.loads]
    lines = [f"pin ({pin}) {{", "  direction : output;", f'  function : "{view.functions[pin]}";',
             f"  related_power_pin : {power};", f"  related_ground_pin : {ground};"]
    if view.low_inputs:
        lines.append(f'  power_down_function : "{power_down(view)}";')
    lines.append(f"  max_capacitance : {number(loads[-1] / 1e-12)};")
    for arc in (arc for arc in arcs if arc.output == pin):
        lines += ["  timing () {", f'    related_pin : "{arc.related}";', f"    timing_sense : {arc.sense};",
                  "    timing_type : combinational;"]
        for edge in ("rise", "fall"):
            lines += table(f"cell_{edge}", f"delay_{size}", grid.slews, loads, arc.tables[edge]["delay"], 1e-9, 4)
            lines += table(f"{edge}_transition", f"delay_{size}", grid.slews, loads, arc.tables[edge]["transition"], 1e-9, 4)
        lines += ["  }", "  internal_power () {", f'    related_pin : "{arc.related}";']
        for edge in ("rise", "fall"):
            lines += table(f"{edge}_power", f"energy_{size}", grid.slews, loads, arc.tables[edge]["energy"], 1e-12, 4)
        lines.append("  }")
    lines.append("}")
    return lines


def pin_faults(cell, ports):
    """Where a Liberty cell's pins and pg_pins differ from its .subckt ports."""
    supplies = {port for port in ports if SUPPLY.fullmatch(port)}
    signals = set(ports) - supplies
    pins = {pin.name for pin in cell.all("pin")} | {pin.name for bus in cell.all("bus") for pin in bus.all("pin")}
    pg_pins = {pin.name for pin in cell.all("pg_pin")}
    faults = [f"{cell.name}: pin {name} is no port of the .subckt line" for name in sorted(pins - signals)]
    faults += [f"{cell.name}: port {name} has no pin in Liberty" for name in sorted(signals - pins)]
    faults += [f"{cell.name}: pg_pin {name} is no supply port of the .subckt line" for name in sorted(pg_pins - supplies)]
    faults += [f"{cell.name}: supply {name} has no pg_pin in Liberty" for name in sorted(supplies - pg_pins)]
    return faults


def check_pins(path, views):
    """Read a written Liberty file back and hold every cell's pins to its .subckt line."""
    try:
        library = liberty.read(path)
        faults = [fault for view in views for fault in pin_faults(library.cell(view.name), view.ports)]
    except liberty.LibertyError as error:
        raise CharacteriseError(f"cannot read back {path}: {error}") from None
    if faults:
        raise CharacteriseError(f"{path} disagrees with the schematics: {'; '.join(faults)}")


# Command line

def make_jobs():
    """The job count that make -j grants, if this runs under make."""
    match = re.search(r"(?:^|\s)-j\s*(\d+)", os.environ.get("MAKEFLAGS", ""))
    return int(match[1]) if match else None


def characterise(corner_names, cell_names, folder, lib_folder, jobs, limits_file=LIMITS_FILE,
                 library_file=LIBRARY_FILE, netlists=None, generator="python -m gatespacing.characterise"):
    corners = read_corners(limits_file)
    unknown = [name for name in corner_names if name not in corners]
    if unknown:
        raise CharacteriseError(f"unknown corner {', '.join(unknown)}; the specification has {', '.join(corners)}")
    grid = read_grid(library_file)
    views = [cell_view(name) for name in cell_names]
    netlists = Path(netlists or ROOT / "build" / "extracted")
    for view in views:
        if not (netlists / f"{view.name}.spice").is_file():
            raise CharacteriseError(f"no extracted netlist {netlists / view.name}.spice: run make extract")
    models_folder()

    work = []
    for corner_name, view in itertools.product(corner_names, views):
        corner, netlist = corners[corner_name], (netlists / f"{view.name}.spice").resolve()
        base = Path(folder) / corner_name / view.name
        if view.parallel:
            for slew in range(len(grid.slews)):
                work.append((corner, view, f"all bits at slew {grid.slews[slew] * 1e12:g} ps", base / f"bits_{slew}",
                             lambda c=corner, v=view, n=netlist, s=slew, f=base / f"bits_{slew}":
                             characterise_bits(v, c, grid, n, f, s)))
        for output in [] if view.parallel else view.outputs:
            for related in view.inputs:
                if side_states(view, related, output):
                    work.append((corner, view, f"{related} to {output}", base / f"{related}_{output}",
                                 lambda c=corner, v=view, n=netlist, r=related, o=output, f=base / f"{related}_{output}":
                                 characterise_arc(v, c, grid, n, r, o, f)))
        for related in [] if view.parallel else view.idle_inputs:
            work.append((corner, view, f"{related} capacitance", base / f"{related}_capacitance",
                         lambda c=corner, v=view, n=netlist, r=related, f=base / f"{related}_capacitance":
                         characterise_input(v, c, n, r, f)))
        work.append((corner, view, "leakage", base / "leakage",
                     lambda c=corner, v=view, n=netlist, f=base / "leakage": characterise_leakage(v, c, grid, n, f)))

    def one(item):
        corner, view, what, _, task = item
        result, seconds = task()
        print(f"characterise: {view.name} {what} at {corner.name}, {seconds:.1f} s CPU", file=sys.stderr)
        return result, seconds

    print(f"characterise: {len(work)} ngspice runs for {len(views)} cells at {len(corner_names)} corners, "
          f"{jobs} at a time", file=sys.stderr)
    start = time.monotonic()
    outcomes = on_pool(one, work, jobs, CharacteriseError)
    failures = [outcome for outcome in outcomes if isinstance(outcome, CharacteriseError)]
    if failures:
        for error in failures:
            print(f"characterise: error: {error}", file=sys.stderr)
        raise CharacteriseError(f"{len(failures)} of {len(work)} runs failed")

    results, cpu = {}, {}
    for (corner, view, what, _, _), (result, seconds) in zip(work, outcomes):
        entry = results.setdefault(corner.name, {}).setdefault(view.name, {"arcs": [], "leakage": None, "parts": []})
        if what == "leakage":
            entry["leakage"] = result
        elif view.parallel:
            entry["parts"].append(result)
        else:
            entry["arcs"].append(result)
        cpu[corner.name, view.name] = cpu.get((corner.name, view.name), 0.0) + seconds

    for corner_name in corner_names:
        for view in views:
            if view.parallel:
                results[corner_name][view.name]["arcs"] = assemble_bits(view, grid, results[corner_name][view.name]["parts"])

    lib_folder = Path(lib_folder)
    lib_folder.mkdir(parents=True, exist_ok=True)
    written = []
    for corner_name in corner_names:
        path = lib_folder / f"{library_name(corners[corner_name])}.lib"
        path.write_text(write_liberty(corners[corner_name], grid, views, results[corner_name], generator))
        check_pins(path, views)
        written.append(path)
        print(f"characterise: wrote {path}", file=sys.stderr)
    for (corner_name, cell), seconds in cpu.items():
        print(f"characterise: {cell} at {corner_name}: {seconds:.1f} s CPU", file=sys.stderr)
    print(f"characterise: wall {time.monotonic() - start:.1f} s, ngspice CPU {sum(cpu.values()):.1f} s", file=sys.stderr)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gatespacing.characterise",
                                     description="Characterise cells on their extracted netlists and write Liberty.")
    parser.add_argument("corners", help="corner of the specification, or several joined by commas")
    parser.add_argument("cells", nargs="+", help="cell names, in the order that the Liberty lists them")
    parser.add_argument("--folder", default=str(ROOT / "build" / "char"), help="run folders, one per job")
    parser.add_argument("--lib", default=str(ROOT / "build" / "lib"), help="folder for the Liberty files")
    parser.add_argument("--netlists", default=str(ROOT / "build" / "extracted"))
    parser.add_argument("--limits", default=str(LIMITS_FILE), help="the specification's corners and kit")
    parser.add_argument("--library", default=str(LIBRARY_FILE), help="the grid, in [characterise]")
    parser.add_argument("--jobs", type=int, help="parallel ngspice runs (default: make's -j, else every core)")
    args = parser.parse_args(argv)
    jobs = args.jobs or make_jobs() or os.cpu_count() or 1
    try:
        characterise(args.corners.split(","), args.cells, args.folder, args.lib, jobs, Path(args.limits),
                     Path(args.library), args.netlists)
    except (CharacteriseError, BenchError) as error:
        print(f"characterise: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
