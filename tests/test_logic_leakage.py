import importlib.util
import os
from collections import Counter
from pathlib import Path

import pytest

from yanlay import liberty, logic

ROOT = Path(__file__).resolve().parent.parent


def study(name):
    spec = importlib.util.spec_from_file_location(f"logic_cells_{name}", ROOT / f"studies/logic_cells/{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


leakage = study("leakage")
fast = study("fast_control_leakage")


def table_with(name, values, corner="ff_hot"):
    cell = logic.build(name)
    table = {other: {state: {c: 1.0 for c in liberty.CORNERS} for state in liberty.states(logic.build(other))}
             for other in logic.NAMES}
    for state, value in zip(liberty.states(cell), values):
        table[name][state][corner] = value
    return table


# states and decks
def test_flop_states_hold_the_master_as_clk_says():
    flop = logic.build("lvt_flop")
    inputs, nodes, checks = leakage.expected(flop, "RESET_B&CLK&!D&Q")
    assert inputs == {"CLK": 1, "D": 0, "RESET_B": 1}
    assert checks == {"q": 1, "xcell.y": 1}
    inputs, nodes, checks = leakage.expected(flop, "RESET_B&!CLK&!D&Q")
    assert checks == {"q": 1, "xcell.y": 0}
    inputs, _, checks = leakage.expected(flop, "!RESET_B")
    assert inputs["RESET_B"] == 0 and checks["q"] == 0


def test_clock_gate_state_shows_the_latch_on_gclk():
    gate = logic.build("lvt_clock_gate")
    inputs, _, checks = leakage.expected(gate, "CLK&!EN&GCLK")
    assert inputs == {"CLK": 1, "EN": 0}
    assert checks == {"gclk": 1, "xcell.l": 1}


def test_footer_deck_puts_the_supply_across_the_switch(tmp_path):
    netlist = tmp_path / "lvt_footer.spice"
    netlist.write_text(".subckt lvt_footer ON VSS VGND VNB VPB VPWR\n.ends\n")
    lines, checks, vdd = leakage.deck(logic.build("lvt_footer"), "!ON", "ff_hot", netlist, "models.lib")
    assert "xcell on 0 vgnd 0 vpwr vpwr lvt_footer" in lines
    assert f"vvgnd vgnd 0 {vdd}" in lines
    assert "let leakage = -i(vvgnd)" in lines


# judging a run
def test_level_just_inside_the_settled_band_passes():
    vdd = 0.735
    assert leakage.judge("run", {"leakage": 3e-9, "level_0": vdd * 0.901}, {"y": 1}, vdd) == pytest.approx(3.0)


def test_level_just_past_the_settled_band_fails():
    vdd = 0.735
    with pytest.raises(leakage.RunError, match="not at the high rail"):
        leakage.judge("run", {"leakage": 3e-9, "level_0": vdd * 0.899}, {"y": 1}, vdd)
    with pytest.raises(leakage.RunError, match="not at the low rail"):
        leakage.judge("run", {"leakage": 3e-9, "level_0": vdd * 0.101}, {"y": 0}, vdd)


@pytest.mark.parametrize("current", [0.0, -1e-12])
def test_no_current_from_the_supply_fails(current):
    with pytest.raises(leakage.RunError, match="no current"):
        leakage.judge("run", {"leakage": current}, {}, 0.7)


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    def make(body, code=0):
        folder = tmp_path / "bin"
        folder.mkdir(exist_ok=True)
        script = folder / "ngspice"
        script.write_text(f"#!/bin/sh\ncat <<'EOF'\n{body}\nEOF\nexit {code}\n")
        script.chmod(0o755)
        monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
        monkeypatch.setattr(leakage, "WORK", tmp_path / "work")
    return make


def test_run_reads_the_printed_figures(fake_ngspice):
    fake_ngspice("leakage = 3.1e-09\nlevel_0 = 7.35e-01")
    assert leakage.run("case", ["* deck"], ["leakage", "level_0"]) == {"leakage": 3.1e-9, "level_0": 0.735}


@pytest.mark.parametrize("body, code, message", [
    ("leakage = 3.1e-09", 1, "ended with code 1"),
    ("Error: no such vector i(vpwr)\nleakage = 3.1e-09", 0, "printed an error"),
    ("doAnalyses: iteration limit reached\nop simulation(s) aborted", 0, "printed an error"),
    ("leakage = abc", 0, "not a number"),
    ("level_0 = 0.7", 0, "left leakage unparsed"),
])
def test_failed_or_garbled_run_fails(fake_ngspice, body, code, message):
    fake_ngspice(body, code)
    with pytest.raises(leakage.RunError, match=message):
        leakage.run("case", ["* deck"], ["leakage"])


def test_extracted_netlist_without_the_cell_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt lvt_nor2 A B Y VGND VNB VPB VPWR\n.ends\n")
    with pytest.raises(leakage.RunError, match="no .subckt lvt_nand2"):
        leakage.subcircuit_ports(path, "lvt_nand2")


# worst and mean
@pytest.mark.parametrize("values, worst", [((1.0, 2.0, 3.0, 9.0), 9.0), ((9.0, 3.0, 2.0, 1.0), 9.0)])
def test_worst_state_is_the_greatest_in_either_order(values, worst):
    figures = fast.per_cell(table_with("lvt_nand2", values))
    assert figures["lvt_nand2"] == (pytest.approx(3.75), worst)
    row = next(line for line in leakage.summary(table_with("lvt_nand2", values), ("ff_hot",)).splitlines()
               if line.startswith("| lvt_nand2 "))
    assert "| 9 |" in row and "| 3.75 |" in row


def test_totals_need_a_figure_for_every_cell():
    with pytest.raises(fast.StudyError, match="no leakage figure for lvt_nand3"):
        fast.totals(Counter({"lvt_nand3": 2}), {"lvt_nand2": (1.0, 2.0)})
    assert fast.totals(Counter({"lvt_nand2": 2}), {"lvt_nand2": (1.0, 2.0)}) == (2, 2.0, 4.0)


# attribution
def cell(kind, inputs, outputs):
    connections = {**{port: [bit] for port, bit in inputs.items()}, **{port: [bit] for port, bit in outputs.items()}}
    directions = {**{port: "input" for port in inputs}, **{port: "output" for port in outputs}}
    return {"type": kind, "connections": connections, "port_directions": directions}


def engine(extra_reader=False):
    # bits 10 to 12 are the timer, 20 the reversal input, 30 an engine net the timer also reads
    cells = {f"timer_{i}": cell("lvt_flop", {"CLK": 2, "D": 40 + i, "RESET_B": 3}, {"Q": 10 + i}) for i in range(3)}
    cells.update({f"next_{i}": cell("lvt_nor2", {"A": 10 + i, "B": 21}, {"Y": 40 + i}) for i in range(3)})
    cells["reversal"] = cell("lvt_nand2", {"A": 20, "B": 30}, {"Y": 21})
    cells["state"] = cell("lvt_flop", {"CLK": 2, "D": 31, "RESET_B": 3}, {"Q": 30})
    cells["decode"] = cell("lvt_inverter_1", {"A": 30}, {"Y": 31})
    if extra_reader:
        cells["other"] = cell("lvt_inverter_1", {"A": 21}, {"Y": 50})
    ports = {"CLK": {"direction": "input", "bits": [2]}, "UP": {"direction": "input", "bits": [20]},
             "OUT": {"direction": "output", "bits": [31, 50] if extra_reader else [31]}}
    return {"ports": ports, "cells": cells, "netnames": {"saturated": {"bits": [10, 11, 12]}}}


def test_timer_takes_the_cells_that_feed_only_the_timer():
    module = engine()
    assert fast.timer_cells(module) == {"timer_0", "timer_1", "timer_2", "next_0", "next_1", "next_2", "reversal"}
    assert fast.fan_in(module, fast.timer_cells(module)) == {"state"}


def test_a_cell_that_also_feeds_the_engine_stays_in_the_engine():
    group = fast.timer_cells(engine(extra_reader=True))
    assert "reversal" not in group
    assert {"next_0", "timer_0"} <= group


def test_engine_without_the_timer_register_fails():
    module = engine()
    module["netnames"] = {}
    with pytest.raises(fast.StudyError, match="no 3-bit register saturated"):
        fast.timer_cells(module)


def test_each_clock_gate_instance_counts_in_the_function_that_holds_it():
    gated = {"ports": {}, "cells": {"first": cell("clock_gate", {"CLK": 1, "ENABLE": 2}, {"GCLK": 3}),
                                    "second": cell("\\clock_gate", {"CLK": 1, "ENABLE": 4}, {"GCLK": 5}),
                                    "flop": cell("lvt_flop", {"CLK": 3, "D": 6, "RESET_B": 7}, {"Q": 6})}}
    wrapper = {"ports": {}, "cells": {"gate": cell("lvt_clock_gate", {"CLK": 1, "EN": 2}, {"GCLK": 3})}}
    groups, _, _ = fast.attribute({"modules": {"quiver_register": gated, "clock_gate": wrapper}})
    assert groups == {"quiver register": Counter({"lvt_clock_gate": 2, "lvt_flop": 1})}


def test_unknown_module_fails():
    with pytest.raises(fast.StudyError, match="does not place"):
        fast.module_name("divider")
    assert fast.module_name("$paramod$abc\\acquisition_engine") == "acquisition_engine"


def test_compares_take_the_port_drivers_and_what_feeds_only_them():
    module = engine()
    module["cells"]["flag"] = cell("lvt_nor2", {"A": 31, "B": 60}, {"Y": 61})
    module["cells"]["flag_input"] = cell("lvt_inverter_1", {"A": 20}, {"Y": 60})
    module["ports"]["FLAG"] = {"direction": "output", "bits": [61]}
    assert fast.port_cells(module, ["FLAG"]) == {"flag", "flag_input"}
    with pytest.raises(fast.StudyError, match="no port MISSING"):
        fast.port_cells(module, ["MISSING"])


def test_flattened_netlist_with_a_foreign_cell_fails():
    design = {"modules": {"fast_control": {"cells": {"a": {"type": "lvt_nand2"}, "b": {"type": "$_DLATCH_P_"}}}}}
    with pytest.raises(fast.StudyError, match=r"\$_DLATCH_P_"):
        fast.flat_counts(design)
