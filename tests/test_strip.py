"""Strip primitive and the rsc rows"""

import pytest

from gatespacing.cells import rsc
from gatespacing.devices import Canvas, DrawError, Segment, strip

BASE = 0.69
LIMIT = 3.0


def draw(context, segments, pads, kind="nmos", side="top", limit=LIMIT, space=None):
    canvas = Canvas("probe")
    space = context.template.gate_spacing if space is None else space
    return canvas, strip(canvas, context.rules, kind, side, BASE, limit, segments, pads, space)


def test_two_gates_at_the_stated_spacing_are_drawn_and_just_closer_refused(context):
    length = 0.13
    pitch = length + context.template.gate_spacing
    segment = Segment(0.0, 1.2 + pitch, 1.0, [(0.6, length, "g"), (0.6 + pitch, length, "g")])
    _, drawn = draw(context, [segment], {"g": 0.6})
    assert len(drawn.gates) == 2
    close = Segment(0.0, 1.2 + pitch, 1.0, [(0.6, length, "g"), (0.6 + pitch - 0.005, length, "g")])
    with pytest.raises(DrawError, match="closer than"):
        draw(context, [close], {"g": 0.6})


def test_gate_just_too_close_to_a_contact_is_refused(context):
    rules = context.rules
    edge = rules.Cnt_a / 2 + rules.Cnt_f + 0.065
    draw(context, [Segment(0.0, 1.0, 1.0, [(edge, 0.13, "g")])], {"g": edge})
    with pytest.raises(DrawError, match="too close to a contact"):
        draw(context, [Segment(0.0, 1.0, 1.0, [(edge - 0.005, 0.13, "g")])], {"g": edge})


def test_narrow_segment_keeps_the_wider_clearance_of_its_contact_squares(context):
    rules = context.rules
    edge = (rules.Cnt_a + 2 * rules.Cnt_c) / 2 + rules.Gat_d + 0.065
    canvas, _ = draw(context, [Segment(0.0, 1.0, 0.15, [(edge, 0.13, "g")])], {"g": edge})
    assert len(canvas.boxes["Activ"]) == 3
    with pytest.raises(DrawError, match="too close to a contact"):
        draw(context, [Segment(0.0, 1.0, 0.15, [(edge - 0.005, 0.13, "g")])], {"g": edge})


@pytest.mark.parametrize("widths", [(1.0, 0.3), (0.3, 1.0)], ids=["wide_first", "narrow_first"])
def test_pad_sits_beyond_the_widest_activ_under_its_bar_in_both_orders(context, widths):
    segments = [Segment(0.0, 0.96, widths[0], [(0.48, 0.13, "a")]),
                Segment(0.96, 1.92, widths[1], [(1.44, 0.13, "b")])]
    _, drawn = draw(context, segments, {"a": 0.48, "b": 1.44})
    rules = context.rules
    reach = rules.Cnt_e + rules.Cnt_a / 2
    assert drawn.pads["a"].y == pytest.approx(BASE + widths[0] + reach)
    assert drawn.pads["b"].y == pytest.approx(BASE + widths[1] + reach)


def test_pad_past_its_limit_is_refused(context):
    segment = Segment(0.0, 0.96, 2.0, [(0.48, 0.13, "a")])
    reach = context.rules.Cnt_e + context.rules.Cnt_a / 2
    draw(context, [segment], {"a": 0.48}, limit=BASE + 2.0 + reach)
    with pytest.raises(DrawError, match="passes the limit"):
        draw(context, [segment], {"a": 0.48}, limit=BASE + 2.0 + reach - 0.005)


@pytest.mark.parametrize("kind, side, message", [("nokind", "top", "unknown device kind"),
                                                 ("nmos", "left", "neither top nor bottom")])
def test_garbled_strip_is_refused(context, kind, side, message):
    with pytest.raises(DrawError, match=message):
        draw(context, [Segment(0.0, 0.96, 1.0, [(0.48, 0.13, "a")])], {"a": 0.48}, kind=kind, side=side)


def test_gate_without_a_pad_is_refused(context):
    with pytest.raises(DrawError, match=r"groups \['a'\] have no pad"):
        draw(context, [Segment(0.0, 0.96, 1.0, [(0.48, 0.13, "a")])], {})


@pytest.mark.parametrize("name", sorted(rsc.SIZES))
def test_diode_is_drawn_at_its_schematic_width(context, name):
    cell = rsc.Slice(context, name, 80, [])
    cell.ringed_frame()
    rows = rsc.Rows(cell)
    rows.diode(1, rsc.SIZES[name]()["diode"])
    gates = [b for b in cell.canvas.boxes["GatPoly"] if b[3] - b[1] > 1.0]
    activ = cell.canvas.boxes["Activ"][-1]
    total = len(gates) * round(activ[3] - activ[1], 3)
    print(f"{name}: D0 {len(gates)} x {activ[3] - activ[1]:.3f} um = {total:.3f} um")
    assert total == pytest.approx(rsc.SIZES[name]()["diode"], rel=0.005)


def test_chain_whose_far_contact_is_off_the_grid_is_refused(context):
    cell = rsc.Slice(context, "probe", 80, [])
    cell.ringed_frame()
    rows = rsc.Rows(cell)
    with pytest.raises(DrawError, match="off the track grid"):
        rows.row("nmos", 2, ["n5", rsc.Chain("n3", 3, 0.15), "VSS"])


def test_chain_first_in_its_group_gets_its_pad_on_a_grid_column(context):
    cell = rsc.Slice(context, "probe", 80, [])
    cell.ringed_frame()
    rows = rsc.Rows(cell)
    rows.row("nmos", 2, ["n5", rsc.Chain("n3", 4, 0.15), "VSS"])
    (pad,) = [p for p in rows.pins if p.net == "n3"]
    assert pad.x == rows.x(4)
