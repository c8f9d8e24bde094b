"""Deck driver"""

import shutil
import subprocess

import pytest

from gatespacing import qa

from .conftest import deck_refuses, report_database

RULES = qa.DECKS["guard_ring"].rules


def report_text(items, categories=RULES, summary="guard rings: judged 1 cells, 2 diffusions, 2 rings"):
    return report_database(items, categories, summary)


WIDTH = ("GR.width", "ptap1 left", ["polygon: (0,0;0,1;0.1,1;0.1,0)", "text: 'ptap1 reaches 0.2 um'", "float: 0.2"])
PITCH = ("GR.pitch", "ntap1 top", ["edge: (0,1;0.1,1)", "text: 'contacts are 0.6 um apart'", "float: 0.6"])


def main(gds, tmp_path, *extra):
    return qa.main(["guard_ring", str(gds), "--reports", str(tmp_path / "reports"), "--threads", "1", *extra])


def test_clean_report_exits_0(fake_deck, tmp_path, capsys):
    assert main(fake_deck(report_text([])), tmp_path) == 0
    out = capsys.readouterr().out
    print(out)
    assert "GR.closed: 0" in out and "GR.width: 0" in out and "GR.pitch: 0" in out


@pytest.mark.parametrize("items, expected", [
    ([WIDTH, WIDTH, PITCH], {"GR.closed": 0, "GR.width": 2, "GR.pitch": 1}),
    ([PITCH, WIDTH, PITCH], {"GR.closed": 0, "GR.width": 1, "GR.pitch": 2}),
])
def test_findings_are_counted_by_rule(fake_deck, tmp_path, capsys, items, expected):
    assert main(fake_deck(report_text(items)), tmp_path) == 1
    out = capsys.readouterr().out
    print(out)
    for rule, number in expected.items():
        assert f"{rule}: {number}" in out.splitlines()
    assert sum(line.startswith("GR.") and ":" not in line.split()[0] for line in out.splitlines()) == len(items)


def test_report_only_still_lists_findings(fake_deck, tmp_path, capsys):
    assert main(fake_deck(report_text([WIDTH])), tmp_path, "--report-only") == 0
    assert "ptap1 reaches 0.2 um" in capsys.readouterr().out


def test_quiet_prints_counts_only(fake_deck, tmp_path, capsys):
    assert main(fake_deck(report_text([WIDTH, PITCH])), tmp_path, "--quiet") == 1
    out = capsys.readouterr().out
    print(out)
    assert out.splitlines() == ["GR.closed: 0", "GR.width: 1", "GR.pitch: 1"]


@pytest.mark.parametrize("text, message", [
    (None, "wrote no report"),
    ("not a report", "is not a report database"),
    (report_text([], categories=RULES + ("GR.extra",)), "unknown categories GR.extra"),
    (report_text([], categories=RULES[:2]), "GR.pitch are missing"),
    (report_text([], summary="guard rings"), "no summary"),
    (report_text([("GR.other", "ptap1 left", WIDTH[2])]), "unknown category"),
    (report_text([("GR.width", "ptap1 left", ["spline: (0,0)", "text: 'x'"])]), "unparsed value"),
    (report_text([("GR.width", "ptap1 left", ["text: 'no shape'"])]), "lacks a shape"),
    (report_text([("GR.width", "ptap1 left", WIDTH[2][:2] + ["float: wide"])]), "unparsed number"),
])
def test_unreadable_report_exits_2(fake_deck, tmp_path, capsys, text, message):
    assert main(fake_deck(text), tmp_path) == 2
    error = capsys.readouterr().err
    print(error)
    assert message in error


def test_missing_layout_exits_2(tmp_path, capsys):
    assert main(tmp_path / "absent.gds", tmp_path) == 2
    assert "no such layout" in capsys.readouterr().err


def test_missing_klayout_exits_2(tmp_path, monkeypatch, capsys):
    gds = tmp_path / "cell.gds"
    gds.write_bytes(b"")
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert main(gds, tmp_path) == 2
    assert "klayout is not on PATH" in capsys.readouterr().err


def test_unknown_deck_exits_2(tmp_path, capsys):
    assert qa.main(["nodeck", str(tmp_path / "x.gds")]) == 2
    assert "unknown deck nodeck" in capsys.readouterr().err


def test_garbled_layout_exits_2(tmp_path, capsys):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"this is not a layout")
    assert main(gds, tmp_path) == 2
    error = capsys.readouterr().err
    print(error)
    assert "the deck failed" in error


@pytest.mark.parametrize("values, message", [
    ({"contact_pitch": 0.5, "contact_size": 0.16}, "no -rd ring_width"),
    ({"ring_width": 0, "contact_pitch": 0.5, "contact_size": 0.16}, "-rd ring_width=0 is not positive"),
], ids=["missing", "zero"])
def test_deck_refuses_a_missing_or_zero_stated_value(tmp_path, values, message):
    deck_refuses(qa.DECKS["guard_ring"].script, values, tmp_path, message)


