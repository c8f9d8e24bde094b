"""Domain and spacing deck on its cases"""

import math
import re

import gdstk
import pytest

from gatespacing import qa
from gatespacing.cells import GENERATORS
from gatespacing.tech import load_rules
from gatespacing.template import load

from .cases import domain_spacing as domain_cases
from .cases import domain_spacing_direction as direction_cases
from . import conftest
from .conftest import ROOT, deck_refuses, judge_case, report_database

DECK = qa.DECKS["domain_spacing"]
STATED = DECK.variables(load(), load_rules())
CASES = domain_cases.cases(STATED)
GDS = ROOT / "build" / "cases" / "domain_spacing.gds"
DIRECTION_CASES = direction_cases.cases(load())
DIRECTION_GDS = ROOT / "build" / "cases" / "domain_spacing_direction.gds"
# Cases that the deck gets wrong, each with its row in signoff/pending
MISSES = {}
# Drawn cells that the deck flags, each with its row in signoff/pending
FLAGGED_CELLS = {}


@pytest.fixture(scope="module")
def findings(context, tmp_path_factory):
    domain_cases.write(GDS, STATED, context)
    report = tmp_path_factory.mktemp("domain_spacing") / "cases.lyrdb"
    found, judged = qa.run("domain_spacing", GDS, report)
    print(f"domain_spacing cases: judged {judged}, {len(found)} findings")
    return found, judged


def of_case(findings, name):
    return conftest.of_case(findings[0], name)


def marked(case):
    if case.name in MISSES:
        return pytest.param(case, id=case.name, marks=pytest.mark.xfail(strict=True, reason=MISSES[case.name]))
    return pytest.param(case, id=case.name)


# One deck run over one GDS that holds every case, on one worker
@pytest.mark.xdist_group("domain_spacing_cases")
def test_every_case_is_judged(findings):
    names = {case.name for case in CASES}
    found, judged = findings
    print(f"{len(names)} cases, judged {judged}")
    assert len(names) == len(CASES)
    # Every case is a top cell, and each slice below a case is judged alone as well
    slices = {"bm_rows_mirrored__row", "bm_island_moved_legal__row", "bm_island_moved_past__row",
              "well_labelled_by_parent__well", "well_labelled_by_parent_past__well",
              "terminal_label_in_child__diode", "terminal_label_only__diode", "terminal_net_named_by_parent__clamp",
              "well_tied_by_parent__cell",
              "well_tied_by_parent__tap", "well_untied_in_parent__cell", "repeated_gates__strip",
              "repeated_wells__pair"}
    assert judged["cells"] == len(names) + len(slices)
    strays = sorted({f.cell for f in found} - names - slices)
    assert strays == []


@pytest.mark.xdist_group("domain_spacing_cases")
@pytest.mark.parametrize("case", [marked(case) for case in CASES])
def test_case(findings, case):
    judge_case(findings[0], case)


@pytest.fixture(scope="module")
def direction_findings(tmp_path_factory):
    direction_cases.write(DIRECTION_GDS, load())
    report = tmp_path_factory.mktemp("domain_direction") / "cases.lyrdb"
    found, judged = qa.run("domain_spacing", DIRECTION_GDS, report)
    directions = qa.read_database(report).findtext("description")
    print(f"domain_spacing direction cases: judged {judged}, {len(found)} findings; {directions}")
    return found


@pytest.mark.xdist_group("domain_direction_cases")
@pytest.mark.parametrize("case", [marked(case) for case in DIRECTION_CASES])
def test_direction_case(direction_findings, case):
    judge_case(direction_findings, case)


@pytest.mark.xdist_group("domain_direction_cases")
def test_direction_cases_are_all_judged(direction_findings):
    names = {case.name for case in DIRECTION_CASES}
    strays = sorted({f.cell for f in direction_findings if f.cell.split("__")[0] not in names})
    print(f"{len(names)} direction cases, findings outside them: {strays}")
    assert len(names) == len(DIRECTION_CASES)
    assert strays == []


@pytest.mark.xdist_group("domain_spacing_cases")
@pytest.mark.parametrize("name, rules", [
    ("only_wells_fail", {"DS.well_space"}),
    ("only_gates_fail", {"DS.gate_space"}),
])
def test_one_rule_fails_while_the_others_pass(findings, name, rules):
    found = {f.rule for f in of_case(findings, name)}
    print(f"{name}: rules flagged {sorted(found)}")
    assert found == rules


