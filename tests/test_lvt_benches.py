import importlib.util
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/lvt_benches"
STUDY = ROOT / "studies/logic_cells"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


sys.path.insert(0, str(STUDY))
import runs  # noqa: E402

footer = load("footer", STUDY / "footer.py")
hand_check = load("hand_check", STUDY / "hand_check.py")
logic_decks = load("lvt_logic", ROOT / "benches/lvt_logic.py")

LOG = """Doing analysis at TEMP = 0.000000 and TNOM = 27.000000
rising              =  5.05e-08 targ=  2.5e-07 trig=  2.0e-07
delay_rise_ns = 5.048900e+01
delay_fall_ns = 1.299000e+01
"""


# log parser

def test_figures_reads_the_named_values():
    found = runs.figures(LOG, ["delay_rise_ns", "delay_fall_ns"])
    assert found == {"delay_rise_ns": pytest.approx(50.489), "delay_fall_ns": pytest.approx(12.99)}


def test_figures_takes_the_last_line_of_a_name():
    assert runs.figures(LOG + "delay_rise_ns = 7\n", ["delay_rise_ns"])["delay_rise_ns"] == 7


@pytest.mark.parametrize("log", [
    LOG.replace("delay_fall_ns = 1.299000e+01\n", ""),
    LOG.replace("1.299000e+01", "nan"),
    LOG.replace("1.299000e+01", "1.2.3"),
    LOG.replace("1.299000e+01", ""),
    LOG + "Error: measure  falling  when(WHEN) : out of interval\n",
    LOG + "meas tran falling failed!\n",
    LOG + "doAnalyses: TRAN:  Timestep too small\n",
    "",
])
def test_figures_refuses_a_missing_garbled_or_failed_run(log):
    with pytest.raises(runs.RunError):
        runs.figures(log, ["delay_rise_ns", "delay_fall_ns"])


# footer sizing

def test_slowdown_is_the_worse_edge_in_either_order():
    tied = {"delay_rise_ns": 100.0, "delay_fall_ns": 50.0}
    assert footer.slowdown({"delay_rise_ns": 112.0, "delay_fall_ns": 51.0}, tied) == pytest.approx(0.12)
    assert footer.slowdown({"delay_rise_ns": 101.0, "delay_fall_ns": 56.0}, tied) == pytest.approx(0.12)


def test_served_stops_just_past_the_limit():
    assert footer.served([(1, 0.02), (2, 0.10), (3, 0.1001)]) == 2
    assert footer.served([(1, 0.1001)]) == 0


def test_served_ignores_the_order_of_the_rows():
    rows = [(4, 0.2), (1, 0.01), (3, 0.08), (2, 0.05)]
    assert footer.served(rows) == 3
    assert footer.served(list(reversed(rows))) == 3


def test_served_takes_no_count_past_a_failing_one():
    assert footer.served([(1, 0.01), (2, 0.12), (3, 0.09)]) == 1


def test_first_past_is_the_next_count_up():
    rows = [(48, 0.106), (16, 0.03), (32, 0.067)]
    assert footer.first_past(rows, 32) == 48
    assert footer.first_past(rows, 48) is None


def test_served_refuses_an_empty_sweep():
    with pytest.raises(ValueError):
        footer.served([])


def test_footer_deck_ties_or_foots_every_stage():
    footed = footer.deck(3, True, ["cells.spice"])
    tied = footer.deck(1, False, ["cells.spice"])
    assert len(re.findall(r"^Xstage\d+_\d+ \S+ \S+ VGND ", footed, re.M)) == 3 * footer.STAGES
    assert "Xfooter VPWR 0 VGND 0 VPWR VPWR lvt_footer" in footed and "Vtie" not in footed
    assert "Vtie VGND 0 0" in tied and "lvt_footer" not in tied.split("\n", 1)[1]
    # every stage but the last drives three loads besides the next stage
    assert len(re.findall(r"^Xload0_1_", footed, re.M)) == footer.FANOUT - 1
    assert len(re.findall(r"^Xload0_3_", footed, re.M)) == footer.FANOUT


# hand check

def test_judge_catches_just_past_a_factor_of_two():
    assert hand_check.judge(0.5) and hand_check.judge(2.0) and hand_check.judge(1.0)
    assert not hand_check.judge(0.499) and not hand_check.judge(2.001)


def test_wiring_sums_the_capacitors_on_a_net():
    text = (CASES / "lvt_inverter_1.spice").read_text()
    expected = sum(float(value) for first, second, value in
                   re.findall(r"^C\w*\s+(\S+)\s+(\S+)\s+(\S+)\s*$", text, re.M) if "Y" in (first, second))
    assert expected > 0
    assert hand_check.wiring(text, "Y") == pytest.approx(expected)
    assert hand_check.wiring("Cw0 A Y 1e-16\nCw1 Y VGND 2e-16\nCw2 A VGND 4e-16\n", "Y") == pytest.approx(3e-16)


def test_wiring_refuses_a_net_without_capacitors():
    with pytest.raises(runs.RunError):
        hand_check.wiring((CASES / "lvt_inverter_1.spice").read_text(), "NOT_A_NET")


# logic bench deck

def test_committed_logic_deck_is_the_generated_one():
    assert (ROOT / "benches/lvt_logic.sp").read_text() == logic_decks.deck()


def test_logic_deck_prints_each_figure_once_with_its_unit():
    names = re.findall(r"^echo (\w+) = ", logic_decks.deck(), re.M)
    assert len(names) == len(set(names))
    assert all(name.endswith(("_ns", "_fj")) for name in names)
    for cell, (_, _, arcs) in logic_decks.CELLS.items():
        for arc in arcs:
            label = f"{logic_decks.short(cell)}_{arc.name}"
            assert f"{label}_energy_fj" in names
            assert (f"{label}_delay_rise_ns" in names) == (arc.sense is not None)


def test_driver_input_is_the_inverse_of_the_pin():
    assert logic_decks.pwl(0, [(100, 1), (400, 0)]) == "pwl(0 {vdd} 100n {vdd} 100.1n 0 400n 0 400.1n {vdd})"
    assert logic_decks.pwl(1, [(10, 1)]) == "pwl(0 0)"
