"""Deck scale benchmark"""

import argparse
import datetime
import math
import os
import re
import shutil
import subprocess
import sys
import time
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import gdstk
import klayout.db as klayout

from . import qa
from .template import ROOT, snap

# Row cells of the mixed array, in the order they repeat along a row between its two ends
MIXED = ["gr_inv_x1", "gr_inv_x4", "gr_buf_x2", "gr_nand2_x1", "gr_nor2_x1", "gr_tap", "gr_fill", "ls_rsc_x1",
         "ls_rsc_x4", "ls_bm_x1"]
SIZES = [625, 2500, 10000]
MIXED_SLICES = 2500
DECKS = ["guard_ring", "domain_spacing", "slice_qa"]
KIT_DECKS = ["guard_ring", "guard_ring_antenna", "domain_spacing", "slice_qa"]
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"
KIT_DRC = KIT / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
KIT_LAYOUTS = [KIT / "libs.ref" / "sg13g2_io" / "gds" / "sg13g2_io.gds",
               KIT / "libs.ref" / "sg13g2_sram" / "gds" / "RM_IHPSG13_1P_64x64_c2_bm_bist.gds",
               KIT / "libs.ref" / "sg13g2_sram" / "gds" / "RM_IHPSG13_1P_1024x32_c2_bm_bist.gds"]
TIMEOUT = 1800
SHARE = 0.25
STAMP = datetime.datetime(1970, 1, 1)


class ScaleError(Exception):
    pass


class TimedOut(ScaleError):
    pass


def read_slices(gds_folder, names):
    """The drawn slices by name, each from its own GDS of make cells."""
    slices = {}
    for name in names:
        path = Path(gds_folder) / f"{name}.gds"
        if not path.is_file():
            raise ScaleError(f"no layout {path}; run make cells first")
        library = gdstk.read_gds(str(path))
        found = {cell.name: cell for cell in library.cells}
        if name not in found:
            raise ScaleError(f"{path} holds no cell {name}")
        slices[name] = found[name]
    return slices


def slice_width(cell):
    """Width of a slice from its prBoundary (189/4)."""
    boxes = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (189, 4)]
    if not boxes:
        raise ScaleError(f"{cell.name} has no prBoundary")
    (x0, _), (x1, _) = boxes[0]
    return snap(x1 - x0)


def array(name, slices, rows, height, flat=(), shifts=None):
    """A top cell of rows of slices. rows is a list of lists of cell names; row r sits on y = r * height, flipped
    about x when r is odd, and every odd slice of a row is mirrored about y. The slices at the (row, index) places
    in flat are drawn into the top cell rather than placed, and shifts moves a slice along its row."""
    top = gdstk.Cell(name)
    shifts = shifts or {}
    widths = {cell: slice_width(slices[cell]) for row in rows for cell in row}
    for number, row in enumerate(rows):
        flipped = number % 2 == 1
        y = snap((number + 1) * height) if flipped else snap(number * height)
        x = 0.0
        for index, cell in enumerate(row):
            width = widths[cell]
            mirrored = index % 2 == 1
            left = snap(x + shifts.get((number, index), 0.0))
            # MX flips about x; R180 is MX mirrored about y; MY mirrors an upright slice about y
            if flipped and mirrored:
                reference = gdstk.Reference(slices[cell], (snap(left + width), y), rotation=math.pi)
            elif flipped:
                reference = gdstk.Reference(slices[cell], (left, y), x_reflection=True)
            elif mirrored:
                reference = gdstk.Reference(slices[cell], (snap(left + width), y), rotation=math.pi, x_reflection=True)
            else:
                reference = gdstk.Reference(slices[cell], (left, y))
            if (number, index) in flat:
                top.add(*reference.get_polygons(), *reference.get_labels())
            else:
                top.add(reference)
            x = snap(x + width)
    return top


def grid_rows(cell, count):
    """A square count of one slice, as rows of equal length."""
    side = math.isqrt(count)
    if side * side != count:
        raise ScaleError(f"{count} slices do not make a square array")
    return [[cell] * side for _ in range(side)]


