"""Comparison with the kit's standard cells"""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from . import liberty
from .bench import BenchError, read_toml
from .liberty import LibertyError, Table
from .template import LIBRARY_FILE, ROOT

LIB_FOLDER = ROOT / "lib"
KIT_LIB = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "lib"
COUNTERPARTS = {
    "gr_inv_x1": "sg13g2_inv_1",
    "gr_inv_x4": "sg13g2_inv_4",
    "gr_buf_x2": "sg13g2_buf_2",
    "gr_nand2_x1": "sg13g2_nand2_1",
    "gr_nor2_x1": "sg13g2_nor2_1",
}
# Cells with an input and no output, compared by area, input capacitance and leakage
DIODE_COUNTERPARTS = {
    "gr_antenna": "sg13g2_antennanp",
}
DIODE_FIGURES = ("area_um2", "capacitance_ff", "leakage_nw")


@dataclass(frozen=True)
class Corner:
    name: str
    title: str
    ours: str
    kit: str


CORNERS = (
    Corner("typ", "typical", "gatespacing_typ_1p20V_27C.lib", "sg13g2_stdcell_typ_1p20V_25C.lib"),
    Corner("slow", "slow", "gatespacing_slow_1p08V_125C.lib", "sg13g2_stdcell_slow_1p08V_125C.lib"),
)
FIGURES = ("area_um2", "delay_ps", "slew_ps", "energy_fj", "leakage_nw")
THRESHOLDS = tuple(f"{kind}_threshold_pct_{edge}" for kind in ("input", "output", "slew_lower", "slew_upper")
                   for edge in ("rise", "fall")) + ("slew_derate_from_library",)


class CompareError(Exception):
    pass


@dataclass(frozen=True)
class Figure:
    value: float
    extrapolated: bool = False


def stated_point(library_file=LIBRARY_FILE):
    """Input slew in s and output load in F of [characterise] in rules/library.toml."""
    try:
        table = read_toml(library_file).get("characterise", {})
    except BenchError as error:
        raise CompareError(str(error)) from error
    point = []
    for key, scale in (("compare_slew_ns", 1e-9), ("compare_load_pf", 1e-12)):
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise CompareError(f"{library_file} states no positive [characterise] {key}")
        point.append(value * scale)
    return tuple(point)


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CompareError("PDK_ROOT is not set, so the kit's sg13g2_stdcell Liberty cannot be read")
    return Path(root) / KIT_LIB


def read_library(path):
    if not Path(path).is_file():
        raise CompareError(f"no Liberty file {path}")
    print(f"compare: reading {path}", file=sys.stderr)
    library = liberty.read(path)
    if library.kind != "library":
        raise CompareError(f"{path} holds {library.label()}, not a library group")
    return library


def pins(cell, direction):
    return [p for p in cell.all("pin") if p.get("direction") == direction]


def arc(cell):
    """Output pin, timing group and internal_power group of the arc from the cell's first input."""
    inputs = pins(cell, "input")
    outputs = pins(cell, "output")
    if not inputs or not outputs:
        raise LibertyError(f"{cell.where()}: {cell.label()} has no input or no output pin")
    source, output = inputs[0].name, outputs[0]
    found = []
    for kind in ("timing", "internal_power"):
        groups = [g for g in output.all(kind) if source in str(g.get("related_pin", "")).split()]
        if len(groups) != 1:
            raise LibertyError(f"{output.where()}: {cell.label()} has {len(groups)} {kind} groups from {source} "
                               f"to {output.name}, where one is read")
        found.append(groups[0])
    return output, found[0], found[1]


def lookup(library, group, kind, slew, load):
    """One table of a group at a point in the library's units."""
    found = group.first(kind)
    if found is None:
        raise LibertyError(f"{group.where()}: {group.label()} has no {kind}")
    table = Table(found, library)
    return Figure(table.at(slew=slew, load=load), not table.covers(slew=slew, load=load))


def worse(first, second):
    return first if first.value >= second.value else second


def leakage(cell):
    if "cell_leakage_power" in cell.attributes:
        return cell.number("cell_leakage_power")
    states = [g.number("value") for g in cell.all("leakage_power")]
    if not states:
        raise LibertyError(f"{cell.where()}: {cell.label()} has no cell_leakage_power and no leakage_power")
    return sum(states) / len(states)


