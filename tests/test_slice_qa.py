"""Slice QA deck on its cases"""

import datetime
import re
from collections import Counter

import gdstk
import pytest

from gatespacing import qa
from gatespacing.cells.slice import Context
from gatespacing.tech import load_rules
from gatespacing.template import load

from .cases import slice_qa as slice_cases
from .conftest import ROOT, deck_refuses, edited, judge_case, of_case, report_database

CONTEXT = Context(load(), load_rules())
CASES = slice_cases.cases(CONTEXT)
CASES_GDS = ROOT / "build" / "cases" / "slice_qa.gds"

# One deck run over one GDS that holds every case, on one worker
pytestmark = pytest.mark.xdist_group("slice_qa_cases")


@pytest.fixture(scope="module")
def judged_cases(tmp_path_factory):
    gds = slice_cases.write(CASES_GDS, CONTEXT)
    report = tmp_path_factory.mktemp("slice_qa") / "cases.lyrdb"
    found, judged = qa.run("slice_qa", gds, report)
    notes = qa.notes_of(report)
    print(f"slice_qa cases: judged {judged}, {len(found)} findings, {len(notes)} cells not judged")
    return found, notes


@pytest.fixture(scope="module")
def findings(judged_cases):
    return judged_cases[0]


def test_every_case_is_judged(findings):
    names = {case.name for case in CASES}
    assert len(names) == len(CASES)
    strays = sorted({f.cell for f in findings if f.cell.split("__")[0] not in names})
    print(f"{len(CASES)} cases, findings outside them: {strays}")
    assert strays == []


@pytest.mark.parametrize("case", CASES, ids=[case.name for case in CASES])
def test_case(findings, case):
    judge_case(findings, case)


@pytest.mark.parametrize("case", CASES, ids=[case.name for case in CASES])
def test_cell_is_listed_as_not_a_slice(judged_cases, case):
    listed = [note for note in judged_cases[1] if note.split(":")[0] == case.name]
    print(f"{case.name} ({case.about}): listed as not a slice {listed}, expected {case.not_slice}")
    assert len(listed) == (1 if case.not_slice else 0)


def test_cells_not_judged_are_all_cases(judged_cases):
    names = {case.name for case in CASES if case.not_slice}
    listed = [note.split(":")[0] for note in judged_cases[1]]
    print(f"listed as not slices: {listed}")
    assert sorted(listed) == sorted(names)


def test_not_a_slice_names_its_height(judged_cases):
    step, height = CONTEXT.template.height_step, CONTEXT.template.height
    bounds = f"{height - step:g} to {height + step:g} um"
    for name, drawn in (("slice_past_step_taller", height + step + slice_cases.STEP),
                        ("slice_past_step_shorter", height - step - slice_cases.STEP),
                        ("block_60um_tall", slice_cases.BLOCK_HEIGHT)):
        [note] = [note for note in judged_cases[1] if note.split(":")[0] == name]
        print(f"{name}: drawn {drawn:g} um tall, listed as {note!r}")
        assert f"prBoundary is {drawn:g} um tall" in note
        assert bounds in note


def test_block_is_judged_as_an_array(findings, tmp_path):
    found, judged = qa.run("slice_qa", CASES_GDS, tmp_path / "block.lyrdb", cell="block_60um_tall_off_pitch")
    notes = qa.notes_of(tmp_path / "block.lyrdb")
    print(f"block_60um_tall_off_pitch alone: judged {judged}, findings {[f.line() for f in found]}, notes {notes}")
    assert judged == {"cells": 3, "slices": 2, "placements": 3}
    assert [(f.rule, f.detail, f.cell) for f in found] == [("SQ.place", "pitch", "block_60um_tall_off_pitch")]
    assert len(notes) == 1


def test_measured_offsets_match_the_drawing(findings):
    [moved] = of_case(findings, "row_middle_off_pitch")
    print(f"row_middle_off_pitch: drawn {slice_cases.STEP} um off the pitch, measured {moved.measured}")
    assert moved.measured == slice_cases.STEP

    [pin] = of_case(findings, "pin_off_track")
    print(f"pin_off_track: drawn {slice_cases.STEP} um off its track, measured {pin.measured}")
    assert pin.measured == slice_cases.STEP

    [pin_left] = of_case(findings, "pin_off_track_left")
    print(f"pin_off_track_left: drawn {slice_cases.STEP} um left of its track, measured {pin_left.measured}")
    assert pin_left.measured == -slice_cases.STEP

    [edge] = of_case(findings, "nwell_lower_moved")
    print(f"nwell_lower_moved: band edge drawn {slice_cases.STEP} um higher, measured {edge.measured}")
    assert edge.measured == slice_cases.STEP

    [band_end] = of_case(findings, "island_gap_wide")
    [band_late] = of_case(findings, "island_gap_narrow")
    print(f"island gap: drawn {slice_cases.STEP} um wider and narrower, measured {band_end.measured} and {band_late.measured}")
    assert (band_end.measured, band_late.measured) == (slice_cases.STEP, -slice_cases.STEP)


