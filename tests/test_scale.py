"""Deck scale benchmark"""

import subprocess
from pathlib import Path

import gdstk
import pytest

from gatespacing import scale
from gatespacing.scale import Result


def results(big_deck, middle_deck, big_kit=400.0, middle_kit=100.0):
    return [
        Result("gr_inv_2500", 2500, "guard_ring", middle_deck, middle_deck, 500.0, 0),
        Result("gr_inv_2500", 2500, "kit DRC", middle_kit, middle_kit, 600.0, 0),
        Result("gr_inv_10000", 10000, "guard_ring", big_deck, big_deck, 900.0, 0),
        Result("gr_inv_10000", 10000, "kit DRC", big_kit, big_kit, 1200.0, 0),
    ]


@pytest.mark.parametrize("big, verdict", [(100.0, "0.250 of the kit's DRC (met)"),
                                          (100.02, "0.250 of the kit's DRC (missed)")], ids=["at", "past"])
def test_share_of_the_kit_time(big, verdict):
    # 100 s at 10,000 slices against 40 s at 2,500 keeps the time per slice within 1.5 times
    lines = scale.verdicts(results(big, 40.0))
    print(lines)
    assert lines[0].startswith(f"guard_ring: {verdict}")


@pytest.mark.parametrize("middle, verdict", [(5.0, "grows 1.50 times (met)"), (4.999, "grows 1.50 times (missed)")],
                         ids=["at", "past"])
def test_growth_of_the_time_per_slice(middle, verdict):
    # 30 s at 10,000 slices is 3 ms a slice, 1.5 times the 2 ms a slice of 5 s at 2,500
    lines = scale.verdicts(results(30.0, middle))
    print(lines)
    assert lines[0].endswith(verdict)


def test_a_deck_without_both_arrays_is_not_judged():
    lines = scale.verdicts(results(30.0, 20.0)[:2])
    assert lines == ["guard_ring: not judged, the 2,500 and 10,000-slice arrays and the kit's run were not all made"]


def test_table_figures_against_a_hand_calculation():
    # 30 s over 10,000 slices is 3,000 us a slice, and 30 s against the kit's 400 s is 0.075
    text = scale.table(results(30.0, 20.0), 8, "test")
    print(text)
    row = next(line for line in text.splitlines() if line.startswith("gr_inv_10000") and "guard_ring" in line).split()
    assert row[-3:] == ["3000", "0.075", "0"]
    assert row[5] == "900"


@pytest.mark.parametrize("output, message", [
    ("", "failed"),
    ("scale-time: fast\n", "failed"),
], ids=["missing", "garbled"])
def test_a_run_without_its_time_line_fails(monkeypatch, tmp_path, output, message):
    finished = subprocess.CompletedProcess([], 0, "", output)
    monkeypatch.setattr(scale.subprocess, "run", lambda *args, **kwargs: finished)
    with pytest.raises(scale.ScaleError, match=message):
        scale.timed(["true"], tmp_path / "log")


def test_time_line_is_read(monkeypatch, tmp_path):
    finished = subprocess.CompletedProcess([], 0, "", "scale-time: 2.50 s, 1.25 s, 0.25 s, 2048 kB\n")
    monkeypatch.setattr(scale.subprocess, "run", lambda *args, **kwargs: finished)
    # The wall time is taken around the run, 2.5 s apart here
    clock = iter([100.0, 102.5])
    monkeypatch.setattr(scale.time, "monotonic", lambda: next(clock))
    wall, cpu, memory = scale.timed(["true"], tmp_path / "log")
    print(f"wall {wall} s, CPU {cpu} s, memory {memory} MB")
    assert (wall, cpu, memory) == (2.5, 1.5, 2.0)


def test_a_failing_run_fails(tmp_path):
    with pytest.raises(scale.ScaleError, match="exit 1"):
        scale.timed(["false"], tmp_path / "log")


def test_missing_slices_exit_2(tmp_path, capsys):
    assert scale.main(["--gds", str(tmp_path), "--folder", str(tmp_path / "out"), "--sizes", "4"]) == 2
    assert "run make cells first" in capsys.readouterr().err


def test_an_array_size_that_is_not_a_square_fails():
    with pytest.raises(scale.ScaleError, match="do not make a square"):
        scale.grid_rows("gr_inv_x1", 10)


def test_the_kit_drc_without_reports_fails(tmp_path):
    with pytest.raises(scale.ScaleError, match="wrote no report"):
        scale.kit_errors(tmp_path)


