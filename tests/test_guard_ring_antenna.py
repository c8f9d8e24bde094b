"""Antenna-aware guard-ring deck on its cases"""

import json
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path

import gdstk
import pytest

from gatespacing import qa
from gatespacing.cells.slice import Context
from gatespacing.tech import RULE_FILE, load_rules
from gatespacing.template import load

from .cases import guard_ring as ring_cases
from .cases import guard_ring_antenna as antenna_cases
from .conftest import ROOT, deck_refuses

DECK = qa.DECKS["guard_ring_antenna"]
STATED = DECK.variables(load(), load_rules())
CONTEXT = Context(load(), load_rules())
CASES = antenna_cases.cases(CONTEXT, STATED)
GDS = ROOT / "build" / "cases" / "guard_ring_antenna.gds"
KIT_RUNNER = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / \
    "drc" / "run_drc.py"
# Cases that the deck gets wrong, each with its row in signoff/pending
MISSES = {}
# Rules whose findings the kit's deck does not split by diode kind
UNSPLIT = ("Ant.g", "Ant.h", "Ant.i")
LIMITS = {"Ant.a": "ant_a", "Ant.b": "ant_b", "Ant.c": "ant_c", "Ant.d": "ant_d", "Ant.e": "ant_e", "Ant.f": "ant_f"}

# One deck run and one run of the kit's deck over one GDS that holds every case, on one worker
pytestmark = pytest.mark.xdist_group("guard_ring_antenna_cases")


def numbers(shape):
    return [float(v) for v in re.findall(r"-?\d+(?:\.\d+)?(?:e-?\d+)?", shape)]


def case_of(cell, shape, outlines):
    """The case that a finding belongs to: its own cell, or the case whose outline holds its shape."""
    if cell in outlines:
        return cell
    values = numbers(shape)
    xs, ys = values[0::2], values[1::2]
    for name, (_, (x0, y0, x1, y1)) in outlines.items():
        if x0 - 1e-6 <= min(xs) and max(xs) <= x1 + 1e-6 and y0 - 1e-6 <= min(ys) and max(ys) <= y1 + 1e-6:
            return name
    return None


def antenna_pairs(pairs):
    """The antenna findings of a set of (rule, detail), as the kit's deck names them."""
    return {(rule, "" if rule in UNSPLIT else detail) for rule, detail in pairs if rule.startswith("Ant.")}


@pytest.fixture(scope="module")
def outlines():
    start = time.monotonic()
    found = antenna_cases.write(GDS, CONTEXT, STATED)
    print(f"guard_ring_antenna cases: wrote {len(found)} cases to {GDS} in {time.monotonic() - start:.1f} s")
    return found


@pytest.fixture(scope="module")
def findings(outlines, tmp_path_factory):
    report = tmp_path_factory.mktemp("guard_ring_antenna") / "cases.lyrdb"
    start = time.monotonic()
    found, judged = qa.run("guard_ring_antenna", GDS, report)
    print(f"guard_ring_antenna cases: judged {judged}, {len(found)} findings in {time.monotonic() - start:.1f} s")
    by_case = {}
    for finding in found:
        by_case.setdefault(case_of(finding.cell, finding.shape, outlines), []).append(finding)
    return by_case


@pytest.fixture(scope="module")
def kit_findings(outlines, tmp_path_factory):
    """The kit's antenna deck on the same GDS, run as its runner runs it, by (rule, layer) for each case."""
    if not KIT_RUNNER.is_file():
        pytest.fail(f"the kit's DRC runner {KIT_RUNNER} is missing")
    folder = tmp_path_factory.mktemp("kit_antenna")
    start = time.monotonic()
    result = subprocess.run([sys.executable, str(KIT_RUNNER), f"--path={GDS}", f"--topcell={antenna_cases.TOP}",
                             f"--run_dir={folder}", "--antenna_only"], capture_output=True, text=True)
    print(f"kit antenna deck: exit {result.returncode} in {time.monotonic() - start:.1f} s")
    # The runner exits 1 when it finds violations, which the cases hold
    assert result.returncode in (0, 1), (result.stdout + result.stderr)[-2000:]
    report = folder / f"{GDS.stem}_{antenna_cases.TOP}_antenna.lyrdb"
    assert report.is_file(), f"the kit's deck wrote no report at {report}"
    by_case = {}
    for item in ElementTree.parse(report).getroot().findall("items/item"):
        category = (item.findtext("category") or "").strip("'")
        rule, _, layer = category.partition("_")
        assert rule in ("Ant.a", "Ant.c") + UNSPLIT or layer in antenna_cases.METALS + antenna_cases.VIAS, category
        layer = {"Ant.a": "GatPoly", "Ant.c": "Cont"}.get(rule, layer)
        shape = next(v.text for v in item.findall("values/value") if v.text.startswith(("polygon", "box")))
        by_case.setdefault(case_of(item.findtext("cell"), shape, outlines), set()).add((rule, layer))
    return by_case


