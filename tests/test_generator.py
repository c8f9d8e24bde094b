"""Drawn slices against the template"""

import hashlib
import subprocess
import sys

import klayout.db as kdb
import pytest

from gatespacing import geometry
from gatespacing.cells import GENERATORS
from gatespacing.tech import LAYERS

from .conftest import ROOT


def digest(folder):
    return {p.name: hashlib.sha256(p.read_bytes()).hexdigest() for p in sorted(folder.rglob("*")) if p.is_file()}


@pytest.mark.parametrize("name", sorted(GENERATORS))
def test_cell_keeps_the_template(built, context, name):
    problems = geometry.check(built / "gds" / f"{name}.gds", context.template)
    print(f"{name}: {len(problems)} departures from the template")
    assert problems == []


@pytest.mark.parametrize("name", sorted(GENERATORS))
def test_rings_measure_as_drawn(built, context, name):
    t = context.template
    layout, cell = geometry.read(built / "gds" / f"{name}.gds")
    for ring in geometry.rings(layout, cell):
        print(f"{name}: {ring['kind']} ring {ring['box']} widths {ring['width']} pitches {ring['pitch']}")
        assert all(w == pytest.approx(t.ring_width) for w in ring["width"].values())
        assert all(p <= t.contact_pitch + 0.005 for p in ring["pitch"].values())


def test_inverter_has_both_rings(built):
    layout, cell = geometry.read(built / "gds" / "gr_inv_x1.gds")
    kinds = sorted(r["kind"] for r in geometry.rings(layout, cell))
    assert kinds == ["ntap", "ptap"]


def test_open_ring_is_reported(built, context, tmp_path):
    t = context.template
    layout, cell = geometry.read(built / "gds" / "gr_inv_x1.gds")
    activ = layout.layer(*LAYERS["Activ"])

    # Cut the top side of the ptap ring across its whole width
    cut = kdb.DBox(1.0, t.ptap_top - t.ring_width, 1.1, t.ptap_top).to_itype(layout.dbu)
    region = kdb.Region(cell.begin_shapes_rec(activ)) - kdb.Region(cut)
    cell.shapes(activ).clear()
    cell.shapes(activ).insert(region)
    path = tmp_path / "open_ring.gds"
    layout.write(str(path))
    problems = geometry.check(path, context.template)
    print(f"ring cut at {cut}: {problems}")
    assert problems == ["gr_inv_x1: NMOS gates but no closed ptap ring"]


def test_build_is_deterministic(built, tmp_path):
    subprocess.run([sys.executable, "-m", "gatespacing", "build", "--out", str(tmp_path)],
                   cwd=ROOT, check=True, capture_output=True)
    first, second = digest(built), digest(tmp_path)
    print(f"determinism: {len(first)} files compared")
    assert first == second
