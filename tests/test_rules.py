import pytest

from yanlay.diffpair import common_centroid, pattern
from yanlay.guardring import Ring
from yanlay.magic import Rect
from yanlay.mos import device_strip
from yanlay.tech import RuleError


def strip(**changes):
    values = dict(name="M", kind="n", w=0.42, l=0.15, nf=2, drain="D", gate="G", source="S", body="VSS") | changes
    return device_strip(**values)


def pair(nf=4, dummies=1, w=1.0):
    return common_centroid("MI", "n", w, 0.5, nf, ("INP", "INN"), ("DP", "DN"), "TAIL", "VSS", "VSS", dummies)


def test_legal_strips_build():
    assert len(strip().devices) == 2
    assert len(strip(kind="p", l=0.35).devices) == 2


@pytest.mark.parametrize("changes, parameter, rule", [
    (dict(w=0.415), "M.w", "difftap.2"),
    (dict(l=0.145), "M.l", "sky130_fd_pr__nfet_01v8_lvt length"),
    (dict(kind="p", l=0.345), "M.l", "sky130_fd_pr__pfet_01v8_lvt length"),
    (dict(w=0.4225), "M.w", "grid"),
    (dict(l=0.152), "M.l", "grid"),
    (dict(nf=0), "M.nf", "finger count"),
    (dict(nf=1.5), "M.nf", "finger count"),
    (dict(kind="nokit"), "M.kind", "device kind"),
])
def test_illegal_strip_names_parameter_and_rule(changes, parameter, rule):
    with pytest.raises(RuleError) as caught:
        strip(**changes)
    assert caught.value.parameter == parameter
    assert caught.value.rule == rule
    assert parameter in str(caught.value) and rule in str(caught.value)


def test_limits_themselves_pass():
    strip(w=0.42, l=0.15)
    strip(kind="p", w=0.42, l=0.35)


@pytest.mark.parametrize("nf", [2, 6, 3, 0])
def test_pair_rejects_finger_counts_that_break_the_centroid(nf):
    with pytest.raises(RuleError) as caught:
        pair(nf)
    assert caught.value.parameter == "MI.nf" and caught.value.rule == "common centroid"


def test_pair_needs_a_dummy_at_each_end():
    with pytest.raises(RuleError) as caught:
        pair(dummies=0)
    assert caught.value.parameter == "MI.dummies"


def test_pair_rejects_off_grid_width():
    with pytest.raises(RuleError) as caught:
        pair(w=1.0025)
    assert caught.value.rule == "grid"


def test_pattern_is_abba():
    assert pattern(2) == "ABBA"
    assert pattern(4) == "ABBAABBA"


def test_ring_rejects_off_grid_corner_and_unknown_kind():
    with pytest.raises(RuleError) as caught:
        Ring("psub", Rect(0, 0, 1.0025, 1), "VSS")
    assert caught.value.parameter == "ring.inner.x1" and caught.value.rule == "grid"
    with pytest.raises(RuleError) as caught:
        Ring("nokit", Rect(0, 0, 1, 1), "VSS")
    assert caught.value.parameter == "ring.kind"
