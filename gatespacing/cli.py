"""Command line"""

import argparse
import datetime
import sys
import tomllib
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


def read_sizes(path):
    """Device changes by cell from a TOML file: [ls_rsc_x1] XD0 = "w=16u"."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise DrawError(f"cannot read {path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise DrawError(f"{path} is not valid TOML: {error}") from error
    for cell, changes in table.items():
        if not isinstance(changes, dict) or not all(isinstance(v, str) for v in changes.values()):
            raise DrawError(f"{path}: [{cell}] must map device names to values such as \"w=2u\"")
    return table


def build(names, out=ROOT / "build", library=None, sizes=None):
    sizes = sizes or {}
    unknown = [n for n in list(names) + list(sizes) if n not in GENERATORS]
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
        cell = GENERATORS[name](context, sizes.get(name))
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
    build_parser.add_argument("--sizes", help="TOML file of device values that replace the drawn ones, by cell")
    arguments = parser.parse_args(argv)

    try:
        sizes = read_sizes(arguments.sizes) if arguments.sizes else None
        build(arguments.cells or sorted(GENERATORS), Path(arguments.out), arguments.library, sizes)
    except (KeyError, ValueError, TemplateError, TechError, DrawError, RouteError) as error:
        message = error.args[0] if isinstance(error, KeyError) else str(error)
        print(f"build: error: {message}", file=sys.stderr)
        return 2
    return 0
