"""Template conformance check, one case past each limit"""

import datetime

import gdstk
import pytest

from gatespacing import geometry
from gatespacing.devices import Canvas, ring
from gatespacing.geometry import GeometryError

WIDTH = 2.40


def slice_case(context, tmp_path, name, ring_width=None, ring_pitch=None, ring_length=None, rail=None,
               pin_x=None, metal3_y=None, width=WIDTH):
    """Draw a bare slice with one ptap ring, rails, one pin and optionally a Metal3 track."""
    t = context.template
    canvas = Canvas(name)
    canvas.rect("prBoundary", 0, 0, width, t.height)
    half = (rail or t.rail_width) / 2
    canvas.pin("Metal1", "VSS", 0, -half, width, half)
    canvas.pin("Metal1", "VDD", 0, t.height - t.rail_width / 2, width, t.height + t.rail_width / 2)
    box = (0, 0, ring_length or width, t.ptap_top)
    ring(canvas, context.rules, t, "ptap", box, width=ring_width, pitch=ring_pitch)
    x = pin_x if pin_x is not None else t.pin_offset + 2 * t.pin_pitch
    canvas.pin("Metal2", "A", x - 0.1, 4.5, x + 0.1, 5.5)
    if metal3_y is not None:
        canvas.rect("Metal3", 0, metal3_y - t.vddl_width / 2, width, metal3_y + t.vddl_width / 2)
    library = gdstk.Library("cases", unit=1e-6, precision=1e-9)
    library.add(canvas.cell)
    path = tmp_path / f"{name}.gds"
    library.write_gds(path, timestamp=datetime.datetime(1970, 1, 1))
    return path


def test_legal_case_is_clean(context, tmp_path):
    t = context.template
    path = slice_case(context, tmp_path, "legal", ring_width=t.ring_width, metal3_y=t.vddl_y)
    assert geometry.check(path, t) == []


# Each pair: the stated value passes and 5 nm past it fails
@pytest.mark.parametrize("legal", [True, False])
@pytest.mark.parametrize("case", ["ring_width", "ring_pitch", "rail", "pin_x", "metal3_y", "width"])
def test_just_past_each_limit(context, tmp_path, case, legal):
    t = context.template
    step = 0.0 if legal else 0.005
    settings = {
        "ring_width": {"ring_width": t.ring_width - step},
        # Two contact intervals over the top and bottom centre line, each exactly the pitch
        "ring_pitch": {"ring_pitch": t.ring_contact_pitch + step,
                       "ring_length": 2 * (t.ring_contact_pitch + step) + t.ring_width},
        "rail": {"rail": t.rail_width - step},
        "pin_x": {"pin_x": t.pin_offset + t.pin_pitch + step},
        "metal3_y": {"metal3_y": t.vddl_y + step},
        "width": {"width": WIDTH + step},
    }[case]
    path = slice_case(context, tmp_path, f"{case}_{'legal' if legal else 'past'}", **settings)
    problems = geometry.check(path, t)
    print(f"{case} {'at' if legal else 'past'} the limit: {problems}")
    if legal:
        assert problems == []
    else:
        assert len(problems) >= 1


def test_measured_pitch_and_width_of_failing_cases(context, tmp_path):
    t = context.template
    pitch = t.ring_contact_pitch + 0.005
    path = slice_case(context, tmp_path, "pitch", ring_pitch=pitch, ring_length=2 * pitch + t.ring_width)
    layout, cell = geometry.read(path)
    [found] = geometry.rings(layout, cell)
    print(f"drawn pitch {pitch} on top and bottom; measured {found['pitch']}")
    assert found["pitch"]["top"] == pytest.approx(pitch)
    assert found["pitch"]["bottom"] == pytest.approx(pitch)

    width = t.ring_width - 0.005
    path = slice_case(context, tmp_path, "width", ring_width=width)
    layout, cell = geometry.read(path)
    [found] = geometry.rings(layout, cell)
    print(f"drawn width {width} on every side; measured {found['width']}")
    assert all(w == pytest.approx(width) for w in found["width"].values())


def test_worst_gap_picks_the_larger_in_either_order():
    assert geometry._worst_gap([0, 400, 900], 0, 900) == 0.5
    assert geometry._worst_gap([0, 500, 900], 0, 900) == 0.5


def test_open_ring_has_no_hole(context, tmp_path):
    t = context.template
    canvas = Canvas("open")
    canvas.rect("Activ", 0, 0, 0.36, 3.54)
    canvas.rect("Activ", 0, 0, 2.4, 0.36)
    library = gdstk.Library("cases", unit=1e-6, precision=1e-9)
    library.add(canvas.cell)
    path = tmp_path / "open.gds"
    library.write_gds(path)
    layout, cell = geometry.read(path)
    assert geometry.rings(layout, cell) == []


@pytest.mark.parametrize("content", [None, b"this is not a layout"])
def test_missing_or_garbled_layout_fails(context, tmp_path, content):
    path = tmp_path / "broken.gds"
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(GeometryError):
        geometry.check(path, context.template)