def marked(case):
    if case.name in MISSES:
        return pytest.param(case, id=case.name, marks=pytest.mark.xfail(strict=True, reason=MISSES[case.name]))
    return pytest.param(case, id=case.name)


def test_every_case_is_judged(findings, kit_findings):
    names = {case.name for case in CASES}
    print(f"{len(names)} cases, {sum(1 for case in CASES if case.expected)} of them flagged")
    assert len(names) == len(CASES)
    assert sorted(set(findings) - names, key=str) == []
    assert sorted(set(kit_findings) - names, key=str) == []


@pytest.mark.parametrize("case", [marked(case) for case in CASES])
def test_case(findings, case):
    found = findings.get(case.name, [])
    for finding in found:
        print(f"{case.name}: {finding.line()}")
    verdict = {(f.rule, f.detail) for f in found}
    print(f"{case.name} ({case.about}): expected {sorted(case.expected)}, found {sorted(verdict)}")
    assert verdict == case.expected


@pytest.mark.parametrize("case", [marked(case) for case in CASES])
def test_kit_deck_agrees(findings, kit_findings, case):
    ours = antenna_pairs((f.rule, f.detail) for f in findings.get(case.name, []))
    kit = kit_findings.get(case.name, set())
    misses = antenna_pairs(case.kit_misses)
    print(f"{case.name}: this deck {sorted(ours)}, the kit's deck {sorted(kit)}, stated difference {sorted(misses)}")
    # Only a diode without a closed ring of its type makes the two differ, and then exactly as stated
    assert not case.kit_misses or any(rule == "GR.closed" for rule, _ in case.kit_misses)
    assert misses <= ours
    assert kit == ours - misses


def test_ring_findings_sit_in_their_case_cells(findings):
    # Each case is a cell placed once in the top, which must not report the case's ring findings again
    seen = 0
    for name, found in sorted(findings.items(), key=lambda item: str(item[0])):
        rings = Counter((f.cell, f.rule, f.detail) for f in found if f.rule.startswith("GR."))
        if rings:
            print(f"{name}: {sorted(rings.items())}")
        assert {cell for cell, _, _ in rings} <= {name}
        seen += sum(rings.values())
    assert seen > 0


def hand_ratio(case, rule, layer):
    """The worst gate's ratio for a rule on a layer, counted from the drawing without KLayout."""
    nets = antenna_cases.Nets(case.draw(case.name).boxes)
    key = rule if rule in ("Ant.a", "Ant.c") else f"{'metal' if layer in antenna_cases.METALS else 'via'} {layer}"
    return max(nets.ratios(gate)[key] for gate in nets.gate_boxes())


def test_measured_ratios_match_the_hand_count(findings):
    for case in CASES:
        for rule, layer in case.measured:
            [finding] = [f for f in findings.get(case.name, []) if (f.rule, f.detail) == (rule, layer)]
            expected = hand_ratio(case, rule, layer)
            print(f"{case.name}: {rule} {layer} measured {finding.measured}, by hand {expected:.6f}")
            assert finding.measured == pytest.approx(expected, rel=1e-6)


def test_cases_lie_just_either_side_of_each_limit():
    pairs = {}
    for case in CASES:
        for rule, layer in case.measured:
            stem = case.name.rsplit("_", 1)[0]
            under = next((c for c in CASES if c.name == f"{stem}_under"), None)
            pairs[case.name] = (rule, layer, case, under)
    for name, (rule, layer, past, under) in pairs.items():
        limit = STATED[LIMITS[rule]]
        above = hand_ratio(past, rule, layer)
        below = hand_ratio(under, rule, layer) if under else None
        print(f"{name}: {rule} {layer} limit {limit}, past {above:.4f}, under {below}")
        assert limit <= above < limit * 1.025
        if below is not None:
            assert limit * 0.975 < below < limit


