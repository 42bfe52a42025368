import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import pytest

from yanlay import netcaps

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/netcaps"


def report(*arguments):
    return subprocess.run([sys.executable, "-m", "yanlay.netcaps", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def totals(case):
    return netcaps.net_caps((CASES / case).read_text(), case)


# number forms and names
def test_each_number_form_reads_in_femtofarads():
    assert totals("forms.spice") == {"femto": Decimal("4.07146"), "atto": Decimal("0.25"), "pico": Decimal("1.5"),
                                     "exponent": Decimal("1.18807"), "upper": Decimal("2.5"),
                                     "vss": Decimal("9.50953")}


def test_a_net_counts_at_either_end_and_in_any_case():
    found = totals("both_ends.spice")
    assert found["dip"] == Decimal("1.75")
    assert found["tail"] == Decimal("2.5")
    assert found["din"] == Decimal("0.25")


def test_command_line_prints_each_net_as_asked():
    result = report(CASES / "both_ends.spice", "DIP", "Tail", "din")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["DIP 1.75 fF", "Tail 2.50 fF", "din 0.25 fF"]


# failures
@pytest.mark.parametrize("case, message", [
    ("wrong_fields.spice", r"wrong_fields.spice:3: .* has 5 fields"),
    ("unknown_suffix.spice", r"unknown_suffix.spice:3: '1.5x' has the unknown suffix 'x'"),
    ("not_a_number.spice", r"not_a_number.spice:3: 'one' is not a number"),
    ("no_capacitors.spice", r"no_capacitors.spice has no capacitor line"),
    ("continued.spice", r"continued.spice:3: a capacitor line goes on"),
    ("two_cells.spice", r"two_cells.spice:4: a second subcircuit"),
])
def test_a_netlist_that_cannot_be_read_fails(case, message):
    with pytest.raises(netcaps.NetlistError, match=message):
        totals(case)
    result = report(CASES / case, "a")
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.startswith("netcaps: ")


def test_a_missing_file_fails(tmp_path):
    result = report(tmp_path / "absent.spice", "a")
    assert result.returncode == 2
    assert "absent.spice" in result.stderr and result.stdout == ""


def test_a_net_that_no_capacitor_touches_fails():
    result = report(CASES / "both_ends.spice", "dip", "INP")
    assert result.returncode == 2
    assert "touches INP" in result.stderr and result.stdout == ""


@pytest.mark.parametrize("bound", ["three", "nan", "inf"])
def test_a_bound_that_is_not_a_number_fails(bound):
    result = report(CASES / "bound.spice", "at", "--max", bound)
    assert result.returncode == 2
    assert "not a number of fF" in result.stderr


# bound
def test_a_net_just_past_the_bound_fails():
    result = report(CASES / "bound.spice", "over", "--max", "3")
    assert result.returncode == 1
    assert result.stdout.splitlines() == ["over 3.01 fF FAIL", "FAIL worst net over 3.01 fF, bound 3 fF"]


def test_a_net_at_the_bound_passes():
    result = report(CASES / "bound.spice", "at", "--max", "3")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines() == ["at 3.00 fF PASS", "PASS worst net at 3.00 fF, bound 3 fF"]


@pytest.mark.parametrize("nets", [["low", "high"], ["high", "low"]])
def test_the_worst_net_is_reported_in_either_order(nets):
    failing = report(CASES / "bound.spice", *nets, "--max", "3")
    assert failing.returncode == 1
    assert sorted(failing.stdout.splitlines()[:2]) == ["high 3.50 fF FAIL", "low 2.00 fF PASS"]
    assert failing.stdout.splitlines()[2] == "FAIL worst net high 3.50 fF, bound 3 fF"
    passing = report(CASES / "bound.spice", *nets, "--max", "4")
    assert passing.returncode == 0
    assert passing.stdout.splitlines()[2] == "PASS worst net high 3.50 fF, bound 4 fF"
