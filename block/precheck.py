"""Views of the block's cells"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from gatespacing import liberty  # noqa: E402

LIBERTY = ["gatespacing_typ_1p20V_27C.lib", "gatespacing_slow_1p08V_125C.lib", "gatespacing_slow_1p08V_m40C.lib",
           "gatespacing_fast_1p32V_m40C.lib"]
KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "assign", "reg", "supply0", "supply1"}


class ViewError(Exception):
    pass


def instantiated(netlist):
    """The cells that the structural netlist instantiates, in order of first use."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise ViewError(f"cannot read the netlist {netlist}: {error.strerror}") from error
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    if not re.search(r"\bmodule\s+\w+", text) or "endmodule" not in text:
        raise ViewError(f"{netlist} holds no module")
    cells = re.findall(r"^\s*([A-Za-z_]\w*)\s+[A-Za-z_]\w*\s*\(", text, re.M)
    cells = [cell for cell in dict.fromkeys(cells) if cell not in KEYWORDS]
    if not cells:
        raise ViewError(f"{netlist} instantiates no cell")
    return cells


def liberty_cells(path):
    """The names of the cells of a Liberty library, read by the library's own Liberty parser."""
    if not Path(path).is_file():
        raise ViewError(f"the Liberty file {path} is missing")
    try:
        library = liberty.read(path)
    except liberty.LibertyError as error:
        raise ViewError(f"{path} is not a Liberty library: {error}") from error
    if library.kind != "library":
        raise ViewError(f"{path} is not a Liberty library: it holds {library.label()}")
    return {cell.name for cell in library.all("cell")}


def check(cells, gds_dir, lef_dir, lib_dir, physical):
    """Raise ViewError naming the first file that a cell lacks."""
    site = Path(lef_dir) / "gatespacing_site.lef"
    if not site.is_file():
        raise ViewError(f"the site LEF {site} is missing")
    for cell in cells + physical:
        for path in (Path(lef_dir) / f"{cell}.lef", Path(gds_dir) / f"{cell}.gds"):
            if not path.is_file():
                raise ViewError(f"cell {cell} has no {path.suffix[1:].upper()}: {path} is missing")
    for name in LIBERTY:
        path = Path(lib_dir) / name
        known = liberty_cells(path)
        if missing := [cell for cell in cells + physical if cell not in known]:
            raise ViewError(f"{path} has no Liberty cell {', '.join(missing)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python block/precheck.py")
    parser.add_argument("netlist", help="the block's structural Verilog")
    parser.add_argument("physical", nargs="*", help="tap, end and fill cells that the flow places")
    parser.add_argument("--gds", default="build/gds", help="folder of CELL.gds")
    parser.add_argument("--lef", default="lef", help="folder of CELL.lef and the site")
    parser.add_argument("--lib", default="lib", help="folder of the Liberty files")
    arguments = parser.parse_args(argv)
    physical = list(dict.fromkeys(cell for cell in arguments.physical if cell))
    try:
        cells = instantiated(arguments.netlist)
        check(cells, arguments.gds, arguments.lef, arguments.lib, physical)
    except ViewError as error:
        print(f"precheck: error: {error}", file=sys.stderr)
        return 2
    print(f"precheck: LEF, GDS and Liberty of {', '.join(dict.fromkeys(cells + physical))} are present", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