@pytest.mark.xdist_group("domain_spacing_cases")
def test_measured_distances_match_the_drawing(findings):
    well = round(STATED["well_spacing"] - domain_cases.STEP, 3)
    gate = round(STATED["gate_spacing"] - domain_cases.STEP, 3)
    for name, detail, drawn in (("well_x_past_vdd_first", "x", well),
                                ("well_y_past_vddl_first", "y", well),
                                ("gates_vertical_past", "x", gate),
                                ("gates_in_line_finger", "y", 0.44),
                                ("gates_side_by_side", "x", 0.44)):
        [finding] = of_case(findings, name)
        print(f"{name}: drawn {drawn} um apart in {detail}, measured {finding.measured} in {finding.detail}")
        assert finding.detail == detail
        assert finding.measured == drawn

    # The island of ls_bm_x1 moved 30 nm nearer: 2.97 um in x and 0.39 um in y from the band's corner
    corner = round(math.hypot(2.97, 0.39), 4)
    measured = {(f.detail, f.measured) for f in of_case(findings, "bm_island_moved_past")}
    print(f"bm_island_moved_past: drawn {corner} um corner to corner, measured {measured}")
    assert measured == {("corner", corner)}


@pytest.mark.xdist_group("domain_spacing_cases")
@pytest.mark.parametrize("name, where", [
    # The cell's own pair once, in the cell, and the pair between its two placements in the parent
    ("repeated_gates", [("repeated_gates__strip", "DS.gate_space", "x", 0.475),
                        ("repeated_gates", "DS.gate_space", "x", 0.45)]),
    ("repeated_wells", [("repeated_wells__pair", "DS.well_space", "x", 2.995),
                        ("repeated_wells", "DS.well_space", "y", 2.995)]),
    # No level ties the well, so the top reports it, and the cell that draws it does not
    ("well_untied_in_parent", [("well_untied_in_parent", "DS.well_supply", "no label", None)]),
    ("terminal_label_only", [("terminal_label_only", "DS.well_supply", "no label", None)]),
])
def test_each_finding_is_reported_once_at_its_lowest_level(findings, name, where):
    found = sorted(((f.cell, f.rule, f.detail, f.measured) for f in of_case(findings, name)), key=str)
    print(f"{name}: found {found}, expected {where}")
    assert found == sorted(where, key=str)


@pytest.mark.xdist_group("domain_spacing_cases")
def test_one_cell_is_judged_with_its_subtree(findings, tmp_path):
    found, judged = qa.run("domain_spacing", GDS, tmp_path / "one.lyrdb", cell="islands_metal5_cut")
    print(f"islands_metal5_cut alone: judged {judged}, findings {[f.line() for f in found]}")
    assert judged["cells"] == 1
    assert {(f.cell, f.rule) for f in found} == {("islands_metal5_cut", "DS.well_supply")}


@pytest.mark.xdist_group("domain_spacing_cases")
def test_unknown_cell_exits_2(findings, tmp_path, capsys):
    assert qa.main(["domain_spacing", str(GDS), "--cell", "nocell", "--reports", str(tmp_path)]) == 2
    error = capsys.readouterr().err
    print(error)
    assert "has no cell nocell" in error


@pytest.mark.parametrize("name", [
    pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=FLAGGED_CELLS[name]))
    if name in FLAGGED_CELLS else name for name in sorted(GENERATORS)])
def test_drawn_cell_passes(built, tmp_path, name):
    found, judged = qa.run("domain_spacing", built / "gds" / f"{name}.gds", tmp_path / f"{name}.lyrdb")
    print(f"{name}: judged {judged}, {len(found)} findings")
    for finding in found:
        print(finding.line())
    assert found == []


def test_missing_layout_exits_2(tmp_path, capsys):
    assert qa.main(["domain_spacing", str(tmp_path / "absent.gds"), "--reports", str(tmp_path)]) == 2
    assert "no such layout" in capsys.readouterr().err


def test_garbled_layout_exits_2(tmp_path, capsys):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"this is not a layout")
    assert qa.main(["domain_spacing", str(gds), "--reports", str(tmp_path)]) == 2
    error = capsys.readouterr().err
    print(error)
    assert "the deck failed" in error


