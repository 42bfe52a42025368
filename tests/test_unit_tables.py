import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/control"
SCRIPT = ROOT / "studies/control_rtl/unit_tables.py"

_spec = importlib.util.spec_from_file_location("unit_tables", SCRIPT)
unit_tables = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(unit_tables)

from yanlay import decks  # noqa: E402

# The fixtures are one ngspice run of the deck at tt with the sweep cut to 0 to 30 mV.
FIXTURE_POINTS = 7
# Per-um current of W = 10 um, L = 0.5 um at VOUT = 0.6 V and 0, from the plan, section Switch array
PLAN_FIGURES = {"tt": (2.15, 4.83), "ss": (1.26, 2.48), "ff_hot": (4.95, 12.1), "sf_cold": (0.224, 0.54),
                "fs_hot": (5.31, 13.8)}


def parse(fixture, points=FIXTURE_POINTS):
    return unit_tables.tables((CASES / fixture).read_text(), points=points, source=fixture)


def committed_include():
    text = (CASES / "unit_currents.vh").read_text()
    width = float(re.search(r"^localparam real UNIT_WQ_UM = (\S+);$", text, re.M).group(1))
    found = re.findall(r"\bunit_on\[(\d+)\] = (\S+);", text)
    on = {int(index): float(value) for index, value in found}
    assert len(found) == len(on) == 5 * 149
    return width, on


# parser
def test_a_clean_print_gives_both_tables():
    found = parse("sweep_clean.txt")
    assert len(found["on_per_um"]) == len(found["off_per_um"]) == FIXTURE_POINTS
    assert found["on_per_um"][0] == 4.833074e-06
    assert found["on_per_um"][6] == 4.787527e-06
    assert found["off_per_um"][4] == 2.319629e-11


@pytest.mark.parametrize("fixture, message", [
    ("sweep_garbled.txt", "point 3 of on_per_um"),
    ("sweep_missing_point.txt", "point 4 of off_per_um"),
    ("sweep_missing_table.txt", "no table off_per_um"),
])
def test_a_faulty_print_fails(fixture, message):
    with pytest.raises(unit_tables.SweepError, match=message):
        parse(fixture)


def test_a_table_one_point_short_or_long_fails():
    with pytest.raises(unit_tables.SweepError, match="point 7 of on_per_um"):
        parse("sweep_clean.txt", FIXTURE_POINTS + 1)
    with pytest.raises(unit_tables.SweepError, match="goes on past its 6 points"):
        parse("sweep_clean.txt", FIXTURE_POINTS - 1)


def test_an_output_cut_inside_a_table_fails():
    text = (CASES / "sweep_clean.txt").read_text()
    with pytest.raises(unit_tables.SweepError, match="ends before point 5 of off_per_um"):
        unit_tables.tables(text[:text.index("5\t2.500000e-02\t2.309110e-11")], points=FIXTURE_POINTS)


def test_an_output_with_an_ngspice_error_fails():
    with pytest.raises(decks.RunError, match='ngspice error: Error: RHS "on_per_um / off_per_unit" invalid'):
        decks.check_log((CASES / "sweep_error.txt").read_text(), CASES)


def test_a_failed_ngspice_run_fails(tmp_path):
    text = unit_tables.deck("tt", unit_tables.corners()["tt"]).replace("pfet_01v8_lvt", "pfet_01v8_none")
    with pytest.raises(decks.RunError, match=f"ngspice exited with 1 in {re.escape(str(tmp_path / 'tt'))}"):
        decks.ngspice(tmp_path / "tt", text)


def test_a_voltage_outside_the_sweep_fails():
    with pytest.raises(ValueError, match="outside the sweep"):
        unit_tables.at([1.0] * 149, 0.745)


