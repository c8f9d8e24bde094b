"""Characteriser, Liberty writer and Verilog models"""

import re
import subprocess

import numpy as np
import pytest

from gatespacing import bench, characterise, liberty, verilog
from gatespacing.characterise import CharacteriseError
from gatespacing.template import ROOT

from .conftest import edited

VDD = 1.2
CELLS = ("gr_inv_x1", "gr_inv_x4", "gr_buf_x2", "gr_nand2_x1", "gr_nor2_x1", "gr_tap", "gr_fill", "gr_end", "gr_antenna",
         "ls_rsc_x1", "ls_rsc_x4", "ls_bm_x1", "ls_bank8")
# The Liberty files that make liberty has just built, which signoff's rebuilt check holds equal to the committed ones
TYPICAL = ROOT / "build" / "lib" / "gatespacing_typ_1p20V_27C.lib"
SLOW = ROOT / "build" / "lib" / "gatespacing_slow_1p08V_125C.lib"


# Synthetic waves: the input ramps 0 to 0.8 V from 50 to 150 ps, the output moves between 120 and 220 ps,
# and the supply delivers 20 uA for 50 ps during the edge and 1 nA standing

def waves(output_rises=False, start=None, end=None, standing=1e-9, stop=2e-9):
    times = np.array([0, 50e-12, 120e-12, 150e-12, 170e-12, 220e-12, 300e-12, stop])
    vin = np.interp(times, [50e-12, 150e-12], [0.0, 0.8])
    low, high = (0.0, VDD) if output_rises else (VDD, 0.0)
    vout = np.interp(times, [120e-12, 220e-12], [low, high])
    if start is not None:
        vout[0] = start
    if end is not None:
        vout[-1] = end
    supply = -np.where((times >= 150e-12) & (times <= 170e-12), 20e-6, standing)
    source = -np.where((times >= 50e-12) & (times <= 150e-12), 1e-6, 0.0)
    return np.vstack([times, vin, vout, supply, source])


def figures(data, output_rises=False, load=10e-15):
    return characterise.measure(data, 0.8, VDD, [VDD], True, output_rises, load)


def test_delay_and_slew_by_hand():
    found = figures(waves())
    print(found)
    # input at 0.4 V at 100 ps; output at 0.6 V at 170 ps; 20% to 80% of a 100 ps ramp
    assert found["delay"] == pytest.approx(70e-12, abs=1e-15)
    assert found["transition"] == pytest.approx(60e-12, abs=1e-15)


def test_energy_by_hand_and_load_taken_off_a_rising_output():
    falling = figures(waves())
    rising = figures(waves(output_rises=True), output_rises=True, load=10e-15)
    print(falling["energy"], rising["energy"])
    # a trapezoid of 20 uA over 20 ps with one 1 nA side: (20e-6 - 1e-9) * 20e-12, less the standing 1 nA
    pulse = VDD * (20e-6 - 1e-9) * 20e-12
    assert falling["energy"] == pytest.approx(pulse, rel=0.05)
    assert rising["energy"] == pytest.approx(pulse - 10e-15 * VDD ** 2, rel=0.05)


def test_input_charge_by_hand():
    found = figures(waves())
    assert found["charge"] == pytest.approx(1e-6 * 100e-12, rel=0.02)


@pytest.mark.parametrize("offset, fails", [(0.115, False), (0.125, True)], ids=["inside", "past"])
def test_output_start_just_past_ten_percent(offset, fails):
    data = waves(start=VDD - offset)
    if fails:
        with pytest.raises(CharacteriseError, match="starts at"):
            figures(data)
    else:
        figures(data)


@pytest.mark.parametrize("offset, fails", [(0.023, False), (0.025, True)], ids=["inside", "past"])
def test_output_end_just_past_two_percent(offset, fails):
    data = waves(end=offset)
    if fails:
        with pytest.raises(CharacteriseError, match="settling time"):
            figures(data)
    else:
        figures(data)


def test_output_that_moves_before_the_input_edge_fails():
    data = waves()
    # the output falls between the first two points, before the input edge starts at 50 ps
    data[2] = np.where(data[0] > 0, 0.0, VDD)
    with pytest.raises(CharacteriseError, match="never crosses"):
        figures(data)