def test_deck_refuses_a_missing_stated_value(tmp_path):
    deck_refuses(DECK.script, {"well_spacing": 3.0}, tmp_path, "no -rd gate_spacing")
    deck_refuses(DECK.script, {"well_spacing": 3.0, "gate_spacing": 0.48, "slice_heights": "6.72,8.4"}, tmp_path,
                 "no -rd supplies")


@pytest.mark.parametrize("supplies", ["VDD", "VDD=", "=VDD", "VDD=VDD,,VDD!", "VDD=VDD;VDDL=VDD", "VDD=VDD;VDD=VDD!"])
def test_deck_refuses_a_garbled_supply_list(tmp_path, supplies):
    deck_refuses(DECK.script, {"well_spacing": 3.0, "gate_spacing": 0.48, "slice_heights": "6.72,8.4",
                               "supplies": supplies}, tmp_path, f"-rd supplies={supplies} is not")


def test_supply_list_holds_the_specification_supplies():
    listed = qa.supply_labels()
    print(f"stated supplies: {listed}")
    for supply in ("VDD", "VDDL", "VSS", load().island_supply):
        assert supply in listed[supply]
    # One supply under several names, and terminal names under none
    assert {"VDD", "VDD!"} <= set(listed["VDD"])
    assert not any("cathode" in labels for labels in listed.values())


SUPPLIES = "[supplies]\nVDD = [\"VDD\", \"VDD!\"]\nVDDL = [\"VDDL\"]\n"


@pytest.mark.parametrize("change, message", [
    ((SUPPLIES, ""), "has no [supplies]"),
    ((SUPPLIES, "[supplies]\n"), "[supplies] is empty"),
    ((SUPPLIES, SUPPLIES + "VSS = []\n"), "[supplies] VSS is not a list of labels"),
    ((SUPPLIES, SUPPLIES + "VSS = \"VSS\"\n"), "[supplies] VSS is not a list of labels"),
    ((SUPPLIES, SUPPLIES + "VSS = [\"VSS\", 3]\n"), "[supplies] VSS is not a list of labels"),
    ((SUPPLIES, SUPPLIES + "VSS = [\"VSS,GND\"]\n"), "label 'VSS,GND' of VSS"),
    ((SUPPLIES, SUPPLIES + "VSS = [\"V SS\"]\n"), "label 'V SS' of VSS"),
    ((SUPPLIES, SUPPLIES + "VSS = [\"VSS\", \"VDD!\"]\n"), "VDD! names both VDD and VSS"),
    ((SUPPLIES, SUPPLIES + "VSS = [\"VSS\", \"VDD!\"]\n".replace("VSS =", "AVSS =")),
     "VDD! names both AVSS and VDD"),
])
def test_driver_refuses_a_garbled_supply_list(tmp_path, capsys, change, message):
    library = tmp_path / "library.toml"
    text = (ROOT / "rules" / "library.toml").read_text()
    start = text.index("[supplies]")
    end = text.index("\n[", start + 1)
    library.write_text(text[:start] + SUPPLIES + text[end + 1:])
    library.write_text(library.read_text().replace(*change))
    gds = tmp_path / "cell.gds"
    gds.write_bytes(b"stand-in; the deck is not run")
    assert qa.main(["domain_spacing", str(gds), "--reports", str(tmp_path), "--library", str(library)]) == 2
    error = capsys.readouterr().err
    print(error)
    assert message in error


# Reports as the deck writes them, for the driver alone
SUMMARY = "domain and spacing: judged 1 cells, 2 wells, 3 gates"
WELL = ("DS.well_space", "x", ["edge-pair: (2,0;2,2)/(4.995,2;4.995,0)", "text: 'NWells 2.995 um apart'", "float: 2.995"])
GATE = ("DS.gate_space", "y", ["edge-pair: (0,0.43;1,0.43)/(1,0.905;0,0.905)", "text: 'gates 0.475 um apart'",
                               "float: 0.475"])


def report_text(items, categories=DECK.rules, summary=SUMMARY):
    return report_database(items, categories, summary)


