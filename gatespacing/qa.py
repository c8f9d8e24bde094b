"""QA deck driver"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
import xml.etree.ElementTree as ElementTree
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .tech import TechError, load_rules
from .template import LIBRARY_FILE, ROOT, TemplateError, load, snap


class QaError(Exception):
    pass


def read_library(library=None):
    """The template file's path and its tables."""
    path = Path(library) if library else LIBRARY_FILE
    try:
        return path, tomllib.loads(path.read_text())
    except OSError as error:
        raise QaError(f"cannot read {path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise QaError(f"{path} is not valid TOML: {error}") from error


def slice_heights(template, library=None):
    """Least and greatest prBoundary height of a slice, as LOW,HIGH: [slices] height_steps of the height step
    on either side of the site height."""
    path, table = read_library(library)
    try:
        steps = table["slices"]["height_steps"]
    except (KeyError, TypeError):
        raise QaError(f"{path}: [slices] has no height_steps") from None
    if isinstance(steps, bool) or not isinstance(steps, int) or steps < 0:
        raise QaError(f"{path}: [slices] height_steps is not a whole number of steps: {steps!r}")
    low, high = snap(template.height - steps * template.height_step), snap(template.height + steps * template.height_step)
    if low <= 0:
        raise QaError(f"{path}: [slices] height_steps reaches below zero height: {steps}")
    return f"{low:g},{high:g}"


@dataclass(frozen=True)
class Footprint:
    """Memory of one KLayout run of a deck, in bytes: KLayout with the deck loaded (base), a share for each flat
    shape on the layers that the deck reads (per_shape) and one for each byte of the layout file, which KLayout
    holds whole with every layer (per_byte)."""
    layers: tuple
    base: int
    per_shape: int
    per_byte: int

    def estimate(self, survey):
        return self.base + self.per_shape * survey.shapes + self.per_byte * survey.size


# Activ, GatPoly, Cont, pSD and NWell, the layers that the guard-ring deck reads flat
RING_LAYERS = ((1, 0), (5, 0), (6, 0), (14, 0), (31, 0))

# Peak resident memory of one run by /usr/bin/time -v: 375.2 MiB on gr_inv_x1, 451.1 MiB on the 64x64 SRAM (302,680
# flat shapes), 781.4 MiB on the 1024x32 SRAM (1,683,105) and 1,047.6 MiB on sg13g2_io.gds (1,231,212 shapes in a
# file of 71.4 MB) as one of two runs, 875.1 MiB alone. The SRAMs give 263 and 253 bytes a shape above gr_inv_x1,
# and the rest of the IO library's peak is 5.3 bytes a byte of its file. Each factor is rounded up, so that the
# estimate lies above every peak.
RING_FOOTPRINT = Footprint(RING_LAYERS, 376 << 20, 263, 6)

# The antenna-aware deck also reads the diode and well marks and the metal stack. Its estimate counts those layers
# at the rate measured on the guard-ring deck.
ANTENNA_LAYERS = RING_LAYERS + ((7, 21), (32, 0), (46, 21), (99, 30), (99, 31), (8, 0), (19, 0), (10, 0), (29, 0),
                                (30, 0), (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0), (133, 0), (134, 0))


@dataclass(frozen=True)
class Deck:
    script: Path
    rules: tuple
    # Stated values passed as -rd variables, from the template and the kit's rule values
    variables: object
    # What the deck's summary counts, as the words of its "judged" line, and that line in a table
    judged: tuple = ("cells", "diffusions", "rings")
    judged_text: str = "Judged {cells} cells, {diffusions} diffusions that hold a gate and {rings} rings."
    table_target: str = " (make qa-stdcell)"
    # Whether the deck can share its work among several runs at once (-rd parts, -rd part)
    shared: bool = False
    # Further -rd variables read from the template file's own tables, given its path
    listed: object = None
    # Shares of a split run that take no ring, and the memory of one run (see Footprint)
    reserved: int = 0
    footprint: object = None


DECKS = {
    "guard_ring": Deck(
        ROOT / "rules" / "guard_ring.drc",
        ("GR.closed", "GR.width", "GR.pitch"),
        lambda template, rules: {
            "ring_width": template.ring_width,
            "contact_pitch": template.ring_contact_pitch,
            "contact_size": rules.Cnt_a,
        },
        shared=True,
        footprint=RING_FOOTPRINT,
    ),
    "guard_ring_antenna": Deck(
        ROOT / "rules" / "guard_ring_antenna.drc",
        ("GR.closed", "GR.width", "GR.pitch", "Ant.a", "Ant.b", "Ant.c", "Ant.d", "Ant.e", "Ant.f", "Ant.g", "Ant.h",
         "Ant.i"),
        lambda template, rules: {
            "ring_width": template.ring_width,
            "contact_pitch": template.ring_contact_pitch,
            "contact_size": rules.Cnt_a,
            **{f"ant_{letter}": rules[f"Ant_{letter}"] for letter in "abcdefg"},
        },
        ("cells", "diffusions", "rings", "nets"),
        "Judged {cells} cells, {diffusions} diffusions that need a ring, {rings} rings and {nets} nets with a gate.",
        "",
        shared=True,
        reserved=1,
        footprint=Footprint(ANTENNA_LAYERS, RING_FOOTPRINT.base, RING_FOOTPRINT.per_shape, RING_FOOTPRINT.per_byte),
    ),
    "slice_qa": Deck(
        ROOT / "rules" / "slice_qa.drc",
        ("SQ.outline", "SQ.width", "SQ.height", "SQ.rail", "SQ.pin", "SQ.metal3", "SQ.nwell", "SQ.psd",
         "SQ.island", "SQ.place"),
        lambda template, rules: {
            "site_width": template.site_width,
            "height": template.height,
            "rail_width": template.rail_width,
            "pin_offset": template.pin_offset,
            "pin_pitch": template.pin_pitch,
            "pin_width": template.pin_width,
            "pin_min_length": template.pin_min_length,
            "vddl_y": template.vddl_y,
            "vddl_width": template.vddl_width,
            "nwell_lower": template.nwell_lower,
            "nwell_overhang": template.nwell_overhang,
            "ptap_top": template.ptap_top,
            "ring_width": template.ring_width,
            "psd_enclosure": rules[template.ring_enclosure_rule],
            "psd_inset": rules[template.pmos_inset_rule],
            "island_supply": template.island_supply,
            "island_well": ",".join(map(str, template.island_well)),
            "island_ring": ",".join(map(str, template.island_ring)),
            "island_implant": ",".join(map(str, template.island_implant)),
            "island_band_end": template.island_band_end,
            "island_ptap_end": template.island_ptap_end,
            "island_ptap_start": template.island_ptap_start,
            "island_slice_end": template.island_slice_end,
            "slice_heights": slice_heights(template),
        },
        ("cells", "slices", "placements"),
        "Judged {cells} cells, {slices} slices and {placements} placements of slices.",
        "",
    ),
    "domain_spacing": Deck(
        ROOT / "rules" / "domain_spacing.lvs",
        ("DS.well_space", "DS.well_supply", "DS.gate_space", "DS.gate_direction", "DS.gate_shape"),
        lambda template, rules: {
            "well_spacing": template.domain_nwell_spacing,
            "gate_spacing": template.gate_spacing,
            "slice_heights": slice_heights(template),
        },
        ("cells", "wells", "gates"),
        "Judged {cells} cells, {wells} NWells and {gates} gate regions.",
        listed=lambda library: {"supplies": supply_text(library)},
    ),
}

# Characters that would split the -rd value of the supply list, or a label at a blank
LABEL = re.compile(r"[^\s,;=]+")


def supply_labels(library=None):
    """The [supplies] table of the template file: each supply with the labels that name it."""
    path, table = read_library(library)
    if "supplies" not in table:
        raise QaError(f"{path} has no [supplies]")
    supplies = table["supplies"]
    if not isinstance(supplies, dict) or not supplies:
        raise QaError(f"{path}: [supplies] is empty")

    owner = {}
    for supply, labels in sorted(supplies.items()):
        if not LABEL.fullmatch(supply):
            raise QaError(f"{path}: [supplies] {supply!r} is not a supply name")
        if not isinstance(labels, list) or not labels or not all(isinstance(label, str) for label in labels):
            raise QaError(f"{path}: [supplies] {supply} is not a list of labels: {labels!r}")
        for label in labels:
            if not LABEL.fullmatch(label):
                raise QaError(f"{path}: [supplies] label {label!r} of {supply} holds a blank, comma, semicolon or =")
            if label in owner and owner[label] != supply:
                raise QaError(f"{path}: [supplies] {label} names both {owner[label]} and {supply}")
            owner[label] = supply
    return {supply: tuple(labels) for supply, labels in supplies.items()}


def supply_text(library=None):
    """The supply list as one -rd value: SUPPLY=LABEL,LABEL;SUPPLY=LABEL."""
    return ";".join(f"{supply}={','.join(labels)}" for supply, labels in supply_labels(library).items())


VALUE = re.compile(r"(polygon|edge-pair|edge|box|text|float): (.*)", re.S)


@dataclass(frozen=True)
class Finding:
    rule: str
    detail: str
    cell: str
    shape: str
    text: str
    measured: float | None

    def line(self):
        return f"{self.rule:<10} {self.detail:<16} {self.cell:<24} {self.shape}  {self.text}"


def _category_path(text):
    """Split a report category such as 'GR.width'.'ptap1 left' into its names."""
    text = text.strip()
    token = re.compile(r"'((?:[^'\\]|\\.)*)'|([A-Za-z0-9_]+)")
    names, position = [], 0
    while True:
        match = token.match(text, position)
        if not match:
            raise QaError(f"unparsed category {text!r}")
        names.append(match.group(1) if match.group(1) is not None else match.group(2))
        position = match.end()
        if position == len(text):
            return names
        if text[position] != ".":
            raise QaError(f"unparsed category {text!r}")
        position += 1


def read_database(path):
    """The root element of a report database, which must exist and parse."""
    path = Path(path)
    if not path.is_file():
        raise QaError(f"the deck wrote no report at {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise QaError(f"{path} is not a report database: {error}") from error
    if root.tag != "report-database":
        raise QaError(f"{path} is not a report database: root element {root.tag}")
    return root


def parse_report(path, deck):
    """Read a report database; every category, item and value must be understood."""
    path = Path(path)
    root = read_database(path)

    description = root.findtext("description") or ""
    match = re.search("judged " + ", ".join(rf"(\d+) {word}" for word in deck.judged), description)
    if not match:
        raise QaError(f"{path} has no summary of what was judged (description {description!r})")
    summary = dict(zip(deck.judged, map(int, match.groups())))

    present = [c.findtext("name") for c in root.findall("categories/category")]
    unknown = sorted(set(present) - set(deck.rules))
    if unknown:
        raise QaError(f"{path}: unknown categories {', '.join(map(str, unknown))}")
    absent = [rule for rule in deck.rules if rule not in present]
    if absent:
        raise QaError(f"{path}: categories {', '.join(absent)} are missing")

    findings = []
    for item in root.findall("items/item"):
        category = item.findtext("category") or ""
        names = _category_path(category)
        if names[0] not in deck.rules or len(names) != 2:
            raise QaError(f"{path}: item in unknown category {category!r}")
        cell = item.findtext("cell")
        if not cell:
            raise QaError(f"{path}: item in {category} names no cell")
        shape, text, measured = None, None, None
        for value in item.findall("values/value"):
            found = VALUE.fullmatch((value.text or "").strip())
            if not found:
                raise QaError(f"{path}: unparsed value {value.text!r} in {category}")
            kind, body = found.groups()
            if kind == "text":
                text = body.strip("'")
            elif kind == "float":
                try:
                    measured = float(body)
                except ValueError:
                    raise QaError(f"{path}: unparsed number {body!r} in {category}") from None
            else:
                shape = f"{kind} {body}"
        if shape is None or text is None:
            raise QaError(f"{path}: item in {category} lacks a shape or a text")
        findings.append(Finding(names[0], names[1], cell, shape, text, measured))
    return findings, summary


def notes_of(path):
    """Lines of a report's description after its summary: the cells that the deck read and did not judge, and why."""
    return (read_database(path).findtext("description") or "").splitlines()[1:]


def find_deck(name):
    if name not in DECKS:
        raise QaError(f"unknown deck {name}; known: {', '.join(sorted(DECKS))}")
    return DECKS[name]


def command(name, gds, report, cell=None, library=None, share=(0, 1)):
    """The KLayout command line that runs one deck on one layout and writes its report. share is (part, parts)
    for a deck that splits its work among several runs."""
    deck = find_deck(name)
    klayout = shutil.which("klayout")
    if klayout is None:
        raise QaError("klayout is not on PATH, so the deck cannot run")
    gds = Path(gds)
    if not gds.is_file():
        raise QaError(f"no such layout: {gds}")
    if not deck.script.is_file():
        raise QaError(f"the deck {deck.script} is missing")
    try:
        template = load(library)
        values = deck.variables(template, load_rules())
    except (TemplateError, TechError) as error:
        raise QaError(str(error)) from error
    if deck.listed:
        values.update(deck.listed(library))
    if "slice_heights" in values:
        values["slice_heights"] = slice_heights(template, library)

    report = Path(report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.unlink(missing_ok=True)
    line = [klayout, "-b", "-r", str(deck.script), "-rd", f"input={gds.resolve()}", "-rd", f"report={report.resolve()}"]
    for key, value in values.items():
        line += ["-rd", f"{key}={value}"]
    if deck.shared:
        line += ["-rd", f"part={share[0]}", "-rd", f"parts={share[1]}"]
    if cell:
        line += ["-rd", f"topcell={cell}"]
    return line


MEMINFO = Path("/proc/meminfo")


def available_memory(path=None):
    """MemAvailable of /proc/meminfo in bytes."""
    path = Path(path) if path else MEMINFO
    try:
        text = path.read_text()
    except OSError as error:
        raise QaError(f"cannot read {path}: {error.strerror}") from error
    found = re.search(r"^MemAvailable:[ \t]*(\d+) kB$", text, re.M)
    if not found:
        raise QaError(f"{path} gives no MemAvailable in kB")
    return int(found.group(1)) * 1024


def cores():
    return len(os.sched_getaffinity(0))


@dataclass(frozen=True)
class Survey:
    shapes: int
    rings: int
    size: int = 0


def survey(gds, cell, layers):
    """Flat shapes on the given layers and tap polygons with holes (ptap1 and ntap1 rings) under each top cell, or
    under cell, as the guard-ring deck forms them. The taps are formed in KLayout's deep mode, which keeps the
    hierarchy, so that this takes about a second where the deck spends minutes."""
    import klayout.db as db

    wanted = sorted(set(layers) | {(1, 0), (14, 0), (31, 0)})
    options = db.LoadLayoutOptions()
    mapping = db.LayerMap()
    for index, (number, datatype) in enumerate(wanted):
        mapping.map(db.LayerInfo(number, datatype), index)
    options.layer_map = mapping
    options.create_other_layers = False
    layout = db.Layout()
    try:
        layout.read(str(gds), options)
    except RuntimeError as error:
        raise QaError(f"the deck failed on {gds} before its runs, because KLayout cannot read it: "
                      f"{str(error).splitlines()[0]}") from None
    index_of = {(info.layer, info.datatype): index for index, info in zip(layout.layer_indexes(), layout.layer_infos())}
    if cell:
        if not layout.has_cell(cell):
            raise QaError(f"{gds} has no cell {cell}")
        tops = [layout.cell(cell)]
    else:
        tops = layout.top_cells()
    if not tops:
        raise QaError(f"{gds} has no cells")

    # Count the placements of each cell, top down
    shapes = 0
    for top in tops:
        placed = {top.cell_index(): 1}
        for index in layout.each_cell_top_down():
            times = placed.get(index, 0)
            if times:
                for instance in layout.cell(index).each_inst():
                    child = instance.cell_index
                    placed[child] = placed.get(child, 0) + times * instance.cell_inst.size()
        for index, times in placed.items():
            shapes += times * sum(layout.cell(index).shapes(index_of[key]).size() for key in layers if key in index_of)

    # Place the tops side by side, apart, in one cell, so that one deep pass forms the taps of them all
    every = layout.create_cell("gatespacing_survey")
    left = 0
    for top in tops:
        box = top.bbox()
        if not box.empty():
            every.insert(db.CellInstArray(top.cell_index(), db.Trans(left - box.left, 0)))
            left += box.width() + 1000

    # Form both taps and count their polygons with holes
    store = db.DeepShapeStore()
    region = lambda key: db.Region(every.begin_shapes_rec(index_of[key]), store) if key in index_of else db.Region()
    activ, psd, nwell = region((1, 0)), region((14, 0)), region((31, 0))
    rings = sum(tap.with_holes(1, None, False).count() for tap in ((activ & psd) - nwell, (activ & nwell) - psd))
    return Survey(shapes, rings, Path(gds).stat().st_size)


def gigabytes(number):
    return f"{number / (1 << 30):.1f} GB"


def plan_runs(deck, gds, cell=None, threads=None):
    """Runs that share a deck's work, and the survey behind the choice. threads None chooses: as many runs as
    cores, no more than the layout has rings (plus the shares that take none) and no more than fit in the
    available memory. An explicit threads is lowered to the rings only, and refused when it does not fit."""
    if threads is not None and (isinstance(threads, bool) or not isinstance(threads, int) or threads < 1):
        raise QaError(f"threads must be a whole number of at least 1, not {threads!r}")
    if not deck.shared:
        return 1, None

    found = survey(gds, cell, deck.footprint.layers)
    useful = found.rings + deck.reserved if found.rings else 1
    per_run = deck.footprint.estimate(found)
    available = available_memory()
    if threads is None:
        runs = min(cores(), useful, available // per_run)
    else:
        runs = min(threads, useful)
    if runs < 1 or runs * per_run > available:
        runs = max(runs, 1)
        raise QaError(f"{runs} run{'s' if runs > 1 else ''} of {deck.script.name} on {gds} would need about "
                      f"{gigabytes(runs * per_run)} ({gigabytes(per_run)} each for {found.shapes} flat shapes), "
                      f"and the machine has {gigabytes(available)} available")
    return runs, found


def _execute(line, gds):
    result = subprocess.run(line, capture_output=True, text=True)
    if result.returncode != 0:
        lines = (result.stderr + result.stdout).strip().splitlines()
        tail = "\n".join([text for text in lines if text.startswith("ERROR")][:2] or lines[-6:])
        raise QaError(f"the deck failed on {gds} (exit {result.returncode}):\n{tail}")


def merge_reports(paths, target, deck):
    """Join the report databases of the runs that shared one deck's work into one, summing what they judged."""
    roots = []
    for path in paths:
        parse_report(path, deck)
        roots.append(ElementTree.parse(path).getroot())
    base = roots[0]
    totals = Counter()
    for root in roots:
        description = root.findtext("description")
        for word in deck.judged + ("shapes",):
            found = re.search(rf"(\d+) {word}", description)
            if not found:
                raise QaError(f"{paths[roots.index(root)]}: no count of {word} in {description!r}")
            totals[word] += int(found.group(1))

    categories = {c.findtext("name"): c for c in base.findall("categories/category")}
    cells = {(c.findtext("name"), c.findtext("variant") or "") for c in base.findall("cells/cell")}
    for root in roots[1:]:
        for category in root.findall("categories/category"):
            into = categories[category.findtext("name")].find("categories")
            known = {c.findtext("name") for c in into.findall("category")}
            for sub in category.findall("categories/category"):
                if sub.findtext("name") not in known:
                    into.append(sub)
        for entry in root.findall("cells/cell"):
            key = (entry.findtext("name"), entry.findtext("variant") or "")
            if key not in cells:
                cells.add(key)
                base.find("cells").append(entry)
        for item in root.findall("items/item"):
            base.find("items").append(item)

    description = base.find("description")
    for word, number in totals.items():
        description.text = re.sub(rf"\d+ {word}", f"{number} {word}", description.text, count=1)
    ElementTree.ElementTree(base).write(target, encoding="utf-8", xml_declaration=True)


def run(name, gds, report, cell=None, library=None, threads=1):
    """Run one deck on one layout and return its findings and what it judged. A deck that can split its work
    runs as several processes at once (see plan_runs; threads None chooses how many), and their reports are
    joined."""
    deck = find_deck(name)
    report = Path(report)
    line = command(name, gds, report, cell, library)
    parts, found = plan_runs(deck, gds, cell, threads)
    if found:
        print(f"qa: {parts} run{'s' if parts > 1 else ''} of {name}: {found.rings} rings, {found.shapes} flat shapes, "
              f"about {gigabytes(deck.footprint.estimate(found))} a run", file=sys.stderr)
    if parts == 1:
        _execute(line, gds)
        return parse_report(report, deck)

    shares = [report.with_name(f"{report.stem}.part{part}{report.suffix}") for part in range(parts)]
    lines = [command(name, gds, path, cell, library, (part, parts)) for part, path in enumerate(shares)]
    report.unlink(missing_ok=True)
    with ThreadPoolExecutor(parts) as pool:
        list(pool.map(lambda line: _execute(line, gds), lines))
    merge_reports(shares, report, deck)
    for path in shares:
        path.unlink()
    return parse_report(report, deck)


def count(findings, deck):
    """Findings for each rule of the deck, zeros included."""
    counted = Counter(f.rule for f in findings)
    return {rule: counted.get(rule, 0) for rule in deck.rules}


def write_table(path, name, findings, summary, title, notes=()):
    """Write a short report of findings per rule and per cell, with totals, and the cells not judged."""
    deck = DECKS[name]
    by_cell = {}
    for finding in findings:
        by_cell.setdefault(finding.cell, Counter())[finding.rule] += 1
    details = Counter((f.rule, f.detail) for f in findings)
    width = max([len("cell")] + [len(c) for c in by_cell])
    lines = [
        f"Generated by python -m gatespacing.qa {name} --table{deck.table_target}; rerun it rather than editing.",
        "",
        title,
        deck.judged_text.format(**{word: summary[word] for word in deck.judged}),
        "",
        "cell".ljust(width) + "".join(f"  {rule:>10}" for rule in deck.rules),
    ]
    for cell in sorted(by_cell):
        lines.append(cell.ljust(width) + "".join(f"  {by_cell[cell][rule]:>{max(10, len(rule))}}" for rule in deck.rules))
    totals = count(findings, deck)
    lines.append("total".ljust(width) + "".join(f"  {totals[rule]:>{max(10, len(rule))}}" for rule in deck.rules))
    lines.append("")
    lines.append(f"{len(by_cell)} of {summary['cells']} cells have findings. By rule and kind:")
    for (rule, detail), number in sorted(details.items()):
        lines.append(f"  {rule} {detail}: {number}")
    if notes:
        lines += ["", f"{len(notes)} cells were not judged:"] + [f"  {note}" for note in notes]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gatespacing.qa")
    parser.add_argument("deck", help=f"one of {', '.join(sorted(DECKS))}")
    parser.add_argument("gds", nargs="+", help="layouts to judge")
    parser.add_argument("--cell", help="judge this cell and its subtree only")
    parser.add_argument("--reports", default=str(ROOT / "build" / "qa"), help="folder for the report databases")
    parser.add_argument("--library", help="template file (default: rules/library.toml)")
    parser.add_argument("--table", help="also write a table of findings per cell to this file")
    parser.add_argument("--title", default="", help="first line of the table")
    parser.add_argument("--report-only", action="store_true", help="exit 0 on findings; errors still exit 2")
    parser.add_argument("--quiet", action="store_true", help="print the counts but not each finding")
    parser.add_argument("--threads", type=int,
                        help="runs that share the work of a deck that can split it (default: one for each core, "
                             "no more than the layout has rings and no more than fit in the available memory)")
    arguments = parser.parse_args(argv)

    findings = []
    notes = []
    summary = Counter()
    try:
        deck = find_deck(arguments.deck)
        for gds in arguments.gds:
            report = Path(arguments.reports) / arguments.deck / f"{Path(gds).stem}.lyrdb"
            print(f"qa: {arguments.deck} on {gds}", file=sys.stderr)
            found, judged = run(arguments.deck, gds, report, arguments.cell, arguments.library, arguments.threads)
            print(f"qa: judged {', '.join(f'{number} {word}' for word, number in judged.items())}; "
                  f"{len(found)} findings; report {report}", file=sys.stderr)
            findings += found
            summary.update(judged)
            notes += notes_of(report)
    except QaError as error:
        print(f"qa: error: {error}", file=sys.stderr)
        return 2

    for note in notes:
        print(note)
    for finding in [] if arguments.quiet else findings:
        print(finding.line())
    for rule, number in count(findings, deck).items():
        print(f"{rule}: {number}")
    if arguments.table:
        write_table(arguments.table, arguments.deck, findings, summary, arguments.title, notes)
        print(f"qa: wrote {arguments.table}", file=sys.stderr)
    if (findings or notes) and not arguments.report_only:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
