"""Shifter bench runner"""

import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .template import LIBRARY_FILE, ROOT

LIMITS_FILE = ROOT / "signoff" / "gatespacing.limits.toml"
DECK = ROOT / "benches" / "shifter.sp"
CELLS = ("ls_rsc_x1", "ls_rsc_x4", "ls_bm_x1")
PREFIXES = ("rsc", "rsc4", "bm")
SHIFTER_FIGURES = ("vin_min_v", "delay_ps", "energy_fj", "static_na")
RATIOS = ("delay_ratio", "energy_ratio", "static_ratio")
EDGES = ("rise_dc_ps", "rise_cycle_ps", "fall_cycle_ps")
FIGURES = (tuple(f"{p}_{f}" for p in PREFIXES for f in SHIFTER_FIGURES + EDGES) + RATIOS + ("rsc_n1_edge_v",))

FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
ERROR_LINE = re.compile(r"^(Error|ERROR|Warning from checkvalid)|\bfatal\b|not available or has zero length")
MOS_SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
VARIATIONS = ("", "mismatch", "stat")
# the specification's lowest temperature, where every shifter must switch from the DC state too
COLDEST = -40


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Condition:
    name: str
    process: str
    vdd: float
    vddl: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    params: dict = field(default_factory=dict)


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read {path}: {error}") from error


def conditions(library_file=LIBRARY_FILE, limits_file=LIMITS_FILE):
    """Bench conditions of rules/library.toml, each built on a corner of the specification."""
    corners = {c["name"]: c for c in read_toml(limits_file).get("corner", [])}
    entries = read_toml(library_file).get("bench", {}).get("condition", [])
    if not entries:
        raise BenchError(f"{library_file} states no [[bench.condition]]")
    result = {}
    for entry in entries:
        name = entry.get("name")
        corner = corners.get(entry.get("corner"))
        if not name or corner is None:
            raise BenchError(f"bench condition {entry!r} names no corner of {limits_file.name}")
        result[name] = Condition(
            name=name,
            process=entry.get("process", corner["process"]),
            vdd=float(entry.get("vdd", corner["vdd"])),
            vddl=float(entry.get("vddl", corner.get("params", {}).get("vddl", 0))),
            temp=float(entry.get("temp", corner["temp"])),
            res=entry.get("res", corner.get("res", "typ")),
            cap=entry.get("cap", corner.get("cap", "typ")),
            params=dict(entry.get("params", {})),
        )
        if result[name].vddl <= 0:
            raise BenchError(f"bench condition {name} has no VDDL")
        if result[name].process not in MOS_SECTIONS:
            raise BenchError(f"bench condition {name} has an unknown process {result[name].process}")
    return result


def condition_set(set_name, library_file=LIBRARY_FILE):
    names = read_toml(library_file).get("bench", {}).get(set_name)
    if not names:
        raise BenchError(f"{library_file} has no bench list {set_name}")
    table = conditions(library_file)
    missing = [n for n in names if n not in table]
    if missing:
        raise BenchError(f"bench list {set_name} names unknown conditions: {', '.join(missing)}")
    return [table[n] for n in names]


def models_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (folder / "models" / "cornerMOSlv.lib").is_file():
        raise BenchError(f"no ngspice models under {folder}")
    return folder


def header(condition, variation="", seed=None):
    """Model sections and supplies of a condition. variation picks the kit's "mismatch" or "stat" sections, whose
    draws ngspice takes from the seed."""
    if variation not in VARIATIONS:
        raise BenchError(f"unknown model variation {variation!r}; known: mismatch, stat")
    models = models_folder() / "models"
    suffix = f"_{variation}" if variation else ""
    lines = [
        f"* shifter bench at {condition.name}: {condition.process}, {condition.vdd:g} V, {condition.temp:g} C",
        f".lib {models / 'cornerMOSlv.lib'} {MOS_SECTIONS[condition.process]}{suffix}",
        f".lib {models / 'cornerRES.lib'} res_{condition.res}{suffix}",
        f".lib {models / 'cornerCAP.lib'} cap_{condition.cap}{suffix}",
        f".temp {condition.temp:g}",
        f".param vdd={condition.vdd:g}",
        f".param vddl={condition.vddl:g}",
    ]
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    return "\n".join(lines) + "\n"


def deck_body(condition, deck=DECK):
    """The deck without its title line, with the condition's own values for its parameters."""
    try:
        lines = Path(deck).read_text().splitlines()[1:]
    except OSError as error:
        raise BenchError(f"cannot read {deck}: {error}") from error
    for name, value in condition.params.items():
        pattern = re.compile(rf"(^\.param\b.*\b{re.escape(name)}=)(\S+)")
        hits = [i for i, line in enumerate(lines) if pattern.search(line)]
        if len(hits) != 1:
            raise BenchError(f"{deck} has no single .param {name} for condition {condition.name}")
        lines[hits[0]] = pattern.sub(lambda m: m.group(1) + f"{value:g}", lines[hits[0]])
    return "\n".join(lines) + "\n"


