"""Routed block: views, flow, GDS stream and timing"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from gatespacing import liberty

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "block" / "shift_block.v"
PHYSICAL = ["gr_tap", "gr_end", "gr_fill"]
LIBERTY = ["gatespacing_typ_1p20V_27C.lib", "gatespacing_slow_1p08V_125C.lib", "gatespacing_slow_1p08V_m40C.lib",
           "gatespacing_fast_1p32V_m40C.lib"]
LOGIC = ["ls_rsc_x1", "ls_rsc_x4", "ls_bm_x1", "gr_inv_x1", "gr_inv_x4", "gr_buf_x2", "gr_nand2_x1", "gr_nor2_x1",
         "gr_antenna"]


def run(argv, **options):
    print("run:", " ".join(map(str, argv)))
    result = subprocess.run(list(map(str, argv)), capture_output=True, text=True, **options)
    print(result.stdout[-3000:], result.stderr[-3000:])
    return result


@pytest.fixture
def views(tmp_path, built):
    """A copy of every view that the pre-check reads, to take files away from."""
    shutil.copytree(ROOT / "lef", tmp_path / "lef")
    shutil.copytree(ROOT / "lib", tmp_path / "lib")
    shutil.copytree(built / "gds", tmp_path / "gds")
    return tmp_path


def precheck(folder, *extra):
    return run([sys.executable, ROOT / "block" / "precheck.py", NETLIST, *PHYSICAL, "--lef", folder / "lef",
                "--gds", folder / "gds", "--lib", folder / "lib", *extra])


# Pre-check of the views

def test_precheck_passes_with_every_view(views):
    result = precheck(views)
    assert result.returncode == 0
    for cell in LOGIC + PHYSICAL:
        assert cell in result.stderr


@pytest.mark.parametrize("missing", ["lef/ls_bm_x1.lef", "lef/gr_end.lef", "lef/gatespacing_site.lef",
                                     "gds/ls_rsc_x4.gds", "gds/gr_fill.gds",
                                     *(f"lib/{name}" for name in LIBERTY)])
def test_precheck_names_a_missing_file(views, missing):
    (views / missing).unlink()
    result = precheck(views)
    assert result.returncode == 2
    assert str(views / missing) in result.stderr


def test_precheck_names_a_liberty_file_without_one_cell(views):
    path = views / "lib" / LIBERTY[1]
    text = path.read_text()
    start = text.index("  cell (gr_fill)")
    end = text.index("  cell (", start + 1) if "  cell (" in text[start + 1:] else text.rindex("}")
    path.write_text(text[:start] + text[end:])
    result = precheck(views)
    assert result.returncode == 2
    assert str(path) in result.stderr and "gr_fill" in result.stderr


@pytest.mark.parametrize("text", ["cell (gr_inv_x1) {\n", "cell (gr_inv_x1) {\n}\n"], ids=["unclosed", "no_library"])
def test_precheck_refuses_a_garbled_liberty_file(views, text):
    (views / "lib" / LIBERTY[0]).write_text(text)
    result = precheck(views)
    assert result.returncode == 2
    assert "not a Liberty library" in result.stderr


def test_precheck_refuses_a_netlist_without_module(views, tmp_path):
    netlist = tmp_path / "garbled.v"
    netlist.write_text("ls_rsc_x1 shift0 (.A(a), .Y(y));\n")
    result = run([sys.executable, ROOT / "block" / "precheck.py", netlist, "--lef", views / "lef",
                  "--gds", views / "gds", "--lib", views / "lib"])
    assert result.returncode == 2
    assert "holds no module" in result.stderr


def test_make_block_stops_on_a_missing_gds(views, tmp_path):
    (views / "gds" / "ls_rsc_x1.gds").unlink()
    # -o cells keeps make from redrawing build/gds, which other tests read
    result = run(["make", "--no-print-directory", "-o", "cells", "block", f"BLOCK_GDS={views / 'gds'}",
                  f"BLOCK={tmp_path / 'block'}"], cwd=ROOT)
    assert result.returncode == 2
    assert str(views / "gds" / "ls_rsc_x1.gds") in result.stderr
    assert not (tmp_path / "block").exists()


# Flow

def lef_sizes():
    sizes = {}
    for path in (ROOT / "lef").glob("*.lef"):
        for name, width, height in re.findall(r"MACRO (\w+).*?SIZE ([\d.]+) BY ([\d.]+)", path.read_text(), re.S):
            sizes[name] = (round(float(width) * 1000), round(float(height) * 1000))
    return sizes


@pytest.fixture(scope="module")
def routed(tmp_path_factory):
    """One run of the flow on a single thread, into a folder of its own."""
    out = tmp_path_factory.mktemp("block")
    result = run(["openroad", "-no_init", "-exit", ROOT / "block" / "flow.tcl"], cwd=ROOT,
                 env={**os.environ, "BLOCK_OUT": str(out), "THREADS": "1"}, timeout=300)
    assert result.returncode == 0
    return out, result.stdout, (out / "shift_block.def").read_text()


@pytest.mark.xdist_group("block_flow")
def test_flow_routes_without_violation(routed):
    out, log, _ = routed
    assert (out / "route_drc.rpt").stat().st_size == 0
    for name in ("shift_block.odb", "shift_block.v", "shift_block.spef"):
        assert (out / name).stat().st_size > 0


@pytest.mark.xdist_group("block_flow")
def test_flow_fills_every_row_between_end_caps(routed):
    _, _, text = routed
    sizes = lef_sizes()
    rows = {int(y): (int(x), int(count) * 480) for x, y, count in re.findall(r"^ROW \S+ gsSite (\d+) (\d+) \w+ DO (\d+)", text, re.M)}
    assert len(rows) == 4
    placed = {}
    for master, x, y in re.findall(r"^\s+- \S+ (\w+) .*?(?:PLACED|FIXED) \( (-?\d+) (-?\d+) \)", text, re.M):
        placed.setdefault(int(y), []).append((int(x), int(x) + sizes[master][0], master))
    assert sorted(placed) == sorted(rows)
    for y, (start, width) in rows.items():
        cells = sorted(placed[y])
        print(f"row at {y / 1000:.2f} um: {len(cells)} cells")
        assert cells[0][0] == start and cells[-1][1] == start + width
        assert cells[0][2] == "gr_end" and cells[-1][2] == "gr_end"
        assert all(left[1] == right[0] for left, right in zip(cells, cells[1:]))


@pytest.mark.xdist_group("block_flow")
def test_flow_lays_vddl_along_every_row(routed):
    _, _, text = routed
    core = [(int(x), int(y)) for x, y in re.findall(r"^ROW \S+ gsSite (\d+) (\d+)", text, re.M)]
    right = core[0][0] + 110 * 480
    vddl = re.search(r"^\s+- VDDL .*?;\n", text[text.index("SPECIALNETS"):], re.M | re.S)[0]
    stripes = {(int(y), int(x0), int(x1)) for x0, y, x1, _ in re.findall(r"Metal3 400 \+ SHAPE STRIPE \( (\d+) (\d+) \) \( (\d+) (\d+|\*) \)", vddl)}
    assert stripes == {(y + 3780, core[0][0], right) for _, y in core}


@pytest.mark.xdist_group("block_flow")
def test_flow_reports_what_the_def_holds(routed):
    _, log, text = routed
    sizes = lef_sizes()
    masters = re.findall(r"^\s+- \S+ (\w+) \+", text[text.index("COMPONENTS"):text.index("END COMPONENTS")], re.M)
    logic = [master for master in masters if master not in PHYSICAL]
    area = sum(sizes[master][0] * sizes[master][1] for master in logic) / 1e6
    core = 110 * 0.48 * 4 * 7.56
    assert f"flow: {len(masters)} instances, {len(logic)} logic cells and {len(masters) - len(logic)} taps" in log
    assert f"logic cells cover {100 * area / core:.1f}% of the core ({area:.1f} um2)" in log
    assert sorted(set(logic)) == sorted(LOGIC)


# Function of the netlist

def test_netlist_passes_the_byte_through(tmp_path):
    bench = tmp_path / "bench.v"
    bench.write_text("""`timescale 1ns/1ps
module bench;
    reg [7:0] a;
    wire [7:0] y;
    wire any23, all45;
    wire VDD, VDDL, VSS;
    integer value, wrong;
    shift_block dut (.a(a), .y(y), .any23(any23), .all45(all45), .VDD(VDD), .VDDL(VDDL), .VSS(VSS));
    initial begin
        wrong = 0;
        for (value = 0; value < 256; value = value + 1) begin
            a = value;
            #5;
            if (y !== a || any23 !== (a[2] | a[3]) || all45 !== (a[4] & a[5])) wrong = wrong + 1;
        end
        $display("bench: %0d of 256 bytes wrong", wrong);
        $finish;
    end
endmodule
""")
    models = [ROOT / "cells" / cell / f"{cell}.v" for cell in LOGIC]
    compiled = run(["iverilog", "-g2012", "-o", tmp_path / "bench", bench, NETLIST, *models])
    assert compiled.returncode == 0
    result = run(["vvp", tmp_path / "bench"])
    assert "bench: 0 of 256 bytes wrong" in result.stdout


# GDS stream

PAIR = """VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN pair ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 19680 7560 ) ;
COMPONENTS 2 ;
    - left gr_inv_x1 + PLACED ( 0 0 ) N ;
    - right ls_bm_x1 + PLACED ( 2400 0 ) N ;
END COMPONENTS
PINS 2 ;
    - a + NET a + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -100 ) ( 100 100 )
        + PLACED ( 1200 3780 ) N ;
    - y + NET y + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -100 ) ( 100 100 )
        + PLACED ( 1680 3780 ) N ;
END PINS
NETS 2 ;
    - a ( PIN a ) ( left A ) + USE SIGNAL ;
    - y ( PIN y ) ( left Y ) + USE SIGNAL ;
END NETS
END DESIGN
"""


def stream(tmp_path, text, cells, lef=ROOT / "lef"):
    (tmp_path / "pair.def").write_text(text)
    return run([sys.executable, ROOT / "block" / "def2gds.py", tmp_path / "pair.def", tmp_path / "pair.gds",
                "--cells", cells, "--lef", lef])


def test_stream_holds_each_cell_and_a_label_for_each_pin(tmp_path, built):
    result = stream(tmp_path, PAIR, built / "gds")
    assert result.returncode == 0
    layout = db.Layout()
    layout.read(str(tmp_path / "pair.gds"))
    top = layout.cell("pair")
    assert {layout.cell(index).name for index in top.called_cells()} >= {"gr_inv_x1", "ls_bm_x1"}
    drawn = db.Layout()
    drawn.read(str(built / "gds" / "ls_bm_x1.gds"))
    assert layout.cell("ls_bm_x1").bbox() == drawn.cell("ls_bm_x1").bbox()
    labels = {shape.text_string: layout.get_info(index).datatype
              for index in layout.layer_indexes() for shape in top.shapes(index).each() if shape.is_text()}
    assert labels == {"a": 25, "y": 25}


def test_stream_names_a_cell_without_gds(tmp_path, built):
    cells = tmp_path / "gds"
    cells.mkdir()
    shutil.copy(built / "gds" / "gr_inv_x1.gds", cells)
    result = stream(tmp_path, PAIR, cells)
    assert result.returncode == 2
    assert "cell ls_bm_x1 of the DEF has no GDS" in result.stderr
    assert not (tmp_path / "pair.gds").exists()


def test_stream_names_a_cell_without_lef(tmp_path, built):
    lef = tmp_path / "lef"
    shutil.copytree(ROOT / "lef", lef)
    (lef / "ls_bm_x1.lef").unlink()
    result = stream(tmp_path, PAIR, built / "gds", lef)
    assert result.returncode == 2
    assert "cell ls_bm_x1 of the DEF has no LEF" in result.stderr


def test_stream_refuses_a_pin_without_shape(tmp_path, built):
    text = re.sub(r"    - y \+ NET y.*?;\n(?=END PINS)", "    - y + NET y + DIRECTION OUTPUT + USE SIGNAL ;\n", PAIR, flags=re.S)
    result = stream(tmp_path, text, built / "gds")
    assert result.returncode == 2
    assert "pins without a label on a metal text layer: y" in result.stderr


@pytest.mark.parametrize("garble", ["cut", "count"])
def test_stream_refuses_a_garbled_def(tmp_path, built, garble):
    text = PAIR[:PAIR.index("NETS 2")] if garble == "cut" else PAIR.replace("COMPONENTS 2 ;", "COMPONENTS 3 ;")
    result = stream(tmp_path, text, built / "gds")
    assert result.returncode == 2
    assert "pair.def" in result.stderr


# Timing report

CORNERS = ["typ_1p20V_27C", "slow_1p08V_125C", "slow_1p08V_m40C", "fast_1p32V_m40C"]
CHECKS = {"typ_1p20V_27C": "setup", "slow_1p08V_125C": "setup", "slow_1p08V_m40C": "setup", "fast_1p32V_m40C": "hold"}
WIRE_CAP = 0.002


def spef(nets):
    lines = ['*SPEF "ieee 1481-1999"', '*DESIGN "shift_block"', '*DATE "0"', '*VENDOR "test"', '*PROGRAM "test"',
             '*VERSION "1"', '*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"', "*DIVIDER /", "*DELIMITER :",
             "*BUS_DELIMITER []", "*T_UNIT 1 NS", "*C_UNIT 1 PF", "*R_UNIT 1 KOHM", "*L_UNIT 1 HENRY", ""]
    for net, pins in nets.items():
        ends = [pin.split()[1] for pin in pins]
        wires = [f"{number} {net}:1 {end} 0.01" for number, end in enumerate(ends, 1)]
        lines += [f"*D_NET {net} {WIRE_CAP}", "*CONN", *pins, "*CAP", f"1 {net}:1 {WIRE_CAP}", "*RES", *wires,
                  "*END", ""]
    return "\n".join(lines)


def block_nets():
    nets = {}
    drivers = {0: "gr_inv_x4", 1: "gr_buf_x2"}
    combined = {2: ("combine23", "A", "gr_nand2_x1"), 3: ("combine23", "B", "gr_nand2_x1"),
                4: ("combine45", "A", "gr_nor2_x1"), 5: ("combine45", "B", "gr_nor2_x1")}
    for bit in range(8):
        shifter = "ls_rsc_x1" if bit < 6 else "ls_rsc_x4" if bit == 6 else "ls_bm_x1"
        driver = drivers.get(bit, "gr_inv_x1")
        nets[f"a[{bit}]"] = [f"*P a[{bit}] I", f"*I shift{bit}:A I *D {shifter}", f"*I antenna{bit}:A I *D gr_antenna"]
        first = "restore1" if bit == 1 else f"drive{bit}"
        nets[f"shifted[{bit}]"] = [f"*I shift{bit}:Y O *D {shifter}", f"*I {first}:A I *D gr_inv_x1" if bit == 1
                                   else f"*I {first}:A I *D {driver}"]
        if bit in combined:
            gate, pin, master = combined[bit]
            nets[f"shifted[{bit}]"].append(f"*I {gate}:{pin} I *D {master}")
        nets[f"y[{bit}]"] = [f"*I drive{bit}:Y O *D {driver}", f"*P y[{bit}] O"]
    nets["restored1"] = ["*I restore1:Y O *D gr_inv_x1", "*I drive1:A I *D gr_buf_x2"]
    nets["any23"] = ["*I combine23:Y O *D gr_nand2_x1", "*P any23 O"]
    nets["all45"] = ["*I combine45:Y O *D gr_nor2_x1", "*P all45 O"]
    return nets


def timing(folder, text, lib_dir=ROOT / "lib", derates=ROOT / "block" / "derates.tcl"):
    shutil.copy(NETLIST, folder / "shift_block.v")
    (folder / "shift_block.spef").write_text(text)
    return run(["sta", "-no_init", "-exit", ROOT / "block" / "timing.tcl"], cwd=ROOT,
               env={**os.environ, "BLOCK_OUT": str(folder), "LIB_DIR": str(lib_dir), "DERATES": str(derates)})


def committed_derate(corner, master):
    text = (ROOT / "block" / "derates.tcl").read_text()
    found = re.search(rf"^set shifter_derate\({corner},{master}\) (\S+)$", text, re.M)
    return float(found.group(1)) if found else 1.0


def section(report, corner):
    start = report.index(f"\nCorner {corner}, {CHECKS[corner]}\n")
    end = report.find("\nCorner ", start + 1)
    return report[start:] if end < 0 else report[start:end]


def limiting_table(report):
    rows = re.findall(r"^(rsc shifters|bm shifter|all paths) +(setup|hold) +(\S+) +(\S+) +(\S+) +(\S+) +(\S+)$",
                      report, re.M)
    return {(row[0], row[1]): (dict(zip(CORNERS, row[2:6])), row[6]) for row in rows}


def bilinear(slews, loads, values, slew, load):
    """A table entry between its grid points, interpolated in slew, then in load."""
    assert slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]
    row = min(max(index for index, value in enumerate(slews) if value <= slew), len(slews) - 2)
    column = min(max(index for index, value in enumerate(loads) if value <= load), len(loads) - 2)
    along_slew = (slew - slews[row]) / (slews[row + 1] - slews[row])
    along_load = (load - loads[column]) / (loads[column + 1] - loads[column])
    low = values[row][column] + along_slew * (values[row + 1][column] - values[row][column])
    high = values[row][column + 1] + along_slew * (values[row + 1][column + 1] - values[row][column + 1])
    return low + along_load * (high - low)


def table_delay(library, master, edge, slew, load):
    arc = library.cell(master).first("pin", "Y").first("timing")
    assert arc.get("related_pin") == "A"
    table = liberty.Table(arc.first(f"cell_{edge}"), library)
    assert table.meanings == ["slew", "load"]
    (_, slews), (_, loads) = table.axes
    return bilinear(slews, loads, table.values, slew, load)


def test_timing_reports_four_corners(tmp_path):
    result = timing(tmp_path, spef(block_nets()))
    assert result.returncode == 0
    report = (tmp_path / "block_timing.txt").read_text()
    assert report.splitlines()[0].startswith("Generated by make block (sta")
    assert "estimated on the global route with the tech LEF's layer RC, the same at every corner" in report
    table = limiting_table(report)
    assert sorted(table) == [("all paths", "hold"), ("bm shifter", "setup"), ("rsc shifters", "setup")]
    for corner in CORNERS:
        assert f"Liberty of {corner}: {ROOT / 'lib'}/gatespacing_{corner}.lib" in report
        text = section(report, corner)
        kind = "min" if CHECKS[corner] == "hold" else "max"
        assert re.search(rf"^Startpoint: a\[\d\].*?^Path Type: {kind}$.*?^Corner: {corner}$.*?slack \(MET\)",
                         text, re.M | re.S)
        slack = float(re.search(r"^ +(-?[\d.]+) +slack \(MET\)$", text, re.M)[1])
        classes = [float(slacks[corner]) for slacks, _ in table.values() if slacks[corner] != "-"]
        print(f"{corner}: worst {CHECKS[corner]} slack {slack:.3f} ns, classes {classes}")
        assert slack == min(classes)


def test_timing_names_the_corner_of_least_slack(tmp_path):
    result = timing(tmp_path, spef(block_nets()))
    assert result.returncode == 0
    for (name, check), (slacks, limit) in limiting_table((tmp_path / "block_timing.txt").read_text()).items():
        figures = {corner: float(slack) for corner, slack in slacks.items() if slack != "-"}
        print(f"{name}, {check}: {figures}, limited at {limit}")
        assert limit == min(figures, key=figures.get)
        assert set(figures) == ({"fast_1p32V_m40C"} if check == "hold" else set(CORNERS) - {"fast_1p32V_m40C"})


@pytest.mark.parametrize("slacks, limit", [
    ("slow_1p08V_125C 1.2 slow_1p08V_m40C 0.8", "slow_1p08V_m40C"),
    ("slow_1p08V_125C 0.8 slow_1p08V_m40C 1.2", "slow_1p08V_125C"),
    ("slow_1p08V_m40C 1.2 slow_1p08V_125C 0.8", "slow_1p08V_125C"),
    ("slow_1p08V_m40C 0.8 slow_1p08V_125C 1.2", "slow_1p08V_m40C"),
    ("typ_1p20V_27C 10.5 slow_1p08V_125C 9.5 slow_1p08V_m40C -0.2", "slow_1p08V_m40C"),
    ("typ_1p20V_27C 9.5 slow_1p08V_125C 10.5", "typ_1p20V_27C"),
    ("fast_1p32V_m40C 0.4", "fast_1p32V_m40C"),
], ids=["m40_least", "125_least", "m40_first_125_least", "m40_first_m40_least", "negative", "numeric", "one"])
def test_limiting_corner_takes_the_least_slack(slacks, limit):
    text = (ROOT / "block" / "timing.tcl").read_text()
    procedure = re.search(r"^proc limiting_corner .*?^}$", text, re.M | re.S)[0]
    result = run(["tclsh"], input=f"{procedure}\nputs [limiting_corner {{{slacks}}}]\n")
    assert result.returncode == 0
    print(f"{slacks}: limited at {result.stdout.strip()}")
    assert result.stdout.strip() == limit


def shifter_delay(folder, derates):
    """The worst shifter's instance, master, edge and delay at slow -40 C, from a timing run with the given derates."""
    folder.mkdir()
    result = timing(folder, spef(block_nets()), derates=derates)
    assert result.returncode == 0
    text = section((folder / "block_timing.txt").read_text(), "slow_1p08V_m40C")
    arrival = re.search(r"^ +[\d.]+ +[\d.]+ +[\d.]+ [\^v] (shift\d)/A \((\w+)\)$", text, re.M)
    departure = re.search(rf"^ +[\d.]+ +[\d.]+ +([\d.]+) +[\d.]+ ([\^v]) {arrival[1]}/Y \({arrival[2]}\)$", text, re.M)
    return arrival[1], arrival[2], departure[2], float(departure[1]), text


def test_timing_applies_the_shifters_derates(tmp_path):
    plain = tmp_path / "no_derates.tcl"
    plain.write_text("# no derates\n")
    instance, master, edge, plain_delay, _ = shifter_delay(tmp_path / "plain", plain)
    again, again_master, again_edge, derated, text = shifter_delay(tmp_path / "derated", ROOT / "block" / "derates.tcl")
    factor = committed_derate("slow_1p08V_m40C", master)
    print(f"{instance} ({master}, {edge}) at slow_1p08V_m40C: {plain_delay:.4f} ns plain, {derated:.4f} ns derated, "
          f"late derate {factor}")
    assert (again, again_master, again_edge) == (instance, master, edge)
    assert factor > 1.0 and f"{master} {factor:.4f}" in text
    # Both delays are printed to 0.1 ps
    assert abs(derated - factor * plain_delay) <= 0.00005 * (1 + factor) + 1e-9


def test_timing_shifter_delay_matches_its_liberty_table(tmp_path):
    nets = block_nets()
    derates = tmp_path / "no_derates.tcl"
    derates.write_text("# no derates\n")
    result = timing(tmp_path, spef(nets), derates=derates)
    assert result.returncode == 0
    text = section((tmp_path / "block_timing.txt").read_text(), "slow_1p08V_m40C")
    arrival = re.search(r"^ +([\d.]+) +[\d.]+ +[\d.]+ [\^v] (shift(\d))/A \((\w+)\)$", text, re.M)
    slew, instance, bit, master = float(arrival[1]), arrival[2], int(arrival[3]), arrival[4]
    departure = re.search(rf"^ +([\d.]+) +[\d.]+ +([\d.]+) +[\d.]+ ([\^v]) {instance}/Y \({master}\)$", text, re.M)
    cap, delay, edge = float(departure[1]), float(departure[2]), "rise" if departure[3] == "^" else "fall"
    other = "fall" if edge == "rise" else "rise"

    # Load of the shifter from the wire and the pins it drives
    library = liberty.read(ROOT / "lib" / "gatespacing_slow_1p08V_m40C.lib")
    assert library.get("time_unit") == "1ns" and library.get("capacitive_load_unit") == ["1", "pf"]
    load = WIRE_CAP
    for connection in nets[f"shifted[{bit}]"]:
        _, name, direction, _, receiver = connection.split()
        if direction == "I":
            load += library.cell(receiver).first("pin", name.split(":")[1]).number(f"{edge}_capacitance")

    # Report against the table of its edge, the other edge and the other slow corner
    expected = table_delay(library, master, edge, slew, load)
    swapped = table_delay(library, master, other, slew, load)
    hot = table_delay(liberty.read(ROOT / "lib" / "gatespacing_slow_1p08V_125C.lib"), master, edge, slew, load)
    print(f"{instance} ({master}) at slow_1p08V_m40C: slew {slew:.3f} ns, load {load * 1000:.3f} fF "
          f"(report {cap:.4f} pF), {edge} delay {delay:.4f} ns in the report, {expected:.4f} ns in cell_{edge}, "
          f"{swapped:.4f} ns in cell_{other}, {hot:.4f} ns in cell_{edge} at slow_1p08V_125C")
    assert abs(cap - load) <= 0.0005 + 1e-9
    assert abs(delay - expected) <= 0.001
    assert abs(swapped - delay) > 0.001
    assert abs(hot - delay) > 0.001


@pytest.fixture
def corner_libraries(tmp_path):
    folder = tmp_path / "lib"
    folder.mkdir()
    for corner in CORNERS:
        shutil.copy(ROOT / "lib" / f"gatespacing_{corner}.lib", folder)
    return folder


@pytest.mark.parametrize("corner", CORNERS)
def test_timing_stops_on_a_missing_liberty_file(tmp_path, corner_libraries, corner):
    path = corner_libraries / f"gatespacing_{corner}.lib"
    path.unlink()
    result = timing(tmp_path, spef(block_nets()), corner_libraries)
    print(f"without {path.name}: exit {result.returncode}")
    assert result.returncode == 1
    assert f"corner {corner} is missing: {path}" in result.stdout + result.stderr
    assert not (tmp_path / "block_timing.txt").exists()


def garble(text, how):
    if how == "unclosed":
        return "cell (gr_inv_x1) {\n"
    if how == "no_library":
        return "cell (gr_inv_x1) {\n}\n"
    if how == "cut":
        return text[:len(text) // 2]
    # close the library before the shifters, which leaves it readable
    return text[:text.index("  cell (ls_rsc_x1)")] + "}\n"


@pytest.mark.parametrize("how", ["unclosed", "no_library", "cut", "without_shifters"])
def test_timing_stops_on_a_garbled_liberty_file(tmp_path, corner_libraries, how):
    path = corner_libraries / "gatespacing_fast_1p32V_m40C.lib"
    path.write_text(garble(path.read_text(), how))
    result = timing(tmp_path, spef(block_nets()), corner_libraries)
    print(f"{how} {path.name}: exit {result.returncode}")
    assert result.returncode == 1
    assert "corner fast_1p32V_m40C" in result.stdout + result.stderr
    assert str(path) in result.stdout + result.stderr
    assert not (tmp_path / "block_timing.txt").exists()


def test_timing_stops_on_a_net_without_parasitics(tmp_path):
    nets = block_nets()
    del nets["shifted[3]"]
    result = timing(tmp_path, spef(nets))
    assert result.returncode != 0
    assert "drivers without parasitics: shift3/Y" in result.stdout + result.stderr


def test_timing_stops_on_a_garbled_spef(tmp_path):
    result = timing(tmp_path, spef(block_nets()).replace("*CONN", "*CONN (", 1))
    assert result.returncode != 0
    assert not (tmp_path / "block_timing.txt").exists()


# Antenna judges of the block

sys.path.insert(0, str(ROOT / "block"))
import antenna  # noqa: E402

from gatespacing import qa  # noqa: E402

from .conftest import report_database  # noqa: E402

CLEAN_NET = """Net: a[0]
  Pin:   shift0/A (ls_rsc_x1)
    Layer: Metal2
      Cumulative area ratio:    0.01
      Required ratio:  200.00 (Cumulative area)
"""
VIOLATED_NET = """Net: a[1]
  Pin:   shift1/A (ls_rsc_x1)
    Layer: Metal3
      Cumulative area ratio:  250.00
      Required ratio:  200.00 (Cumulative area) (VIOLATED)
"""


def antenna_files(tmp_path, report, count):
    (tmp_path / "antenna.rpt").write_text(report)
    (tmp_path / "flow.log").write_text(f"[INFO ANT-0002] Found {count} net violations.\n")
    return tmp_path / "antenna.rpt", tmp_path / "flow.log"


def test_openroad_report_names_the_violated_nets(tmp_path):
    nets, violated = antenna.openroad_nets(*antenna_files(tmp_path, CLEAN_NET + "\n" + VIOLATED_NET, 1))
    print(nets, violated)
    assert nets == ["a[0]", "a[1]"] and violated == ["a[1]"]


@pytest.mark.parametrize("report, count, message", [
    (CLEAN_NET + VIOLATED_NET, 0, "marks 1 nets as violated, but check_antennas counted 0"),
    (CLEAN_NET, 1, "marks 0 nets as violated, but check_antennas counted 1"),
    ("      Required ratio:  200.00 (Cumulative area) (VIOLATED)\n", 1, "a violation outside any net"),
], ids=["more", "fewer", "outside"])
def test_openroad_report_that_does_not_add_up_fails(tmp_path, report, count, message):
    with pytest.raises(antenna.AntennaError, match=re.escape(message)):
        antenna.openroad_nets(*antenna_files(tmp_path, report, count))


def test_openroad_report_without_its_summary_fails(tmp_path):
    report, log = antenna_files(tmp_path, CLEAN_NET, 0)
    log.write_text("flow: no antenna step\n")
    with pytest.raises(antenna.AntennaError, match="no summary of check_antennas"):
        antenna.openroad_nets(report, log)
    with pytest.raises(antenna.AntennaError, match="no such file"):
        antenna.openroad_nets(tmp_path / "absent.rpt", log)


@pytest.mark.parametrize("openroad, variant, expected", [
    (["a[1]", "a[2]"], ["a[2]", "a[3]"], (["a[1]"], ["a[3]"])),
    (["a[2]", "a[3]"], ["a[1]", "a[2]"], (["a[3]"], ["a[1]"])),
    (["a[1]"], ["a[1]"], ([], [])),
], ids=["one_way", "other_way", "agree"])
def test_disagreeing_nets_in_both_directions(openroad, variant, expected):
    assert antenna.disagreements(openroad, variant) == expected


@pytest.mark.parametrize("text, message", [(None, "wrote no report"), ("not a report", "is not a report database")],
                         ids=["missing", "garbled"])
def test_kit_antenna_report_that_cannot_be_read_fails(tmp_path, text, message):
    path = tmp_path / "kit.lyrdb"
    if text is not None:
        path.write_text(text)
    with pytest.raises(antenna.AntennaError, match=message):
        antenna.kit_findings(path)


def test_kit_antenna_findings_are_counted_by_category(tmp_path):
    path = tmp_path / "kit.lyrdb"
    items = "".join(f"<item><category>'{name}'</category></item>" for name in ("Ant.b_Metal2", "Ant.b_Metal2", "Ant.g"))
    path.write_text(f"<report-database><items>{items}</items></report-database>")
    assert antenna.kit_findings(path) == {"Ant.b_Metal2": 2, "Ant.g": 1}


@pytest.mark.parametrize("text, net", [
    ("net a[0] with 2 gates: cumulative Metal1 to Metal3 is 250.0 times the gate area, at or above Ant.b 200.0", "a[0]"),
    ("net of the gate at (1.2, 3.4) with 1 gate: Cont is 25.0 times the gate area, above Ant.c 20.0",
     "net of the gate at (1.2, 3.4)"),
], ids=["labelled", "unlabelled"])
def test_variant_finding_names_the_net_as_openroad_does(text, net):
    assert antenna.net_name(text) == net
    # A net that both judges flag is no disagreement
    assert antenna.disagreements(["a[0]"], [antenna.net_name(text)]) == (([], []) if net == "a[0]" else (["a[0]"], [net]))


# check_antennas -verbose as OpenROAD writes it: a trailing space after each required ratio, a blank line after
# each layer and pin, and a net without a gate pin on a line of its own
VERBOSE_REPORT = (
    "Net: a[0]\n"
    "  Pin:   shift0/A (ls_rsc_x1)\n"
    "    Layer: Metal2\n"
    "      Partial area ratio:    0.01\n"
    "      Required ratio:    0.00 (Gate area) \n"
    "      Cumulative area ratio:    0.01\n"
    "      Required ratio:  200.00 (Cumulative area) \n"
    "      Partial area ratio:    1.36\n"
    "      Required ratio:    0.00 (Side area) \n"
    "      Cumulative area ratio:    1.36\n"
    "      Required ratio:    0.00 (Cumulative side area) \n"
    "\n"
    "    Layer: Via2\n"
    "      Partial area ratio:   25.09\n"
    "      Required ratio:   20.00 (Gate area) (VIOLATED)\n"
    "      Cumulative area ratio:   25.09\n"
    "      Required ratio:    0.00 (Cumulative area) \n"
    "\n"
    "\n"
    "Net: y[0]\n"
    "Net: y[1]\n"
)


def test_openroad_verbose_report_is_read(tmp_path):
    nets, violated = antenna.openroad_nets(*antenna_files(tmp_path, VERBOSE_REPORT, 1))
    print(nets, violated)
    assert nets == ["a[0]", "y[0]", "y[1]"] and violated == ["a[0]"]


@pytest.mark.parametrize("report, message", [
    ("check_antennas: nothing to report\n", "line 1: unparsed line 'check_antennas: nothing to report'"),
    ("", "lists no net"),
    (CLEAN_NET.replace("0.01", "n/a"), "line 4: unparsed line 'Cumulative area ratio:    n/a'"),
    (CLEAN_NET.replace("(Cumulative area)", "(Cumulative area) (OK)"), "line 5: unparsed line"),
    ("Net: a[0]\n    Layer: Metal2\n", "line 2: a layer line cannot follow a net line"),
    ("\n".join(CLEAN_NET.splitlines()[:3]) + "\n", "ends early, after a layer line without its ratio line"),
    ("\n".join(CLEAN_NET.splitlines()[:4]) + "\n\n", "line 5: a blank line where a required ratio line is due"),
], ids=["garbled", "empty", "unparsed_ratio", "unparsed_verdict", "out_of_order", "truncated", "split"])
def test_garbled_openroad_report_with_no_violation_fails(tmp_path, report, message):
    with pytest.raises(antenna.AntennaError, match=re.escape(message)) as raised:
        antenna.openroad_nets(*antenna_files(tmp_path, report, 0))
    print(raised.value)


@pytest.mark.parametrize("counts, error", [
    ((1, 0), None),
    ((0, 1), "marks 0 nets as violated, but check_antennas counted 1"),
], ids=["last_clean", "last_violated"])
def test_last_summary_of_check_antennas_is_read(tmp_path, counts, error):
    # The flow's last summary is that of check_antennas after the detailed route
    report, log = antenna_files(tmp_path, CLEAN_NET, 0)
    log.write_text("".join(f"[INFO ANT-0002] Found {count} net violations.\n" for count in counts))
    if error is None:
        assert antenna.openroad_nets(report, log) == (["a[0]"], [])
    else:
        with pytest.raises(antenna.AntennaError, match=re.escape(error)):
            antenna.openroad_nets(report, log)


def test_garbled_last_summary_of_check_antennas_fails(tmp_path):
    report, log = antenna_files(tmp_path, CLEAN_NET, 0)
    log.write_text("[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0002] Found some net violations.\n")
    with pytest.raises(antenna.AntennaError, match="unparsed summary of check_antennas"):
        antenna.openroad_nets(report, log)


ANTENNA_SUMMARY = "guard rings and antennas: judged 1 cells, 2 diffusions, 2 rings, 1 nets"
ANT_B = ("Ant.b", "Metal2", ["polygon: (0,0;0,0.5;0.13,0.5;0.13,0)",
                             "text: 'net a[1] with 2 gates: cumulative Metal1 to Metal2 is 250.0 times the gate area, "
                             "at or above Ant.b 200.0 without a counted diode'", "float: 250.0"])
RING = ("GR.closed", "dantenna", ["polygon: (0,0;0,0.5;0.3,0.5;0.3,0)", "text: 'dantenna not inside a closed ring'"])


def block_reports(tmp_path, variant_items=(), kit_items=(), report=CLEAN_NET):
    """The four inputs of block/antenna.py, each as the flow and the decks write them, with no OpenROAD violation."""
    openroad, log = antenna_files(tmp_path, report, 0)
    variant = tmp_path / "variant.lyrdb"
    variant.write_text(report_database(list(variant_items), qa.DECKS["guard_ring_antenna"].rules, ANTENNA_SUMMARY))
    kit = tmp_path / "kit.lyrdb"
    items = "".join(f"<item><category>'{name}'</category></item>" for name in kit_items)
    kit.write_text(f"<report-database><items>{items}</items></report-database>")
    return ["--openroad", str(openroad), "--log", str(log), "--variant", str(variant), "--kit", str(kit),
            "--out", str(tmp_path / "block_antenna.txt")]


@pytest.mark.parametrize("variant_items, kit_items, code, listed", [
    ((), (), 0, []),
    ((ANT_B,), (), 1, ["  Ant.b Metal2: " + ANT_B[2][1][len("text: '"):-1],
                       "  a[1]: flagged by the guard_ring_antenna deck only"]),
    ((RING,), (), 1, ["  GR.closed dantenna: dantenna not inside a closed ring"]),
    ((), ("Ant.b_Metal2",), 1, []),
], ids=["clean", "variant_antenna", "variant_ring", "kit"])
def test_block_antenna_exit_code_follows_the_findings(tmp_path, capsys, variant_items, kit_items, code, listed):
    assert antenna.main(block_reports(tmp_path, variant_items, kit_items)) == code
    printed = capsys.readouterr().out
    text = (tmp_path / "block_antenna.txt").read_text()
    print(text)
    assert printed == text
    assert [line for line in text.splitlines() if line.startswith("  ")] == listed
    assert f"kit's antenna deck: {len(kit_items)} findings" in text


def test_write_with_a_finding_is_not_clean(tmp_path):
    finding = qa.Finding("Ant.b", "Metal2", "shift_block", "polygon (0,0;0,1;1,1;1,0)",
                         "net a[1] with 2 gates: cumulative Metal1 to Metal2 is 250.0 times the gate area", 250.0)
    path = tmp_path / "block_antenna.txt"
    assert antenna.write(path, ["a[0]", "a[1]"], [], [], [], {}, "test") is True
    assert antenna.write(path, ["a[0]", "a[1]"], [], [("Ant.b", "a[1]", finding)], [], {}, "test") is False
    text = path.read_text()
    print(text)
    assert "guard_ring_antenna deck: 1 antenna findings, 0 ring findings" in text
    assert "  a[1]: flagged by the guard_ring_antenna deck only" in text


@pytest.mark.parametrize("report", ["check_antennas: nothing to report\n", ""], ids=["garbled", "empty"])
def test_block_antenna_with_a_garbled_openroad_report_exits_2(tmp_path, capsys, report):
    assert antenna.main(block_reports(tmp_path, report=report)) == 2
    error = capsys.readouterr().err
    print(error)
    assert error.startswith("antenna: error: ") and "antenna.rpt" in error
    assert not (tmp_path / "block_antenna.txt").exists()