@pytest.mark.parametrize("worse, better", [("nmos", "pmos"), ("pmos", "nmos")])
def test_worst_gate_of_a_net_in_both_orders(findings, outlines, worse, better):
    case = next(c for c in CASES if c.name == f"worst_{worse}")
    nets = antenna_cases.Nets(case.draw(case.name).boxes)
    builder = antenna_cases.Builder(CONTEXT, STATED)
    gates = {"nmos": builder.inverter_gate("nmos"), "pmos": builder.inverter_gate("pmos")}
    ratios = {kind: nets.ratios(gate)["metal Metal2"] for kind, gate in gates.items()}
    print(f"{case.name}: Metal2 ratios by hand {ratios}")
    assert ratios[worse] > ratios[better]
    [finding] = [f for f in findings[case.name] if (f.rule, f.detail) == ("Ant.b", "Metal2")]
    origin = outlines[case.name][0]
    x0, y0, x1, y1 = gates[worse]
    marker = [round(v, 3) for v in numbers(finding.shape)]
    print(f"{case.name}: finding on {finding.shape}, measured {finding.measured}")
    assert finding.measured == pytest.approx(ratios[worse], rel=1e-6)
    assert min(marker[0::2]) == round(x0 + origin[0], 3) and min(marker[1::2]) == round(y0 + origin[1], 3)


def test_shared_net_sums_the_gate_areas(findings):
    case = next(c for c in CASES if c.name == "shared_net_under")
    nets = antenna_cases.Nets(case.draw(case.name).boxes)
    worst = max((nets.ratios(gate) for gate in nets.gate_boxes()), key=lambda r: r["metal Metal2"])
    alone = worst["Metal1"] + worst["Metal2"] * 2
    print(f"shared_net_under: {worst['metal Metal2']:.3f} with four gates, {alone:.3f} on one slice's gates")
    assert worst["metal Metal2"] < STATED["ant_b"] <= alone
    past = [f for f in findings["shared_net_past"] if f.rule == "Ant.b"]
    assert past and all("with 4 gates" in f.text for f in past)


def test_threads_give_the_same_findings(findings, tmp_path):
    found, judged = qa.run("guard_ring_antenna", GDS, tmp_path / "shared.lyrdb", threads=3)
    alone = sorted(f.line() for group in findings.values() for f in group)
    print(f"three runs: judged {judged}, {len(found)} findings against {len(alone)}")
    assert sorted(f.line() for f in found) == alone


def test_ring_rules_match_the_guard_ring_deck(tmp_path):
    stated = qa.DECKS["guard_ring"].variables(load(), load_rules())
    gds = ring_cases.write(tmp_path / "guard_ring.gds", stated)
    rings, _ = qa.run("guard_ring", gds, tmp_path / "rings.lyrdb")
    both, judged = qa.run("guard_ring_antenna", gds, tmp_path / "both.lyrdb")
    print(f"guard-ring cases: {len(rings)} findings of the guard-ring deck, {len(both)} of this deck, {judged}")
    assert sorted(f.line() for f in both) == sorted(f.line() for f in rings)


def test_decks_share_one_ring_judge():
    for deck in ("guard_ring", "guard_ring_antenna"):
        text = qa.DECKS[deck].script.read_text()
        print(f"{deck}: loads ring_judge.rb {'ring_judge.rb' in text}")
        assert 'load(File.join(File.dirname(File.expand_path(__FILE__)), "ring_judge.rb"))' in text
        assert "class RingJudge" not in text and "class BoxGrid" not in text


@pytest.mark.parametrize("deck", ["guard_ring", "guard_ring_antenna"])
def test_deck_without_the_ring_judge_fails(tmp_path, deck):
    script = qa.DECKS[deck].script
    shutil.copy(script, tmp_path / script.name)
    shutil.copy(script.parent / "deck_common.rb", tmp_path / "deck_common.rb")
    deck_refuses(tmp_path / script.name, qa.DECKS[deck].variables(load(), load_rules()), tmp_path, "ring_judge.rb")


@pytest.mark.parametrize("drop, value, message", [
    ("ant_e", None, "no -rd ant_e"),
    ("ant_b", "two hundred", "-rd ant_b=two hundred is not a number"),
    ("ant_g", "0", "-rd ant_g=0 is not positive"),
], ids=["missing", "garbled", "zero"])
def test_deck_refuses_a_missing_or_garbled_limit(tmp_path, drop, value, message):
    values = dict(STATED)
    del values[drop]
    if value is not None:
        values[drop] = value
    deck_refuses(DECK.script, values, tmp_path, message)