def test_crossing_both_directions():
    times = np.array([0.0, 1.0, 2.0, 3.0])
    volts = np.array([0.0, 1.0, 1.0, 0.0])
    assert characterise.crossing(times, volts, 0.25, True) == pytest.approx(0.25)
    assert characterise.crossing(times, volts, 0.25, False) == pytest.approx(2.75)
    assert characterise.crossing(times, volts, 2.0, True) is None


# Picking the slowest side state

@pytest.mark.parametrize("delays", [(1e-10, 2e-10), (2e-10, 1e-10)], ids=["second", "first"])
def test_slowest_side_state_in_both_orders(delays):
    results = [({"B": k}, {"delay": delay, "energy": k}) for k, delay in enumerate(delays)]
    picked = characterise.pick_slowest(results)
    assert picked["delay"] == 2e-10
    assert picked["energy"] == delays.index(2e-10)


def test_no_side_state_fails():
    with pytest.raises(CharacteriseError):
        characterise.pick_slowest([])


# Logic

def test_side_states_and_senses():
    view = characterise.CellView("nand", ["A", "B", "Y", "VDD", "VSS"], ["A", "B"], ["Y"], {"Y": "!(A & B)"},
                                 ["VDD", "VSS"], (), 1, 1.0)
    assert characterise.side_states(view, "A", "Y") == [({"B": 1}, "negative_unate")]
    view.functions = {"Y": "A ^ B"}
    states = characterise.side_states(view, "A", "Y")
    assert [levels for levels, _ in states] == [{"B": 0}, {"B": 1}]
    assert characterise.timing_sense(states) == "non_unate"
    view.functions = {"Y": "(A | B)"}
    assert characterise.timing_sense(characterise.side_states(view, "B", "Y")) == "positive_unate"


def test_function_of_an_unknown_pin_fails():
    with pytest.raises(CharacteriseError, match="reads C"):
        characterise.evaluate("!(A & C)", {"A": 1})


def test_garbled_function_fails():
    with pytest.raises(CharacteriseError, match="cannot read"):
        characterise.evaluate("!(A &", {"A": 1})


# Inputs

