import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/flop_attempts"
SCRIPT = ROOT / "studies/logic_cells/flop_attempts.py"

_spec = importlib.util.spec_from_file_location("flop_attempts", SCRIPT)
attempts = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(attempts)

BARS = {"lvt_flop_timing": 50.0, "lvt_flop_leakage": 15.0}


def parse(case, corner="ss"):
    return attempts.parse((CASES / case).read_text(), corner, case)


def result(label, leakage, timing, width=16.56):
    variant = attempts.Variant(label, 1.0, 0.7, "")
    corners = {corner: {"timing_ns": timing, "leakage_na": leakage} for corner in attempts.SWEEP_CORNERS}
    return attempts.Result(variant, {"lvt_flop": width, "lvt_clock_gate": 14.26}, corners)


# parsing
def test_a_clean_run_gives_the_judged_figures_and_the_parts():
    figures = parse("ss_clean.txt")
    assert figures == {"clk_q_rise_ns": 35.488, "clk_q_fall_ns": 35.079, "setup_rise_ns": 14.796,
                       "setup_fall_ns": 15.699, "timing_ns": 51.1875, "leakage_na": 0.0130045}


def test_a_run_without_its_setup_figures_fails():
    with pytest.raises(attempts.AttemptError, match="gives no setup_rise_ns at ss"):
        parse("ss_no_setup.txt")


def test_a_garbled_figure_fails():
    with pytest.raises(attempts.AttemptError, match="clk_q_fall_ns at ss = 35.O79, which is not a number"):
        parse("ss_garbled.txt")


def test_a_timing_that_is_not_the_sum_of_its_parts_fails():
    with pytest.raises(attempts.AttemptError, match="is not the worse clock-to-Q plus the worse setup"):
        parse("ss_inconsistent.txt")


def test_a_run_at_another_corner_fails():
    with pytest.raises(attempts.AttemptError, match="printed 0 figure lines of lvt_flop at sf_cold"):
        parse("ss_clean.txt", "sf_cold")


def test_an_empty_output_fails():
    with pytest.raises(attempts.AttemptError, match="printed 0 figure lines"):
        attempts.parse("", "ss")


def test_the_worst_leakage_state_is_the_last_announced():
    log = (CASES / "leakage_states.txt").read_text()
    assert attempts.leakage_state(log) == "RESET_B 1 CLK 1 D 0 stored 1"


def test_a_log_without_leakage_states_fails():
    with pytest.raises(attempts.AttemptError, match="names no leakage state"):
        attempts.leakage_state("leakage_na = 8.43\n")


# sizes in the copy
def test_the_sizes_replace_the_flop_and_clock_gate_lines_only():
    source = (ROOT / "yanlay/logic.py").read_text()
    changed = attempts.set_sizes(source, attempts.Variant("B", 1.0, 0.7, ""))
    assert '    "lvt_flop": {"lp": 1.0, "lp_stack": 0.7},\n' in changed
    assert '    "lvt_clock_gate": {"lp": 1.0, "lp_stack": 0.7},\n' in changed
    assert changed.count("\n") == source.count("\n")
    assert '"lvt_footer": {"wn": 0.65, "fingers": 4},' in changed


def test_a_logic_file_without_a_flop_entry_fails():
    with pytest.raises(attempts.AttemptError, match="no single line for lvt_flop"):
        attempts.set_sizes('SIZES = {\n    "lvt_clock_gate": {},\n}\n', attempts.Variant("B", 1.0, 0.7, ""))


# choice
def test_a_faster_variant_over_the_leakage_limit_is_never_chosen():
    leaky = result("A", 15.01, 40.0)
    within = result("B", 15.0, 120.0)
    assert attempts.choose([leaky, within], BARS) is within
    assert attempts.choose([within, leaky], BARS) is within


def test_no_variant_within_the_leakage_limit_gives_no_choice():
    assert attempts.choose([result("A", 57.9, 40.0), result("B", 15.2, 80.0)], BARS) is None


@pytest.mark.parametrize("first, second", [(90.0, 91.0), (91.0, 90.0)])
def test_the_lesser_worst_timing_wins_in_either_order(first, second):
    one, other = result("B", 12.0, first), result("C", 11.0, second)
    expected = one if first < second else other
    assert attempts.choose([one, other], BARS) is expected


def test_the_worst_corner_counts_not_the_best():
    steady = result("B", 12.0, 80.0)
    uneven = result("C", 12.0, 10.0)
    uneven.corners["sf_cold"]["timing_ns"] = 81.0
    assert attempts.choose([uneven, steady], BARS) is steady


@pytest.mark.parametrize("first, second", [(16.56, 17.02), (17.02, 16.56)])
def test_equal_timing_goes_to_the_narrower_flop(first, second):
    one, other = result("B", 12.0, 90.0, first), result("C", 12.0, 90.0, second)
    expected = one if first < second else other
    assert attempts.choose([one, other], BARS) is expected