# Wq choice
def test_the_width_carries_the_sizing_current_at_sf_cold_and_0582_volts():
    def made_up(scale):
        return {"on_per_um": [scale * 1e-6 * (1 - (i * 0.005) ** 2) for i in range(149)], "off_per_um": [0.0] * 149}

    sweeps = {name: made_up(scale) for name, scale in zip(unit_tables.CORNERS, (1.0, 0.6, 3.0, 0.3, 3.5))}
    # 1.125 mA over 343.75 Wq and 0.3 uA/um times 0.66127, between 0.580 and 0.585 V, is 16.497 um.
    assert unit_tables.unit_width(sweeps) == 16.50


def test_a_switch_that_carries_nothing_at_sf_cold_fails():
    sweeps = {name: {"on_per_um": [0.0] * 149, "off_per_um": [0.0] * 149} for name in unit_tables.CORNERS}
    with pytest.raises(unit_tables.SweepError, match="sf_cold"):
        unit_tables.unit_width(sweeps)


# committed include and table
@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    folder = tmp_path_factory.mktemp("unit_tables")
    unit_tables.write(folder / "unit_currents.vh", folder / "unit_currents.md", work=folder / "runs")
    return folder


def test_the_committed_files_match_a_fresh_generation(fresh):
    assert unit_tables.stale([(unit_tables.INCLUDE, fresh / "unit_currents.vh"),
                              (unit_tables.TABLE, fresh / "unit_currents.md")]) == []


def test_an_edited_or_missing_include_is_stale(fresh, tmp_path):
    edited = tmp_path / "unit_currents.vh"
    text = unit_tables.INCLUDE.read_text()
    edited.write_text(text.replace("UNIT_POINTS = 149;", "UNIT_POINTS = 148;"))
    missing = tmp_path / "absent.vh"
    assert unit_tables.stale([(edited, fresh / "unit_currents.vh"), (missing, fresh / "unit_currents.vh")]) == [
        edited, missing]


def test_the_check_command_passes_on_the_committed_files():
    result = subprocess.run([sys.executable, str(SCRIPT), "--check"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_the_include_compiles_in_icarus(tmp_path):
    (tmp_path / "probe.v").write_text('module probe;\n`include "unit_currents.vh"\n'
                                      'initial #1 $display("%e", unit_on[3*149+116]);\nendmodule\n')
    subprocess.run(["iverilog", "-g2005", "-I", str(CASES), "-o", "probe.vvp", "probe.v"], cwd=tmp_path, check=True)
    result = subprocess.run(["vvp", "-n", "probe.vvp"], cwd=tmp_path, capture_output=True, text=True, check=True)
    width, on = committed_include()
    assert float(result.stdout.split()[0]) == pytest.approx(on[3 * 149 + 116], rel=1e-6)


# second simulation and the plan's figures
def test_one_switch_drawn_at_width_wq_matches_the_table_at_tt(tmp_path):
    width, on = committed_include()
    corner = unit_tables.corners()["tt"]
    deck = "\n".join([
        f"* one switch of width {width} um at tt, gate at 0 V, drain at 0.6 V",
        f".lib {decks.kit_library()} {corner['section']}",
        f".temp {corner['temp']}",
        f"vin vin 0 {corner['vin']}",
        "vdrain drain 0 0.6",
        f"xswitch drain 0 vin vin sky130_fd_pr__pfet_01v8_lvt l=0.5 w={width:.2f} nf=1",
        ".control", "set num_threads=1", "op", "print i(vdrain)", ".endc", ".end", ""])
    out = decks.ngspice(tmp_path / "tt_op", deck)
    found = re.findall(r"^i\(vdrain\) = (" + unit_tables.NUMBER + r")\s*$", out, re.M)
    assert len(found) == 1, out
    assert float(found[0]) * 1e6 == pytest.approx(on[120], rel=0.03)


@pytest.mark.parametrize("corner", unit_tables.CORNERS)
def test_the_table_holds_the_plans_figures(corner):
    width, on = committed_include()
    k = unit_tables.CORNERS.index(corner)
    at_0600, at_0 = PLAN_FIGURES[corner]
    assert on[k * 149 + 120] / width == pytest.approx(at_0600, rel=0.05)
    assert on[k * 149] / width == pytest.approx(at_0, rel=0.05)