@pytest.mark.parametrize("deck", sorted(qa.DECKS))
def test_deck_without_its_common_file_fails(tmp_path, deck):
    copied = tmp_path / qa.DECKS[deck].script.name
    shutil.copy(qa.DECKS[deck].script, copied)
    deck_refuses(copied, qa.DECKS[deck].variables(qa.load(), qa.load_rules()), tmp_path, "deck_common.rb")


SLICE_RULES = qa.DECKS["slice_qa"].rules
SLICE_SUMMARY = "slice QA: judged 3 cells, 2 slices, 3 placements"
PLACE = ("SQ.place", "pitch", ["box: (2.405,0;3.365,7.56)", "text: 'gr_tap lies 0.005 um off the pitch'", "float: 0.005"])
TRACK = ("SQ.pin", "track", ["polygon: (1.105,2.745;1.105,4.815;1.305,4.815;1.305,2.745)",
                             "text: 'pin A centre lies 0.005 um off its track'", "float: 0.005"])


@pytest.mark.parametrize("items, expected", [
    ([PLACE, PLACE, TRACK], {"SQ.place": 2, "SQ.pin": 1}),
    ([TRACK, PLACE, TRACK], {"SQ.place": 1, "SQ.pin": 2}),
])
def test_slice_findings_are_counted_by_rule(fake_deck, tmp_path, capsys, items, expected):
    gds = fake_deck(report_text(items, categories=SLICE_RULES, summary=SLICE_SUMMARY))
    assert qa.main(["slice_qa", str(gds), "--reports", str(tmp_path / "reports")]) == 1
    captured = capsys.readouterr()
    print(captured.out, captured.err)
    lines = captured.out.splitlines()
    for rule in SLICE_RULES:
        assert f"{rule}: {expected.get(rule, 0)}" in lines
    assert "judged 3 cells, 2 slices, 3 placements; 3 findings" in captured.err


def test_slice_report_with_the_guard_ring_summary_exits_2(fake_deck, tmp_path, capsys):
    gds = fake_deck(report_text([], categories=SLICE_RULES))
    assert qa.main(["slice_qa", str(gds), "--reports", str(tmp_path / "reports")]) == 2
    assert "no summary" in capsys.readouterr().err


@pytest.mark.parametrize("drop, value, message", [
    ("island_well", None, "no -rd island_well"),
    ("island_well", "0.0,0.9,2.88", "is not a box"),
    ("pin_pitch", "wide", "is not a number"),
])
def test_slice_deck_refuses_a_missing_or_garbled_stated_value(tmp_path, drop, value, message):
    values = qa.DECKS["slice_qa"].variables(qa.load(), qa.load_rules())
    if value is None:
        del values[drop]
    else:
        values[drop] = value
    deck_refuses(qa.DECKS["slice_qa"].script, values, tmp_path, message)


def test_slice_table_names_what_was_judged(fake_deck, tmp_path, capsys):
    gds = fake_deck(report_text([PLACE], categories=SLICE_RULES, summary=SLICE_SUMMARY))
    table = tmp_path / "table.txt"
    assert qa.main(["slice_qa", str(gds), "--reports", str(tmp_path / "reports"), "--table", str(table)]) == 1
    text = table.read_text()
    print(text)
    assert "Judged 3 cells, 2 slices and 3 placements of slices." in text
    assert "  SQ.place pitch: 1" in text.splitlines()


def shared_deck(monkeypatch, tmp_path, texts):
    """Replace the KLayout runs with ones that each write the report of their own share, or none."""
    def run(command, **_):
        report = next(arg.split("=", 1)[1] for arg in command if arg.startswith("report="))
        part = int(next(arg.split("=", 1)[1] for arg in command if arg.startswith("part=")))
        if texts[part] is not None:
            with open(report, "w") as handle:
                handle.write(texts[part])
        return subprocess.CompletedProcess(command, 0, "", "")
    monkeypatch.setattr(qa.subprocess, "run", run)
    gds = tmp_path / "cell.gds"
    gds.write_bytes(b"stand-in; the deck is not run")
    return gds


SHARE_SUMMARY = "guard rings: judged {} cells, {} diffusions, {} rings; visited {} shapes one by one"


def test_shares_are_joined_into_one_report(monkeypatch, tmp_path, capsys):
    texts = [report_text([WIDTH], summary=SHARE_SUMMARY.format(1, 2, 3, 40)),
             report_text([PITCH, PITCH], summary=SHARE_SUMMARY.format(0, 0, 5, 60))]
    gds = shared_deck(monkeypatch, tmp_path, texts)
    assert main(gds, tmp_path, "--threads", "2") == 1
    captured = capsys.readouterr()
    print(captured.out, captured.err)
    assert ["GR.closed: 0", "GR.width: 1", "GR.pitch: 2"] == captured.out.splitlines()[-3:]
    assert "judged 1 cells, 2 diffusions, 8 rings; 3 findings" in captured.err
    joined = tmp_path / "reports" / "guard_ring" / "cell.lyrdb"
    text = joined.read_text()
    assert "visited 100 shapes" in text
    assert "ptap1 left" in text and "ntap1 top" in text
    assert not list(joined.parent.glob("cell.part*"))