def mixed_rows(count):
    """About count slices of every row cell, in rows that start and end with gr_end."""
    per_row = 2 + len(MIXED) * 5
    rows = math.ceil(count / per_row)
    return [["gr_end"] + [MIXED[(i + r) % len(MIXED)] for i in range(per_row - 2)] + ["gr_end"] for r in range(rows)]


def write_array(path, name, slices, rows, height):
    library = gdstk.Library("gatespacing_scale", unit=1e-6, precision=1e-9)
    used = {cell for row in rows for cell in row}
    for cell in sorted(used):
        library.add(slices[cell])
    library.add(array(name, slices, rows, height))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path), timestamp=STAMP)
    return sum(len(row) for row in rows)


# The kit's runner exits 1 when it finds violations, and says so
KIT_FINDINGS = re.compile(r"KLayout DRC Check Failed: Violations were detected")
TIME_LINE = re.compile(r"^scale-time: (\d+(?:\.\d+)?) s, (\d+(?:\.\d+)?) s, (\d+(?:\.\d+)?) s, (\d+) kB$", re.M)


def timed(command, log, timeout=None, findings_exit=None):
    """Run a command under /usr/bin/time and return its wall time and CPU time in s, and the peak memory of its
    largest process in MB. A run longer than timeout seconds is stopped and raises TimedOut. Exit 1 counts as
    finished when the output matches findings_exit."""
    timer = shutil.which("time") or "/usr/bin/time"
    if not Path(timer).is_file():
        raise ScaleError("/usr/bin/time is missing, so peak memory cannot be measured")
    line = [timer, "-f", "scale-time: %e s, %U s, %S s, %M kB", *command]

    # Stop the whole process group, because the deck's KLayout runs sit below the driver
    if timeout is not None:
        stopper = shutil.which("timeout")
        if stopper is None:
            raise ScaleError("timeout is missing, so a run cannot be bounded")
        line = [stopper, "--kill-after=30", str(timeout), *line]
    started = time.monotonic()
    result = subprocess.run(line, capture_output=True, text=True)
    wall = time.monotonic() - started
    Path(log).write_text(result.stdout + result.stderr)
    if timeout is not None and result.returncode in (124, 137) and wall >= timeout:
        raise TimedOut(f"{command[0]} timed out after {timeout} s and was stopped, log {log}")
    found = TIME_LINE.findall(result.stderr)
    finished = result.returncode == 0 or (result.returncode == 1 and findings_exit is not None
                                          and findings_exit.search(result.stdout + result.stderr))
    if not finished or not found:
        tail = "\n".join((result.stderr + result.stdout).strip().splitlines()[-6:])
        raise ScaleError(f"{command[0]} failed (exit {result.returncode}), log {log}:\n{tail}")
    _, user, system, memory = found[-1]
    return wall, float(user) + float(system), int(memory) / 1024.0


def kit_drc_command(gds, top, folder):
    if not KIT_DRC.is_file():
        raise ScaleError(f"the kit's DRC runner {KIT_DRC} is missing")
    line = [sys.executable, str(KIT_DRC), f"--path={gds}", f"--run_dir={folder}", "--no_density"]
    return line + [f"--topcell={top}"] if top else line


def kit_counts(folder):
    """Markers by category in the kit's report databases of one run. Every database must parse and hold its list
    of items, and every item its category."""
    reports = sorted(Path(folder).glob("*.lyrdb"))
    if not reports:
        raise ScaleError(f"the kit's DRC wrote no report in {folder}")
    counts = Counter()
    for report in reports:
        try:
            root = qa.read_database(report)
        except qa.QaError as error:
            raise ScaleError(f"the kit's DRC: {error}") from error
        items = root.find("items")
        if items is None:
            raise ScaleError(f"the kit's DRC: {report} has no list of items")
        for number, item in enumerate(items, 1):
            category = (item.findtext("category") or "").strip()
            if item.tag != "item" or not category:
                raise ScaleError(f"the kit's DRC: {report} item {number} is not a marker with a category")
            counts[category.strip("'")] += 1
    return counts


def kit_errors(folder):
    """Count the markers in the kit's report databases of one run."""
    return sum(kit_counts(folder).values())