@pytest.mark.parametrize("change, message", [
    (('kit = "ihp-sg13g2"', 'kit = "nokit"'), "nokit"),
    (("params = {vddl = 0.80}\n", ""), "typ_1p20V_27C"),
    (('process = "ss"', 'process = "xx"'), "unknown process xx"),
], ids=["wrong_kit", "no_vddl", "process"])
def test_bad_limits_fail(tmp_path, change, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.read_corners(edited(ROOT / "signoff" / "gatespacing.limits.toml", change, tmp_path))


def test_each_corner_takes_its_vddl_from_its_params(tmp_path):
    corners = characterise.read_corners()
    found = {name: (corner.process, corner.vdd, corner.vddl, corner.temp) for name, corner in corners.items()}
    print(found)
    assert found == {"typ_1p20V_27C": ("tt", 1.2, 0.8, 27.0), "slow_1p08V_125C": ("ss", 1.08, 0.72, 125.0),
                     "slow_1p08V_m40C": ("ss", 1.08, 0.72, -40.0), "fast_1p32V_m40C": ("ff", 1.32, 0.88, -40.0)}
    assert ".param vdd=1.32 vddl=0.88" in characterise.header(corners["fast_1p32V_m40C"], "fast")

    # A changed VDDL in the limits reaches the corner, so none is built in
    text = (ROOT / "signoff" / "gatespacing.limits.toml").read_text().replace("params = {vddl = 0.88}", "params = {vddl = 0.9}")
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    assert characterise.read_corners(limits)["fast_1p32V_m40C"].vddl == 0.9


@pytest.mark.parametrize("change, message", [
    (("slews_ns = [0.02, 0.06, 0.18, 0.5, 1.2]", "slews_ns = [0.02, 0.18, 0.06, 0.5, 1.2]"), "must rise"),
    (("verilog_load_index = 2", "verilog_load_index = 5"), "outside the grid"),
    (("settle_ns = 6.0\n", ""), "no complete"),
], ids=["unsorted", "entry", "missing"])
def test_bad_grid_fails(tmp_path, change, message):
    text = (ROOT / "rules" / "library.toml").read_text()
    assert change[0] in text
    library = tmp_path / "library.toml"
    library.write_text(text.replace(*change))
    with pytest.raises(CharacteriseError, match=message):
        characterise.read_grid(library)


def test_subckt_line_with_continuation(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("* title\n.subckt cell A B\n+ Y VDD VSS\nXMN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    assert characterise.subckt_ports(path, "cell") == ["A", "B", "Y", "VDD", "VSS"]
    with pytest.raises(CharacteriseError, match="no single .subckt other"):
        characterise.subckt_ports(path, "other")


def test_lef_without_size_fails(tmp_path):
    path = tmp_path / "cell.lef"
    path.write_text("MACRO cell\n  CLASS CORE ;\nEND cell\n")
    with pytest.raises(CharacteriseError, match="no single SIZE"):
        characterise.lef_area(path, "cell")


def test_unknown_cell_fails():
    with pytest.raises(CharacteriseError, match="no logic is stated"):
        characterise.cell_view("nocell")


def test_logic_naming_a_missing_port_fails(tmp_path):
    path = tmp_path / "gr_inv_x1.spice"
    path.write_text(".subckt gr_inv_x1 A Z VDD VSS\n.ends\n")
    with pytest.raises(CharacteriseError, match="names Y, which the .subckt line lacks"):
        characterise.cell_view("gr_inv_x1", schematic=path, lef=ROOT / "lef" / "gr_inv_x1.lef")


@pytest.mark.parametrize("text, message", [
    (None, "wrote no"),
    ("", "rows of 4"),
    ("0 1 2 3\n1e-9 1 2 x\n2e-9 1 2 3\n", "not a number"),
    ("0 1 2 3\n1e-9 1 2\n", "rows of 4"),
    ("0 1 2 3\n1e-9 1 2 3\n", "no usable"),
], ids=["missing", "empty", "garbled", "short_row", "two_rows"])
def test_missing_or_garbled_waves_fail(tmp_path, text, message):
    path = tmp_path / "t0.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CharacteriseError, match=message):
        characterise.read_waves(path, 3)


def test_held_state_becomes_nodesets(tmp_path):
    path = tmp_path / "s0.nodes"
    path.write_text("* Intermediate Transient Solution\n.ic v(xdut.n1) = 0.91\n.ic v(y) = 1.2\n")
    assert characterise.held_state(path) == [".nodeset v(xdut.n1)=0.91", ".nodeset v(y)=1.2"]


@pytest.mark.parametrize("text, message", [(None, "wrote no"), ("* Intermediate Transient Solution\n", "no node voltage")],
                         ids=["missing", "empty"])
def test_missing_or_empty_held_state_fails(tmp_path, text, message):
    path = tmp_path / "s0.nodes"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CharacteriseError, match=message):
        characterise.held_state(path)


def test_ngspice_error_fails(tmp_path):
    deck = "* broken\nv1 a 0 1\nr1 a 0 nosuchvalue\n.control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(CharacteriseError, match="ngspice failed"):
        characterise.run_deck(deck, tmp_path / "run")


@pytest.mark.parametrize("flags, jobs", [(" -j8 --jobserver-auth=fifo:/tmp/x", 8), ("-j 3", 3), ("-k", None), ("", None)])
def test_jobs_granted_by_make(monkeypatch, flags, jobs):
    monkeypatch.setenv("MAKEFLAGS", flags)
    assert characterise.make_jobs() == jobs


@pytest.mark.parametrize("arguments", [["nocorner", "gr_inv_x1"], ["typ_1p20V_27C", "nocell"]], ids=["corner", "cell"])
def test_command_line_refuses_unknown_names(tmp_path, arguments):
    status = characterise.main(arguments + ["--folder", str(tmp_path / "char"), "--lib", str(tmp_path / "lib")])
    assert status == 2


def test_command_line_without_netlists_fails(tmp_path):
    status = characterise.main(["typ_1p20V_27C", "gr_inv_x1", "--netlists", str(tmp_path / "none"),
                                "--folder", str(tmp_path / "char"), "--lib", str(tmp_path / "lib")])
    assert status == 2


# Liberty pins against the .subckt lines

@pytest.mark.parametrize("path", [TYPICAL, SLOW], ids=["typ", "slow"])
def test_liberty_pins_equal_subckt_ports(path):
    library = liberty.read(path)
    for name in CELLS:
        ports = characterise.subckt_ports(ROOT / "cells" / name / f"{name}.spice", name)
        faults = characterise.pin_faults(library.cell(name), ports)
        print(path.name, name, ports, faults)
        assert faults == []


@pytest.mark.parametrize("corner", ["typ_1p20V_27C", "slow_1p08V_125C", "slow_1p08V_m40C", "fast_1p32V_m40C"])
def test_shifter_outputs_state_when_they_are_powered_down(corner):
    library = liberty.read(ROOT / "build" / "lib" / f"gatespacing_{corner}.lib")
    expected = {"ls_rsc_x1": "!VDD + VSS", "ls_rsc_x4": "!VDD + VSS", "ls_bm_x1": "!VDD + !VDDL + VSS"}
    for name, function in expected.items():
        found = library.cell(name).first("pin", "Y").get("power_down_function")
        print(f"{corner} {name}: power_down_function {found}")
        assert found == function
    for bit in range(8):
        pin = library.cell("ls_bank8").first("bus", "Y").first("pin", f"Y[{bit}]")
        assert pin.get("power_down_function") == "!VDD + VSS"
    assert library.cell("gr_inv_x1").first("pin", "Y").get("power_down_function") is None


def test_cell_whose_pins_differ_fails(tmp_path):
    library = liberty.read(TYPICAL)
    faults = characterise.pin_faults(library.cell("ls_rsc_x1"), ["A", "Y", "VDD", "VDDL", "VSS"])
    assert faults == ["ls_rsc_x1: supply VDDL has no pg_pin in Liberty"]
    faults = characterise.pin_faults(library.cell("ls_bm_x1"), ["A", "Y", "VDD", "VSS"])
    assert faults == ["ls_bm_x1: pg_pin VDDL is no supply port of the .subckt line"]
    faults = characterise.pin_faults(library.cell("gr_inv_x1"), ["B", "Y", "VDD", "VSS"])
    assert len(faults) == 2
    view = characterise.cell_view("gr_inv_x1", lef=ROOT / "lef" / "gr_inv_x1.lef")
    view.ports = ["B", "Y", "VDD", "VSS"]
    with pytest.raises(CharacteriseError, match="disagrees with the schematics"):
        characterise.check_pins(TYPICAL, [view])


def test_bank_whose_pins_differ_fails():
    library = liberty.read(TYPICAL)
    ports = characterise.subckt_ports(ROOT / "cells" / "ls_bank8" / "ls_bank8.spice", "ls_bank8")
    assert characterise.pin_faults(library.cell("ls_bank8"), ports) == []
    faults = characterise.pin_faults(library.cell("ls_bank8"), [port.replace("Y[7]", "Y[8]") for port in ports])
    print(faults)
    assert faults == ["ls_bank8: pin Y[7] is no port of the .subckt line", "ls_bank8: port Y[8] has no pin in Liberty"]


@pytest.mark.parametrize("names, fails", [(["A[1]", "A[0]", "A[2]"], False), (["A[0]", "A[2]"], True)], ids=["whole", "gap"])
def test_bus_groups(names, fails):
    grouped, single = characterise.buses(names + ["Y"])
    assert single == ["Y"]
    assert grouped["A"][0] == max(names, key=lambda name: int(name[2:-1]))
    if fails:
        with pytest.raises(CharacteriseError, match="gaps"):
            characterise.bus_type(grouped["A"])
    else:
        assert characterise.bus_type(grouped["A"]) == ("bus_2_0", 2, 0)


def test_functions_of_bits():
    assert characterise.evaluate("!A[3] & B", {"A[3]": 0, "B": 1}) == 1
    assert characterise.evaluate("A[10] | A[1]", {"A[10]": 0, "A[1]": 0}) == 0
    with pytest.raises(CharacteriseError, match="reads A\\[2\\]"):
        characterise.evaluate("!A[2]", {"A[1]": 1})


def test_capacitance_is_the_greatest_over_arcs():
    grid = characterise.read_grid()
    corner = characterise.read_corners()["typ_1p20V_27C"]
    view = characterise.CellView("two", ["A", "Y", "Z", "VDD", "VSS"], ["A"], ["Y", "Z"], {"Y": "!A", "Z": "A"},
                                 ["VDD", "VSS"], (), 1, 1.0)
    rows = [[1e-10] * len(grid.loads) for _ in grid.slews]
    tables = {edge: {"delay": rows, "transition": rows, "energy": rows} for edge in ("rise", "fall")}
    for charges in ((2e-15, 4e-15), (4e-15, 2e-15)):
        arcs = [characterise.ArcResult("A", output, "negative_unate", tables, {True: charge, False: charge / 2})
                for output, charge in zip(("Y", "Z"), charges)]
        text = characterise.write_liberty(corner, grid, [view], {"two": {"arcs": arcs, "leakage": [({"A": 0}, 1e-12)]}},
                                          "a test")
        pin = liberty.parse(text).cell("two").first("pin", "A")
        print(charges, pin.get("rise_capacitance"), pin.get("fall_capacitance"))
        assert float(pin.get("rise_capacitance")) == pytest.approx(4e-15 / VDD / 1e-12, rel=1e-5)
        assert float(pin.get("fall_capacitance")) == pytest.approx(2e-15 / VDD / 1e-12, rel=1e-5)


# Verilog models

def test_verilog_delay_is_the_stated_table_entry():
    grid = characterise.read_grid()
    library = liberty.read(TYPICAL)
    timing = library.cell("gr_inv_x1").first("pin", "Y").first("timing")
    expected = [liberty.Table(timing.first(f"cell_{edge}"), library).values[grid.verilog_slew][grid.verilog_load]
                for edge in ("rise", "fall")]
    text = (ROOT / "build" / "verilog" / "gr_inv_x1.v").read_text()
    found = re.search(r"\(A => Y\) = \(([\d.]+), ([\d.]+)\);", text)
    print(expected, found.groups())
    assert [float(value) for value in found.groups()] == pytest.approx(expected, abs=5e-5)


def test_verilog_expressions():
    assert verilog.expression("!(A & B)") == "~(A & B)"
    assert verilog.expression("A + B*C") == "A | B&C"
    with pytest.raises(verilog.VerilogError):
        verilog.expression("A ? B : C")


def test_verilog_models_compile(tmp_path):
    files = [str(ROOT / "build" / "verilog" / f"{name}.v") for name in CELLS]
    for defines in ([], ["-DUSE_POWER_PINS"]):
        result = subprocess.run(["iverilog", "-g2012", *defines, "-o", str(tmp_path / "models"), *files],
                                capture_output=True, text=True)
        print(defines, result.stdout, result.stderr)
        assert result.returncode == 0


# Second checks: leakage and switching energy of gr_inv_x1 at the typical corner, by other ngspice runs

@pytest.fixture(scope="module")
def inverter_deck(tmp_path_factory):
    netlist = ROOT / "build" / "extracted" / "gr_inv_x1.spice"
    assert netlist.is_file(), "run make extract first"
    corner = characterise.read_corners()["typ_1p20V_27C"]
    return tmp_path_factory.mktemp("second"), corner, characterise.header(corner, "second check") + f".include {netlist}\n"


def run_second(folder, deck):
    log, _ = bench.run_ngspice(deck, folder, "second check")
    print(log[-2000:])
    return dict(re.findall(r"^(\w+)\s*=\s*(\S+)", log, re.M))


def test_leakage_against_an_operating_point(inverter_deck):
    folder, corner, head = inverter_deck
    cell = liberty.read(TYPICAL).cell("gr_inv_x1")
    stated = {group.get("when"): float(group.get("value")) * 1e-12 for group in cell.all("leakage_power")}
    for state, when in ((0, "!A"), (1, "A")):
        deck = head + "\n".join([
            "xdut a y vdd 0 gr_inv_x1", f"vvdd vdd 0 {corner.vdd}", f"va a 0 {state * corner.vdd}",
            ".control", "set num_threads=1", "op", f"let leak = -i(vvdd)*{corner.vdd}", "print leak", "quit", ".endc", ".end"])
        found = float(run_second(folder, deck)["leak"])
        print(when, stated[when], found)
        assert stated[when] == pytest.approx(found, rel=0.05)


def test_switching_energy_against_a_whole_cycle(inverter_deck):
    folder, corner, head = inverter_deck
    grid = characterise.read_grid()
    library = liberty.read(TYPICAL)
    power = library.cell("gr_inv_x1").first("pin", "Y").first("internal_power")
    i, j = 0, 2
    internal = sum(liberty.Table(power.first(f"{edge}_power"), library).values[i][j] for edge in ("rise", "fall")) * 1e-12
    load, ramp = grid.loads[j], grid.slews[i] / 0.6
    deck = head + "\n".join([
        "xdut a y vdd 0 gr_inv_x1", f"vvdd vdd 0 {corner.vdd}", f"cload y 0 {load}",
        f"va a 0 pulse(0 {corner.vdd} 1n {ramp} {ramp} 5n 12n)",
        ".control", "set num_threads=1", "tran 1p 13n 0 5p",
        "meas tran charge integ i(vvdd) from=0.5n to=12.5n",
        "meas tran standing avg i(vvdd) from=0 to=0.9n",
        f"let cycle = -(charge - standing*12e-9)*{corner.vdd}", "print cycle", "quit", ".endc", ".end"])
    cycle = float(run_second(folder, deck)["cycle"])
    # a whole cycle draws the load's C V^2 and the internal energy of both edges
    expected = internal + load * corner.vdd ** 2
    print(internal, load * corner.vdd ** 2, cycle)
    assert expected == pytest.approx(cycle, rel=0.05)


def test_bank_bit_against_its_own_simulation(inverter_deck):
    """One bit of ls_bank8 switches alone, the others held low, from the DC state with its input high."""
    folder, corner, _ = inverter_deck
    grid = characterise.read_grid()
    netlist = ROOT / "build" / "extracted" / "ls_bank8.spice"
    assert netlist.is_file(), "run make extract first"
    library = liberty.read(TYPICAL)
    timing = library.cell("ls_bank8").first("bus", "Y").first("pin", "Y[3]").first("timing")
    i, j = 1, 2
    stated = liberty.Table(timing.first("cell_rise"), library).values[i][j] * 1e-9
    ramp = grid.slews[i] / 0.6
    inputs = " ".join(f"a{bit}" for bit in range(8))
    outputs = " ".join(f"y{bit}" for bit in range(8))
    deck = characterise.header(corner, "bank bit alone") + "\n".join([
        f".include {netlist}", f"xdut {inputs} {outputs} vdd 0 ls_bank8", f"vvdd vdd 0 {corner.vdd}",
        *(f"va{bit} a{bit} 0 0" for bit in range(8) if bit != 3),
        f"va3 a3 0 pwl(0 {corner.vddl} 0.1n {corner.vddl} {0.1e-9 + ramp:.6g} 0 1 0)",
        *(f"cl{bit} y{bit} 0 {grid.loads[j]}" for bit in range(8)),
        ".control", "set num_threads=1", "tran 1p 8n 0 5p",
        f"meas tran delay trig v(a3) val={corner.vddl / 2} fall=1 targ v(y3) val={corner.vdd / 2} rise=1",
        "print delay", "quit", ".endc", ".end"])
    found = float(run_second(folder, deck)["delay"])
    print(f"Y[3] rise at slew {grid.slews[i] * 1e12:g} ps, load {grid.loads[j] * 1e15:g} fF: table {stated * 1e12:.1f} ps, "
          f"alone {found * 1e12:.1f} ps")
    assert stated == pytest.approx(found, rel=0.05)

