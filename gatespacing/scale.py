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
from dataclasses import dataclass
from pathlib import Path

import gdstk

from . import qa
from .template import ROOT, snap

# Row cells of the mixed array, in the order they repeat along a row between its two ends
MIXED = ["gr_inv_x1", "gr_inv_x4", "gr_buf_x2", "gr_nand2_x1", "gr_nor2_x1", "gr_tap", "gr_fill", "ls_rsc_x1",
         "ls_rsc_x4", "ls_bm_x1"]
SIZES = [625, 2500, 10000]
MIXED_SLICES = 2500
DECKS = ["guard_ring", "domain_spacing", "slice_qa"]
KIT_DRC = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
STAMP = datetime.datetime(1970, 1, 1)


class ScaleError(Exception):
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


TIME_LINE = re.compile(r"^scale-time: (\d+(?:\.\d+)?) s, (\d+(?:\.\d+)?) s, (\d+(?:\.\d+)?) s, (\d+) kB$", re.M)


def timed(command, log):
    """Run a command under /usr/bin/time and return its wall time and CPU time in s, and the peak memory of its
    largest process in MB."""
    timer = shutil.which("time") or "/usr/bin/time"
    if not Path(timer).is_file():
        raise ScaleError("/usr/bin/time is missing, so peak memory cannot be measured")
    started = time.monotonic()
    result = subprocess.run([timer, "-f", "scale-time: %e s, %U s, %S s, %M kB", *command], capture_output=True, text=True)
    wall = time.monotonic() - started
    Path(log).write_text(result.stdout + result.stderr)
    found = TIME_LINE.findall(result.stderr)
    if result.returncode != 0 or not found:
        tail = "\n".join((result.stderr + result.stdout).strip().splitlines()[-6:])
        raise ScaleError(f"{command[0]} failed (exit {result.returncode}), log {log}:\n{tail}")
    _, user, system, memory = found[-1]
    return wall, float(user) + float(system), int(memory) / 1024.0


def kit_drc_command(gds, top, folder):
    if not KIT_DRC.is_file():
        raise ScaleError(f"the kit's DRC runner {KIT_DRC} is missing")
    return [sys.executable, str(KIT_DRC), f"--path={gds}", f"--topcell={top}", f"--run_dir={folder}", "--no_density"]


def kit_errors(folder):
    """Count the markers in the kit's report databases of one run. Every database must parse and hold its list
    of items, and every item its category."""
    reports = sorted(Path(folder).glob("*.lyrdb"))
    if not reports:
        raise ScaleError(f"the kit's DRC wrote no report in {folder}")
    total = 0
    for report in reports:
        try:
            root = qa.read_database(report)
        except qa.QaError as error:
            raise ScaleError(f"the kit's DRC: {error}") from error
        items = root.find("items")
        if items is None:
            raise ScaleError(f"the kit's DRC: {report} has no list of items")
        for number, item in enumerate(items, 1):
            if item.tag != "item" or not (item.findtext("category") or "").strip():
                raise ScaleError(f"the kit's DRC: {report} item {number} is not a marker with a category")
        total += len(items)
    return total


@dataclass
class Result:
    array: str
    slices: int
    tool: str
    seconds: float
    cpu_seconds: float
    memory_mb: float
    findings: int


def run_array(gds, top, slices, folder, threads, decks):
    results = []
    for deck in decks:
        print(f"scale: {deck} on {top} ({slices} slices)", file=sys.stderr)
        command = [sys.executable, "-m", "gatespacing.qa", deck, str(gds), "--reports", str(folder), "--quiet",
                   "--report-only", "--threads", str(threads)]
        seconds, cpu, memory = timed(command, folder / f"{top}.{deck}.log")
        findings, _ = qa.parse_report(folder / deck / f"{top}.lyrdb", qa.find_deck(deck))
        results.append(Result(top, slices, deck, seconds, cpu, memory, len(findings)))
    print(f"scale: kit DRC on {top}", file=sys.stderr)
    kit_folder = folder / f"{top}.kit"
    shutil.rmtree(kit_folder, ignore_errors=True)
    seconds, cpu, memory = timed(kit_drc_command(gds, top, kit_folder), folder / f"{top}.kit.log")
    results.append(Result(top, slices, "kit DRC", seconds, cpu, memory, kit_errors(kit_folder)))
    for result in results[-len(decks) - 1:]:
        print(f"scale: {result.tool} on {top}: {result.seconds:.1f} s, {result.cpu_seconds:.1f} s CPU, {result.memory_mb:.0f} MB, "
              f"{result.findings} findings", file=sys.stderr)
    return results


def table(results, threads, command):
    kit = {r.array: r.seconds for r in results if r.tool == "kit DRC"}
    lines = [
        f"Generated by {command}; rerun it rather than editing.",
        "",
        "Each deck and the kit's DRC on arrays of slices in rows of both flips, one run of each. The kit's DRC is",
        "run_drc.py --no_density as the kit sets it up: one process, with KLayout's threads on every core.",
        f"The guard-ring deck shares its work among {threads} runs; the other decks run once. The machine has "
        f"{os.cpu_count()} cores.",
        "Time is wall time, CPU is user and system time of every process, memory is the peak of the largest process.",
        "",
        f"{'array':<12} {'slices':>7}  {'tool':<15} {'time s':>8} {'CPU s':>8} {'memory MB':>10} {'us/slice':>9} "
        f"{'/ kit':>7} {'findings':>9}",
    ]
    for r in results:
        ratio = r.seconds / kit[r.array] if r.array in kit else float("nan")
        lines.append(f"{r.array:<12} {r.slices:>7}  {r.tool:<15} {r.seconds:>8.1f} {r.cpu_seconds:>8.1f} "
                     f"{r.memory_mb:>10.0f} {r.seconds / r.slices * 1e6:>9.0f} {ratio:>7.3f} {r.findings:>9}")
    lines += ["", "Targets on the 10,000-slice array: each deck at most 0.25 of the kit's DRC time, and each deck's time "
              "per slice at 10,000 slices at most 1.5 times that at 2,500."]
    lines += verdicts(results)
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
    parser.add_argument("--threads", type=int, default=os.cpu_count(), help="threads of each deck")
    parser.add_argument("--table", help="write the table to this file")
    arguments = parser.parse_args(argv)

    folder = Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)
    results = []
    try:
        sizes = [int(size) for size in arguments.sizes.split(",") if size]
        slices = read_slices(arguments.gds, sorted(set(MIXED + ["gr_end"])))
        height = qa.load(None).height
        arrays = [(f"gr_inv_{size}", grid_rows("gr_inv_x1", size)) for size in sizes]
        if arguments.mixed:
            arrays.append((f"mixed_{arguments.mixed}", mixed_rows(arguments.mixed)))
        for top, rows in arrays:
            gds = folder / f"{top}.gds"
            count = write_array(gds, top, slices, rows, height)
            print(f"scale: wrote {gds} ({count} slices in {len(rows)} rows)", file=sys.stderr)
            results += run_array(gds, top, count, folder, arguments.threads, DECKS)
    except (ScaleError, qa.QaError, ValueError) as error:
        print(f"scale: error: {error}", file=sys.stderr)
        return 2

    text = table(results, arguments.threads, "python -m gatespacing.scale (make scale)")
    print(text)
    if arguments.table:
        Path(arguments.table).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.table).write_text(text)
        print(f"scale: wrote {arguments.table}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
