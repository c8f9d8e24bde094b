"""Deck scale benchmark"""

import subprocess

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
    wall, cpu, memory = scale.timed(["true"], tmp_path / "log")
    assert cpu == 1.5 and memory == 2.0
    assert wall >= 0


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
