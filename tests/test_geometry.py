"""Template conformance check, one case past each limit"""

import datetime

import gdstk
import pytest

from gatespacing import geometry
from gatespacing.devices import Canvas
from gatespacing.geometry import GeometryError

WIDTH = 2.40


def slice_case(context, tmp_path, name, rail=None, pin_x=None, metal3_y=None, width=WIDTH):
    """Draw a bare slice with rails, one pin and optionally a Metal3 track."""
    t = context.template
    canvas = Canvas(name)
    canvas.rect("prBoundary", 0, 0, width, t.height)
    half = (rail or t.rail_width) / 2
    canvas.pin("Metal1", "VSS", 0, -half, width, half)
    canvas.pin("Metal1", "VDD", 0, t.height - t.rail_width / 2, width, t.height + t.rail_width / 2)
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
    path = slice_case(context, tmp_path, "legal", metal3_y=t.vddl_y)
    assert geometry.check(path, t) == []


# Each pair: the stated value passes and 5 nm past it fails
@pytest.mark.parametrize("legal", [True, False])
@pytest.mark.parametrize("case", ["rail", "pin_x", "metal3_y", "width"])
def test_just_past_each_limit(context, tmp_path, case, legal):
    t = context.template
    step = 0.0 if legal else 0.005
    settings = {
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


@pytest.mark.parametrize("content", [None, b"this is not a layout"])
def test_missing_or_garbled_layout_fails(context, tmp_path, content):
    path = tmp_path / "broken.gds"
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(GeometryError):
        geometry.check(path, context.template)