def test_findings_sit_in_the_array_that_places_them(findings):
    cells = {f.cell for f in of_case(findings, "row_middle_off_pitch")}
    print(f"row_middle_off_pitch: findings in {sorted(cells)}")
    assert cells == {"row_middle_off_pitch"}


def test_one_cell_is_judged_with_its_subtree(findings, tmp_path):
    found, judged = qa.run("slice_qa", CASES_GDS, tmp_path / "one.lyrdb", cell="row_middle_off_pitch")
    print(f"row_middle_off_pitch alone: judged {judged}, findings {[f.line() for f in found]}")
    assert judged == {"cells": 3, "slices": 2, "placements": 3}
    assert [(f.rule, f.detail) for f in found] == [("SQ.place", "pitch")]


def test_layout_without_outline_exits_2(tmp_path, capsys):
    library = gdstk.Library("no_outline", unit=1e-6, precision=1e-9)
    drawn = slice_cases.GENERATORS["gr_inv_x1"](CONTEXT)
    library.add(slice_cases.copy(drawn, "no_outline", slice_cases.Edit(lambda layer, box: None if layer == "prBoundary" else box)))
    gds = tmp_path / "no_outline.gds"
    library.write_gds(gds, timestamp=datetime.datetime(1970, 1, 1))
    assert qa.main(["slice_qa", str(gds), "--reports", str(tmp_path)]) == 2
    error = capsys.readouterr().err
    print(error)
    assert "no cell of it has a prBoundary" in error


@pytest.mark.parametrize("content", [None, b"this is not a layout"], ids=["missing", "garbled"])
def test_missing_or_garbled_layout_exits_2(tmp_path, capsys, content):
    gds = tmp_path / "broken.gds"
    if content is not None:
        gds.write_bytes(content)
    assert qa.main(["slice_qa", str(gds), "--reports", str(tmp_path)]) == 2
    error = capsys.readouterr().err
    print(error)
    assert ("no such layout" if content is None else "the deck failed") in error


def test_unknown_cell_exits_2(findings, tmp_path, capsys):
    assert qa.main(["slice_qa", str(CASES_GDS), "--cell", "nocell", "--reports", str(tmp_path)]) == 2
    error = capsys.readouterr().err
    print(error)
    assert "has no cell nocell" in error


def test_nearest_and_worst_offsets_in_both_orders(findings):
    step = slice_cases.STEP
    for name, expected in (("psd_edge_moved", -step), ("psd_edge_raised", step)):
        [edge] = [f for f in of_case(findings, name) if f.detail == "horizontal"]
        print(f"{name}: nearest stated pSD edge measured {edge.measured} um away, drawn {expected}")
        assert edge.measured == expected
    for name, expected in (("island_taller_above", 2 * step), ("island_taller_below", -2 * step)):
        [well] = of_case(findings, name)
        print(f"{name}: worst island edge measured {well.measured} um, drawn {expected}")
        assert well.measured == expected
    [end] = [f for f in of_case(findings, "island_ptap_end_moved") if f.rule == "SQ.island"]
    print(f"island_ptap_end_moved: ptap1 ring end measured {end.measured} um from its place, drawn {-step}")
    assert end.measured == -step


# Which cells are slices, as rules/library.toml states it
LIBRARY = ROOT / "rules" / "library.toml"
STEPS_LINE = "height_steps = 1"


@pytest.mark.parametrize("line, expected", [
    ("height_steps = 0", "7.56,7.56"),
    ("height_steps = 1", "6.72,8.4"),
    ("height_steps = 8", "0.84,14.28"),
], ids=["none", "one", "eight"])
def test_slice_heights_follow_the_stated_steps(tmp_path, line, expected):
    library = edited(LIBRARY, (STEPS_LINE, line), tmp_path)
    heights = qa.slice_heights(load(library), library)
    print(f"{line}: slices from {heights} um")
    assert heights == expected


