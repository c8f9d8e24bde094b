"""Deck driver"""

import shutil
import subprocess
from pathlib import Path

import pytest

from gatespacing import qa

from .conftest import deck_refuses, report_database

RULES = qa.DECKS["guard_ring"].rules


@pytest.fixture(autouse=True)
def stand_in_survey(monkeypatch):
    """The stand-in layouts of the fake decks cannot be read, so give them eight rings and a thousand shapes. Real
    layouts are surveyed as usual."""
    real = qa.survey

    def survey(gds, cell, layers):
        if Path(gds).read_bytes().startswith(b"stand-in"):
            return qa.Survey(1000, 8)
        return real(gds, cell, layers)
    monkeypatch.setattr(qa, "survey", survey)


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
    assert "KLayout cannot read it" in error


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


def ringed_layout(path, rings):
    """A top cell that places a cell with one NMOS in a closed ptap1 ring rings times, and a bare NMOS with a ptap1
    strip beside it in no ring."""
    import gdstk

    library = gdstk.Library()
    ringed = gdstk.Cell("ringed")
    ringed.add(gdstk.rectangle((1.0, 1.0), (2.0, 1.5), layer=1), gdstk.rectangle((1.4, 0.8), (1.53, 1.7), layer=5))
    for corners in (((0, 0), (3.0, 0.36)), ((0, 2.14), (3.0, 2.5)), ((0, 0), (0.36, 2.5)), ((2.64, 0), (3.0, 2.5))):
        ringed.add(gdstk.rectangle(*corners, layer=1))
    ringed.add(gdstk.rectangle((-0.1, -0.1), (0.46, 2.6), layer=14), gdstk.rectangle((2.54, -0.1), (3.1, 2.6), layer=14),
               gdstk.rectangle((-0.1, -0.1), (3.1, 0.46), layer=14), gdstk.rectangle((-0.1, 2.04), (3.1, 2.6), layer=14))
    bare = library.new_cell("bare")
    bare.add(gdstk.rectangle((0, 0), (1.0, 0.5), layer=1), gdstk.rectangle((0.4, -0.2), (0.53, 0.7), layer=5),
             gdstk.rectangle((0, -1.5), (1.0, -1.14), layer=1), gdstk.rectangle((-0.1, -1.6), (1.1, -1.04), layer=14))
    top = library.new_cell("top")
    top.add(gdstk.Reference(bare, (0, -5)))
    if rings:
        library.add(ringed)
        top.add(gdstk.Reference(ringed, (0, 0), columns=rings, rows=1, spacing=(5, 0)))
    library.write_gds(str(path))
    return path


# Shapes on the deck's layers: 10 in the ringed cell and 4 in the bare one
RINGED_SHAPES, BARE_SHAPES = 10, 4


@pytest.mark.parametrize("rings", [0, 1, 3])
def test_survey_counts_rings_and_flat_shapes(tmp_path, rings):
    found = qa.survey(ringed_layout(tmp_path / "ringed.gds", rings), None, qa.RING_LAYERS)
    print(found)
    assert found == qa.Survey(BARE_SHAPES + rings * RINGED_SHAPES, rings, (tmp_path / "ringed.gds").stat().st_size)


def test_survey_of_one_cell(tmp_path):
    gds = ringed_layout(tmp_path / "ringed.gds", 2)
    assert qa.survey(gds, "bare", qa.RING_LAYERS) == qa.Survey(BARE_SHAPES, 0, gds.stat().st_size)
    with pytest.raises(qa.QaError, match="has no cell nocell"):
        qa.survey(gds, "nocell", qa.RING_LAYERS)


def meminfo(monkeypatch, tmp_path, text):
    path = tmp_path / "meminfo"
    path.write_text(text)
    monkeypatch.setattr(qa, "MEMINFO", path)