def test_missing_layout_exits_2(tmp_path, capsys):
    assert qa.main(["guard_ring_antenna", str(tmp_path / "none.gds"), "--reports", str(tmp_path)]) == 2
    error = capsys.readouterr().err
    print(error)
    assert "no such layout" in error


def test_garbled_layout_exits_2(tmp_path, capsys):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"this is not a layout")
    assert qa.main(["guard_ring_antenna", str(gds), "--reports", str(tmp_path)]) == 2
    error = capsys.readouterr().err
    print(error)
    assert "the deck failed" in error


def test_missing_kit_rule_file_exits_2(outlines, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "no_kit"))
    assert qa.main(["guard_ring_antenna", str(GDS), "--reports", str(tmp_path)]) == 2
    error = capsys.readouterr().err
    print(error)
    assert "the kit's rule file is missing" in error


def test_kit_rule_file_without_an_antenna_value_exits_2(outlines, tmp_path, monkeypatch, capsys):
    data = json.loads((Path(os.environ["PDK_ROOT"]) / RULE_FILE).read_text())
    del data["drc_rules"]["Ant_e"]
    copy = tmp_path / "kit" / RULE_FILE
    copy.parent.mkdir(parents=True)
    copy.write_text(json.dumps(data))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    assert qa.main(["guard_ring_antenna", str(GDS), "--reports", str(tmp_path)]) == 2
    error = capsys.readouterr().err
    print(error)
    assert "has no rule Ant_e" in error


# Gates that the deck reads one by one, out of all gates of the top, from its summary line
READ = re.compile(r"read (\d+) of (\d+) gates one by one")


def run_deck(gds, report, **values):
    """One run of the deck on gds with some stated values replaced. Returns its findings, what it judged and the
    gates it read one by one out of all gates."""
    line = qa.command("guard_ring_antenna", gds, report)
    for name, value in values.items():
        [index] = [k for k, item in enumerate(line) if item.startswith(f"{name}=")]
        line[index] = f"{name}={value}"
    start = time.monotonic()
    result = subprocess.run(line, capture_output=True, text=True)
    assert result.returncode == 0, (result.stdout + result.stderr)[-2000:]
    found, judged = qa.parse_report(report, DECK)
    description = ElementTree.parse(report).getroot().findtext("description")
    match = READ.search(description)
    assert match, f"no count of gates read in {description!r}"
    read, gates = map(int, match.groups())
    print(f"{Path(gds).name} {values}: judged {judged}, {len(found)} findings, read {read} of {gates} gates, "
          f"{time.monotonic() - start:.1f} s")
    return found, judged, (read, gates)


