import re
from collections import defaultdict

import pytest

from yanlay import build
from yanlay.cells import comparator


@pytest.fixture(scope="module")
def cell():
    return comparator.build()


def test_every_port_is_labelled_on_metal_in_order(cell):
    labels = {one.text: one for one in cell.layout.labels}
    assert sorted(labels) == sorted(comparator.PORTS)
    for index, port in enumerate(comparator.PORTS):
        assert labels[port].layer in ("m1", "m2", "m3")
        assert labels[port].port == index + 1


def group(cell, name):
    return next(one for one in cell.groups if one.name == name)


def pair_fingers(cell):
    pair = group(cell, "pair").strips[0]
    return pair, [(finger.device, pair.gate_x(index) + pair.l / 2) for index, finger in enumerate(pair.fingers)]


def test_pair_is_common_centroid_with_dummies_at_both_ends(cell):
    pair, fingers = pair_fingers(cell)
    assert fingers[0][0] == fingers[-1][0] == "MID"
    centres = defaultdict(list)
    for device, x in fingers:
        centres[device].append(x)
    a, b = centres["MIA"], centres["MIB"]
    assert len(a) == len(b) == comparator.SIZES["pair"][2]
    assert sum(a) / len(a) == pytest.approx(sum(b) / len(b), abs=1e-6)
    assert pair.diffusions[0] == pair.diffusions[-1] == "TAIL"


def test_pair_sits_alone_in_its_own_ring(cell):
    pair = group(cell, "pair")
    assert [strip.name for strip in pair.strips] == ["MI"]
    inner = pair.ring.inner
    box = pair.strips[0].extent.moved(pair.offsets[0], 0)
    assert inner.x0 < box.x0 and inner.y0 < box.y0 and inner.x1 > box.x1 and inner.y1 > box.y1
    assert pair.ring.kind == "psub" and pair.ring_net == "VSS"


@pytest.mark.parametrize("name, latch", [("core_n", "MLN1N2"), ("core_p", "MLP1P2")])
def test_second_stage_rows_mirror_about_the_pair_axis(cell, name, latch):
    row = group(cell, name)
    names = [strip.name for strip in row.strips]
    middle = names.index(latch)
    assert len(names) == 2 * middle + 1
    axis = comparator.axis(group(cell, "pair").strips[0])
    for index in range(len(names)):
        strip, twin = row.strips[index], row.strips[-1 - index]
        left = row.offsets[index]
        right = row.offsets[-1 - index] + twin.length
        assert left + right == pytest.approx(2 * axis, abs=1e-6), (strip.name, twin.name)
        if index < middle:
            assert strip.name[:-1] == twin.name[:-1] and {strip.name[-1], twin.name[-1]} == {"1", "2"}


def test_critical_nets_stay_out_of_the_logic_rows(cell):
    for name in ("logic_n", "logic_p"):
        assert not set(group(cell, name).nets) & {"DIP", "DIN", "LP", "LN", "TAIL"}


def test_schematic_has_one_instance_per_finger_and_no_multiplier(cell):
    text = build.subcircuit(cell.name, comparator.PORTS, cell.devices, "test")
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert len(lines) == len(cell.devices)
    assert not re.search(r"\bm\s*=", text, re.I)
    assert text.splitlines()[1] == ".subckt comparator " + " ".join(comparator.PORTS)


def test_input_devices_match(cell):
    widths = defaultdict(float)
    for device in cell.devices:
        widths[device.name.split("_")[0], device.gate, device.drain] += device.w
    assert widths["MIA", "INP", "DIP"] > 0
    assert widths["MIA", "INP", "DIP"] == pytest.approx(widths["MIB", "INN", "DIN"])


def test_magic_writes_gds(tmp_path):
    made = build.write("comparator", tmp_path / "comparator")
    build.run_magic(made.name, tmp_path / "comparator")
    assert (tmp_path / "comparator" / "comparator.gds").stat().st_size > 10000
