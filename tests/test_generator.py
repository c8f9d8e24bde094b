"""Drawn slices against the template"""

import hashlib
import subprocess
import sys
import tomllib

import klayout.db as kdb
import pytest

from gatespacing import cli, qa
from gatespacing.cells import GENERATORS
from gatespacing.tech import LAYERS

from .conftest import ROOT


def digest(folder):
    return {p.name: hashlib.sha256(p.read_bytes()).hexdigest() for p in sorted(folder.rglob("*")) if p.is_file()}


def read(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


@pytest.mark.parametrize("name", sorted(GENERATORS))
def test_cell_passes_the_slice_qa_deck(built, tmp_path, name):
    findings, judged = qa.run("slice_qa", built / "gds" / f"{name}.gds", tmp_path / f"{name}.lyrdb")
    print(f"{name}: judged {judged}, {len(findings)} findings")
    for finding in findings:
        print(finding.line())
    assert findings == []
    assert judged == {"cells": 1, "slices": 1, "placements": 0}


@pytest.mark.parametrize("name", sorted(GENERATORS))
def test_rings_pass_the_guard_ring_deck(built, tmp_path, name):
    findings, judged = qa.run("guard_ring", built / "gds" / f"{name}.gds", tmp_path / f"{name}.lyrdb")
    print(f"{name}: judged {judged}, {len(findings)} findings")
    for finding in findings:
        print(finding.line())
    assert findings == []
    if name == "gr_inv_x1":
        assert judged == {"cells": 1, "diffusions": 2, "rings": 2}


def test_open_ring_is_reported(built, context, tmp_path):
    t = context.template
    layout = kdb.Layout()
    layout.read(str(built / "gds" / "gr_inv_x1.gds"))
    cell = layout.top_cell()
    activ = layout.layer(*LAYERS["Activ"])

    # Cut the top side of the ptap ring across its whole width
    cut = kdb.DBox(1.0, t.ptap_top - t.ring_width, 1.1, t.ptap_top).to_itype(layout.dbu)
    region = kdb.Region(cell.begin_shapes_rec(activ)) - kdb.Region(cut)
    cell.shapes(activ).clear()
    cell.shapes(activ).insert(region)
    path = tmp_path / "open_ring.gds"
    layout.write(str(path))
    findings, _ = qa.run("guard_ring", path, tmp_path / "open_ring.lyrdb")
    for finding in findings:
        print(f"ring cut at {cut}: {finding.line()}")
    assert [(f.rule, f.detail) for f in findings] == [("GR.closed", "NMOS")]


def test_build_is_deterministic(built, tmp_path):
    subprocess.run([sys.executable, "-m", "gatespacing", "build", "--out", str(tmp_path)],
                   cwd=ROOT, check=True, capture_output=True)
    first, second = digest(built), digest(tmp_path)
    print(f"determinism: {len(first)} files compared")
    assert first == second


def test_rsc_area_row_on_the_slice_outline(built):
    rows = tomllib.loads((ROOT / "signoff" / "gatespacing.limits.toml").read_text())["spec"]
    (row,) = [r for r in rows if r["name"] == "rsc_area"]
    layout, cell = read(built / "gds" / "ls_rsc_x1.gds")
    index = layout.find_layer(*LAYERS["prBoundary"])
    outline = kdb.Region(cell.begin_shapes_rec(index)).bbox().to_dtype(layout.dbu)
    everything = cell.dbbox()
    print(f"ls_rsc_x1: outline {outline.width():.2f} x {outline.height():.2f} um = {outline.area():.2f} um2, "
          f"bounding box of every layer {everything.area():.2f} um2, row at most {row['max']} um2")
    assert outline.area() <= row["max"]


def test_island_keeps_its_stated_place(built, context):
    t = context.template
    layout, cell = read(built / "gds" / "ls_bm_x1.gds")
    wells = kdb.Region(cell.begin_shapes_rec(layout.find_layer(*LAYERS["NWell"]))).merged()
    boxes = sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in wells.each()), key=lambda box: box.left)
    assert len(boxes) == 2, f"ls_bm_x1 has {len(boxes)} NWells, not the band and the island"
    band, island = boxes
    outline = kdb.Region(cell.begin_shapes_rec(layout.find_layer(*LAYERS["prBoundary"]))).bbox().to_dtype(layout.dbu)
    spacing = wells.space_check(round(10 / layout.dbu)).each()
    nearest = min(edge.distance() for edge in spacing) * layout.dbu
    print(f"ls_bm_x1: island {island}, band {band}, nearest NWell {nearest:.3f} um, slice edge {outline.right:.2f} um")

    # The island's height, its spacing to the band and to the band of the next slice
    assert island.bottom >= t.island_min_bottom - 1e-6
    assert island.top <= t.island_max_top + 1e-6
    assert nearest >= t.island_spacing - 1e-6
    assert island.left - band.right >= t.island_spacing - 1e-6
    assert outline.right + t.nwell_overhang - island.right >= t.island_spacing + t.nwell_overhang - 1e-6
    stated = t.island_well
    assert (island.bottom, island.top, island.width()) == pytest.approx((stated[1], stated[3], stated[2] - stated[0]))


@pytest.mark.parametrize("text, message", [
    ('[ls_rsc_x1]\nXD0 = "w=16u"\n', "(17.76 x 7.56 um)"),
    ('[ls_rsc_x1\n', "not valid TOML"),
    ('[ls_rsc_x1]\nXD0 = 16\n', "must map device names"),
    ('[gr_inv_x1]\nXMP = "w=1u"\n', "gr_inv_x1 has no device values"),
    ('[nokit]\nXD0 = "w=1u"\n', "unknown cell nokit"),
    (None, "cannot read"),
], ids=["d0_16", "garbled", "not_text", "fixed_cell", "unknown_cell", "missing"])
def test_build_takes_device_values_from_a_file(tmp_path, capsys, text, message):
    sizes = tmp_path / "sizes.toml"
    if text is not None:
        sizes.write_text(text)
    status = cli.main(["build", "ls_rsc_x1", "gr_inv_x1", "--out", str(tmp_path / "out"), "--sizes", str(sizes)])
    error = capsys.readouterr().err
    print(error)
    assert message in error
    assert status == (0 if text and "XD0 = \"w=16u\"" in text else 2)
