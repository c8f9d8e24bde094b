"""Channel router"""

import pytest

from gatespacing import cli
from gatespacing.cells import rsc
from gatespacing.router import Channel, Pin, RouteError, Track, route

PITCH = 0.48
FIRST = 0.24


def x(column):
    return round(FIRST + column * PITCH, 3)


def channel(free, fixed=(), count=20, obstacles=()):
    tracks = [Track(y) for y in free] + [Track(y, net) for net, y in fixed]
    return Channel(FIRST, PITCH, count, tracks, list(obstacles))


def pins(*specs):
    """Pins as (net, column, side), bottom pins at y = 0.5 and top pins at y = 7.0."""
    return [Pin(net, x(column), 0.5 if side == "bottom" else 7.0, side) for net, column, side in specs]


def touching(routing, rules):
    """Pairs of nets whose boxes overlap or touch on one layer."""
    boxes = routing.boxes(rules)
    found = set()
    for i, (net_a, layer_a, a) in enumerate(boxes):
        for net_b, layer_b, b in boxes[i + 1:]:
            if layer_a == layer_b and net_a != net_b:
                if a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]:
                    found.add((net_a, net_b, layer_a))
    return found


def test_two_nets_share_a_channel_in_both_orders(context):
    rules = context.rules
    # a's top pin stands over b's bottom pin in column 3, so a's trunk lies above b's
    first = route(rules, channel([2.1, 2.52, 2.94]), pins(("a", 1, "bottom"), ("a", 3, "top"),
                                                          ("b", 3, "bottom"), ("b", 6, "top")))
    print("a over b:", first.tracks)
    assert first.tracks["a[1:3]"] > first.tracks["b[3:6]"]

    second = route(rules, channel([2.1, 2.52, 2.94]), pins(("b", 1, "bottom"), ("b", 3, "top"),
                                                           ("a", 3, "bottom"), ("a", 6, "top")))
    print("b over a:", second.tracks)
    assert second.tracks["b[1:3]"] > second.tracks["a[3:6]"]


def test_nets_apart_in_columns_share_a_track(context):
    routing = route(context.rules, channel([2.1]), pins(("a", 1, "bottom"), ("a", 3, "top"),
                                                        ("b", 5, "bottom"), ("b", 8, "top")))
    assert routing.tracks == {"a[1:3]": 2.1, "b[5:8]": 2.1}


def test_one_track_short_is_refused_and_one_more_routes(context):
    specs = [(net, column + offset, side) for offset, net in enumerate("abc")
             for column, side in ((1, "bottom"), (9, "top"))]
    routing = route(context.rules, channel([2.1, 2.52, 2.94]), pins(*specs))
    assert sorted(routing.tracks.values()) == [2.1, 2.52, 2.94]
    with pytest.raises(RouteError, match=r"nets \w did not fit in 2 tracks"):
        route(context.rules, channel([2.1, 2.52]), pins(*specs))


def test_trunks_prefer_the_track_nearest_their_pins(context):
    rules = context.rules
    low = [Pin("a", x(1), 0.5, "bottom"), Pin("a", x(4), 0.5, "bottom")]
    high = [Pin("a", x(1), 7.0, "top"), Pin("a", x(4), 7.0, "top")]
    assert route(rules, channel([2.1, 4.62]), low).tracks == {"a[1:4]": 2.1}
    assert route(rules, channel([2.1, 4.62]), high).tracks == {"a[1:4]": 4.62}


def test_top_pin_over_a_supply_tap_goes_above_the_supply_track(context):
    specs = pins(("VDD", 2, "bottom"), ("b", 2, "top"), ("b", 5, "top"), ("b", 7, "bottom"))
    routing = route(context.rules, channel([2.1, 4.62], fixed=[("VDD", 4.2)]), specs)
    assert routing.tracks == {"b[2:7]": 4.62}


def test_opposed_constraints_are_refused(context):
    specs = pins(("a", 1, "top"), ("a", 4, "bottom"), ("b", 1, "bottom"), ("b", 4, "top"))
    with pytest.raises(RouteError, match="cycle among nets a, b"):
        route(context.rules, channel([2.1, 2.52, 2.94]), specs)


