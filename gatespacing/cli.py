"""Command line"""

import argparse
import datetime
import sys
from pathlib import Path

import gdstk

from . import lef
from .cells import GENERATORS
from .cells.slice import Context
from .devices import DrawError
from .router import RouteError
from .tech import TechError, load_rules
from .template import ROOT, TemplateError, load

# GDS headers carry a time stamp; a fixed one keeps the output identical run to run
STAMP = datetime.datetime(1970, 1, 1)


def build(names, out=ROOT / "build", library=None):
    unknown = [n for n in names if n not in GENERATORS]
    if unknown:
        raise KeyError(f"unknown cell {', '.join(unknown)}; known: {', '.join(sorted(GENERATORS))}")
    context = Context(load(library), load_rules())
    gds_dir = Path(out) / "gds"
    lef_dir = Path(out) / "lef"
    gds_dir.mkdir(parents=True, exist_ok=True)
    lef_dir.mkdir(parents=True, exist_ok=True)
    lef.write_site(lef_dir / "gatespacing_site.lef", context.template)
    for name in names:
        print(f"build: drawing {name}", file=sys.stderr)
        cell = GENERATORS[name](context)
        library = gdstk.Library("gatespacing", unit=1e-6, precision=1e-9)
        library.add(cell.canvas.cell)
        library.write_gds(gds_dir / f"{name}.gds", timestamp=STAMP)
        lef.write_cell(lef_dir / f"{name}.lef", cell, context.template)
        print(f"build: wrote {gds_dir / name}.gds and {lef_dir / name}.lef "
              f"({cell.width:.2f} x {cell.height:.2f} um)", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gatespacing")
    commands = parser.add_subparsers(dest="command", required=True)
    build_parser = commands.add_parser("build", help="draw cells into build/gds and build/lef")
    build_parser.add_argument("cells", nargs="*", help="cell names (default: every cell)")
    build_parser.add_argument("--out", default=str(ROOT / "build"))
    build_parser.add_argument("--library", help="template file (default: rules/library.toml)")
    arguments = parser.parse_args(argv)

    try:
        build(arguments.cells or sorted(GENERATORS), Path(arguments.out), arguments.library)
    except (KeyError, TemplateError, TechError, DrawError, RouteError) as error:
        message = error.args[0] if isinstance(error, KeyError) else str(error)
        print(f"build: error: {message}", file=sys.stderr)
        return 2
    return 0