def flat_shapes(gds):
    """The top cell of a layout and its shapes on every layer as if it were flattened, each cell's shapes counted
    once for every placement of the cell below the tops."""
    layout = klayout.Layout()
    layout.read(str(gds))
    tops = [cell.name for cell in layout.top_cells()]
    placed = Counter({index: 1 for index in layout.each_top_cell()})
    layers = list(layout.layer_indexes())
    total = 0
    for index in layout.each_cell_top_down():
        if not placed[index]:
            continue
        cell = layout.cell(index)
        total += placed[index] * sum(cell.shapes(layer).size() for layer in layers)
        for instance in cell.each_inst():
            copies = instance.na * instance.nb if instance.is_regular_array() else 1
            placed[instance.cell_index] += placed[index] * copies
    return (tops[0] if len(tops) == 1 else None), total


@dataclass
class Result:
    array: str
    slices: int
    tool: str
    seconds: float
    cpu_seconds: float
    memory_mb: float
    findings: int


def deck_command(deck, gds, folder, threads):
    """The driver's command line of one deck, with its own default of runs unless threads is given."""
    line = [sys.executable, "-m", "gatespacing.qa", deck, str(gds), "--reports", str(folder), "--quiet",
            "--report-only"]
    return line + ["--threads", str(threads)] if threads else line


def run_array(gds, top, slices, folder, threads, decks, timeout=TIMEOUT):
    results = []
    for deck in decks:
        print(f"scale: {deck} on {top} ({slices} slices)", file=sys.stderr)
        seconds, cpu, memory = timed(deck_command(deck, gds, folder, threads), folder / f"{top}.{deck}.log", timeout)
        findings, _ = qa.parse_report(folder / deck / f"{top}.lyrdb", qa.find_deck(deck))
        results.append(Result(top, slices, deck, seconds, cpu, memory, len(findings)))
    print(f"scale: kit DRC on {top}", file=sys.stderr)
    kit_folder = folder / f"{top}.kit"
    shutil.rmtree(kit_folder, ignore_errors=True)
    seconds, cpu, memory = timed(kit_drc_command(gds, top, kit_folder), folder / f"{top}.kit.log", timeout,
                                 KIT_FINDINGS)
    results.append(Result(top, slices, "kit DRC", seconds, cpu, memory, kit_errors(kit_folder)))
    for result in results[-len(decks) - 1:]:
        print(f"scale: {result.tool} on {top}: {result.seconds:.1f} s, {result.cpu_seconds:.1f} s CPU, {result.memory_mb:.0f} MB, "
              f"{result.findings} findings", file=sys.stderr)
    return results


READ_ERROR = re.compile(r"^.*in Layout(?:::|\.)read.*$", re.M)
STATES = {"timed out": "timed out", "unreadable": "could not read the layout", "failed": "failed"}


@dataclass
class Run:
    """One tool on one kit layout. status is done, timed out, unreadable or failed, and only a run that is done
    has its figures."""
    layout: str
    tool: str
    status: str
    seconds: float = 0.0
    cpu_seconds: float = 0.0
    memory_mb: float = 0.0
    rules: dict = field(default_factory=dict)
    detail: str = ""


@dataclass
class KitLayout:
    name: str
    top: str | None
    shapes: int | None
    runs: list


def measure(layout, tool, command, log, timeout, count, findings_exit=None):
    """Run one tool on a kit layout and count its findings by rule. A time-out, a layout that the tool cannot read
    and any other failure are kept as the run's status rather than stopping the benchmark."""
    try:
        seconds, cpu, memory = timed(command, log, timeout, findings_exit)
        return Run(layout, tool, "done", seconds, cpu, memory, count())
    except TimedOut:
        return Run(layout, tool, "timed out", detail=f"stopped after {timeout} s")
    except (ScaleError, qa.QaError) as error:
        text = Path(log).read_text() if Path(log).is_file() else ""
        unread = READ_ERROR.search(text)
        if unread:
            return Run(layout, tool, "unreadable", detail=unread.group(0).strip())
        return Run(layout, tool, "failed", detail=str(error).splitlines()[0].rstrip(":"))


