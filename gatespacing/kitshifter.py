"""Kit level shifter runner"""

import argparse
import dataclasses
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

from . import bench
from .bench import BenchError
from .template import ROOT

DECK = ROOT / "benches" / "kit_levelshifter.sp"
CELL = "sg13g2_LevelUpInv"
KIT_IO = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_io"
KIT_NETLIST = KIT_IO / "spice" / "sg13g2_io.spi"
KIT_GDS = KIT_IO / "gds" / "sg13g2_io.gds"
RSC_CELL = "ls_rsc_x1"
RSC_GDS = Path("build") / "gds" / f"{RSC_CELL}.gds"

FIGURES = ("vin_min_v", "delay_ps", "energy_fj", "static_na")
EDGES = ("rise_dc_ps", "rise_cycle_ps", "fall_cycle_ps")
LEVELS = ("y_start_v", "y_dc_high_v", "y_cycle_rise_v", "y_cycle_low_v", "y_cycle_fall_v", "y_cycle_high_v")
NAMES = FIGURES + EDGES + LEVELS + ("vddl_v",)
NO_SWITCHING = "no switching"
# ls_rsc_x4's load in the paper's conditions; this deck has no such cell
OTHER_CELL_PARAMS = ("cload4",)
FIGURE_LINE = re.compile(r"^kit_(\w+)\s*=\s*(\S+)\s*$")


@dataclass(frozen=True)
class Result:
    condition: bench.Condition
    figures: dict
    switched: bool
    lowest: "Result | None" = None
    top: "Result | None" = None


def kit_file(relative, what):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError(f"PDK_ROOT is not set, so the kit's {what} cannot be read")
    path = Path(root) / relative
    if not path.is_file():
        raise BenchError(f"no {what} at {path}")
    return path


def thick_oxide_models():
    return kit_file(Path("ihp-sg13g2") / "libs.tech" / "ngspice" / "models" / "cornerMOShv.lib",
                    "thick-oxide models (cornerMOShv.lib)")


def kit_netlist():
    path = kit_file(KIT_NETLIST, "SPICE netlist of sg13g2_io")
    if not re.search(rf"^\.subckt\s+{CELL}\s", path.read_text(), re.M | re.I):
        raise BenchError(f"{path} holds no subcircuit {CELL}")
    return path


def header(condition):
    """The shifter bench's header under a title of its own, with the thick-oxide models added."""
    common = bench.header(condition).split("\n", 1)[1]
    lines = [
        f"* kit level shifter at {condition.name}: {condition.process}, {condition.vdd:g} V, "
        f"VDDL {condition.vddl:g} V, {condition.temp:g} C",
        common.rstrip("\n"),
        f".lib {thick_oxide_models()} {bench.MOS_SECTIONS[condition.process]}",
    ]
    return "\n".join(lines) + "\n"


def deck_condition(condition):
    params = {k: v for k, v in condition.params.items() if k not in OTHER_CELL_PARAMS}
    return dataclasses.replace(condition, params=params)


def parse(log):
    """Figures printed by the kit deck. Any ngspice error and any unreadable or repeated figure fails."""
    figures = bench.read_figures(log, NAMES, FIGURE_LINE, prefix="kit_")
    missing = [f"kit_{n}" for n in LEVELS + ("vddl_v",) if n not in figures]
    if missing:
        raise BenchError(f"the log lacks {', '.join(missing)}: the deck did not reach its end")
    return figures


def switches(figures, vdd):
    """True when the output levels of the figures run reach within 10% of both rails in the half period."""
    low, middle, high = 0.1 * vdd, 0.5 * vdd, 0.9 * vdd
    return (figures["y_start_v"] <= low and figures["y_dc_high_v"] >= high
            and figures["y_cycle_rise_v"] >= middle and figures["y_cycle_low_v"] <= low
            and figures["y_cycle_fall_v"] <= middle and figures["y_cycle_high_v"] >= high)