@pytest.mark.parametrize("items, expected", [
    ([WELL, WELL, GATE], {"DS.well_space": 2, "DS.gate_space": 1}),
    ([GATE, WELL, GATE], {"DS.well_space": 1, "DS.gate_space": 2}),
])
def test_findings_are_counted_by_rule(fake_deck, tmp_path, capsys, items, expected):
    gds = fake_deck(report_text(items))
    assert qa.main(["domain_spacing", str(gds), "--reports", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    print(captured.out, captured.err)
    lines = captured.out.splitlines()
    for rule in DECK.rules:
        assert f"{rule}: {expected.get(rule, 0)}" in lines
    assert sum(line.startswith("DS.") and not line.split()[0].endswith(":") for line in lines) == len(items)
    assert "judged 1 cells, 2 wells, 3 gates; 3 findings" in captured.err


@pytest.mark.parametrize("text, message", [
    (None, "wrote no report"),
    (report_text([], categories=DECK.rules[:-1]), "DS.gate_shape are missing"),
    (report_text([], summary="domain and spacing: judged 1 cells, 2 diffusions, 2 rings"), "no summary"),
])
def test_unreadable_report_exits_2(fake_deck, tmp_path, capsys, text, message):
    assert qa.main(["domain_spacing", str(fake_deck(text)), "--reports", str(tmp_path)]) == 2
    error = capsys.readouterr().err
    print(error)
    assert message in error


def test_table_holds_the_counts(fake_deck, tmp_path):
    table = tmp_path / "table.txt"
    gds = fake_deck(report_text([WELL, GATE, GATE]))
    assert qa.main(["domain_spacing", str(gds), "--reports", str(tmp_path), "--report-only", "--quiet",
                    "--table", str(table)]) == 0
    text = table.read_text()
    print(text)
    assert "Judged 1 cells, 2 NWells and 3 gate regions." in text
    [total] = [line.split() for line in text.splitlines() if line.startswith("total")]
    assert total == ["total", "1", "0", "2", "0", "0"]


# Cells whose nets the deck extracts
EXTRACTED = re.compile(r"; extracted the nets of (\d+) cells$")


def extracted_of(report):
    description = (qa.read_database(report).findtext("description") or "").splitlines()
    found = EXTRACTED.search(description[0] if description else "")
    if found is None:
        raise qa.QaError(f"{report}: no count of cells extracted in {description!r}")
    return int(found.group(1))


def tied_well(name, label):
    """A cell with an NWell tied through ntap1 and a contact to Metal1, with an optional label on it."""
    cell = gdstk.Cell(name)
    cell.add(gdstk.rectangle((0, 0), (4, 4), layer=31))
    cell.add(gdstk.rectangle((1, 1), (2, 2), layer=1))
    cell.add(gdstk.rectangle((1.4, 1.4), (1.6, 1.6), layer=6))
    cell.add(gdstk.rectangle((1, 1), (2, 2), layer=8))
    if label:
        cell.add(gdstk.Label(label, (1.5, 1.5), layer=8, texttype=25))
    return cell


@pytest.mark.parametrize("labels, extracted", [
    ((None, None), 1),
    (("VDD", None), 2),
    ((None, "VDDL"), 2),
    (("VDD", "VDDL"), 3),
    (("other", None), 1),
], ids=["none", "first", "second", "both", "not_a_supply"])
def test_only_cells_with_a_supply_label_are_extracted_alone(tmp_path, labels, extracted):
    library = gdstk.Library("extract", unit=1e-6, precision=1e-9)
    children = [tied_well(f"well_{number}", label) for number, label in enumerate(labels)]
    top = gdstk.Cell("top")
    top.add(*(gdstk.Reference(child, (20.0 * number, 0)) for number, child in enumerate(children)))
    top.add(gdstk.rectangle((0, 10), (1, 11), layer=8))
    for cell in children + [top]:
        library.add(cell)
    gds = tmp_path / "extract.gds"
    library.write_gds(gds)
    report = tmp_path / "extract.lyrdb"
    found, judged = qa.run("domain_spacing", gds, report)
    count = extracted_of(report)
    print(f"labels {labels}: judged {judged}, {[f.line() for f in found]}, extracted the nets of {count} cells")
    assert judged["cells"] == 3
    assert count == extracted


@pytest.mark.parametrize("summary", [
    SUMMARY,
    SUMMARY + "; extracted the nets of some cells",
    "",
], ids=["missing", "garbled", "empty"])
def test_report_without_an_extraction_count_fails(tmp_path, summary):
    report = tmp_path / "report.lyrdb"
    report.write_text(report_text([], summary=summary))
    with pytest.raises(qa.QaError, match="no count of cells extracted"):
        extracted_of(report)