@pytest.mark.parametrize("texts, message", [
    ([report_text([]), None], "wrote no report"),
    ([report_text([], summary=SHARE_SUMMARY.format(1, 2, 3, 4)), "not a report"], "is not a report database"),
    ([report_text([], summary=SHARE_SUMMARY.format(1, 2, 3, 4)), report_text([])], "no count of shapes"),
], ids=["missing", "garbled", "no_count"])
def test_a_bad_share_exits_2(monkeypatch, tmp_path, capsys, texts, message):
    gds = shared_deck(monkeypatch, tmp_path, texts)
    assert main(gds, tmp_path, "--threads", "2") == 2
    error = capsys.readouterr().err
    print(error)
    assert message in error


@pytest.mark.parametrize("threads", [0, -1, True, "2"])
def test_threads_must_be_a_whole_number(fake_deck, tmp_path, threads):
    gds = fake_deck(report_text([]))
    with pytest.raises(qa.QaError, match="threads must be a whole number"):
        qa.run("guard_ring", gds, tmp_path / "r.lyrdb", threads=threads)


def test_zero_threads_on_the_command_line_exits_2(fake_deck, tmp_path, capsys):
    assert main(fake_deck(report_text([])), tmp_path, "--threads", "0") == 2
    assert "threads must be a whole number" in capsys.readouterr().err


def test_a_deck_that_cannot_split_runs_once(monkeypatch, tmp_path):
    runs = []
    def run(command, **_):
        runs.append(command)
        report = next(arg.split("=", 1)[1] for arg in command if arg.startswith("report="))
        with open(report, "w") as handle:
            handle.write(report_text([], categories=SLICE_RULES, summary=SLICE_SUMMARY))
        return subprocess.CompletedProcess(command, 0, "", "")
    monkeypatch.setattr(qa.subprocess, "run", run)
    gds = tmp_path / "cell.gds"
    gds.write_bytes(b"stand-in")
    qa.run("slice_qa", gds, tmp_path / "r.lyrdb", threads=4)
    assert len(runs) == 1
    assert not any(arg.startswith("parts=") for arg in runs[0])


@pytest.mark.parametrize("share, message", [
    ({"parts": "0", "part": "0"}, "-rd parts=0 is below 1"),
    ({"parts": "2", "part": "2"}, "-rd part=2 is not below parts=2"),
    ({"parts": "two", "part": "0"}, "-rd parts=two is not a whole number"),
    ({"parts": "2", "part": "-1"}, "-rd part=-1 is below 0"),
], ids=["no_parts", "part_past", "garbled", "negative"])
def test_deck_refuses_a_bad_share(tmp_path, share, message):
    values = qa.DECKS["guard_ring"].variables(qa.load(), qa.load_rules())
    deck_refuses(qa.DECKS["guard_ring"].script, {**values, **share}, tmp_path, message)


@pytest.mark.parametrize("threads", [1, 2])
def test_report_with_findings_below_the_top_loads_in_klayout(tmp_path, threads):
    # An NMOS beside a strip of ptap1 but in no ring, in a cell placed twice, so that the finding sits in the cell
    import gdstk
    from klayout import rdb

    library = gdstk.Library()
    device = library.new_cell("device")
    device.add(gdstk.rectangle((0, 0), (1.0, 0.5), layer=1), gdstk.rectangle((0.4, -0.2), (0.53, 0.7), layer=5),
               gdstk.rectangle((0, -1.5), (1.0, -1.14), layer=1), gdstk.rectangle((-0.1, -1.6), (1.1, -1.04), layer=14))
    row = library.new_cell("row")
    row.add(gdstk.Reference(device, (0, 0)), gdstk.Reference(device, (5, 0)))
    top = library.new_cell("top")
    top.add(gdstk.Reference(row, (0, 0)), gdstk.Reference(row, (0, 10), rotation=3.141592653589793))
    gds = tmp_path / "nested.gds"
    library.write_gds(str(gds))

    report = tmp_path / "nested.lyrdb"
    findings, _ = qa.run("guard_ring", gds, report, threads=threads)
    print([f"{f.cell} {f.rule}" for f in findings])
    assert {f.cell for f in findings} == {"device"}
    database = rdb.ReportDatabase("")
    database.load(str(report))
    names = sorted(cell.name() for cell in database.each_cell())
    print(names)
    assert names == ["device", "row", "top"] and database.num_items() == len(findings)
