import importlib.util
import os
import re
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


# small netlists
ALWAYS_ON = "$paramod\\always_on\\POWER_UP=s32'00000000000000000000000000000010"
FOOTER_CONTROL = "$paramod\\footer_control\\POWER_UP=s32'00000000000000000000000000000010"
ENGINE = "$paramod$36084605588816775560a76ae84b1565b3ec7454\\acquisition_engine"
PARTS = [FOOTER_CONTROL, "pacer", "quiver_register", "gate_register", "saturation_timer", "capture_flops"]
LVT = ["lvt_flop", "lvt_clock_gate", "lvt_nand2", "lvt_nor2", "lvt_inverter_1", "lvt_isolate_low",
       "lvt_isolate_high", "lvt_footer"]


def cells(*kinds):
    return {f"cell_{index}": {"type": kind} for index, kind in enumerate(kinds)}


def netlist():
    # always-on 17 cells (6 flops, 7 clock gates, 3 isolation gates), engine 7 cells (2 flops, 1 clock gate)
    modules = {kind: {"attributes": {"blackbox": "00000000000000000000000000000001"}, "cells": {}} for kind in LVT}
    modules.update({wrapper: {"cells": {"gate": {"type": kind}}} for wrapper, kind in fast.WRAPPERS.items()})
    modules.update({part: {"cells": cells("lvt_flop", "clock_gate")} for part in PARTS})
    modules[ALWAYS_ON] = {"cells": cells(*PARTS, "isolate_low", "isolate_low", "isolate_high", "lvt_nand2",
                                         "clock_gate")}
    modules[ENGINE] = {"cells": cells("lvt_nor2", "lvt_nor2", "lvt_nor2", "lvt_nor2", "lvt_flop", "lvt_flop",
                                      "clock_gate")}
    modules["fast_control"] = {"cells": cells(ALWAYS_ON, ENGINE)}
    return {"modules": modules}


# hierarchy
def test_unknown_module_fails():
    with pytest.raises(fast.StudyError, match="does not place"):
        fast.module_name("divider")
    assert fast.module_name("$paramod$abc\\acquisition_engine") == "acquisition_engine"


def test_whole_hierarchy_passes():
    fast.check_hierarchy(netlist())


@pytest.mark.parametrize("name, missing", [("saturation_timer", "saturation_timer"), ("isolate_high", "isolate_high"),
                                           (ENGINE, "acquisition_engine"), ("fast_control", "fast_control")])
def test_missing_module_fails(name, missing):
    design = netlist()
    del design["modules"][name]
    with pytest.raises(fast.StudyError, match=f"the netlist has no module {missing}$"):
        fast.check_hierarchy(design)


@pytest.mark.parametrize("kinds, held", [(["lvt_clock_gate", "lvt_inverter_1"], "lvt_clock_gate, lvt_inverter_1"),
                                         (["lvt_nand2"], "lvt_nand2"), ([], "no cells")])
def test_wrapper_with_anything_but_its_lvt_cell_fails(kinds, held):
    design = netlist()
    design["modules"]["clock_gate"]["cells"] = cells(*kinds)
    with pytest.raises(fast.StudyError, match=f"the wrapper clock_gate holds {held}, not one lvt_clock_gate"):
        fast.check_hierarchy(design)


@pytest.mark.parametrize("children", [[ALWAYS_ON, ENGINE, "lvt_nor2"], [ALWAYS_ON, ENGINE, "clock_gate"],
                                      [ALWAYS_ON, ENGINE, "saturation_timer"], [ALWAYS_ON, ALWAYS_ON], [ALWAYS_ON]])
def test_top_with_anything_besides_the_two_domains_fails(children):
    design = netlist()
    design["modules"]["fast_control"]["cells"] = cells(*children)
    with pytest.raises(fast.StudyError, match="where only always_on and acquisition_engine belong"):
        fast.check_hierarchy(design)


@pytest.mark.parametrize("name, copies", [("pacer", 2), ("pacer", 0), (FOOTER_CONTROL, 2), ("capture_flops", 0)])
def test_function_module_not_instantiated_once_fails(name, copies):
    design = netlist()
    others = [cell for cell in design["modules"][ALWAYS_ON]["cells"].values() if cell["type"] != name]
    design["modules"][ALWAYS_ON]["cells"] = {f"cell_{index}": cell
                                             for index, cell in enumerate(others + [{"type": name}] * copies)}
    with pytest.raises(fast.StudyError, match=re.escape(f"the module {name} is instantiated {copies} times "
                                                        "under fast_control, not once")):
        fast.check_hierarchy(design)


def test_engine_also_under_always_on_fails():
    design = netlist()
    design["modules"][ALWAYS_ON]["cells"]["engine"] = {"type": ENGINE}
    with pytest.raises(fast.StudyError, match="instantiated 2 times"):
        fast.check_hierarchy(design)


def move_into_the_engine(design, name):
    for module in (ALWAYS_ON, ENGINE):
        design["modules"][module]["cells"] = {key: cell for key, cell in design["modules"][module]["cells"].items()
                                              if cell["type"] != name}
    design["modules"][ENGINE]["cells"]["moved"] = {"type": name}