def run_layout(gds, folder, threads, decks, timeout):
    """Every deck and the kit's DRC on one kit layout, read in place."""
    gds = Path(gds)
    if not gds.is_file():
        raise ScaleError(f"no such layout: {gds}; is PDK_ROOT set to the kit?")
    name = gds.stem
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    try:
        top, shapes = flat_shapes(gds)
        print(f"scale: {gds.name} has {shapes} flat shapes under {top}", file=sys.stderr)
    except RuntimeError as error:
        top, shapes = None, None
        print(f"scale: {gds.name} cannot be read: {error}", file=sys.stderr)

    runs = []
    for deck in decks:
        print(f"scale: {deck} on {gds.name}", file=sys.stderr)
        report = folder / deck / f"{name}.lyrdb"
        report.unlink(missing_ok=True)
        runs.append(measure(name, deck, deck_command(deck, gds, folder, threads), folder / f"{deck}.log", timeout,
                            lambda deck=deck, report=report: qa.count(qa.parse_report(report, qa.find_deck(deck))[0],
                                                                      qa.find_deck(deck))))
    print(f"scale: kit DRC on {gds.name}", file=sys.stderr)
    kit_folder = folder / "kit"
    shutil.rmtree(kit_folder, ignore_errors=True)
    runs.append(measure(name, "kit DRC", kit_drc_command(gds, top, kit_folder), folder / "kit.log", timeout,
                        lambda: dict(sorted(kit_counts(kit_folder).items())), KIT_FINDINGS))
    for run in runs:
        figures = (f"{run.seconds:.1f} s, {run.cpu_seconds:.1f} s CPU, {run.memory_mb:.0f} MB, "
                   f"{sum(run.rules.values())} findings" if run.status == "done" else f"{run.status}, {run.detail}")
        print(f"scale: {run.tool} on {gds.name}: {figures}", file=sys.stderr)
    return KitLayout(gds.name, top, shapes, runs)


def kit_table(layouts, timeout):
    """Lines of the kit layouts' section: flat shapes, the figures of every run, findings by rule and verdicts."""
    lines = [
        "The kit's layouts, read in place under $PDK_ROOT. The flat shapes are those of every layer, each cell's",
        "counted once for every placement, as the klayout module reads the layout. A run is stopped after "
        f"{timeout} s.",
        "",
        f"{'layout':<38} {'top cell':<34} {'flat shapes':>12}",
    ]
    for layout in layouts:
        shapes = f"{layout.shapes}" if layout.shapes is not None else "unreadable"
        lines.append(f"{layout.name:<38} {layout.top or '-':<34} {shapes:>12}")
    lines += ["", f"{'layout':<34} {'tool':<19} {'time s':>8} {'CPU s':>8} {'memory MB':>10} {'us/shape':>9} "
              f"{'/ kit':>7} {'findings':>9}"]
    for layout in layouts:
        kit = kit_run(layout)
        for run in layout.runs:
            if run.status != "done":
                lines.append(f"{run.layout:<34} {run.tool:<19} {STATES[run.status]}: {run.detail}")
                continue
            per_shape = f"{run.seconds / layout.shapes * 1e6:.2f}" if layout.shapes else "-"
            ratio = f"{run.seconds / kit.seconds:.3f}" if kit and kit.status == "done" else "-"
            lines.append(f"{run.layout:<34} {run.tool:<19} {run.seconds:>8.1f} {run.cpu_seconds:>8.1f} "
                         f"{run.memory_mb:>10.0f} {per_shape:>9} {ratio:>7} {sum(run.rules.values()):>9}")

    lines += ["", "Findings by rule of each run that finished (the kit's DRC by category, those with findings only):"]
    for layout in layouts:
        for run in layout.runs:
            if run.status != "done":
                lines.append(f"{run.layout} {run.tool}: not counted, the run {STATES[run.status]}")
                continue
            shown = {rule: number for rule, number in run.rules.items() if number or run.tool != "kit DRC"}
            counts = ", ".join(f"{rule} {number}" for rule, number in shown.items()) or "no findings"
            lines.append(f"{run.layout} {run.tool}: {counts}")

    lines += ["", f"Target on the kit's layouts: each deck at most {SHARE} of the kit's DRC time on each layout."]
    lines += kit_verdicts(layouts, timeout)
    return lines