def run(condition, folder, deck=DECK, cells_text=None):
    """Figures of one run of the kit deck at a condition in its own folder, and whether the cell switched.

    cells_text, where given, stands in for the kit's netlist.
    """
    condition = deck_condition(condition)
    text = header(condition)
    text += f".include {kit_netlist()}\n" if cells_text is None else cells_text
    text += bench.deck_body(condition, deck)
    log, _ = bench.run_ngspice(text, folder, condition.name)
    figures = parse(log)

    # hold the deck's judgement of switching to this one
    switched = switches(figures, condition.vdd)
    if switched != ("delay_ps" in figures):
        raise BenchError(f"the deck and the runner disagree on switching at {condition.name}, "
                         f"see {Path(folder) / 'run.log'}")
    if abs(figures["vddl_v"] - condition.vddl) > 1e-6:
        raise BenchError(f"the deck ran at VDDL {figures['vddl_v']:g} V, not {condition.vddl:g} V")
    return figures, switched


def sweep_top(condition, deck=DECK):
    """The highest input level of the sweep, the condition's own or the deck's."""
    if "sweep_to" in condition.params:
        return float(condition.params["sweep_to"])
    found = re.findall(r"^\.param\b.*\bsweep_to=(\S+)", Path(deck).read_text(), re.M)
    if len(found) != 1:
        raise BenchError(f"{deck} has no single .param sweep_to")
    return float(found[0])


def level_condition(condition, level):
    """The condition with VDDL at an input level, and a sweep of that one level."""
    level = round(level, 3)
    params = {**condition.params, "sweep_from": level, "sweep_to": level}
    return dataclasses.replace(condition, vddl=level, params=params)


def characterise(condition, folder):
    """Figures at the condition's VDDL and, where the cell does not switch there, at the lowest VDDL that does.

    Where no level of the sweep switches, the top of the sweep is run for its output levels instead.
    """
    folder = Path(folder)
    figures, switched = run(condition, folder / "vddl")
    print(f"kit: {condition.name} {'switches' if switched else 'does not switch'} at VDDL {condition.vddl:g} V",
          file=sys.stderr)
    result = Result(condition, figures, switched)
    if switched:
        return result
    if "vin_min_v" in figures:
        added = level_condition(condition, figures["vin_min_v"])
        print(f"kit: {condition.name} again at VDDL {added.vddl:g} V, the lowest input level that switched",
              file=sys.stderr)
        return dataclasses.replace(result, lowest=Result(added, *run(added, folder / "lowest")))
    added = level_condition(condition, sweep_top(condition))
    print(f"kit: {condition.name} switches at no level of the sweep, so its output levels are read at "
          f"VDDL {added.vddl:g} V", file=sys.stderr)
    return dataclasses.replace(result, top=Result(added, *run(added, folder / "top")))


def characterise_many(conditions, folder, workers):
    """Characterise at each condition on a pool, in order. Errors come back as BenchError."""
    results = bench.on_pool(lambda condition: characterise(condition, Path(folder) / condition.name), conditions, workers)
    for condition, result in zip(conditions, results):
        if isinstance(result, BenchError):
            print(f"kit: {condition.name} failed: {result}", file=sys.stderr)
    return results


def bounding_box(path, name):
    """Width and height in um of a cell's bounding box in a GDS file."""
    if not Path(path).is_file():
        raise BenchError(f"no GDS file {path}")
    try:
        library = gdstk.read_gds(str(path))
    except (OSError, RuntimeError) as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    cells = [c for c in library.cells if c.name == name]
    if len(cells) != 1:
        raise BenchError(f"{path} holds {len(cells)} cells named {name}, where one is read")
    box = cells[0].bounding_box()
    if box is None:
        raise BenchError(f"cell {name} in {path} is empty")
    scale = library.unit / 1e-6
    (left, bottom), (right, top) = box
    return (right - left) * scale, (top - bottom) * scale


def cell_text(result, name):
    value = result.figures.get(name)
    if value is None or (name != "vin_min_v" and not result.switched):
        return NO_SWITCHING
    return bench.format_value(value)


def level_text(value):
    text = f"{value:.3f}"
    return "0.000" if text == "-0.000" else text


def _row(values):
    return " ".join(f"{v:<22}" if i == 0 else f"{v:>14}" for i, v in enumerate(values))


