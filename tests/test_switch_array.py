import csv
import importlib.util
import json
import os
import re
import subprocess
import sys
from collections import Counter
from itertools import combinations
from pathlib import Path

import pytest

from yanlay.cells import switch_array
from yanlay.switcharray import DRAIN, TRUNK_SPACING, Bank, SwitchArray
from yanlay.tech import RuleError

ROOT = Path(__file__).resolve().parent.parent
STUDY = ROOT / "studies/switch_array"

_spec = importlib.util.spec_from_file_location("strap_drop", STUDY / "strap_drop.py")
strap_drop = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(strap_drop)


@pytest.fixture(scope="module")
def array():
    return switch_array.build()


def drawn_widths(array):
    widths = Counter()
    for device in array.devices:
        if device.gate.startswith("G_"):
            widths[device.gate] += device.w
    return widths


# parameters
def test_the_least_length_of_the_model_is_taken():
    SwitchArray("short", 19.6, 0.35, switch_array.BANKS)


def test_a_length_just_below_the_model_minimum_is_refused_by_name():
    with pytest.raises(RuleError, match="sky130_fd_pr__pfet_01v8_lvt length") as error:
        SwitchArray("short", 19.6, 0.345, switch_array.BANKS)
    assert "0.35 um or more" in str(error.value)


def test_a_segment_of_no_whole_finger_count_is_refused():
    banks = [Bank("coarse", "G_C", (4,), True), Bank("odd", "G_O", (1.25,), False)]
    with pytest.raises(RuleError, match="whole fingers"):
        SwitchArray("odd", 19.6, 0.6, banks, rows=1, sections=1)


def test_a_bank_that_does_not_spread_over_the_rows_is_refused():
    banks = [Bank("fine", "G_F", (4, 4), True)]
    with pytest.raises(RuleError, match="even spread"):
        SwitchArray("fine", 19.6, 0.6, banks, rows=3, sections=1)


# the regulator's array
def test_ports_follow_the_plan(array):
    assert switch_array.PORTS == (["VIN", "VOUT"] + [f"G_C{i}" for i in range(4)] + [f"G_M{i}" for i in range(4)]
                                  + [f"G_F{i}" for i in range(4)] + [f"G_Q{i}" for i in range(5)] + ["G_P"])
    assert array.ports == switch_array.PORTS


def test_every_segment_has_its_drawn_width(array):
    widths = drawn_widths(array)
    for bank in switch_array.BANKS:
        for port, units in zip(bank.ports(), bank.widths):
            assert widths[port] == pytest.approx(units * switch_array.WQ, abs=1e-6), port


def test_every_finger_has_one_length_and_dummies_are_tied_off(array):
    assert {device.l for device in array.devices} == {switch_array.L}
    for device in array.devices:
        if device.gate.startswith("G_"):
            assert (device.drain, device.source, device.body) == ("VOUT", "VIN", "VIN")
        else:
            assert device.drain == device.source == device.gate


def test_spread_banks_sit_in_every_main_row_and_their_centroid_in_the_middle(array):
    main = [diffusion for diffusion in array.diffusions if diffusion.row > 0]
    middle = array.main_length / 2
    for bank in switch_array.BANKS:
        if not bank.spread:
            continue
        for port in bank.ports():
            for row in range(1, array.rows + 1):
                assert any(port in diffusion.gates for diffusion in main if diffusion.row == row), (port, row)
            centres = [array.gate_centre(diffusion, index) for diffusion in main
                       for index, gate in enumerate(diffusion.fingers) if gate == port]
            if bank.name != "fine":
                assert sum(centres) / len(centres) == pytest.approx(middle, abs=0.05), port


def test_trunks_keep_their_pitch(array):
    xs = sorted(x for runs in array.trunks.values() for x, _, _ in runs)
    assert min(b - a for a, b in zip(xs, xs[1:])) >= TRUNK_SPACING - 1e-9
    assert set(array.trunks) == set(switch_array.PORTS[2:])


# planted fault
VIAS = ("import json\nfrom yanlay.cells import switch_array\ncell = switch_array.build()\n"
        "print(json.dumps([[round((r.x0 + r.x1) / 2, 3), round(r.y0, 3)] for layer, r in cell.layout.shapes "
        "if layer == 'via1' and r.y0 >= cell.row_pitch - 0.5]))\n")


def main_row_vias(folder):
    out = subprocess.run([sys.executable, "-c", VIAS], cwd=folder, capture_output=True, text=True, check=True,
                         env={"PYTHONPATH": str(folder), "PATH": "/usr/bin:/bin"}).stdout
    return {x for x, _ in json.loads(out)}


