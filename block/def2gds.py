"""Block GDS from DEF"""

import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from gatespacing.tech import LAYERS  # noqa: E402

KIT = Path("ihp-sg13g2")
TECH_LEF = KIT / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
LAYER_MAP = KIT / "libs.tech/klayout/tech/sg13g2.map"
# The text layer of every metal that the library and the flow draw on
TEXT_LAYERS = [LAYERS[name] for name in LAYERS if name.endswith(".text")]


class StreamError(Exception):
    pass


def log(message):
    print(f"def2gds: {message}", file=sys.stderr)


def read_def_facts(path):
    """The design's name, its masters and its pins, read from the DEF text."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StreamError(f"cannot read {path}: {error.strerror}") from error
    design = re.search(r"^\s*DESIGN\s+(\S+)\s*;", text, re.M)
    components = re.search(r"^\s*COMPONENTS\s+(\d+)\s*;(.*?)^\s*END COMPONENTS", text, re.M | re.S)
    if not design or not components or not re.search(r"^\s*END DESIGN", text, re.M):
        raise StreamError(f"{path} is not a whole DEF: it lacks DESIGN, COMPONENTS or END DESIGN")
    masters = re.findall(r"^\s*-\s+\S+\s+(\S+)", components[2], re.M)
    if len(masters) != int(components[1]):
        raise StreamError(f"{path} declares {components[1]} components and lists {len(masters)}")
    pins = re.search(r"^\s*PINS\s+\d+\s*;(.*?)^\s*END PINS", text, re.M | re.S)
    names = re.findall(r"^\s*-\s+(\S+)\s+\+\s+NET", pins[1], re.M) if pins else []
    return design[1], sorted(set(masters)), names


def cell_files(masters, gds_dir, lef_dir):
    """The GDS and LEF of every master. A master without either stops the stream."""
    gds, lef = {}, {}
    for master in masters:
        gds[master] = Path(gds_dir) / f"{master}.gds"
        lef[master] = Path(lef_dir) / f"{master}.lef"
        if not gds[master].is_file():
            raise StreamError(f"cell {master} of the DEF has no GDS: {gds[master]} is missing")
        if not lef[master].is_file():
            raise StreamError(f"cell {master} of the DEF has no LEF: {lef[master]} is missing")
    return gds, lef


def stream(def_path, out, gds_dir, lef_dir, kit_root):
    design, masters, pins = read_def_facts(def_path)
    log(f"{design}: {len(masters)} cells, {len(pins)} pins")
    gds, lef = cell_files(masters, gds_dir, lef_dir)

    # Read the cells' own layouts
    layouts = []
    for master in masters:
        layout = db.Layout()
        try:
            layout.read(str(gds[master]))
        except RuntimeError as error:
            raise StreamError(f"cannot read {gds[master]}: {str(error)[:200]}") from error
        if not layout.has_cell(master):
            raise StreamError(f"{gds[master]} holds no cell {master}")
        layouts.append(layout)

    # Read the DEF over the kit's layer map
    config = db.LEFDEFReaderConfiguration()
    config.map_file = str(kit_root / LAYER_MAP)
    config.lef_files = [str(kit_root / TECH_LEF), str(Path(lef_dir) / "gatespacing_site.lef")]
    config.lef_files += [str(lef[master]) for master in masters]
    config.macro_layouts = layouts
    # Take every cell from its GDS and never from its LEF abstract
    config.macro_resolution_mode = 2
    config.produce_labels = True
    options = db.LoadLayoutOptions()
    options.lefdef_config = config
    options.warn_level = 0
    block = db.Layout()
    try:
        block.read(str(def_path), options)
    except RuntimeError as error:
        raise StreamError(f"KLayout cannot read {def_path}: {str(error)[:300]}") from error
    if not block.has_cell(design):
        raise StreamError(f"the DEF reader made no cell {design}")
    top = block.cell(design)

    # Check that each cell came from its GDS
    for master, layout in zip(masters, layouts):
        drawn = layout.cell(master).bbox()
        placed = block.cell(master).bbox() if block.has_cell(master) else db.Box()
        if placed != drawn:
            raise StreamError(f"cell {master} in the block spans {placed}, its GDS {drawn}")

    # Check a label on a metal's text layer for every pin
    labelled = set()
    for number, datatype in TEXT_LAYERS:
        index = block.find_layer(number, datatype)
        if index is not None:
            labelled |= {shape.text_string for shape in top.shapes(index).each() if shape.is_text()}
    if missing := [pin for pin in pins if pin not in labelled]:
        raise StreamError(f"pins without a label on a metal text layer: {', '.join(missing)}")

    # Write the block
    out.parent.mkdir(parents=True, exist_ok=True)
    save = db.SaveLayoutOptions()
    save.format = "GDS2"
    save.write_context_info = False
    top.write(str(out), save)
    log(f"wrote {out} ({top.dbbox().width():.2f} x {top.dbbox().height():.2f} um)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python block/def2gds.py")
    parser.add_argument("def_file", help="the routed DEF")
    parser.add_argument("gds", help="the block's GDS to write")
    parser.add_argument("--cells", default=str(ROOT / "build" / "gds"), help="folder of CELL.gds")
    parser.add_argument("--lef", default=str(ROOT / "lef"), help="folder of CELL.lef and the site")
    arguments = parser.parse_args(argv)
    if "PDK_ROOT" not in os.environ:
        log("error: PDK_ROOT is not set")
        return 2
    try:
        stream(Path(arguments.def_file), Path(arguments.gds), arguments.cells, arguments.lef, Path(os.environ["PDK_ROOT"]))
    except StreamError as error:
        log(f"error: {error}")
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
