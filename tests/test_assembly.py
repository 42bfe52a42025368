import pytest

from yanlay.assembly import ISOLATION, TRACK_PITCH, TRACK_SPACING, Cell, Group
from yanlay.mos import device_strip
from yanlay.tech import RuleError


def group(kind="n"):
    body = "VSS" if kind == "n" else "VIN"
    length = 0.15 if kind == "n" else 0.35
    return Group("g", kind, [device_strip("M", kind, 0.42, length, 1, "D", "G", body, body)], body)


@pytest.mark.parametrize("spans", [
    {"A": [0.0, 1.0], "B": [1.0 + TRACK_SPACING, 3.0]},
    {"B": [1.0 + TRACK_SPACING, 3.0], "A": [0.0, 1.0]},
])
def test_spans_apart_share_a_track_in_either_order(spans):
    tracks = group()._pack(spans)
    assert tracks["A"] == tracks["B"]


@pytest.mark.parametrize("spans", [
    {"A": [0.0, 1.0], "B": [1.0 + TRACK_SPACING - 0.005, 3.0]},
    {"B": [1.0 + TRACK_SPACING - 0.005, 3.0], "A": [0.0, 1.0]},
])
def test_spans_just_too_close_take_two_tracks_in_either_order(spans):
    tracks = group()._pack(spans)
    assert abs(tracks["A"] - tracks["B"]) == pytest.approx(TRACK_PITCH)


def test_group_refuses_a_strip_of_the_other_kind():
    strips = [device_strip("MP", "p", 0.42, 0.35, 1, "D", "G", "VIN", "VIN")]
    with pytest.raises(RuleError) as caught:
        Group("g", "n", strips, "VSS")
    assert caught.value.parameter == "g.MP.kind"


def test_cell_refuses_a_port_that_no_group_carries():
    with pytest.raises(RuleError) as caught:
        Cell("c", [group()], ["VSS", "D", "G", "MISSING"])
    assert caught.value.parameter == "c.ports"


def test_trunks_keep_their_pitch_whatever_the_order_of_nets():
    cell = Cell("c", [group(), group("p")], ["VSS", "VIN", "D", "G"])
    xs = sorted(cell.trunks.values())
    assert all(b - a >= 0.7 - 1e-9 for a, b in zip(xs, xs[1:]))


def below(name, drain, gate, source="VSS", rail="VSS", flipped=False):
    return device_strip(name, "n", 0.84, 0.15, 1, drain, gate, source, "VSS", True, None, flipped, rail)


@pytest.mark.parametrize("first", [("A",), ("B",)])
def test_nets_packed_first_take_the_track_nearest_the_strips(first):
    spans = {"A": [0.0, 3.0], "B": [1.0, 4.0]}
    packed = Group("g", "n", [below("M", "D", "G")], "VSS", first)._pack(spans)
    other = "B" if first == ("A",) else "A"
    assert abs(packed[first[0]]) < abs(packed[other])


def test_pins_below_put_the_channel_and_ring_below_the_strips():
    one = Group("g", "n", [below("M", "D", "G")], "VSS")
    one.draw({})
    tracks = {net: y for net, y in one.tracks.items() if net != "VSS"}
    assert one.below and all(y < 0 for y in tracks.values())
    assert one.ring.inner.y0 < min(tracks.values())


def test_ring_net_pins_below_drop_onto_the_ring_without_a_track():
    strip = device_strip("M", "n", 0.84, 0.15, 1, "D", "G", "VSS", "VSS", True, "left", False, "VSS")
    one = Group("g", "n", [strip], "VSS")
    lay = one.draw({})
    side = one.ring.inner.y0 - 0.265
    assert one.tracks["VSS"] == pytest.approx(side)
    x = next(x for net, x, _ in one.pins if net == "VSS")
    assert any(layer == "m1" and rect.x0 < x < rect.x1 and rect.y0 <= side for layer, rect in lay.shapes)
    assert not any(layer == "m2" and rect.y0 < side < rect.y1 for layer, rect in lay.shapes)


def test_group_refuses_strips_with_pins_on_both_sides():
    strips = [below("M1", "D", "G"), device_strip("M2", "n", 0.42, 0.15, 1, "D", "G", "VSS", "VSS")]
    with pytest.raises(RuleError) as caught:
        Group("g", "n", strips, "VSS")
    assert caught.value.parameter == "g.pins_below"


@pytest.mark.parametrize("flipped", [False, True])
def test_source_on_the_rail_rises_to_the_ring_and_drain_goes_to_the_channel(flipped):
    strip = below("M", "D", "G", flipped=flipped)
    assert [pin.net for pin in strip.rail_pins] == ["VSS"]
    assert sorted(pin.net for pin in strip.pins) == ["D", "G"]


def test_column_under_a_gate_runner_stays_in_the_channel():
    strip = device_strip("M", "n", 0.84, 0.15, 1, "D", "G", "VSS", "VSS", True, "left", False, "VSS")
    assert strip.rail_pins == []
    assert sorted(pin.net for pin in strip.pins) == ["D", "G", "VSS"]


def test_rail_off_the_ring_net_is_refused():
    strip = device_strip("M", "n", 0.84, 0.15, 1, "D", "G", "VX", "VSS", True, None, False, "VX")
    with pytest.raises(RuleError) as caught:
        Group("g", "n", [strip], "VSS")
    assert caught.value.parameter == "g.M.rail"


def test_trunks_of_first_nets_keep_the_wider_pitch_from_every_trunk():
    strips = [below(f"M{index}", net, "G") for index, net in enumerate(["X", "Y", "Z", "W"])]
    top = [below(f"T{index}", net, "H") for index, net in enumerate(["X", "Y", "Z", "W"])]
    cell = Cell("c", [Group("a", "n", strips, "VSS", ("X", "Z")), Group("b", "n", top, "VSS", ("X", "Z"))],
                ["VSS", "G", "H"])
    for net in ("X", "Z"):
        for other, x in cell.trunks.items():
            if other != net:
                assert abs(cell.trunks[net] - x) >= ISOLATION - 1e-9


@pytest.mark.parametrize("order", [("X", "Y"), ("Y", "X")])
def test_twin_trunks_sit_mirrored_about_the_axis(order):
    strips = [below(f"M{net}", net, "G") for net in order]
    top = [below(f"T{net}", net, "H") for net in order]
    cell = Cell("c", [Group("a", "n", strips, "VSS"), Group("b", "n", top, "VSS")], ["VSS", "G", "H"],
                (("X", "Y"),), 3.0)
    assert cell.trunks["X"] + cell.trunks["Y"] == pytest.approx(6.0)
    assert cell.trunks["X"] < cell.trunks["Y"]


def test_trunk_lands_inside_the_span_of_its_pins_where_it_is_free():
    strips = [below("M1", "X", "G"), below("M2", "Y", "G"), below("M3", "X", "G")]
    top = [below("T1", "X", "H")]
    cell = Cell("c", [Group("a", "n", strips, "VSS"), Group("b", "n", top, "VSS")], ["VSS", "G", "H"])
    xs = [x for net, x, _ in cell.groups[0].pins if net == "X"]
    top_xs = [x for net, x, _ in cell.groups[1].pins if net == "X"]
    assert min(xs + top_xs) <= cell.trunks["X"] <= max(xs + top_xs)