def netlist_path(cell, netlist):
    if netlist == "schematic":
        return ROOT / "cells" / cell / f"{cell}.spice"
    if netlist == "extracted":
        return ROOT / "build" / "extracted" / f"{cell}.spice"
    raise BenchError(f"unknown netlist kind {netlist}")


def cell_netlists(netlist="schematic", overrides=None, cells=CELLS, schematic=(), extracted=None):
    """The cells' subcircuits, with device values replaced as overrides[cell][device] = 'w=2u l=0.13u'.

    Cells named in schematic take their schematic whatever the netlist kind. Extracted netlists are read
    from the folder extracted when it is given.
    """
    overrides = overrides or {}
    unknown = sorted(set(schematic) - set(cells))
    if unknown:
        raise BenchError(f"cells {', '.join(unknown)} are not in the bench")
    texts = []
    for cell in cells:
        kind = "schematic" if cell in schematic else netlist
        if kind == "extracted" and extracted is not None:
            path = Path(extracted) / f"{cell}.spice"
        else:
            path = netlist_path(cell, kind)
        if not path.is_file():
            raise BenchError(f"no {kind} netlist for {cell}: {path}")
        text = path.read_text()
        for device, values in overrides.get(cell, {}).items():
            text = override_device(text, device, values)
        texts.append(text)
    return "\n".join(texts)


def override_device(text, device, values):
    """Replace a device's values, or drop the device for 'omit'."""
    lines = text.splitlines()
    hits = [i for i, line in enumerate(lines) if line.split()[:1] == [device]]
    if len(hits) != 1:
        raise BenchError(f"device {device} is not in the netlist exactly once")
    if values.split() == ["omit"]:
        del lines[hits[0]]
        return "\n".join(lines) + "\n"
    line = lines[hits[0]]
    for assignment in values.split():
        key, _, value = assignment.partition("=")
        pattern = re.compile(rf"\b{re.escape(key)}=\S+")
        if not value or not pattern.search(line):
            raise BenchError(f"device {device} has no parameter {key}")
        line = pattern.sub(f"{key}={value}", line)
    lines[hits[0]] = line
    return "\n".join(lines) + "\n"


def read_figures(log, names, pattern=FIGURE_LINE, prefix=""):
    """Figures of the given names printed as 'name = number'; any ngspice error or unreadable figure line fails."""
    figures = {}
    for number, line in enumerate(log.splitlines(), 1):
        if ERROR_LINE.search(line):
            raise BenchError(f"ngspice reported an error on log line {number}: {line.strip()}")
        match = pattern.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"figure {prefix}{name} is not a number on log line {number}: {text}") from None
        if value != value or value in (float("inf"), float("-inf")):
            raise BenchError(f"figure {prefix}{name} is not finite on log line {number}")
        if name in figures:
            raise BenchError(f"figure {prefix}{name} is printed twice, again on log line {number}")
        figures[name] = value
    return figures


def parse(log):
    """Figures printed by the shifter deck."""
    figures = read_figures(log, FIGURES)
    if "rsc_n1_edge_v" not in figures:
        raise BenchError("the log holds no figures: the deck did not reach its end")
    return figures


def run(condition, folder, netlist="schematic", overrides=None, deck=DECK, cells_text=None, schematic=()):
    """Run the deck once at a condition in its own folder, and return its figures."""
    if cells_text is None:
        cells_text = cell_netlists(netlist, overrides, schematic=schematic)
    log, _ = run_ngspice(header(condition) + cells_text + deck_body(condition, deck), folder, condition.name)
    return parse(log)


