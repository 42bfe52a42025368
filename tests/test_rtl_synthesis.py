import json
import shutil
import subprocess
from pathlib import Path

import pytest

from yanlay import synthesis
from yanlay.synthesis import LVT_CELLS, SynthesisError, cell_counts, disallowed, hd_netlist, lvt_cells

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
CASES = ROOT / "tests/cases/synthesis"
LIBERTY = synthesis.hd_liberty()
FAST_ALLOWED = LVT_CELLS | {"clock_gate"}


def controller(folder):
    return synthesis.controller_netlist(RTL, folder)


def table(counts):
    return "\n".join(f"{count:6d}  {name}" for name, count in counts.items())


# control blocks
FAST_BOXES = [RTL / "clock_gate.v", RTL / "isolation.v"]
FAST_ALLOWED_BOXES = FAST_ALLOWED | {"isolate_low", "isolate_high"}


def test_fast_control_maps_to_lvt_cells(tmp_path):
    counts = lvt_cells([RTL / "fast_control.v"], "fast_control", [RTL], FAST_BOXES, tmp_path / "run")
    print(f"\nfast_control, {sum(counts.values())} cells\n{table(counts)}")
    assert disallowed(counts, FAST_ALLOWED_BOXES) == []
    assert counts["clock_gate"] == 24
    assert (counts["isolate_low"], counts["isolate_high"]) == (20, 2)
    assert counts["$_DFF_PN0_"] == 76


@pytest.mark.parametrize("top, flops, gates, isolation", [
    ("always_on", 58, 23, 22),
    ("acquisition_engine", 18, 1, 0),
])
def test_each_domain_maps_apart(tmp_path, top, flops, gates, isolation):
    counts = lvt_cells([RTL / "fast_control.v"], top, [RTL], FAST_BOXES, tmp_path / "run")
    print(f"\n{top}, {sum(counts.values())} cells\n{table(counts)}")
    assert disallowed(counts, FAST_ALLOWED_BOXES) == []
    assert counts.get("$_DFF_PN0_", 0) == flops
    assert counts.get("clock_gate", 0) == gates
    assert counts.get("isolate_low", 0) + counts.get("isolate_high", 0) == isolation


def test_controller_maps_to_hd_cells(tmp_path):
    netlist, counts = controller(tmp_path / "run")
    area = json.loads((tmp_path / "run/stat.json").read_text())["modules"]["\\controller"]["area"]
    print(f"\ncontroller, {sum(counts.values())} cells, {area:.2f} um2\n{table(counts)}")
    assert netlist.is_file()
    assert all(name.startswith("sky130_fd_sc_hd__") for name in counts)
    assert not set(counts) & set(synthesis.excluded_hd_cells())


