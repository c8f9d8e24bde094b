"""Slice QA deck on its cases"""

import datetime

import gdstk
import pytest

from gatespacing import qa
from gatespacing.cells.slice import Context
from gatespacing.tech import load_rules
from gatespacing.template import load

from .cases import slice_qa as slice_cases
from .conftest import ROOT, judge_case, of_case

CONTEXT = Context(load(), load_rules())
CASES = slice_cases.cases(CONTEXT)
CASES_GDS = ROOT / "build" / "cases" / "slice_qa.gds"

# One deck run over one GDS that holds every case, on one worker
pytestmark = pytest.mark.xdist_group("slice_qa_cases")


@pytest.fixture(scope="module")
def findings(tmp_path_factory):
    gds = slice_cases.write(CASES_GDS, CONTEXT)
    report = tmp_path_factory.mktemp("slice_qa") / "cases.lyrdb"
    found, judged = qa.run("slice_qa", gds, report)
    print(f"slice_qa cases: judged {judged}, {len(found)} findings")
    return found


def test_every_case_is_judged(findings):
    names = {case.name for case in CASES}
    assert len(names) == len(CASES)
    strays = sorted({f.cell for f in findings if f.cell.split("__")[0] not in names})
    print(f"{len(CASES)} cases, findings outside them: {strays}")
    assert strays == []


@pytest.mark.parametrize("case", CASES, ids=[case.name for case in CASES])
def test_case(findings, case):
    judge_case(findings, case)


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
