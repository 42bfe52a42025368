import importlib.util
from pathlib import Path

import pytest

from yanlay import decks

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("leakage_shares", ROOT / "studies/comparator_sizing/leakage_shares.py")
leakage_shares = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(leakage_shares)

PFET = "sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1"
NFET = "sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1"
TWO_DEVICES = f""".subckt comparator VIN VSS CLK
XMP1_0 DIP CLKE VIN VIN {PFET}
XMCP_0 VIN CLK VIN VIN {PFET}
.ends comparator
"""

# A cut-down leakage bench with the same lines that the study rewrites, and windows of 50 ns.
TINY_BENCH = """Tiny leakage bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/comparator/comparator.spice
.param vdd=0.7
Xdut VIN VSS CLK comparator
Vsupply VIN 0 {vdd}
Vground VSS 0 0
Vclock CLK 0 pwl(0 0 100n 0 100.1n {vdd})
.control
tran 1n 200n
meas tran low_current avg i(vsupply) from=50n to=100n
meas tran high_current avg i(vsupply) from=150n to=200n
let leak_low = -low_current * 1e6
let leak_high = -high_current * 1e6
echo leak_clk_high_ua = $&leak_high
echo leak_clk_low_ua = $&leak_low
.endc
.end
"""
TINY_CELL = f""".subckt comparator VIN VSS CLK
XMCP_0 CLKE CLK VIN VIN {PFET}
XMCN_0 CLKE CLK VSS VSS {NFET}
XMP1_0 DIP CLKE VIN VIN {PFET}
XMD1_0 DIP CLK VSS VSS {NFET}
.ends comparator
"""


def test_each_vin_terminal_gets_its_own_source():
    text, sensors, members = leakage_shares.sensed(TWO_DEVICES)
    lines = text.splitlines()
    assert lines[1] == f"XMP1_0 DIP CLKE VIN_XMP1_0 VIN_WELL_XMP1_0 {PFET}"
    assert "Vsense_XMP1_0 VIN VIN_XMP1_0 0" in lines
    assert "Vwell_XMP1_0 VIN VIN_WELL_XMP1_0 0" in lines
    assert f"XMCP_0 VIN_XMCP_0_D CLK VIN_XMCP_0_S VIN_WELL_XMCP_0 {PFET}" in lines
    assert {"Vsense_XMCP_0_D VIN VIN_XMCP_0_D 0", "Vsense_XMCP_0_S VIN VIN_XMCP_0_S 0"} <= set(lines)
    assert lines[0] == ".subckt comparator VIN VSS CLK" and lines[-1] == ".ends comparator"
    assert sorted(sensors) == [("Vsense_XMCP_0_D", "clock inverter"), ("Vsense_XMCP_0_S", "clock inverter"),
                               ("Vsense_XMP1_0", "precharge"), ("Vwell_XMCP_0", "wells"), ("Vwell_XMP1_0", "wells")]
    assert members == {"precharge": ["MP1"], "clock inverter": ["MCP"]}


def test_a_device_outside_the_groups_stops_the_study():
    netlist = TWO_DEVICES.replace("XMCP_0", "XMPX3_0")
    with pytest.raises(leakage_shares.StudyError, match="MPX3"):
        leakage_shares.sensed(netlist)


def test_a_line_that_is_not_a_transistor_stops_the_study():
    netlist = TWO_DEVICES.replace(".ends", "Rleak VIN VSS 1meg\n.ends")
    with pytest.raises(leakage_shares.StudyError, match="Rleak"):
        leakage_shares.sensed(netlist)


@pytest.mark.parametrize("total, bench", [(1.0199, 1.0), (0.0119, 0.01)])
def test_sums_just_inside_the_tolerance_pass(total, bench):
    leakage_shares.check_sum(total, bench, "case")


@pytest.mark.parametrize("total, bench", [(1.0201, 1.0), (0.0121, 0.01), (0.0, 0.0021)])
def test_sums_outside_the_tolerance_fail(total, bench):
    with pytest.raises(leakage_shares.StudyError, match="case"):
        leakage_shares.check_sum(total, bench, "case")


@pytest.mark.parametrize("broken", ["", "vsense_xmp1_0_low_ua = nan", "vsense_xmp1_0_low_ua = ?"])
def test_a_missing_or_garbled_figure_fails(broken):
    _, sensors, _ = leakage_shares.sensed(TWO_DEVICES)
    names = [leakage_shares.figure_name(source, phase) for source, _ in sensors for phase in ("high", "low")]
    log = "\n".join(f"{name} = 0.1" for name in names if name != "vsense_xmp1_0_low_ua")
    log += f"\n{broken}\nleak_clk_high_ua = 0.5\nleak_clk_low_ua = 0.5\n"
    with pytest.raises(decks.RunError):
        leakage_shares.shares(log, sensors, "case", "case")


def test_tiny_run_adds_up_to_the_bench(tmp_path):
    text, sensors, _ = leakage_shares.sensed(TINY_CELL)
    (tmp_path / "comparator.spice").write_text(text)
    deck = leakage_shares.deck(TINY_BENCH, tmp_path / "comparator.spice", "ff_hot", sensors)
    result = leakage_shares.shares(decks.ngspice(tmp_path / "run", deck, timeout=120), sensors, tmp_path, "tiny")
    # CLK high leaves CLKE low, so the precharge device is on and pulls DIP against the on MD1
    assert result["groups"]["precharge"]["high"] > 0.9 * result["bench"]["high"] > 0
    assert result["groups"]["clock inverter"]["low"] > 0