def test_always_on_function_inside_the_engine_fails():
    design = netlist()
    move_into_the_engine(design, "saturation_timer")
    with pytest.raises(fast.StudyError):
        fast.check_hierarchy(design)
        fast.attribute(design)


def test_timer_counts_as_always_on_and_is_refused_inside_the_engine():
    figures = {"lvt_flop": (5.0, 8.0), "lvt_clock_gate": (4.0, 6.0), "lvt_nand2": (1.0, 3.0), "lvt_nor2": (2.0, 2.0),
               "lvt_isolate_low": (1.0, 2.0), "lvt_isolate_high": (3.0, 4.0), "lvt_footer": (0.25, 0.25)}
    design = netlist()
    design["modules"]["saturation_timer"]["cells"] = cells("lvt_flop", "lvt_flop", "lvt_flop", "lvt_nand2",
                                                           "clock_gate")
    fast.check_hierarchy(design)
    lines = fast.report(fast.attribute(design), figures, Counter({"lvt_nor2": 1})).splitlines()
    assert "| always-on | 20 | 8 | 7 | 3 | 75.0 | 120.0 |" in lines
    assert "| gated | 7 | 2 | 1 | 0 | 22.0 | 30.0 |" in lines
    assert "| saturation timer | always-on | 5 | 3 | 1 | 0 | 20.0 | 33.0 |" in lines

    move_into_the_engine(design, "saturation_timer")
    message = ("the module saturation_timer sits under acquisition_engine, "
               "but the plan keeps the saturation timer in the always-on domain")
    with pytest.raises(fast.StudyError, match=message):
        fast.check_hierarchy(design)
    with pytest.raises(fast.StudyError, match=message):
        fast.attribute(design)


def test_engine_under_always_on_is_refused_by_domain():
    names = fast.placed(netlist())
    with pytest.raises(fast.StudyError, match=re.escape(f"the module {ENGINE} sits under always_on, but the plan "
                                                        "keeps the acquisition engine in the gated domain")):
        fast.domains(names, {ALWAYS_ON: {"always-on"}, ENGINE: {"gated", "always-on"}})


# attribution
def test_each_clock_gate_instance_counts_in_the_function_that_holds_it():
    design = netlist()
    design["modules"]["quiver_register"]["cells"] = {"first": {"type": "clock_gate"},
                                                     "second": {"type": "\\clock_gate"},
                                                     "flop": {"type": "lvt_flop"}}
    groups = fast.attribute(design)
    assert groups["quiver register"] == Counter({"lvt_clock_gate": 2, "lvt_flop": 1})
    assert groups["acquisition engine"]["lvt_clock_gate"] == 1
    assert groups["saturation timer"]["lvt_clock_gate"] == 1


def test_each_isolation_gate_instance_counts_as_an_isolation_gate():
    groups = fast.attribute(netlist())
    assert groups["isolation gates"] == Counter({"lvt_isolate_low": 2, "lvt_isolate_high": 1})
    assert groups[fast.MODULES["always_on"]] == Counter({"lvt_nand2": 1, "lvt_clock_gate": 1})


@pytest.mark.parametrize("holder", ["gate_register", ENGINE])
@pytest.mark.parametrize("kind", ["isolate_low", "lvt_isolate_high"])
def test_isolation_gate_outside_always_on_fails(holder, kind):
    design = netlist()
    design["modules"][holder]["cells"]["stray"] = {"type": kind}
    with pytest.raises(fast.StudyError, match="holds the isolation gate stray, which belongs in always_on"):
        fast.attribute(design)


def test_function_module_with_a_generic_cell_fails():
    design = netlist()
    design["modules"]["pacer"]["cells"]["latch"] = {"type": "$_DLATCH_P_"}
    with pytest.raises(fast.StudyError, match=r"module pacer keeps the cell latch of type \$_DLATCH_P_, no lvt cell"):
        fast.attribute(design)


def test_domain_sums_take_the_always_on_modules_and_the_engine():
    figures = {"lvt_flop": (5.0, 8.0), "lvt_clock_gate": (4.0, 6.0), "lvt_nand2": (1.0, 3.0), "lvt_nor2": (2.0, 2.0),
               "lvt_isolate_low": (1.0, 2.0), "lvt_isolate_high": (3.0, 4.0), "lvt_footer": (0.25, 0.25)}
    text = fast.report(fast.attribute(netlist()), figures, Counter({"lvt_nor2": 1}))
    assert "| always-on | 17 | 6 | 7 | 3 | 64.0 | 101.0 |" in text.splitlines()
    assert "| gated | 7 | 2 | 1 | 0 | 22.0 | 30.0 |" in text.splitlines()


def test_flattened_netlist_with_a_foreign_cell_fails():
    design = {"modules": {"fast_control": {"cells": {"a": {"type": "lvt_nand2"}, "b": {"type": "$_DLATCH_P_"}}}}}
    with pytest.raises(fast.StudyError, match=r"\$_DLATCH_P_"):
        fast.flat_counts(design)