def figures(library, cell, slew, load):
    """Figures of a cell in um2, ps, fJ and nW, at an input slew in s and an output load in F."""
    units = liberty.library_units(library)
    slew, load = slew / units.time, load / units.capacitance

    # read the arc at the point in the library's own units
    _, timing, power = arc(cell)
    delay = worse(*(lookup(library, timing, k, slew, load) for k in ("cell_rise", "cell_fall")))
    transition = worse(*(lookup(library, timing, k, slew, load) for k in ("rise_transition", "fall_transition")))
    energy = [lookup(library, power, k, slew, load) for k in ("rise_power", "fall_power")]

    # convert to the report's units
    return {
        "area_um2": Figure(cell.number("area")),
        "delay_ps": Figure(delay.value * units.time * 1e12, delay.extrapolated),
        "slew_ps": Figure(transition.value * units.time * 1e12, transition.extrapolated),
        "energy_fj": Figure(sum(e.value for e in energy) * units.energy * 1e15, any(e.extrapolated for e in energy)),
        "leakage_nw": Figure(leakage(cell) * units.leakage_power * 1e9),
    }


def has_output(cell):
    return bool(pins(cell, "output"))


def diode_figures(library, cell):
    """Area in um2, the capacitance of the one input in fF and the leakage in nW of a cell with no output."""
    inputs = pins(cell, "input")
    if len(inputs) != 1:
        raise LibertyError(f"{cell.where()}: {cell.label()} has {len(inputs)} inputs, not one")
    units = liberty.library_units(library)
    return {
        "area_um2": Figure(cell.number("area")),
        "capacitance_ff": Figure(inputs[0].number("capacitance") * units.capacitance * 1e15),
        "leakage_nw": Figure(leakage(cell) * units.leakage_power * 1e9),
    }


def compare_corner(ours, kit, slew, load):
    """Rows of (our cell, kit cell, our figures, kit figures), our gr_ cells without a logic output, and our gr_
    cells that the table of counterparts does not name."""
    rows = []
    wells = []
    unpaired = []
    for cell in ours.all("cell"):
        if not cell.name.startswith("gr_"):
            continue
        if cell.name in DIODE_COUNTERPARTS:
            counterpart = kit.first("cell", DIODE_COUNTERPARTS[cell.name])
            if counterpart is None:
                raise CompareError(f"{kit.source} has no cell {DIODE_COUNTERPARTS[cell.name]}, the counterpart of "
                                   f"{cell.name}")
            print(f"compare: {cell.name} against {counterpart.name}", file=sys.stderr)
            rows.append((cell.name, counterpart.name, diode_figures(ours, cell), diode_figures(kit, counterpart)))
            continue
        if not has_output(cell):
            wells.append(cell.name)
            continue
        if cell.name not in COUNTERPARTS:
            unpaired.append(cell.name)
            continue
        counterpart = kit.first("cell", COUNTERPARTS[cell.name])
        if counterpart is None:
            raise CompareError(f"{kit.source} has no cell {COUNTERPARTS[cell.name]}, the counterpart of {cell.name}")
        print(f"compare: {cell.name} against {counterpart.name}", file=sys.stderr)
        rows.append((cell.name, counterpart.name, figures(ours, cell, slew, load),
                     figures(kit, counterpart, slew, load)))
    return rows, wells, unpaired


def format_number(value):
    return f"{value:.4g}"


def ratio(ours, kit):
    return None if kit == 0 else ours / kit


def threshold(library, key):
    try:
        return float(library.get(key))
    except (TypeError, ValueError):
        return library.get(key)


def block(corner, ours, kit, rows):
    # state each side's supply and temperature
    conditions = []
    for library in (ours, kit):
        volts = library.number("nom_voltage") * liberty.library_units(library).voltage
        conditions.append((round(volts, 6), library.number("nom_temperature")))
    (our_vdd, our_temp), (kit_vdd, kit_temp) = conditions
    lines = [f"{corner.name}: ours {corner.ours} at {our_vdd:g} V and {our_temp:g} C, "
             f"kit {corner.kit} at {kit_vdd:g} V and {kit_temp:g} C"]
    if our_temp != kit_temp:
        lines.append(f"The {corner.title} corners differ by {abs(our_temp - kit_temp):g} C: ours is characterised at "
                     f"{our_temp:g} C, the kit's {corner.title} Liberty at {kit_temp:g} C.")
    if our_vdd != kit_vdd:
        lines.append(f"The {corner.title} corners differ in supply: ours is characterised at {our_vdd:g} V, "
                     f"the kit's {corner.title} Liberty at {kit_vdd:g} V.")
    differing = [k for k in THRESHOLDS if threshold(ours, k) != threshold(kit, k)]
    if differing:
        pairs = ", ".join(f"{k} {ours.get(k, 'unstated')} against {kit.get(k, 'unstated')}" for k in differing)
        lines.append(f"Note that the two files measure delay and slew at different points ({pairs}), "
                     "so those figures are not measured alike.")
    # tabulate both sides and their ratio
    lines.append(f"{'cell':<14}{'kit cell':<18}{'figure':<12}{'ours':>12}{'kit':>12}{'ours/kit':>10}")
    for name, counterpart, mine, theirs in rows:
        for figure in mine:
            values = []
            for found in (mine[figure], theirs[figure]):
                values.append(format_number(found.value) + ("*" if found.extrapolated else ""))
            quotient = ratio(mine[figure].value, theirs[figure].value)
            values.append("-" if quotient is None else f"{quotient:.3f}")
            lines.append(f"{name:<14}{counterpart:<18}{figure:<12}{values[0]:>12}{values[1]:>12}{values[2]:>10}")
    if not rows:
        lines.append("(no gr_ cell of ours has a counterpart yet)")
    return lines


