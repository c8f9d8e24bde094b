"""Second checks of the shifter bench's figures on the schematics"""

import dataclasses
import re

import pytest

from gatespacing import bench

TYPICAL = bench.conditions()["typ_27C"]
COLD = bench.conditions()["slow_m40C"]

# one sweep step at the top of the range, so that a run holds the figures at VDDL and little else
QUICK = {"sweep_from": 1.2, "sweep_to": 1.2}
LOADS = {"rsc": 20e-15, "rsc4": 80e-15, "bm": 20e-15}


def bench_run(folder, condition=TYPICAL, **params):
    figures = bench.run(dataclasses.replace(condition, params={**QUICK, **params}), folder)
    print(folder.name, figures)
    return figures


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return bench_run(tmp_path_factory.mktemp("typical"))


def operating_point(folder, condition, state):
    """Supply currents and n1 of the three shifters at a DC operating point, set to the state that A gives."""
    vdd = condition.vdd
    if state == "high":
        level, n2, n3, n4, y, left, right = condition.vddl, 0, vdd, 0, 0, 0, vdd
    else:
        level, n2, n3, n4, y, left, right = 0, vdd, 0, vdd, vdd, vdd, 0
    lines = [
        "Vrsc vdd_rsc 0 {vdd}", "Vrsc4 vdd_rsc4 0 {vdd}", "Vbm vdd_bm 0 {vdd}", "Vbml vddl_bm 0 {vddl}",
        f"Va a 0 {level:g}",
        "Xrsc a y_rsc vdd_rsc 0 ls_rsc_x1", "Xrsc4 a y_rsc4 vdd_rsc4 0 ls_rsc_x4", "Xbm a y_bm vdd_bm vddl_bm 0 ls_bm_x1",
        f".nodeset v(xrsc.n2)={n2} v(xrsc.n3)={n3} v(xrsc.n4)={n4} v(y_rsc)={y}",
        f".nodeset v(xrsc4.n2)={n2} v(xrsc4.n3)={n3} v(xrsc4.n4)={n4} v(y_rsc4)={y}",
        f".nodeset v(xbm.l)={left} v(xbm.r)={right} v(y_bm)={y}",
        ".control", "set num_threads=1", "op",
        "let op_rsc = -i(vrsc)", "let op_rsc4 = -i(vrsc4)", "let op_bm = -i(vbm) - i(vbml)",
        "let op_n1 = v(xrsc.n1)", "let op_y = v(y_rsc)",
        "print op_rsc", "print op_rsc4", "print op_bm", "print op_n1", "print op_y", ".endc", ".end",
    ]
    log, _ = bench.run_ngspice(bench.header(condition) + bench.cell_netlists() + "\n".join(lines) + "\n", folder,
                               f"{condition.name} op {state}")
    values = dict(re.findall(r"^(op_\w+) = (\S+)$", log, re.M))
    assert len(values) == 5, log
    return {name: float(value) for name, value in values.items()}


def test_energy_against_the_load_charge(typical, tmp_path):
    # Per cycle the supply charges the load once, so the energy grows by C VDD^2 over an unloaded run
    unloaded = bench_run(tmp_path, cload=0, cload4=0)
    for prefix, load in LOADS.items():
        added = typical[f"{prefix}_energy_fj"] - unloaded[f"{prefix}_energy_fj"]
        expected = load * TYPICAL.vdd ** 2 * 1e15
        print(f"{prefix}: {added:.2f} fJ added by the load, C VDD^2 = {expected:.2f} fJ")
        assert added == pytest.approx(expected, rel=0.1)


def test_static_against_operating_points(typical, tmp_path):
    high = operating_point(tmp_path / "high", TYPICAL, "high")
    low = operating_point(tmp_path / "low", TYPICAL, "low")
    assert high["op_y"] < 0.1 * TYPICAL.vdd < 0.9 * TYPICAL.vdd < low["op_y"]
    for prefix in LOADS:
        expected = max(high[f"op_{prefix}"], low[f"op_{prefix}"]) * 1e9
        print(f"{prefix}: {typical[f'{prefix}_static_na']:.4g} nA after the transient, {expected:.4g} nA at DC")
        assert typical[f"{prefix}_static_na"] == pytest.approx(expected, rel=0.1)


def test_delay_against_a_finer_time_step(typical, tmp_path):
    finer = bench_run(tmp_path, tstep=10e-12)
    for prefix in LOADS:
        assert typical[f"{prefix}_delay_ps"] == pytest.approx(finer[f"{prefix}_delay_ps"], rel=0.03)


def test_vin_min_against_a_finer_sweep(tmp_path):
    found = bench_run(tmp_path / "sweep", sweep_from=0.45, sweep_to=1.2)

    # sweep the 10 mV below each value in 1 mV steps, both shifters at once
    jobs = []
    for prefix in ("rsc", "bm"):
        value = found[f"{prefix}_vin_min_v"]
        params = {"sweep_from": round(value - 0.010, 3), "sweep_to": round(value, 3), "coarse": 0.002, "fine": 0.001}
        jobs.append((dataclasses.replace(TYPICAL, params=params), tmp_path / prefix, {}))
    results = bench.run_many(jobs, workers=2)

    for (prefix, finer) in zip(("rsc", "bm"), results):
        assert not isinstance(finer, bench.BenchError), finer
        value = found[f"{prefix}_vin_min_v"]
        print(f"{prefix}: {value} V in 10 mV steps, {finer[f'{prefix}_vin_min_v']} V in 1 mV steps")
        assert value - 0.010 < finer[f"{prefix}_vin_min_v"] <= value


def test_n1_at_the_cold_edge_is_the_operating_point(tmp_path):
    # After a long high input n1 sits far below its level in the cycle, and only the DC state gives it
    edge = bench_run(tmp_path / "bench", COLD)
    dc = operating_point(tmp_path / "op", COLD, "high")
    print(f"n1 {edge['rsc_n1_edge_v']:.4f} V at the edge, {dc['op_n1']:.4f} V at DC")
    assert edge["rsc_n1_edge_v"] == pytest.approx(dc["op_n1"], abs=0.010)