def write_table(results, areas, title):
    """The figures of every condition, the added runs at the lowest VDDL, the edges and the areas as text."""
    rows = []
    for result in results:
        rows.append((result.condition.name, result))
        if result.lowest is not None:
            rows.append((f"{result.condition.name} lowest", result.lowest))

    lines = [title, "", _row(["condition", "vdd_v", "vddl_v", *FIGURES])]
    for label, result in rows:
        condition = result.condition
        lines.append(_row([label, f"{condition.vdd:g}", f"{condition.vddl:g}"]
                          + [cell_text(result, n) for n in FIGURES]))
    unswept = [r for r in results if r.top is not None]
    if unswept:
        lines += ["", f"No input level of the sweep switches at {', '.join(r.condition.name for r in unswept)}, "
                      f"so these have no run at a lower VDDL. Their rows named top in the output levels are "
                      f"runs at the top of the sweep."]

    lines += ["", "edges of the delay (ps): the rising output after the DC state with the input high and in the "
                  "cycle, the falling output in the cycle", _row(["condition", *(e[:-3] for e in EDGES)])]
    for label, result in rows:
        lines.append(_row([label] + [cell_text(result, e) for e in EDGES]))

    lines += ["", "output levels (V) of the run at the row's VDDL, on which switching is judged, and of a run at "
                  "the top of the sweep where no level switched",
              _row(["condition", "vddl_v", *(n[:-2] for n in LEVELS)])]
    tops = [(f"{r.condition.name} top", r.top) for r in results if r.top is not None]
    for label, result in rows + tops:
        lines.append(_row([label, f"{result.condition.vddl:g}"] + [level_text(result.figures[n]) for n in LEVELS]))

    lines += ["", "bounding boxes", _row(["cell", "width_um", "height_um", "area_um2"])]
    for name, (width, height) in areas.items():
        lines.append(_row([name, f"{width:.2f}", f"{height:.2f}", f"{width * height:.2f}"]))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gatespacing.kitshifter",
                                     description=f"Run the kit's {CELL} at the shifter bench's conditions.")
    parser.add_argument("conditions", nargs="*", help="condition names (default: the list named by --set)")
    parser.add_argument("--set", default="corners", help="list of conditions in rules/library.toml")
    parser.add_argument("--folder", default="build/corners/kit", help="one run folder per condition under it")
    parser.add_argument("--table", help="write the printed table here")
    parser.add_argument("--rsc-gds", default=str(ROOT / RSC_GDS), help=f"GDS of {RSC_CELL} for the area")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at a time")
    args = parser.parse_args(argv)

    # refuse missing inputs before any run
    try:
        table = bench.conditions()
        unknown = [n for n in args.conditions if n not in table]
        if unknown:
            raise BenchError(f"unknown conditions: {', '.join(unknown)}")
        chosen = [table[n] for n in args.conditions] if args.conditions else bench.condition_set(args.set)
        thick_oxide_models()
        kit_netlist()
        areas = {CELL: bounding_box(kit_file(KIT_GDS, "GDS of sg13g2_io"), CELL),
                 RSC_CELL: bounding_box(args.rsc_gds, RSC_CELL)}
    except BenchError as error:
        print(f"kit: {error}", file=sys.stderr)
        return 2

    print(f"kit: {CELL} at {len(chosen)} conditions, {args.jobs} at a time", file=sys.stderr)
    results = characterise_many(chosen, args.folder, args.jobs)
    failed = [c.name for c, r in zip(chosen, results) if isinstance(r, BenchError)]
    if failed:
        print(f"kit: runs failed at {', '.join(failed)}", file=sys.stderr)
        return 2

    rsc_gds = Path(args.rsc_gds).resolve()
    rsc_gds = rsc_gds.relative_to(ROOT) if rsc_gds.is_relative_to(ROOT) else rsc_gds.name
    title = (f"Generated by python -m gatespacing.kitshifter (make corners): the kit's {CELL} of sg13g2_io, "
             f"read in place under $PDK_ROOT, by condition of rules/library.toml, with the condition's VDDL on vdd "
             f"and its VDD on iovdd. \"{NO_SWITCHING}\" is a figure where the output does not reach within 10% "
             f"of both rails in the half period, and a row named lowest repeats its condition at the lowest "
             f"input level that switched, with VDDL at that level. Bounding boxes are of every layer, the kit "
             f"cell's from the kit's sg13g2_io.gds and {RSC_CELL}'s from {rsc_gds}.")
    text = write_table(results, areas, title)
    if args.table:
        Path(args.table).write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