def run_ngspice(text, folder, name):
    """Run a deck text in batch mode in its own folder beside a copy of the kit's .spiceinit.

    Returns the log and the CPU seconds that ngspice took. The deck sets its own thread count, and OpenMP is held
    to one thread too. name, the condition's, goes into the error of a failed run.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = models_folder() / ".spiceinit"
    if not spiceinit.is_file():
        raise BenchError(f"no .spiceinit at {spiceinit}")
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        try:
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                       env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
        except OSError as error:
            raise BenchError(f"cannot start ngspice: {error}") from error
        _, status, usage = os.wait4(process.pid, 0)
    returncode = os.waitstatus_to_exitcode(status)
    if returncode != 0:
        raise BenchError(f"ngspice exited with {returncode} at {name}, see {folder / 'run.log'}")
    return (folder / "run.log").read_text(errors="replace"), usage.ru_utime + usage.ru_stime


def on_pool(function, items, workers, errors=BenchError):
    """function of each item on a pool of workers, in order; an error of the given kind is returned as the result."""
    def guarded(item):
        try:
            return function(item)
        except errors as error:
            return error
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        return list(pool.map(guarded, items))


def run_many(jobs, workers):
    """Run (condition, folder, keyword arguments) jobs on a pool, in order; errors come back as BenchError."""
    def one(job):
        condition, folder, options = job
        figures = run(condition, folder, **options)
        print(f"bench: {condition.name} done in {folder}", file=sys.stderr)
        return figures
    results = on_pool(one, jobs, workers)
    for (condition, _, _), result in zip(jobs, results):
        if isinstance(result, BenchError):
            print(f"bench: {condition.name} failed: {result}", file=sys.stderr)
    return results


def cold_failures(condition, figures):
    """Shifters that do not switch within the half period at a cold condition, from the DC state too."""
    if condition.temp > COLDEST:
        return []
    return [p for p in PREFIXES if f"{p}_vin_min_v" not in figures or f"{p}_delay_ps" not in figures]


def format_value(value):
    if value is None:
        return "-"
    return f"{value:.3g}" if abs(value) < 100 else f"{value:.0f}"


def _row(values):
    return " ".join(f"{v:<12}" if i == 0 else f"{v:>15}" for i, v in enumerate(values))


def write_table(rows, path, title):
    """Write the figures as CSV to path, and return them as a text table."""
    names = list(FIGURES)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["condition", "process", "vdd", "vddl", "temp"] + names)
        for condition, figures in rows:
            writer.writerow([condition.name, condition.process, condition.vdd, condition.vddl, condition.temp]
                            + [figures.get(n, "") for n in names])
    lines = [title]
    for cell, prefix in zip(CELLS, PREFIXES):
        lines += ["", f"{cell} ({prefix}_)", _row(["condition", *SHIFTER_FIGURES])]
        for condition, figures in rows:
            lines.append(_row([condition.name] + [format_value(figures.get(f"{prefix}_{f}")) for f in SHIFTER_FIGURES]))
    lines += ["", "edges of the delay (ps): the rising output after the DC state with A high and in the cycle,"
              " the falling output in the cycle"]
    lines.append(_row(["condition"] + [f"{p}_{e[:-3]}" for p in PREFIXES for e in EDGES]))
    for condition, figures in rows:
        lines.append(_row([condition.name] + [format_value(figures.get(f"{p}_{e}")) for p in PREFIXES for e in EDGES]))
    lines += ["", "ratios", _row(["condition", *RATIOS])]
    for condition, figures in rows:
        lines.append(_row([condition.name] + [format_value(figures.get(r)) for r in RATIOS]))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gatespacing.bench",
                                     description="Run the shifter bench at the conditions of rules/library.toml.")
    parser.add_argument("conditions", nargs="*", help="condition names (default: the list named by --set)")
    parser.add_argument("--set", default="corners", help="list of conditions in rules/library.toml")
    parser.add_argument("--netlist", default="schematic", choices=("schematic", "extracted"))
    parser.add_argument("--schematic", action="append", default=[], metavar="CELL",
                        help="take this cell's schematic with --netlist extracted, for a cell not drawn yet")
    parser.add_argument("--folder", default="build/corners", help="one run folder per condition under it")
    parser.add_argument("--csv", help="write the figures here")
    parser.add_argument("--table", help="write the printed table here")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)

    try:
        table = conditions()
        unknown = [n for n in args.conditions if n not in table]
        if unknown:
            raise BenchError(f"unknown conditions: {', '.join(unknown)}")
        chosen = [table[n] for n in args.conditions] if args.conditions else condition_set(args.set)
        cell_netlists(args.netlist, schematic=args.schematic)
    except BenchError as error:
        print(f"bench: {error}", file=sys.stderr)
        return 2

    folder = Path(args.folder)
    jobs = [(c, folder / c.name, {"netlist": args.netlist, "schematic": args.schematic}) for c in chosen]
    netlists = f"{args.netlist} netlists"
    if args.schematic and args.netlist != "schematic":
        netlists += f", with the schematic of {', '.join(args.schematic)}"
    print(f"bench: {len(jobs)} runs on the {netlists}, {args.jobs} at a time", file=sys.stderr)
    results = run_many(jobs, args.jobs)
    failed = [c.name for c, r in zip(chosen, results) if isinstance(r, BenchError)]
    rows = [(c, r) for c, r in zip(chosen, results) if not isinstance(r, BenchError)]
    title = (f"Generated by python -m gatespacing.bench (make corners): shifter bench on the {netlists}, "
             f"by condition of rules/library.toml. A dash is a figure that the bench did not print.")
    text = write_table(rows, args.csv or os.devnull, title)
    if args.table:
        Path(args.table).write_text(text)
    print(text)
    if failed:
        print(f"bench: runs failed at {', '.join(failed)}", file=sys.stderr)
        return 2
    cold = [f"{p} at {c.name}" for c, r in rows for p in cold_failures(c, r)]
    if cold:
        print(f"bench: no switching within the half period: {', '.join(cold)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
