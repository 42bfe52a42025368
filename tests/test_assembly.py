import pytest

from yanlay.assembly import TRACK_PITCH, TRACK_SPACING, Cell, Group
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