def test_coarse_switch_open_cuts_the_drains_of_one_coarse_segment_from_the_layout_only(patched_copy, array):
    drains = {round(array.column_x(diffusion, index), 3) for diffusion in array.diffusions if diffusion.row > 0
              for run in diffusion.runs if run.port == "G_C0"
              for index in range(run.first + 1, run.first + run.count) if diffusion.columns()[index] == DRAIN}
    copy = patched_copy("coarse_switch_open")
    assert len(drains) == 4 * len([run for diffusion in array.diffusions if diffusion.row == 1
                                   for run in diffusion.runs if run.port == "G_C0"])
    assert drains <= main_row_vias(ROOT)
    assert not drains & main_row_vias(copy)
    script = "from yanlay.cells import switch_array\nprint(len(switch_array.build().devices))\n"
    devices = subprocess.run([sys.executable, "-c", script], cwd=copy, capture_output=True, text=True, check=True,
                             env={"PYTHONPATH": str(copy), "PATH": "/usr/bin:/bin"}).stdout
    assert int(devices) == len(array.devices)


# hand check of the capacity bench at tt
def per_um(corner, length, width, figure):
    with open(STUDY / "device_table.csv") as handle:
        for row in csv.DictReader(line for line in handle if not line.startswith("#")):
            if (row["corner"], float(row["l_um"]), float(row["w_um"]), row["figure"]) == (corner, length, width,
                                                                                           figure):
                return float(row["value"])
    raise KeyError((corner, length, width, figure))


def test_capacity_at_tt_is_the_study_current_times_the_drawn_width(array, tmp_path):
    """A missing bank or a factor of 2 moves the bench far outside 5 %; wiring takes about 3 %."""
    expected = 0.0
    for device in array.devices:
        if device.gate.startswith("G_"):
            expected += per_um("tt", device.l, device.w, "on_0582") * device.w * 1e-3
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    subprocess.run([sys.executable, "-m", "yanlay.build", "switch_array", "build/switch_array"], cwd=ROOT, env=env,
                   check=True, capture_output=True)
    run = subprocess.run(["signoff", "sim", "signoff/ldo.toml", "capacity", "--corner", "tt", "--out",
                          str(tmp_path / "sim")], cwd=ROOT, capture_output=True, text=True, timeout=900)
    found = re.search(r"^capacity tt: iout_ma=(\S+?),", run.stdout, re.M)
    assert run.returncode == 0 and found, run.stdout + run.stderr
    assert float(found.group(1)) == pytest.approx(expected, rel=0.05)


# strap drop study
NETLIST = """.subckt switch_array VIN VOUT G_C0
X0 VIN__a G_C0 VOUT__b VIN sky130_fd_pr__pfet_01v8_lvt w=9.8 l=0.6
X1 VOUT__c G_C0 VIN__d VIN sky130_fd_pr__pfet_01v8_lvt w=9.8 l=0.6
X2 VIN__a VIN__a VIN__a VIN sky130_fd_pr__pfet_01v8_lvt w=9.8 l=0.6
.ends
"""
VOLTS = "vin = 7.0e-01\nvout = 5.0e-01\nxdut.vin__a = 6.99e-01\nxdut.vout__b = 5.02e-01\n" \
        "xdut.vin__d = 6.97e-01\nxdut.vout__c = 5.005e-01\n"


def test_strap_drop_takes_either_diffusion_order_and_skips_dummies():
    assert strap_drop.fingers(NETLIST) == [("vin__a", "vout__b"), ("vin__d", "vout__c")]


def test_strap_drop_picks_the_worst_finger_in_either_order():
    nodes = strap_drop.fingers(NETLIST)
    for order in (nodes, nodes[::-1]):
        found = strap_drop.drops(strap_drop.voltages(VOLTS), order)
        worst = strap_drop.report(found)[0]
        assert worst.startswith("worst finger: 3.500 mV (3.000 mV on VIN, 0.500 mV on VOUT)")


def test_strap_drop_fails_on_a_missing_node_or_a_garbled_line():
    nodes = strap_drop.fingers(NETLIST)
    with pytest.raises(strap_drop.DropError, match="vout__c"):
        strap_drop.drops(strap_drop.voltages(VOLTS.replace("xdut.vout__c", "xdut.other")), nodes)
    with pytest.raises(strap_drop.DropError, match="cannot read"):
        strap_drop.voltages("vin = 0.7volts\n")
    with pytest.raises(strap_drop.DropError, match="not on VIN and VOUT"):
        strap_drop.fingers(NETLIST.replace("VOUT__b", "G_C0"))
    with pytest.raises(strap_drop.DropError, match="no switch fingers"):
        strap_drop.fingers(".subckt switch_array VIN VOUT\n.ends\n")