TESTBENCH = """\
`timescale 1ns / 1ps
module controller_tb;
  reg         CCLK = 1'b0;
  reg         RESET_B = 1'b0;
  reg         CARRY_Q = 1'b0;
  reg         BORROW_Q = 1'b0;
  reg         LOCKED_Q = 1'b0;
  reg  [11:0] CODE_IN = 12'h000;
  wire [11:0] CODE;
  wire        RUN, MOVED, MOVED_UP;
  integer     checks = 0;
  integer     errors = 0;

  controller dut (.CCLK(CCLK), .RESET_B(RESET_B), .CARRY_Q(CARRY_Q), .BORROW_Q(BORROW_Q),
                  .LOCKED_Q(LOCKED_Q), .CODE_IN(CODE_IN), .CODE(CODE), .RUN(RUN), .MOVED(MOVED),
                  .MOVED_UP(MOVED_UP));

  always #50 CCLK = ~CCLK;

  task expect;
    input [11:0]    code;
    input           run;
    input [8*24:1]  step;
    begin
      checks = checks + 1;
      if (CODE !== code || RUN !== run) begin
        errors = errors + 1;
        $display("ERROR %0s: CODE %h RUN %b, expected CODE %h RUN %b", step, CODE, RUN, code, run);
      end
    end
  endtask

  task expect_move;
    input           moved;
    input           up;
    input [8*24:1]  step;
    begin
      checks = checks + 1;
      if (MOVED !== moved || (moved && MOVED_UP !== up)) begin
        errors = errors + 1;
        $display("ERROR %0s: MOVED %b MOVED_UP %b, expected MOVED %b MOVED_UP %b", step, MOVED, MOVED_UP, moved, up);
      end
    end
  endtask

  // Inputs change on the falling edge, and the state is read on the next falling edge.
  task edge_with;
    input locked;
    input carry;
    begin
      LOCKED_Q = locked;
      CARRY_Q = carry;
      @(negedge CCLK);
    end
  endtask

  initial begin
    #20 expect(12'h000, 1'b0, "reset");
    @(negedge CCLK);
    RESET_B = 1'b1;
    CODE_IN = 12'h137;
    edge_with(1'b0, 1'b0); expect(12'h000, 1'b0, "waiting for lock");
    edge_with(1'b1, 1'b0); expect(12'h137, 1'b1, "lock loads CODE_IN"); expect_move(1'b0, 1'b0, "load is no move");
    CODE_IN = 12'hfff;
    edge_with(1'b1, 1'b1); expect(12'h13f, 1'b1, "carry fills fine"); expect_move(1'b1, 1'b1, "fine move up");
    edge_with(1'b1, 1'b0); expect(12'h13f, 1'b1, "no carry holds"); expect_move(1'b0, 1'b0, "move loaded");
    edge_with(1'b1, 1'b1); expect(12'h171, 1'b1, "carry into medium"); expect_move(1'b1, 1'b1, "carry move up");
    edge_with(1'b1, 1'b1); expect(12'h171, 1'b1, "carry after move skipped");
    BORROW_Q = 1'b1;
    edge_with(1'b1, 1'b0); expect(12'h170, 1'b1, "borrow moves down"); expect_move(1'b1, 1'b0, "fine move down");
    BORROW_Q = 1'b0;
    edge_with(1'b0, 1'b0); expect(12'h170, 1'b0, "unlock stops"); expect_move(1'b1, 1'b0, "unlock keeps skip");
    $display("DONE checks %0d errors %0d", checks, errors);
    $finish;
  end
endmodule
"""


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def test_controller_netlist_simulates(tmp_path):
    netlist, _ = controller(tmp_path / "run")
    (tmp_path / "controller_tb.v").write_text(TESTBENCH)
    # The models need FUNCTIONAL for plain gate models and a UNIT_DELAY of their own, which no file defines.
    compile_run = subprocess.run(
        [tool("iverilog"), "-g2005", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", "sim.vvp", "-s", "controller_tb",
         "controller_tb.v", str(netlist), *map(str, synthesis.hd_models())],
        cwd=tmp_path, capture_output=True, text=True)
    assert compile_run.returncode == 0, compile_run.stdout + compile_run.stderr
    assert "error" not in (compile_run.stdout + compile_run.stderr).lower()

    simulation = subprocess.run([tool("vvp"), "-n", "sim.vvp"], cwd=tmp_path, capture_output=True, text=True)
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr
    errors = [line for line in simulation.stdout.splitlines() if line.startswith("ERROR")]
    assert errors == []
    assert "DONE checks 15 errors 0" in simulation.stdout.splitlines()


# lvt check
def test_latch_is_disallowed(tmp_path):
    counts = lvt_cells([CASES / "latch.v"], "latch", [], [], tmp_path / "run")
    assert disallowed(counts, LVT_CELLS) == ["$_DLATCH_P_"]


def test_xor_maps_to_lvt_cells(tmp_path):
    counts = lvt_cells([CASES / "parity.v"], "parity", [], [], tmp_path / "run")
    assert disallowed(counts, LVT_CELLS) == []
    assert counts["$_DFF_PN0_"] == 1


def test_black_box_counts_only_when_listed():
    counts = {"$_NAND_": 3, "clock_gate": 1, "$_DLATCH_P_": 1}
    assert disallowed(counts, FAST_ALLOWED) == ["$_DLATCH_P_"]
    assert disallowed(counts, LVT_CELLS) == ["$_DLATCH_P_", "clock_gate"]


