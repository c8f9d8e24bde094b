"""Guard-ring deck on its cases"""

import re
import subprocess
from collections import Counter

import pytest

from gatespacing import qa
from gatespacing.tech import load_rules
from gatespacing.template import load

from .cases import guard_ring as ring_cases
from .conftest import ROOT, deck_refuses, judge_case, of_case

STATED = qa.DECKS["guard_ring"].variables(load(), load_rules())
CASES = ring_cases.cases(STATED)

# One deck run over one GDS that holds every case, on one worker
pytestmark = pytest.mark.xdist_group("guard_ring_cases")


@pytest.fixture(scope="module")
def findings(tmp_path_factory):
    gds = ring_cases.write(ROOT / "build" / "cases" / "guard_ring.gds", STATED)
    report = tmp_path_factory.mktemp("guard_ring") / "cases.lyrdb"
    found, judged = qa.run("guard_ring", gds, report)
    print(f"guard_ring cases: judged {judged}, {len(found)} findings")
    return found


def test_every_case_is_judged(findings):
    names = {case.name for case in CASES}
    assert len(names) == len(CASES)
    strays = sorted({f.cell for f in findings} - names - {c.name + suffix for c in CASES for suffix in c.suffixes()})
    assert strays == []


@pytest.mark.parametrize("case", CASES, ids=[case.name for case in CASES])
def test_case(findings, case):
    judge_case(findings, case)


@pytest.mark.parametrize("case", [case for case in CASES if case.where is not None],
                         ids=[case.name for case in CASES if case.where is not None])
def test_findings_sit_at_the_lowest_level(findings, case):
    cells = [case.name] + [case.name + suffix for suffix in sorted(case.suffixes())]
    for cell in cells:
        counted = Counter((f.rule, f.detail) for f in findings if f.cell == cell)
        expected = Counter(case.where.get(cell[len(case.name) + 2:] if cell != case.name else "", {}))
        print(f"{cell}: expected {sorted(expected.items())}, found {sorted(counted.items())}")
        assert counted == expected


def test_threads_give_the_same_findings(findings, tmp_path):
    gds = ROOT / "build" / "cases" / "guard_ring.gds"
    found, judged = qa.run("guard_ring", gds, tmp_path / "shared.lyrdb", threads=3)
    print(f"three runs: judged {judged}, {len(found)} findings against {len(findings)}")
    assert sorted(f.line() for f in found) == sorted(f.line() for f in findings)


def test_pair_findings_sit_in_the_faulty_slice(findings):
    for name in ("pair_thin_ptap", "pair_thin_ntap", "pair_missing_ptap", "pair_missing_ntap"):
        cells = {f.cell for f in of_case(findings, name)}
        print(f"{name}: findings in {sorted(cells)}")
        assert cells == {f"{name}__left"}


def test_measured_pitch_and_width_match_the_drawing(findings):
    pitch = round(STATED["contact_pitch"] + ring_cases.STEP, 3)
    measured = [f.measured for f in of_case(findings, "ptap_pitch_top_past")]
    print(f"ptap_pitch_top_past: drawn {pitch} um apart from the corner, measured {measured}")
    # Contacts at 0, p, 2p, 3p and 2.00 um along the side: three gaps of p, then a shorter one
    assert measured == [pitch] * 3

    width = round(STATED["ring_width"] - ring_cases.STEP, 3)
    [finding] = of_case(findings, "ntap_width_bottom_past")
    print(f"ntap_width_bottom_past: drawn {width} um wide, measured {finding.measured}")
    assert finding.measured == width

    gap = round(STATED["contact_pitch"] / 2 + ring_cases.STEP, 3)
    measured = sorted(f.measured for f in of_case(findings, "ptap_corner_top_right_past"))
    print(f"ptap_corner_top_right_past: drawn {gap} um from the corner on both sides, measured {measured}")
    assert measured == [gap, gap]


def test_one_cell_is_judged_with_its_subtree(findings, tmp_path):
    gds = ROOT / "build" / "cases" / "guard_ring.gds"
    found, judged = qa.run("guard_ring", gds, tmp_path / "one.lyrdb", cell="pair_thin_ptap")
    print(f"pair_thin_ptap alone: judged {judged}, findings in {sorted({f.cell for f in found})}")
    assert judged["cells"] == 3
    assert {(f.cell, f.rule) for f in found} == {("pair_thin_ptap__left", "GR.width")}


def test_unknown_cell_exits_2(findings, tmp_path, capsys):
    gds = ROOT / "build" / "cases" / "guard_ring.gds"
    assert qa.main(["guard_ring", str(gds), "--cell", "nocell", "--reports", str(tmp_path)]) == 2
    error = capsys.readouterr().err
    print(error)
    assert "has no cell nocell" in error


def visited(report):
    """The count of shapes that the ring judge visited one by one, from a report's summary."""
    found = re.search(r"visited (\d+) shapes", qa.read_database(report).findtext("description") or "")
    assert found, f"{report} gives no count of shapes visited"
    return int(found.group(1))


# Two sizes of a large ring: a tap holding a stack of 20 or 80 holes, and one ring around a hole of 20 or 80 um
LARGE = {"stack": (ring_cases.tall_stack, 20, 80), "single": (ring_cases.wide_ring, 20, 80)}


@pytest.mark.parametrize("shape", sorted(LARGE))
def test_work_grows_no_faster_than_the_ring(tmp_path, shape):
    make, small, large = LARGE[shape]
    visits = {}
    for size in (small, large):
        case = make(size)
        gds = ring_cases.write_one(tmp_path / f"{case.name}.gds", STATED, case)
        report = tmp_path / f"{case.name}.lyrdb"
        found, judged = qa.run("guard_ring", gds, report)
        visits[size] = visited(report)
        print(f"{case.name}: judged {judged}, {len(found)} findings, visited {visits[size]} shapes")
        assert found == []
        assert judged["rings"] == (size if shape == "stack" else 1)
    # The ends of a stack and the corners of a ring add a little fixed work, which weighs more on the small one
    per_size = {size: visits[size] / size for size in visits}
    print(f"{shape}: visited per unit of size {per_size}")
    assert per_size[large] <= 1.1 * per_size[small]


def test_verbose_run_times_each_step(tmp_path):
    gds = ring_cases.write_one(tmp_path / "tall.gds", STATED, ring_cases.tall_stack(20))
    line = qa.command("guard_ring", gds, tmp_path / "tall.lyrdb") + ["-rd", "verbose=1"]
    result = subprocess.run(line, capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 0
    steps = re.findall(r"^  (.+?)\s+(\d+\.\d+) s\s+(\d+\.\d) %$", result.stderr, re.MULTILINE)
    names = {name for name, _, _ in steps}
    assert {"contacts on tap", "owners in bulk", "contact owners", "pitch", "layers"} <= names
    assert abs(sum(float(share) for _, _, share in steps) - 100.0) < 1.0
    assert f"visited {visited(tmp_path / 'tall.lyrdb')} shapes" in result.stderr


@pytest.mark.parametrize("setting", ["yes", "2"])
def test_garbled_verbose_setting_is_refused(tmp_path, setting):
    values = dict(STATED, verbose=setting)
    deck_refuses(qa.DECKS["guard_ring"].script, values, tmp_path, f"-rd verbose={setting} is not 0 or 1")
