"""Deck scale benchmark"""

import subprocess
from pathlib import Path

import gdstk
import pytest

from gatespacing import scale
from gatespacing.scale import KitLayout, Result, Run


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


@pytest.mark.parametrize("code, output, finished", [
    (1, "KLayout DRC Check Failed: Violations were detected in the layout.\n", True),
    (1, "Traceback (most recent call last):\n", False),
    (2, "KLayout DRC Check Failed: Violations were detected in the layout.\n", False),
], ids=["violations", "crash", "other_exit"])
def test_the_kit_drc_exits_1_on_violations(monkeypatch, tmp_path, code, output, finished):
    done = subprocess.CompletedProcess([], code, output, "scale-time: 2.00 s, 1.00 s, 0.50 s, 1024 kB\n")
    monkeypatch.setattr(scale.subprocess, "run", lambda *args, **kwargs: done)
    if finished:
        figures = scale.timed(["run_drc.py"], tmp_path / "log", None, scale.KIT_FINDINGS)
        print(f"finished with violations: {figures}")
        assert figures[1:] == (1.5, 1.0)
    else:
        with pytest.raises(scale.ScaleError, match=f"exit {code}"):
            scale.timed(["run_drc.py"], tmp_path / "log", None, scale.KIT_FINDINGS)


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
    def timed(command, log, timeout=None, findings_exit=None):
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
                       "--layouts", "--table", str(table)])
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


def kit_layout(deck_seconds, kit_seconds=100.0, shapes=1_000_000, deck_status="done"):
    """One kit layout with the slice QA deck and the kit's DRC, as run_layout returns it."""
    deck = Run("RM_64x64", "slice_qa", deck_status, deck_seconds, deck_seconds * 0.9, 700.0,
               {"SQ.pin": 3, "SQ.psd": 1})
    if deck_status != "done":
        deck = Run("RM_64x64", "slice_qa", deck_status, detail="stopped after 1800 s")
    kit = Run("RM_64x64", "kit DRC", "done", kit_seconds, kit_seconds * 1.1, 900.0, {"M1.b": 2})
    return KitLayout("RM_64x64.gds", "RM_64x64", shapes, [deck, kit])


def kit_row(text, tool):
    return next(line for line in text.splitlines() if line.startswith("RM_64x64 ") and f" {tool} " in line)


@pytest.mark.parametrize("deck, verdict", [(25.0, "0.250 of the kit's DRC (met)"),
                                           (25.01, "0.250 of the kit's DRC (missed)")], ids=["at", "past"])
def test_share_of_the_kit_time_on_a_kit_layout(deck, verdict):
    lines = scale.kit_verdicts([kit_layout(deck)], 1800)
    print(lines)
    assert lines[0] == f"RM_64x64 slice_qa: {verdict}"
    assert lines[-1] == ("Kit layouts: target met, 1 of 1 deck runs within 0.25 of the kit's DRC." if deck == 25.0 else
                         "Kit layouts: target missed by 1 of 1 deck runs.")


@pytest.mark.parametrize("deck, kit, ratio", [(20.0, 100.0, "0.200"), (200.0, 100.0, "2.000")],
                         ids=["deck_faster", "deck_slower"])
def test_ratio_is_the_deck_over_the_kit(deck, kit, ratio):
    text = "\n".join(scale.kit_table([kit_layout(deck, kit)], 1800))
    print(text)
    assert kit_row(text, "slice_qa").split()[-2] == ratio
    assert kit_row(text, "kit DRC").split()[-2] == "1.000"


def test_kit_table_columns_against_a_hand_calculation():
    # 25 s over 1,000,000 flat shapes is 25 us a shape, and the deck's findings are 3 SQ.pin and 1 SQ.psd
    text = "\n".join(scale.kit_table([kit_layout(25.0)], 1800))
    print(text)
    header = next(line for line in text.splitlines() if line.startswith("layout ") and "tool" in line)
    assert header.split() == ["layout", "tool", "time", "s", "CPU", "s", "memory", "MB", "us/shape", "/", "kit",
                              "findings"]
    assert kit_row(text, "slice_qa").split() == ["RM_64x64", "slice_qa", "25.0", "22.5", "700", "25.00", "0.250", "4"]
    assert "RM_64x64.gds                           RM_64x64                                1000000" in text
    assert "RM_64x64 slice_qa: SQ.pin 3, SQ.psd 1" in text
    assert "RM_64x64 kit DRC: M1.b 2" in text
    assert "A run is stopped after 1800 s." in text