def test_trunk_keeps_clear_of_obstacles(context):
    specs = pins(("a", 1, "bottom"), ("a", 5, "top"))
    routing = route(context.rules, channel([2.1, 2.52], obstacles=[(x(3) - 0.1, 1.9, x(3) + 0.1, 2.2)]), specs)
    assert routing.tracks == {"a[1:5]": 2.52}


@pytest.mark.parametrize("bad, message", [
    (Pin("a", x(2) + 0.1, 0.5, "bottom"), "off the column grid"),
    (Pin("a", x(40), 0.5, "bottom"), "off the column grid"),
    (Pin("a", x(2), 0.5, "left"), "not bottom or top"),
    (Pin("b", x(1), 0.5, "bottom"), "both have a bottom pin"),
])
def test_garbled_pins_are_refused(context, bad, message):
    with pytest.raises(RouteError, match=message):
        route(context.rules, channel([2.1]), pins(("b", 1, "bottom"), ("b", 4, "top")) + [bad, Pin("a", x(6), 7.0, "top")])


def test_net_with_one_pin_is_refused(context):
    with pytest.raises(RouteError, match="net a has one pin"):
        route(context.rules, channel([2.1]), pins(("a", 1, "bottom")))


def test_routing_is_deterministic(context):
    specs = [("a", 1, "bottom"), ("a", 3, "top"), ("b", 3, "bottom"), ("b", 6, "top"), ("c", 2, "top"), ("c", 8, "bottom")]
    first = route(context.rules, channel([2.1, 2.52, 2.94]), pins(*specs))
    second = route(context.rules, channel([2.1, 2.52, 2.94]), pins(*reversed(specs)))
    assert (first.tracks, first.shapes, first.vias) == (second.tracks, second.shapes, second.vias)


@pytest.mark.parametrize("name", sorted(rsc.SIZES))
def test_no_two_nets_touch_in_a_drawn_cell(context, name):
    routing = rsc.build(context, name).routing
    print(f"{name}: trunks {routing.tracks}, {routing.steps} steps")
    assert touching(routing, context.rules) == set()


def test_small_example_has_no_touching_nets(context):
    specs = [("a", 1, "bottom"), ("a", 2, "top"), ("b", 2, "bottom"), ("b", 3, "top"), ("a", 4, "bottom")]
    routing = route(context.rules, channel([2.1, 2.52, 2.94]), pins(*specs))
    assert touching(routing, context.rules) == set()


def test_build_exits_2_when_a_net_does_not_fit(monkeypatch, tmp_path, capsys):
    real = rsc.route

    def short_channel(rules, channel, pins):
        # Keep the supply tracks and only the lowest free track
        free = sorted(t.y for t in channel.tracks if not t.net)
        channel.tracks = [t for t in channel.tracks if t.net or t.y == free[0]]
        return real(rules, channel, pins)

    monkeypatch.setattr(rsc, "route", short_channel)
    assert cli.main(["build", "ls_rsc_x1", "--out", str(tmp_path)]) == 2
    message = capsys.readouterr().err
    print(message)
    assert "did not fit in 1 tracks" in message


def test_trunk_lies_above_a_bottom_pin_in_one_of_its_inner_columns(context):
    specs = [Pin("a", x(1), 0.5, "bottom"), Pin("a", x(3), 2.9, "bottom"), Pin("a", x(6), 0.5, "bottom")]
    routing = route(context.rules, channel([2.1, 3.78]), specs)
    assert routing.tracks == {"a[1:6]": 3.78}


@pytest.mark.parametrize("side, y", [("bottom", 4.5), ("top", 3.9)])
def test_supply_pin_on_the_wrong_side_of_its_track_is_refused(context, side, y):
    specs = [Pin("VDD", x(2), y, side)]
    with pytest.raises(RouteError, match="wrong side of its track"):
        route(context.rules, channel([2.1], fixed=[("VDD", 4.2)]), specs)