def report(blocks, slew, load, library_file, wells, unpaired, others):
    """The report text; blocks are (corner, our library, kit library, rows)."""
    try:
        stated = Path(library_file).resolve().relative_to(ROOT)
    except ValueError:
        stated = library_file
    lines = [
        "Generated by python -m gatespacing.compare (make compare-kit): our gr_ cells against their counterparts "
        "in the kit's sg13g2_stdcell Liberty, read in place under $PDK_ROOT; rerun it rather than editing.",
        "",
        f"Every figure is read at an input slew of {slew * 1e9:g} ns and an output load of {load * 1e12:g} pF, "
        f"as [characterise] of {stated} states. The delay is the larger of cell_rise and cell_fall of the arc "
        "from the first input to the output, and the slew the larger of rise_transition and fall_transition. "
        "The energy is rise_power plus fall_power of that arc, and the leakage is cell_leakage_power, or the mean "
        "of the leakage_power states where a cell states none. Area is in um2. A cell with an input and no output, "
        "the antenna diode, is compared by its area, its input's capacitance and its leakage.",
    ]
    # add one block per corner
    extrapolated = False
    flagged = False
    for corner, ours, kit, rows in blocks:
        lines += [""] + block(corner, ours, kit, rows)
        for _, _, mine, theirs in rows:
            flagged = flagged or any(f.value == 0 for f in theirs.values())
            extrapolated = extrapolated or any(f.extrapolated for f in (*mine.values(), *theirs.values()))
    # note what the tables leave out
    notes = []
    if extrapolated:
        notes.append("A figure marked * lies outside the grid of its table and is extrapolated linearly.")
    if flagged:
        notes.append("A dash is a ratio over a kit figure of zero.")
    if wells:
        notes.append(f"{', '.join(wells)} {'has' if len(wells) == 1 else 'have'} no logic output and no kit "
                     "counterpart, because the kit ties the wells inside each of its cells.")
    if unpaired:
        notes.append(f"{', '.join(unpaired)} {'has' if len(unpaired) == 1 else 'have'} no counterpart in the table "
                     f"of gatespacing/compare.py and {'is' if len(unpaired) == 1 else 'are'} not compared.")
    if others:
        notes.append(f"Cells outside the gr_ family are not compared: {', '.join(others)}.")
    if notes:
        lines += [""] + notes
    return "\n".join(lines) + "\n"


def run(lib_folder, library_file):
    slew, load = stated_point(library_file)
    kit_lib = kit_folder()
    blocks = []
    wells, unpaired, others = [], [], []
    # compare corner by corner, gathering the cells left out of every corner
    for corner in CORNERS:
        ours = read_library(Path(lib_folder) / corner.ours)
        kit = read_library(kit_lib / corner.kit)
        rows, corner_wells, corner_unpaired = compare_corner(ours, kit, slew, load)
        blocks.append((corner, ours, kit, rows))
        for found, names in ((wells, corner_wells), (unpaired, corner_unpaired),
                             (others, [c.name for c in ours.all("cell") if not c.name.startswith("gr_")])):
            found += [n for n in names if n not in found]
    return report(blocks, slew, load, library_file, wells, unpaired, others)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gatespacing.compare",
                                     description="Compare the gr_ cells with their counterparts in the kit's "
                                                 "sg13g2_stdcell Liberty at the typical and slow corners.")
    parser.add_argument("--lib", default=str(LIB_FOLDER), help="folder of our Liberty files (default: lib)")
    parser.add_argument("--library", default=str(LIBRARY_FILE),
                        help="file whose [characterise] states the slew and load (default: rules/library.toml)")
    parser.add_argument("--table", help="also write the report to this file")
    arguments = parser.parse_args(argv)

    try:
        text = run(arguments.lib, arguments.library)
        if arguments.table:
            table = Path(arguments.table)
            table.parent.mkdir(parents=True, exist_ok=True)
            table.write_text(text)
            print(f"compare: wrote {table}", file=sys.stderr)
    except (CompareError, LibertyError, OSError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 2

    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