def kit_report(items):
    """A report database as the kit's DRC writes it, with one marker in each category of items."""
    markers = "".join(f"<item><tags/><category>'{name}'</category><cell>gr_inv_x1</cell><values/></item>"
                      for name in items)
    return (f"<?xml version='1.0' encoding='utf-8'?>\n<report-database><description>Main DRC Run Report at"
            f"</description><top-cell>gr_inv_x1</top-cell><categories/><cells/><items>{markers}</items>"
            f"</report-database>\n")


def test_kit_markers_are_counted_over_every_report(tmp_path):
    (tmp_path / "a_full.lyrdb").write_text(kit_report(["M1.b", "M1.b"]))
    (tmp_path / "b_antenna.lyrdb").write_text(kit_report(["Ant.b_Metal2"]))
    (tmp_path / "c_clean.lyrdb").write_text(kit_report([]))
    found = scale.kit_errors(tmp_path)
    print(f"kit markers: {found}")
    assert found == 3


@pytest.mark.parametrize("text, message", [
    ("the kit's DRC stopped\n", "is not a report database"),
    ("<?xml version='1.0'?>\n<report><items/></report>\n", "root element report"),
    (kit_report([]).replace("<items></items>", ""), "has no list of items"),
    (kit_report(["M1.b"]).replace("<category>'M1.b'</category>", ""), "item 1 is not a marker with a category"),
    (kit_report(["M1.b"])[:-40], "is not a report database"),
], ids=["garbled", "other_root", "no_items", "no_category", "cut_short"])
def test_garbled_kit_report_fails(tmp_path, text, message):
    (tmp_path / "clean_full.lyrdb").write_text(kit_report([]))
    (tmp_path / "run_full.lyrdb").write_text(text)
    with pytest.raises(scale.ScaleError, match=message) as raised:
        scale.kit_errors(tmp_path)
    print(raised.value)


def test_garbled_kit_report_exits_2(monkeypatch, built, tmp_path, capsys):
    # Each deck's run and report stand in as clean, and the kit's DRC writes a garbled report
    def timed(command, log):
        if str(scale.KIT_DRC) in command:
            folder = Path(next(arg for arg in command if arg.startswith("--run_dir=")).split("=", 1)[1])
            folder.mkdir(parents=True)
            (folder / "gr_inv_4_gr_inv_4_full.lyrdb").write_text("the kit's DRC stopped\n")
        return 1.0, 1.0, 100.0

    monkeypatch.setattr(scale, "KIT_DRC", tmp_path / "run_drc.py")
    (tmp_path / "run_drc.py").write_text("")
    monkeypatch.setattr(scale, "timed", timed)
    monkeypatch.setattr(scale.qa, "parse_report", lambda path, deck: ([], {}))
    table = tmp_path / "out" / "deck_scale.txt"
    code = scale.main(["--gds", str(built / "gds"), "--folder", str(tmp_path / "out"), "--sizes", "4", "--mixed", "0",
                       "--table", str(table)])
    error = capsys.readouterr().err
    print(error)
    assert code == 2
    assert "scale: error: the kit's DRC: " in error and "is not a report database" in error
    assert not table.exists()


def test_slice_without_a_prboundary_fails(context):
    from gatespacing.cells import GENERATORS

    from .cases.slice_qa import copy

    cell = copy(GENERATORS["gr_inv_x1"](context), "gr_inv_x1")
    print(f"gr_inv_x1 is {scale.slice_width(cell)} um wide with its prBoundary")
    bare = gdstk.Cell("no_outline")
    bare.add(*[polygon.copy() for polygon in cell.polygons if (polygon.layer, polygon.datatype) != (189, 4)])
    with pytest.raises(scale.ScaleError, match="no_outline has no prBoundary"):
        scale.slice_width(bare)


def test_missing_kit_runner_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(scale, "KIT_DRC", tmp_path / "nokit" / "run_drc.py")
    with pytest.raises(scale.ScaleError, match="is missing"):
        scale.kit_drc_command(tmp_path / "a.gds", "a", tmp_path)


def test_rows_flip_as_a_placer_does(context):
    from gatespacing.cells import GENERATORS

    from .cases.slice_qa import copy

    slices = {"gr_inv_x1": copy(GENERATORS["gr_inv_x1"](context), "gr_inv_x1")}
    top = scale.array("two_by_two", slices, [["gr_inv_x1"] * 2] * 2, context.template.height)
    placed = [(round(r.origin[0], 3), round(r.origin[1], 3), round(r.rotation or 0.0, 3), r.x_reflection)
              for r in top.references]
    print(placed)
    # Upright, mirrored about y, flipped about x, and turned by 180 degrees, each origin on its own corner
    assert placed == [(0.0, 0.0, 0.0, False), (4.8, 0.0, 3.142, True), (0.0, 15.12, 0.0, True), (4.8, 15.12, 3.142, False)]