def test_missing_source_raises(tmp_path):
    with pytest.raises(SynthesisError, match="missing input"):
        lvt_cells([CASES / "absent.v"], "absent", [], [], tmp_path / "run")


def test_missing_black_box_raises(tmp_path):
    with pytest.raises(SynthesisError, match="missing input"):
        lvt_cells([CASES / "parity.v"], "parity", [], [CASES / "absent.v"], tmp_path / "run")


def test_syntax_error_raises(tmp_path):
    with pytest.raises(SynthesisError, match="exited with 1"):
        lvt_cells([CASES / "broken.v"], "broken", [], [], tmp_path / "run")


def test_used_folder_raises(tmp_path):
    (tmp_path / "run").mkdir()
    (tmp_path / "run/stat.json").write_text("{}")
    with pytest.raises(SynthesisError, match="fresh folder"):
        lvt_cells([CASES / "parity.v"], "parity", [], [], tmp_path / "run")


def test_yosys_missing_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SynthesisError, match="not on PATH"):
        lvt_cells([CASES / "parity.v"], "parity", [], [], tmp_path / "run")


def fake_yosys(folder, body):
    """A yosys on PATH that runs body in place of synthesis. Yosys gets -q -l LOG -s SCRIPT, so $3 is the log."""
    folder.mkdir()
    script = folder / "yosys"
    script.write_text(f"#!/bin/sh\n{body}\n")
    script.chmod(0o755)
    return str(folder)


def test_error_line_with_zero_exit_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_yosys(tmp_path / "bin", "printf 'ok\\nERROR: no top\\n' > \"$3\"; exit 0"))
    with pytest.raises(SynthesisError, match="ERROR: no top"):
        lvt_cells([CASES / "parity.v"], "parity", [], [], tmp_path / "run")


def test_run_without_stat_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_yosys(tmp_path / "bin", "printf 'ok\\n' > \"$3\"; exit 0"))
    with pytest.raises(SynthesisError, match="no stat report"):
        lvt_cells([CASES / "parity.v"], "parity", [], [], tmp_path / "run")


def test_run_without_log_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_yosys(tmp_path / "bin", "exit 0"))
    with pytest.raises(SynthesisError, match="wrote no log"):
        lvt_cells([CASES / "parity.v"], "parity", [], [], tmp_path / "run")


# stat report
def test_clean_stat_parses():
    assert cell_counts(CASES / "stat_clean.json", "parity") == {"$_DFF_PN0_": 1, "$_NAND_": 1, "$_NOR_": 2,
                                                                "$_NOT_": 1}


@pytest.mark.parametrize("case, message", [
    ("stat_garbled_line.json", "does not parse"),
    ("stat_truncated.json", "does not parse"),
    ("stat_text_count.json", "not a whole number"),
    ("stat_zero_count.json", "not a whole number from 1"),
    ("stat_count_mismatch.json", "num_cells 6"),
    ("stat_repeated_type.json", "repeats the key"),
    ("stat_no_cells.json", "has no cells"),
    ("stat_no_modules.json", "no modules section"),
    ("absent.json", "is missing"),
])
def test_bad_stat_raises(case, message):
    with pytest.raises(SynthesisError, match=message):
        cell_counts(CASES / case, "parity")


def test_stat_of_another_top_raises():
    with pytest.raises(SynthesisError, match="no module controller"):
        cell_counts(CASES / "stat_clean.json", "controller")


# hd check
def test_constants_map_to_tie_cells(tmp_path):
    netlist, counts = hd_netlist([CASES / "tied.v"], "tied", [], LIBERTY, tmp_path / "run")
    assert counts["sky130_fd_sc_hd__conb_1"] == 2
    assert "'" not in netlist.read_text()


def test_foreign_cell_raises(tmp_path):
    with pytest.raises(SynthesisError, match="not sky130_fd_sc_hd__ cells: macro$"):
        hd_netlist([CASES / "foreign.v"], "foreign", [], LIBERTY, tmp_path / "run")


def test_missing_liberty_raises(tmp_path):
    with pytest.raises(SynthesisError, match="missing input"):
        hd_netlist([CASES / "parity.v"], "parity", [], tmp_path / "absent.lib", tmp_path / "run")