@pytest.mark.parametrize("change, message", [
    (("height_steps = 1", "height_steps = 9"), "reaches below zero height"),
    (("height_steps = 1", "height_steps = -1"), "is not a whole number of steps"),
    (("height_steps = 1", "height_steps = 1.5"), "is not a whole number of steps"),
    (("height_steps = 1", "height_steps = true"), "is not a whole number of steps"),
    (("height_steps = 1", 'height_steps = "one"'), "is not a whole number of steps"),
    (("height_steps = 1", "steps = 1"), "[slices] has no height_steps"),
    (("[slices]", "[slice]"), "[slices] has no height_steps"),
    (("height_steps = 1", "height_steps = "), "is not valid TOML"),
], ids=["past_zero", "negative", "fraction", "boolean", "text", "no_key", "no_table", "garbled"])
def test_bad_slice_heights_stop_the_driver(tmp_path, change, message):
    library = edited(LIBRARY, change, tmp_path)
    with pytest.raises(qa.QaError) as error:
        qa.slice_heights(load(), library)
    print(error.value)
    assert message in str(error.value)


def test_missing_library_stops_the_driver(tmp_path):
    with pytest.raises(qa.QaError, match="cannot read"):
        qa.slice_heights(load(), tmp_path / "absent.toml")


@pytest.mark.parametrize("deck", ["slice_qa", "domain_spacing"])
def test_driver_passes_the_heights_of_its_library(tmp_path, deck):
    library = edited(LIBRARY, (STEPS_LINE, "height_steps = 0"), tmp_path)
    gds = tmp_path / "cell.gds"
    gds.write_bytes(b"stand-in; the deck is not run")
    stated = [arg for arg in qa.command(deck, gds, tmp_path / "r.lyrdb") if arg.startswith("slice_heights=")]
    given = [arg for arg in qa.command(deck, gds, tmp_path / "r.lyrdb", library=library)
             if arg.startswith("slice_heights=")]
    print(f"{deck}: {stated} from rules/library.toml, {given} from the copy")
    assert (stated, given) == (["slice_heights=6.72,8.4"], ["slice_heights=7.56,7.56"])


@pytest.mark.parametrize("deck", ["slice_qa", "domain_spacing"])
@pytest.mark.parametrize("value, message", [
    (None, "no -rd slice_heights"),
    ("7.56", "is not two heights"),
    ("6.72,8.4,9", "is not two heights"),
    ("6.72,", "is not a number"),
    ("low,8.4", "is not a number"),
    ("0,8.4", "is not positive"),
    ("8.4,6.72", "has LOW above HIGH"),
], ids=["missing", "one", "three", "empty", "garbled", "zero", "falling"])
def test_deck_refuses_missing_or_garbled_slice_heights(tmp_path, deck, value, message):
    values = qa.DECKS[deck].variables(load(), load_rules())
    if qa.DECKS[deck].listed:
        values.update(qa.DECKS[deck].listed(None))
    if value is None:
        del values["slice_heights"]
    else:
        values["slice_heights"] = value
    deck_refuses(qa.DECKS[deck].script, values, tmp_path, message)


# Cells that are not slices, as the driver lists them
NOT_A_SLICE = "block: not judged as a slice, because its prBoundary is 60 um tall and a slice's is 6.72 to 8.4 um"
NOTED_SUMMARY = f"slice QA: judged 1 cells, 0 slices, 0 placements; 1 other cells with a prBoundary\n{NOT_A_SLICE}"