def available(kilobytes):
    return f"MemTotal:       24682300 kB\nMemFree:        20000000 kB\nMemAvailable:   {kilobytes} kB\nBuffers: 4248 kB\n"


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("", "gives no MemAvailable"),
    ("MemTotal: 24682300 kB\nMemFree: 20000000 kB\n", "gives no MemAvailable"),
    ("MemAvailable: lots kB\n", "gives no MemAvailable"),
    ("MemAvailable: 24240964 MB\n", "gives no MemAvailable"),
], ids=["missing", "empty", "absent", "garbled", "unit"])
def test_a_missing_or_garbled_meminfo_fails(monkeypatch, tmp_path, capsys, text, message):
    if text is None:
        monkeypatch.setattr(qa, "MEMINFO", tmp_path / "absent")
    else:
        meminfo(monkeypatch, tmp_path, text)
    with pytest.raises(qa.QaError, match=message):
        qa.available_memory()
    runs = counted_runs(monkeypatch)
    assert main(ringed_layout(tmp_path / "ringed.gds", 2), tmp_path) == 2
    error = capsys.readouterr().err
    print(error)
    assert message in error and runs == []


def test_meminfo_is_read_in_bytes(monkeypatch, tmp_path):
    meminfo(monkeypatch, tmp_path, available(24240964))
    assert qa.available_memory() == 24240964 * 1024


def counted_runs(monkeypatch):
    """Replace the KLayout runs with ones that write an empty report of their share, and list them."""
    runs = []

    def run(command, **_):
        runs.append(command)
        report = next(arg.split("=", 1)[1] for arg in command if arg.startswith("report="))
        with open(report, "w") as handle:
            handle.write(report_text([], summary=SHARE_SUMMARY.format(1, 0, 0, 10)))
        return subprocess.CompletedProcess(command, 0, "", "")
    monkeypatch.setattr(qa.subprocess, "run", run)
    return runs


def runs_of(monkeypatch, tmp_path, gds, *options):
    """Exit code and number of runs of the guard-ring deck with the given options and no --threads 1."""
    runs = counted_runs(monkeypatch)
    code = qa.main(["guard_ring", str(gds), "--reports", str(tmp_path / "reports"), *options])
    return code, len(runs)