def kit_run(layout):
    return next((run for run in layout.runs if run.tool == "kit DRC"), None)


def kit_verdicts(layouts, timeout):
    """Each deck on each kit layout against the share of the kit's DRC time, or why it was not judged, and the
    target over all of them."""
    lines = []
    missed, unjudged, total = 0, 0, 0
    for layout in layouts:
        kit = kit_run(layout)
        for run in [run for run in layout.runs if run.tool != "kit DRC"]:
            total += 1
            name = f"{run.layout} {run.tool}"
            if run.status in ("unreadable", "failed"):
                unjudged += 1
                lines.append(f"{name}: not judged, the run {STATES[run.status]}")
            elif kit is None or kit.status != "done":
                unjudged += 1
                lines.append(f"{name}: not judged, the kit's DRC {STATES[kit.status] if kit else 'was not run'}")
            elif run.status == "done":
                ratio = run.seconds / kit.seconds
                met = ratio <= SHARE
                missed += not met
                lines.append(f"{name}: {ratio:.3f} of the kit's DRC ({'met' if met else 'missed'})")
            elif timeout / kit.seconds >= SHARE:
                missed += 1
                lines.append(f"{name}: timed out after {timeout} s, more than {timeout / kit.seconds:.3f} of the "
                             f"kit's DRC (missed)")
            else:
                unjudged += 1
                lines.append(f"{name}: not judged, the run timed out after {timeout} s")
    unjudged_text = f", and {unjudged} were not judged" if unjudged else ""
    if missed:
        lines.append(f"Kit layouts: target missed by {missed} of {total} deck runs{unjudged_text}.")
    elif unjudged or not total:
        lines.append(f"Kit layouts: target not judged, {unjudged} of {total} deck runs could not be judged.")
    else:
        lines.append(f"Kit layouts: target met, {total} of {total} deck runs within {SHARE} of the kit's DRC.")
    return lines


def table(results, threads, command, layouts=(), timeout=TIMEOUT):
    kit = {r.array: r.seconds for r in results if r.tool == "kit DRC"}
    runs = (f"The guard-ring decks share their work among {threads} runs; the other decks run once." if threads else
            "Each deck runs with the driver's own default of runs, as python -m gatespacing.qa chooses it without "
            "--threads.")
    lines = [
        f"Generated by {command}; rerun it rather than editing.",
        "",
        "Each deck and the kit's DRC on arrays of slices and on the kit's layouts, one run of each. The kit's DRC is",
        "run_drc.py --no_density as the kit sets it up: one process, with KLayout's threads on every core.",
        runs,
        f"The machine has {os.cpu_count()} cores.",
        "Time is wall time, CPU is user and system time of every process, memory is the peak of the largest process.",
    ]
    if results:
        lines += [
            "",
            "Arrays of slices in rows of both flips.",
            "",
            f"{'array':<12} {'slices':>7}  {'tool':<15} {'time s':>8} {'CPU s':>8} {'memory MB':>10} {'us/slice':>9} "
            f"{'/ kit':>7} {'findings':>9}",
        ]
        for r in results:
            ratio = r.seconds / kit[r.array] if r.array in kit else float("nan")
            lines.append(f"{r.array:<12} {r.slices:>7}  {r.tool:<15} {r.seconds:>8.1f} {r.cpu_seconds:>8.1f} "
                         f"{r.memory_mb:>10.0f} {r.seconds / r.slices * 1e6:>9.0f} {ratio:>7.3f} {r.findings:>9}")
        lines += ["", "Targets on the 10,000-slice array: each deck at most 0.25 of the kit's DRC time, and each "
                  "deck's time per slice at 10,000 slices at most 1.5 times that at 2,500."]
        lines += verdicts(results)
    if layouts:
        lines += [""] + kit_table(layouts, timeout)
    return "\n".join(lines) + "\n"