def test_cell_not_judged_fails_the_run(findings, tmp_path, capsys):
    assert qa.main(["slice_qa", str(CASES_GDS), "--cell", "block_60um_tall", "--reports", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    print(captured.out, captured.err)
    assert any(line.startswith("block_60um_tall: not judged as a slice") for line in captured.out.splitlines())
    assert "SQ.pin: 0" in captured.out.splitlines() and "SQ.psd: 0" in captured.out.splitlines()


def test_cell_not_judged_is_listed_in_the_table(fake_deck, tmp_path, capsys):
    gds = fake_deck(report_database([], qa.DECKS["slice_qa"].rules, NOTED_SUMMARY))
    table = tmp_path / "table.txt"
    assert qa.main(["slice_qa", str(gds), "--reports", str(tmp_path / "reports"), "--report-only", "--quiet",
                    "--table", str(table)]) == 0
    captured = capsys.readouterr()
    text = table.read_text()
    print(captured.out, text)
    assert NOT_A_SLICE in captured.out.splitlines()
    assert text.splitlines()[-2:] == ["1 cells were not judged:", f"  {NOT_A_SLICE}"]


def test_report_without_notes_lists_nothing(fake_deck, tmp_path, capsys):
    gds = fake_deck(report_database([], qa.DECKS["slice_qa"].rules, "slice QA: judged 1 cells, 1 slices, 0 placements"))
    table = tmp_path / "table.txt"
    assert qa.main(["slice_qa", str(gds), "--reports", str(tmp_path / "reports"), "--table", str(table)]) == 0
    text = table.read_text()
    print(text)
    assert "not judged" not in text


# Cost of a finding, by the labels and pSD edges that the deck searched, and the placements it walked
WORK = re.compile(r"; searched (\d+) labels and pSD edges; walked (\d+) placements$")


def work_of(report):
    description = qa.read_database(report).findtext("description") or ""
    found = WORK.search(description.splitlines()[0] if description else "")
    if found is None:
        raise qa.QaError(f"{report}: no count of labels and pSD edges searched in {description!r}")
    return int(found.group(1)), int(found.group(2))


@pytest.mark.parametrize("edit", sorted(slice_cases.ROW_EDITS))
def test_search_per_finding_does_not_grow(tmp_path, edit):
    rule, detail, _ = slice_cases.ROW_EDITS[edit]
    per_finding = {}
    for count in (1000, 10000):
        gds = slice_cases.flat_row(tmp_path / f"{edit}_row_{count}.gds", CONTEXT, count, edit)
        report = tmp_path / f"{edit}_row_{count}.lyrdb"
        found, judged = qa.run("slice_qa", gds, report)
        searched, _ = work_of(report)
        gds.unlink()
        kinds = Counter((f.rule, f.detail) for f in found)
        per_finding[count] = searched / len(found)
        print(f"{edit} row of {count} slices drawn flat: judged {judged}, findings {dict(kinds)}, "
              f"searched {searched}, {per_finding[count]:.2f} per finding")
        assert kinds == {(rule, detail): count}

    # Allow 1 % for the partly filled bins at the two ends of the row, because a search that grows with the
    # findings written would search ten times as much for each of 10,000 findings as for each of 1,000
    print(f"{edit}: {per_finding[10000] / per_finding[1000]:.4f} times the search per finding at 10,000 findings")
    assert per_finding[10000] <= 1.01 * per_finding[1000]


def test_cells_without_slices_are_not_walked(tmp_path):
    library = gdstk.Library("walk", unit=1e-6, precision=1e-9)
    drawn = slice_cases.GENERATORS["gr_inv_x1"](CONTEXT)
    inverter = slice_cases.copy(drawn, "gr_inv_x1")
    plain = gdstk.Cell("plain")
    plain.add(gdstk.rectangle((0, 0), (0.5, 0.5), layer=8))
    block = gdstk.Cell("block")
    block.add(gdstk.Reference(plain, (0, 20), columns=100, rows=100, spacing=(1.0, 1.0)))
    block.add(gdstk.Reference(inverter, (0, 0)))
    for cell in (inverter, plain, block):
        library.add(cell)
    gds = tmp_path / "walk.gds"
    library.write_gds(gds, timestamp=datetime.datetime(1970, 1, 1))
    report = tmp_path / "walk.lyrdb"
    found, judged = qa.run("slice_qa", gds, report)
    searched, walked = work_of(report)
    print(f"gr_inv_x1 beside 10,000 placements of a cell without a slice: judged {judged}, {len(found)} findings, "
          f"searched {searched}, walked {walked} placements")
    assert (judged["placements"], walked, len(found)) == (1, 1, 0)


@pytest.mark.parametrize("description", [
    "slice QA: judged 1 cells, 1 slices, 0 placements; 0 other cells with a prBoundary",
    "slice QA: judged 1 cells, 1 slices, 0 placements; 0 other cells with a prBoundary; searched 4 labels and pSD edges",
    "slice QA: judged 1 cells, 1 slices, 0 placements; 0 other cells with a prBoundary; searched many labels and pSD "
    "edges; walked 0 placements",
    "",
], ids=["missing", "no_walk", "garbled", "empty"])
def test_report_without_a_work_count_fails(tmp_path, description):
    report = tmp_path / "report.lyrdb"
    report.write_text(report_database([], qa.DECKS["slice_qa"].rules, description))
    with pytest.raises(qa.QaError, match="no count of labels and pSD edges searched"):
        work_of(report)