@pytest.mark.parametrize("kit, verdict", [
    (1000.0, "RM_64x64 slice_qa: timed out after 1800 s, more than 1.800 of the kit's DRC (missed)"),
    (7200.0, "RM_64x64 slice_qa: timed out after 1800 s, more than 0.250 of the kit's DRC (missed)"),
    (7200.5, "RM_64x64 slice_qa: not judged, the run timed out after 1800 s"),
], ids=["past_the_share", "at_the_share", "within_the_share"])
def test_a_time_out_is_reported_as_such(kit, verdict):
    # A run stopped at 1,800 s took more than that, so against a kit run of 7,200 s it is past 0.25, and against
    # 7,200.5 s it could still be within 0.25 and is not judged
    layout = kit_layout(0.0, kit, deck_status="timed out")
    text = "\n".join(scale.kit_table([layout], 1800))
    print(text)
    assert kit_row(text, "slice_qa").split()[2:] == ["timed", "out:", "stopped", "after", "1800", "s"]
    assert "RM_64x64 slice_qa: not counted, the run timed out" in text
    assert verdict in text
    assert "RM_64x64 slice_qa: SQ" not in text


def test_a_run_past_its_time_out_is_stopped(tmp_path):
    # The shell and its sleep both sit in the stopped group
    started = scale.time.monotonic()
    with pytest.raises(scale.TimedOut, match="timed out after 1 s"):
        scale.timed(["sh", "-c", "sleep 30; echo late"], tmp_path / "log", timeout=1)
    taken = scale.time.monotonic() - started
    print(f"stopped after {taken:.1f} s")
    assert taken < 10


def test_a_run_within_its_time_out_is_timed(tmp_path):
    wall, cpu, memory = scale.timed(["true"], tmp_path / "log", timeout=30)
    print(f"wall {wall:.2f} s, CPU {cpu} s, memory {memory} MB")
    assert wall < 30 and memory > 0


def stub_runs(monkeypatch, tmp_path, log_text):
    """Every tool's run fails as KLayout does, with log_text in its log."""
    def timed(command, log, timeout=None, findings_exit=None):
        Path(log).write_text(log_text)
        raise scale.ScaleError(f"{command[0]} failed (exit 1), log {log}")

    monkeypatch.setattr(scale, "KIT_DRC", tmp_path / "run_drc.py")
    (tmp_path / "run_drc.py").write_text("")
    monkeypatch.setattr(scale, "timed", timed)