def write_layout(path, top, boxes, cells=None):
    """A layout of boxes by (layer, datatype) in top, with placements (cell, x, y) of cells read from other layouts."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = gdstk.Cell(top)
    for (layer, datatype), found in boxes.items():
        for x0, y0, x1, y1 in found:
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    for placed, x, y in cells or ():
        cell.add(gdstk.Reference(placed, (x, y)))
    library.add(cell, *cell.dependencies(True))
    library.write_gds(path)
    return path


@pytest.mark.parametrize("raised, case_name, rule", [
    ({"ant_b": 30000.0}, "diode_ant_e_past", "Ant.e"),
    ({"ant_b": 30000.0, "ant_d": 600.0}, "diode_ant_f_past", "Ant.f"),
], ids=["metal", "via"])
def test_limits_in_either_order(findings, outlines, tmp_path, raised, case_name, rule):
    # The stated limit without a diode is the smaller one, so the case file holds that order. Here it is the larger,
    # and a gate past the limit with a diode must still be read and flagged. The via case raises Ant.b as well, so
    # that its metal does not bring the gate near a limit.
    stated = {(f.rule, f.detail) for f in findings[case_name] if f.rule == rule}
    assert stated and all(STATED[name] < value for name, value in raised.items())
    found, _, (read, gates) = run_deck(GDS, tmp_path / "order.lyrdb", **raised)
    swapped = {(f.rule, f.detail) for f in found if f.rule == rule and case_of(f.cell, f.shape, outlines) == case_name}
    print(f"{case_name}: {sorted(stated)} with the stated limits, {sorted(swapped)} with {raised}")
    assert swapped == stated
    assert 0 < read < gates


def test_clean_cell_reads_no_gate_one_by_one(tmp_path):
    gds = ROOT / "build" / "gds" / "gr_inv_x1.gds"
    assert gds.is_file(), "run make cells first"
    found, judged, (read, gates) = run_deck(gds, tmp_path / "inverter.lyrdb")
    assert not [f for f in found if f.rule.startswith("Ant.")]
    assert read == 0 and gates > 0 and judged["nets"] > 0


# Two NMOS gates of 0.13 x 0.5 um, each with a GatPoly pad and one contact. Gate A carries a Metal1 plate of 14 um2
# and gate B a Metal1 strip that ends 0.1 um from the plate, and one Via1 spans the gap.
GATE = 0.13 * 0.5
PLATE = (0.1, 0.9, 4.1, 4.4)
BRIDGE = (4.0, 0.95, 4.3, 1.15)


def bridged_gates():
    boxes = {(1, 0): [], (5, 0): [], (6, 0): [], (8, 0): [PLATE, (4.2, 0.9, 6.5, 1.2)], (19, 0): [BRIDGE]}
    for x in (0.0, 6.0):
        boxes[(1, 0)].append((x, 0.0, x + 0.6, 0.5))
        boxes[(5, 0)] += [(x + 0.235, -0.18, x + 0.365, 0.8), (x, 0.8, x + 0.6, 1.3)]
        boxes[(6, 0)].append((x + 0.22, 0.97, x + 0.38, 1.13))
    return boxes


def test_via_that_joins_two_metal1_nets(tmp_path):
    # Joined through the via, the plate's net has both gates and a Metal1 ratio under Ant.b. Metal1 must be taken
    # on the nets before Via1 joins them, as the kit takes it.
    gds = write_layout(tmp_path / "bridge.gds", "bridge", bridged_gates())
    found, _, (read, gates) = run_deck(gds, tmp_path / "bridge.lyrdb")
    antennas = {(f.rule, f.detail): f for f in found if f.rule.startswith("Ant.")}
    alone = (PLATE[2] - PLATE[0]) * (PLATE[3] - PLATE[1]) / GATE
    print(f"bridge: Metal1 ratio {alone:.3f} on gate A alone, findings {sorted(antennas)}")
    assert alone > STATED["ant_b"]
    assert set(antennas) == {("Ant.b", name) for name in antenna_cases.METALS}
    assert antennas[("Ant.b", "Metal1")].measured == pytest.approx(alone, rel=1e-6)
    assert gates == 2 and read >= 1


def test_hierarchical_net_count_matches_the_flat_one(tmp_path):
    # Inverters placed in a row and in a cell placed twice. A Metal2 strap runs from input A of the first in the
    # row, across its output, to input A of the second. Without a gate near a limit and without Recog.diode the deck counts the nets on the hierarchy. A box of
    # Recog.diode far away makes it take the nets flat as well and hold the two counts equal.
    inverter = gdstk.read_gds(ROOT / "build" / "gds" / "gr_inv_x1.gds").top_level()[0]
    (x0, _), (x1, _) = inverter.bounding_box()
    width = x1 - x0 + 2.0
    [pin] = [label for label in inverter.labels if label.text == "A" and label.layer == 10]
    pair = gdstk.Cell("pair")
    pair.add(gdstk.Reference(inverter, (0, 0)), gdstk.Reference(inverter, (width, 0)))
    cells = [(inverter, k * width, 0.0) for k in range(3)] + [(pair, 0.0, 20.0), (pair, 0.0, 40.0)]
    strap = (pin.origin[0] - 0.1, pin.origin[1] - 0.1, pin.origin[0] + width + 0.1, pin.origin[1] + 0.1)
    boxes = {(10, 0): [strap]}
    plain = write_layout(tmp_path / "row.gds", "row", boxes, cells)
    found, judged, (read, gates) = run_deck(plain, tmp_path / "row.lyrdb")
    assert read == 0 and gates > 0
    marked = write_layout(tmp_path / "marked.gds", "row", {**boxes, (99, 31): [(-50.0, -50.0, -49.0, -49.0)]}, cells)
    marked_found, marked_judged, _ = run_deck(marked, tmp_path / "marked.lyrdb")
    print(f"nets with a gate: {judged['nets']} on the hierarchy, {marked_judged['nets']} flat")
    assert judged["nets"] == marked_judged["nets"] > 0
    assert sorted(f.line() for f in found) == sorted(f.line() for f in marked_found)
