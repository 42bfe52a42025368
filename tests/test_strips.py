import pytest

from yanlay.diffpair import common_centroid
from yanlay.mos import INNER, Finger, Strip


def stack(**options):
    fingers = [Finger("A", "M1", "S", 0.5), Finger("B", "M2", "S")]
    return Strip("n", 0.84, 0.15, fingers, ["S", "X", "D"], "VSS", "stack", True, **options)


def test_fingers_keep_their_own_length_in_layout_and_schematic():
    strip = stack()
    assert [device.l for device in strip.devices] == [0.5, 0.15]
    assert strip.gate_x(1) == pytest.approx(strip.gate_x(0) + 0.5 + INNER)
    gates = sorted((rect.x0, rect.x1) for layer, rect in strip.layout.shapes if layer == "nfetlvt")
    assert [round(x1 - x0, 3) for x0, x1 in gates] == [0.5, 0.15]


def test_finger_length_below_the_model_minimum_is_refused():
    with pytest.raises(ValueError, match="length"):
        Strip("n", 0.84, 0.15, [Finger("A", "M1", "S", 0.1)], ["S", "D"], "VSS", "short")


def levels(strip, net):
    pads = [rect for layer, rect in strip.layout.shapes if layer == "mcon" and rect.y0 > strip.w]
    xs = [pin.x for pin in strip.pins if pin.net == net]
    return {round(rect.y0, 3) for rect in pads if abs((rect.x0 + rect.x1) / 2 - xs[0]) < 1e-6}


def test_nets_named_together_share_one_level_of_contacts():
    strip = stack(sides={"A": "left", "B": "right"}, gate_order=(("A", "B"),))
    assert levels(strip, "A") == levels(strip, "B")
    apart = stack(sides={"A": "left", "B": "right"})
    assert levels(apart, "A") != levels(apart, "B")


def test_two_runners_that_meet_cannot_share_a_level():
    with pytest.raises(ValueError, match="meets"):
        stack(sides={"A": "right", "B": "right"}, gate_order=(("A", "B"),))


@pytest.mark.parametrize("order", [("A", "C"), ("A", "A", "B")])
def test_gate_order_must_name_each_gate_once(order):
    with pytest.raises(ValueError, match="gate order"):
        stack(gate_order=order)


def test_pair_with_pins_below_brings_the_tail_out_once():
    pair = common_centroid("MI", "n", 3.0, 2.0, 4, ("INP", "INN"), ("DIP", "DIN"), "TAIL", "VSS", "VSS",
                           pins_below=True)
    assert [pin.net for pin in pair.pins].count("TAIL") == 1
    straps = [rect for layer, rect in pair.layout.shapes if layer == "li" and rect.y1 < 0]
    assert len(straps) == 1
    assert straps[0].x1 - straps[0].x0 > pair.length - 1.0
    assert all(pin.end < straps[0].y0 for pin in pair.pins)
