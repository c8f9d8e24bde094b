"""Strip primitive and the rsc rows"""

import pytest

from gatespacing.cells import rsc
from gatespacing.devices import Canvas, DrawError, Segment, strip

from .conftest import ROOT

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


@pytest.mark.parametrize("length, refused", [(1.44, False), (1.445, True)], ids=["stated", "past"])
def test_gates_across_a_shared_column_keep_the_spacing(context, length, refused):
    # Long fingers on either side of one contact column, as the reservoir MR of the rsc cells is drawn
    segments = [Segment(0.0, 1.92, 1.5, [(0.96, length, "g")]), Segment(1.92, 3.84, 1.5, [(2.88, length, "g")])]
    print(f"fingers {length} um long, {1.92 - length:.3f} um apart across the shared column")
    if refused:
        with pytest.raises(DrawError, match="closer than"):
            draw(context, segments, {"g": 0.96}, limit=5.0)
    else:
        _, drawn = draw(context, segments, {"g": 0.96}, limit=5.0)
        assert len(drawn.gates) == 2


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


# device values of the rsc cells

def schematic_devices(name):
    """Width and length of each device of a hand schematic, in um."""
    devices = {}
    for line in (ROOT / "cells" / name / f"{name}.spice").read_text().splitlines():
        if line.startswith("X"):
            values = dict(word.split("=") for word in line.split() if "=" in word)
            devices[line.split()[0]] = (float(values["w"].rstrip("u")), float(values["l"].rstrip("u")))
    return devices


@pytest.mark.parametrize("name, devices", [("ls_rsc_x1", rsc.X1), ("ls_rsc_x4", rsc.X4)])
def test_drawn_values_are_those_of_the_hand_schematic(name, devices):
    drawn = {device: (value.width, value.length) for device, value in devices.items()}
    print(f"{name}: {drawn}")
    assert drawn == schematic_devices(name)


@pytest.mark.parametrize("changes, message", [
    ({"XMP9": "w=1u"}, "no device XMP9"),
    ({"XD0": "omit"}, "cannot be left out"),
    ({"XD0": "w=12"}, "cannot draw"),
    ({"XD0": "w=abcu"}, "not a length in um"),
    ({"XD0": "w=0u"}, "not a length"),
    ({"XD0": "w=12u w=14u"}, "cannot draw"),
    ({"XD0": ""}, "no values"),
    ({"XMN6": "w=0.2u"}, "one size"),
], ids=["unknown", "omit", "unit", "garbled", "zero", "twice", "empty", "string"])
def test_bad_device_change_is_refused(changes, message):
    with pytest.raises(DrawError, match=message):
        rsc.changed(rsc.X1, changes)


def test_device_change_and_omission():
    devices = rsc.changed(rsc.X1, {"XD0": "w=16u", "XMR": "omit", "XMP0": "l=0.13u"})
    assert devices["XD0"] == rsc.Device(16.0) and "XMR" not in devices
    assert devices["XMP0"] == rsc.Device(0.15, 0.13)
    assert not any(items[0] == "n1" and items[1].net == "VSS" for _, items in rsc.rsc_x1({"XMR": "omit"})["pmos"])


@pytest.mark.parametrize("width, fits", [(12.0, True), (11.5, False)])
def test_reservoir_needs_room_left_of_the_rows(context, width, fits):
    changes = {"XD0": f"w={width}u"}
    if fits:
        cell = rsc.build(context, "ls_rsc_x1", changes)
        print(f"D0 {width} um: {cell.width} um wide")
    else:
        with pytest.raises(DrawError, match="left of the ring"):
            rsc.build(context, "ls_rsc_x1", changes)


@pytest.mark.parametrize("name", sorted(rsc.SIZES))
def test_diode_taps_keep_out_of_the_columns_of_pmos_pins(context, name):
    cell = rsc.Slice(context, name, 80, [])
    cell.ringed_frame()
    rows = rsc.Rows(cell)
    sizes = rsc.SIZES[name]()
    origin = rows.diode(1, sizes["diode"])
    for offset, items in sizes["pmos"]:
        rows.row("pmos", origin + offset, items)
    rows.diode_taps()
    taps = sorted(p.x for p in rows.pins if p.net == "VDD" and p.side == "bottom")
    above = {p.x for p in rows.pins if p.side == "top"}
    print(f"{name}: VDD taps at {taps}, PMOS pins at {sorted(above)}")
    assert taps and not above & set(taps)
    assert min(b - a for a, b in zip(taps, taps[1:])) >= 4 * context.template.pin_pitch - 1e-6


def test_diode_with_every_column_taken_above_is_refused(context):
    cell = rsc.Slice(context, "probe", 80, [])
    cell.ringed_frame()
    rows = rsc.Rows(cell)
    rows.diode(1, 12.0)
    columns, _ = rows.vdd_taps
    rows.pins += [rsc.Pin("n1", rows.x(c), 5.0, "top") for c in columns]
    with pytest.raises(DrawError, match="no free column for a VDD tap"):
        rows.diode_taps()