def test_an_unreadable_layout_is_reported_as_such(monkeypatch, tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    stub_runs(monkeypatch, tmp_path, f"ERROR: RuntimeError: Stream has unknown format: {garbled} in Layout::read\n")
    table = tmp_path / "out" / "deck_scale.txt"
    code = scale.main(["--folder", str(tmp_path / "out"), "--sizes", "", "--mixed", "0", "--layouts", str(garbled),
                       "--table", str(table)])
    print(capsys.readouterr().err)
    text = table.read_text()
    print(text)
    assert code == 1
    assert ["garbled.gds", "-", "unreadable"] in [line.split() for line in text.splitlines()]
    for tool in scale.KIT_DECKS + ["kit DRC"]:
        row = next(line for line in text.splitlines() if line.startswith("garbled ") and f" {tool} " in line)
        assert "could not read the layout: ERROR: RuntimeError: Stream has unknown format" in row
        assert f"garbled {tool}: not counted, the run could not read the layout" in text
    assert "garbled slice_qa: not judged, the run could not read the layout" in text
    assert "Kit layouts: target not judged, 4 of 4 deck runs could not be judged." in text


def test_a_failed_run_is_not_an_unreadable_layout(monkeypatch, built, tmp_path):
    stub_runs(monkeypatch, tmp_path, "ERROR: undefined method in slice_qa.drc\n")
    layout = scale.run_layout(built / "gds" / "gr_inv_x1.gds", tmp_path / "out", None, ["slice_qa"], 60)
    print(layout)
    assert [run.status for run in layout.runs] == ["failed", "failed"]
    log = tmp_path / "out" / "gr_inv_x1" / "slice_qa.log"
    assert layout.runs[0].detail.endswith(f"failed (exit 1), log {log}")
    assert "could not read" not in scale.table([], None, "test", [layout])
    assert layout.shapes > 0 and layout.top == "gr_inv_x1"


def test_a_missing_kit_layout_exits_2(tmp_path, capsys):
    code = scale.main(["--folder", str(tmp_path / "out"), "--sizes", "", "--mixed", "0", "--layouts",
                       str(tmp_path / "nokit" / "sg13g2_io.gds")])
    error = capsys.readouterr().err
    print(error)
    assert code == 2 and "no such layout" in error


def test_an_unknown_deck_exits_2(tmp_path, capsys):
    code = scale.main(["--folder", str(tmp_path / "out"), "--sizes", "", "--mixed", "0", "--layouts", "--decks",
                       "slice_qa,nodeck"])
    error = capsys.readouterr().err
    print(error)
    assert code == 2 and "unknown deck nodeck" in error


def test_flat_shapes_of_a_small_layout(tmp_path):
    # The top's own polygon, pair's polygon and its two leaves of two shapes each, and a 3 x 2 array of leaves
    library = gdstk.Library()
    leaf = library.new_cell("leaf")
    leaf.add(gdstk.rectangle((0, 0), (1, 1), layer=8), gdstk.Label("A", (0.5, 0.5), layer=8, texttype=25))
    pair = library.new_cell("pair")
    pair.add(gdstk.rectangle((0, 0), (2, 1), layer=1), gdstk.Reference(leaf), gdstk.Reference(leaf, (1, 0)))
    top = library.new_cell("top")
    top.add(gdstk.rectangle((0, 0), (9, 9), layer=1), gdstk.Reference(pair, (0, 5)),
            gdstk.Reference(leaf, (0, 0), columns=3, rows=2, spacing=(2, 2)))
    path = tmp_path / "small.gds"
    library.write_gds(str(path))
    found = scale.flat_shapes(path)
    print(f"top cell and flat shapes: {found}")
    assert found == ("top", 1 + (1 + 2 * 2) + 3 * 2 * 2)


def test_flat_shapes_of_a_layout_with_two_tops(tmp_path):
    library = gdstk.Library()
    for name in ["one", "two"]:
        library.new_cell(name).add(gdstk.rectangle((0, 0), (1, 1), layer=1))
    path = tmp_path / "two_tops.gds"
    library.write_gds(str(path))
    assert scale.flat_shapes(path) == (None, 2)


def test_a_garbled_layout_cannot_be_counted(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    with pytest.raises(RuntimeError, match="unknown format"):
        scale.flat_shapes(path)


@pytest.mark.parametrize("threads, tail", [(None, ["--report-only"]), (3, ["--threads", "3"])],
                         ids=["default", "given"])
def test_the_deck_runs_with_its_default_runs(threads, tail):
    line = scale.deck_command("guard_ring", "a.gds", "out", threads)
    print(line)
    assert line[-len(tail):] == tail and ("--threads" in line) == bool(threads)


def test_kit_markers_are_counted_by_category(tmp_path):
    (tmp_path / "a_full.lyrdb").write_text(kit_report(["M1.b", "M1.b", "Ant.b_Metal2"]))
    (tmp_path / "b_clean.lyrdb").write_text(kit_report([]))
    found = scale.kit_counts(tmp_path)
    print(found)
    assert found == {"M1.b": 2, "Ant.b_Metal2": 1}