def test_a_layout_without_rings_gets_one_run(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(qa, "cores", lambda: 8)
    assert runs_of(monkeypatch, tmp_path, ringed_layout(tmp_path / "bare.gds", 0)) == (0, 1)
    assert "qa: 1 run of guard_ring: 0 rings" in capsys.readouterr().err
    assert runs_of(monkeypatch, tmp_path, ringed_layout(tmp_path / "bare.gds", 0), "--threads", "4") == (0, 1)
    assert runs_of(monkeypatch, tmp_path, ringed_layout(tmp_path / "ringed.gds", 3)) == (0, 3)


def test_the_antenna_deck_adds_its_own_run(monkeypatch, tmp_path):
    deck = qa.DECKS["guard_ring_antenna"]
    monkeypatch.setattr(qa, "cores", lambda: 8)
    assert qa.plan_runs(deck, ringed_layout(tmp_path / "bare.gds", 0))[0] == 1
    assert qa.plan_runs(deck, ringed_layout(tmp_path / "ringed.gds", 3))[0] == 4


def fixed_survey(monkeypatch, shapes, rings, cores):
    found = qa.Survey(shapes, rings, 500_000)
    monkeypatch.setattr(qa, "survey", lambda gds, cell, layers: found)
    monkeypatch.setattr(qa, "cores", lambda: cores)
    return qa.RING_FOOTPRINT.estimate(found)


# Each of cores, rings and memory in turn allows the fewest runs
@pytest.mark.parametrize("cores, rings, fit, runs", [
    (2, 5, 7, 2), (7, 3, 5, 3), (6, 8, 4, 4),
    (5, 2, 7, 2), (3, 7, 5, 3), (8, 6, 1, 1),
], ids=["cores", "rings", "memory", "rings_first", "cores_first", "memory_one"])
def test_default_runs_are_the_fewest_allowed(monkeypatch, tmp_path, cores, rings, fit, runs):
    per_run = fixed_survey(monkeypatch, 2_000_000, rings, cores)
    meminfo(monkeypatch, tmp_path, available(-(-(fit * per_run) // 1024)))
    planned, found = qa.plan_runs(qa.DECKS["guard_ring"], tmp_path / "any.gds")
    print(cores, rings, fit, planned, found)
    assert planned == runs


@pytest.mark.parametrize("threads, runs", [([], 1), (["--threads", "3"], 3)], ids=["default", "explicit"])
def test_memory_just_under_the_need_is_accepted(monkeypatch, tmp_path, capsys, threads, runs):
    per_run = fixed_survey(monkeypatch, 2_000_000, 0 if runs == 1 else 8, 8)
    meminfo(monkeypatch, tmp_path, available(-(-(runs * per_run) // 1024)))
    gds = tmp_path / "cell.gds"
    gds.write_bytes(b"layout; the stubs do not read it")
    assert runs_of(monkeypatch, tmp_path, gds, *threads) == (0, runs)
    print(capsys.readouterr().err)


@pytest.mark.parametrize("threads, runs", [([], 1), (["--threads", "3"], 3)], ids=["default", "explicit"])
def test_memory_just_past_the_need_is_refused_before_any_run(monkeypatch, tmp_path, capsys, threads, runs):
    per_run = fixed_survey(monkeypatch, 2_000_000, 0 if runs == 1 else 8, 8)
    meminfo(monkeypatch, tmp_path, available(-(-(runs * per_run) // 1024) - 1))
    gds = tmp_path / "cell.gds"
    gds.write_bytes(b"layout; the stubs do not read it")
    assert runs_of(monkeypatch, tmp_path, gds, *threads) == (2, 0)
    error = capsys.readouterr().err
    print(error)
    assert f"{runs} run{'s' if runs > 1 else ''} of guard_ring.drc on {gds} would need about" in error


def test_default_runs_are_lowered_to_fit_but_an_explicit_count_is_not(monkeypatch, tmp_path, capsys):
    per_run = fixed_survey(monkeypatch, 2_000_000, 8, 8)
    meminfo(monkeypatch, tmp_path, available(-(-(2 * per_run) // 1024)))
    gds = tmp_path / "cell.gds"
    gds.write_bytes(b"layout; the stubs do not read it")
    assert runs_of(monkeypatch, tmp_path, gds) == (0, 2)
    assert runs_of(monkeypatch, tmp_path, gds, "--threads", "2") == (0, 2)
    assert runs_of(monkeypatch, tmp_path, gds, "--threads", "3") == (2, 0)
    print(capsys.readouterr().err)


def test_survey_keeps_the_rings_of_each_top_apart(tmp_path):
    # Two top cells draw the same ring at the same place; formed together they would merge into one
    import gdstk

    gds = ringed_layout(tmp_path / "ringed.gds", 1)
    library = gdstk.read_gds(str(gds))
    ringed = next(cell for cell in library.cells if cell.name == "ringed")
    library.add(ringed.copy("ringed_again"))
    library.write_gds(str(gds))
    found = qa.survey(gds, None, qa.RING_LAYERS)
    print(found)
    assert (found.rings, found.shapes) == (2, BARE_SHAPES + 2 * RINGED_SHAPES)


# Peak memory of one run of the guard-ring deck by /usr/bin/time -v, in kB, with the layout's flat shapes on the
# deck's layers and its file size. The IO library's share is the larger of two runs with --threads 2.
MEASURED = [("gr_inv_x1", 384_200, 80, 7_916), ("RM_IHPSG13_1P_64x64_c2_bm_bist", 461_920, 302_680, 495_274),
            ("RM_IHPSG13_1P_1024x32_c2_bm_bist", 800_204, 1_683_105, 512_468),
            ("sg13g2_io", 896_144, 1_231_212, 71_399_424), ("sg13g2_io_share", 1_072_764, 1_231_212, 71_399_424),
            ("RM_IHPSG13_1P_8192x32_c4", 3_337_276, 12_855_732, 596_442)]


@pytest.mark.parametrize("layout, peak, shapes, size", MEASURED, ids=[row[0] for row in MEASURED])
def test_memory_estimate_lies_above_the_measured_peak(layout, peak, shapes, size):
    estimate = qa.RING_FOOTPRINT.estimate(qa.Survey(shapes, 0, size))
    print(f"{layout}: estimate {estimate / 1024:.0f} kB, measured {peak} kB")
    assert peak * 1024 <= estimate <= peak * 1024 * 1.3
