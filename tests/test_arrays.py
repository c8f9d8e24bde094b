"""Decks on arrays of slices"""

import re
from collections import Counter

import pytest
from klayout import rdb

from gatespacing import qa, scale
from gatespacing.cells import GENERATORS

from .cases import arrays
from .cases.slice_qa import copy

DECKS = ["guard_ring", "guard_ring_antenna", "domain_spacing", "slice_qa"]


def judge(deck, gds, report, threads=1):
    found, judged = qa.run(deck, gds, report, threads=threads)
    print(f"{deck} on {gds.name}: judged {judged}, {len(found)} findings")
    for finding in found:
        print(f"  {finding.line()}")
    return found, judged


def visits(report):
    text = report.read_text()
    found = re.search(r"visited (\d+) shapes", text)
    assert found, f"{report} names no count of visited shapes"
    return int(found.group(1))


@pytest.mark.parametrize("deck", DECKS)
def test_clean_array_has_no_findings(context, deck, tmp_path):
    gds = tmp_path / "clean.gds"
    arrays.write(gds, context, "clean_array")
    found, judged = judge(deck, gds, tmp_path / "clean.lyrdb")
    assert found == []
    assert judged["cells"] >= 1


@pytest.mark.parametrize("deck", DECKS)
def test_each_planted_fault_gives_one_finding_in_its_slice(context, deck, tmp_path):
    planted = arrays.faults(context)[deck]
    assert sorted({fault.rule for fault in planted}) == sorted(qa.DECKS[deck].rules)
    gds = tmp_path / "faults.gds"
    rows = arrays.write(gds, context, "fault_array", planted)
    found, _ = judge(deck, gds, tmp_path / "faults.lyrdb")

    widths = {"gr_inv_x1": 2.40, "ls_bm_x1": 17.28}
    where = Counter((f.rule, arrays.slice_at(f, rows, widths, context.template.height)) for f in found)
    expected = Counter({(fault.rule, (fault.row, fault.column)): fault.count for fault in planted})
    for fault in planted:
        print(f"{fault.rule} at row {fault.row}, slice {fault.column} ({fault.about}): "
              f"{where.get((fault.rule, (fault.row, fault.column)), 0)} findings of {fault.count}")
    assert where == expected


@pytest.mark.parametrize("deck", ["guard_ring", "guard_ring_antenna", "domain_spacing"])
def test_work_grows_no_faster_than_the_layout(context, deck, tmp_path):
    counted = {}
    for size in (144, 625):
        gds = tmp_path / f"gr_inv_{size}.gds"
        drawn = {"gr_inv_x1": copy(GENERATORS["gr_inv_x1"](context), "gr_inv_x1")}
        scale.write_array(gds, f"gr_inv_{size}", drawn, scale.grid_rows("gr_inv_x1", size), context.template.height)
        report = tmp_path / f"{size}.lyrdb"
        found, _ = judge(deck, gds, report)
        assert found == []
        counted[size] = visits(report)
    growth = counted[625] / counted[144]
    print(f"{deck}: visited {counted[144]} shapes at 144 slices and {counted[625]} at 625, {growth:.2f} times "
          f"for {625 / 144:.2f} times the slices")
    assert growth <= 625 / 144


def test_shared_runs_judge_as_one(context, tmp_path):
    planted = arrays.faults(context)["guard_ring"]
    gds = tmp_path / "faults.gds"
    arrays.write(gds, context, "fault_array", planted)
    alone, judged_alone = judge("guard_ring", gds, tmp_path / "one.lyrdb", threads=1)
    shared, judged_shared = judge("guard_ring", gds, tmp_path / "three.lyrdb", threads=3)
    assert sorted(f.line() for f in shared) == sorted(f.line() for f in alone)
    assert judged_shared == judged_alone
    assert not list(tmp_path.glob("three.part*.lyrdb"))

    # KLayout's marker browser reads the joined report
    database = rdb.ReportDatabase("joined")
    database.load(str(tmp_path / "three.lyrdb"))
    assert database.num_items() == len(alone)