def verdicts(results):
    """Each deck against both targets, or why it was not judged."""
    kit = {r.array: r.seconds for r in results if r.tool == "kit DRC"}
    by = {(r.array, r.tool): r for r in results}
    lines = []
    for deck in [tool for tool in dict.fromkeys(r.tool for r in results) if tool != "kit DRC"]:
        big, middle = by.get(("gr_inv_10000", deck)), by.get(("gr_inv_2500", deck))
        if big is None or middle is None or big.array not in kit:
            lines.append(f"{deck}: not judged, the 2,500 and 10,000-slice arrays and the kit's run were not all made")
            continue
        ratio = big.seconds / kit[big.array]
        growth = (big.seconds / big.slices) / (middle.seconds / middle.slices)
        lines.append(f"{deck}: {ratio:.3f} of the kit's DRC ({'met' if ratio <= 0.25 else 'missed'}), "
                     f"time per slice grows {growth:.2f} times ({'met' if growth <= 1.5 else 'missed'})")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gatespacing.scale")
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds"), help="folder of the drawn slices")
    parser.add_argument("--folder", default=str(ROOT / "build" / "scale"), help="folder for arrays and reports")
    parser.add_argument("--sizes", default=",".join(map(str, SIZES)), help="gr_inv_x1 array sizes, each a square")
    parser.add_argument("--mixed", type=int, default=MIXED_SLICES, help="slices of the mixed array (0 leaves it out)")
    parser.add_argument("--layouts", nargs="*", default=[str(path) for path in KIT_LAYOUTS],
                        help="kit layouts, read in place (default: the IO library and two SRAM macros; none leaves "
                             "them out)")
    parser.add_argument("--decks", help="decks to run, comma separated (default: three on the arrays, four on the "
                                        "kit's layouts)")
    parser.add_argument("--threads", type=int, help="runs of a deck that can share its work (default: the driver's)")
    parser.add_argument("--timeout", type=int, default=TIMEOUT, help="seconds allowed for one run of a tool")
    parser.add_argument("--table", help="write the table to this file")
    arguments = parser.parse_args(argv)

    folder = Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)
    if arguments.table:
        Path(arguments.table).unlink(missing_ok=True)
    results, layouts = [], []
    try:
        if arguments.timeout < 1:
            raise ScaleError(f"--timeout must be at least 1 s, not {arguments.timeout}")
        chosen = [deck for deck in (arguments.decks or "").split(",") if deck]
        for deck in chosen:
            qa.find_deck(deck)
        sizes = [int(size) for size in arguments.sizes.split(",") if size]
        arrays = [(f"gr_inv_{size}", grid_rows("gr_inv_x1", size)) for size in sizes]
        if arguments.mixed:
            arrays.append((f"mixed_{arguments.mixed}", mixed_rows(arguments.mixed)))
        if arrays:
            slices = read_slices(arguments.gds, sorted(set(MIXED + ["gr_end"])))
            height = qa.load(None).height
        for top, rows in arrays:
            gds = folder / f"{top}.gds"
            count = write_array(gds, top, slices, rows, height)
            print(f"scale: wrote {gds} ({count} slices in {len(rows)} rows)", file=sys.stderr)
            results += run_array(gds, top, count, folder, arguments.threads, chosen or DECKS, arguments.timeout)
        for gds in arguments.layouts:
            layouts.append(run_layout(gds, folder / "kit", arguments.threads, chosen or KIT_DECKS, arguments.timeout))
    except (ScaleError, qa.QaError, ValueError) as error:
        print(f"scale: error: {error}", file=sys.stderr)
        return 2

    text = table(results, arguments.threads, "python -m gatespacing.scale (make scale)", layouts, arguments.timeout)
    print(text)
    if arguments.table:
        Path(arguments.table).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.table).write_text(text)
        print(f"scale: wrote {arguments.table}", file=sys.stderr)

    # Exit 1 when a run on a kit layout gave no figures, which the table states
    unmeasured = [run for layout in layouts for run in layout.runs if run.status != "done"]
    for run in unmeasured:
        print(f"scale: {run.tool} on {run.layout} {run.status}: {run.detail}", file=sys.stderr)
    return 1 if unmeasured else 0


if __name__ == "__main__":
    sys.exit(main())
