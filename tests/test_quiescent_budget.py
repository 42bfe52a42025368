import importlib.util
import re
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

_spec = importlib.util.spec_from_file_location("quiescent_budget", ROOT / "studies/logic_cells/quiescent_budget.py")
quiescent = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(quiescent)


@pytest.fixture(scope="module")
def committed():
    return quiescent.budget()


@pytest.fixture
def tree(tmp_path):
    for source in quiescent.SOURCES:
        (tmp_path / source).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / source, tmp_path / source)
    return tmp_path


def edit(tree, source, old, new):
    path = tree / source
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def line(budget, start):
    return next(item for item in budget.lines if item.name.startswith(start))


# totals
def test_the_written_total_is_the_sum_of_its_lines(committed):
    budget = committed
    rows = [row for row in quiescent.report(budget).splitlines() if row.startswith("| ")]
    header = rows[0].strip("|").split("|")
    columns = [header.index(f" {corner} ") for corner in budget.corners]
    lines = [row.strip("|").split("|") for row in rows[1:1 + len(budget.lines)]]
    total = next(row.strip("|").split("|") for row in rows if row.startswith("| total |"))
    for column in columns:
        figures = [float(re.match(r"\s*([\d.]+)", cells[column]).group(1)) for cells in lines]
        assert float(total[column]) == pytest.approx(sum(figures), abs=0.01 * len(figures))


def test_the_always_on_line_keeps_the_plan_where_the_flop_charge_is_not_measured(committed):
    always_on = line(committed, "always-on")
    assert always_on.planned == ("tt", "ss")
    assert always_on.figures["tt"] == always_on.figures["ss"] == quiescent.PLAN_UA["always_on"]


def test_always_on_line_at_ff_hot_matches_a_second_calculation(committed):
    # always-on cells by type from the leakage study, times each cell's mean at ff_hot (nA)
    leakage = 58 * 5.40 + 23 * 5.24 + 130 * 0.802 + 85 * 0.806 + 319 * 0.935 + 20 * 1.99 + 2 * 2.16
    # 688 flip-flop clocks in 64 edges of the clock-net table, 11.4 fC a period at 10 MHz
    flops = 688 / 64 * 11.4 * 10
    # 352 passes in 64 edges, two transitions of 7.12 fJ at 0.735 V; the rest of the 23 gates at 1.31 fJ
    passing = 352 / 64 * 2 * 7.12 / 0.735 * 10
    holding = (23 - 352 / 64) * 2 * 1.31 / 0.735 * 10
    expected = (leakage + flops + passing + holding) / 1e3
    assert line(committed, "always-on").figures["ff_hot"] == pytest.approx(expected, rel=0.02)


# sources that stop the run
@pytest.mark.parametrize("source", quiescent.SOURCES)
def test_a_missing_source_stops_the_run(tree, source):
    (tree / source).unlink()
    with pytest.raises(quiescent.BudgetError, match=re.escape(source)):
        quiescent.budget(tree)


def test_a_cell_missing_from_the_leakage_table_stops_the_run(tree):
    path = tree / quiescent.LEAKAGE
    path.write_text("".join(row for row in path.read_text().splitlines(keepends=True)
                            if not row.startswith("lvt_clock_gate,")))
    with pytest.raises(quiescent.BudgetError, match="lvt_clock_gate"):
        quiescent.budget(tree)


@pytest.mark.parametrize("source, old, new", [
    (quiescent.LEAKAGE, "lvt_nor2,!A&B,ff_hot,1.54995", "lvt_nor2,!A&B,ff_hot,1.5499S"),
    (quiescent.SIZING, "| 11.4 | 8.41 | 114 |", "| 11,4 | 8.41 | 114 |"),
    (quiescent.CELL_DATASHEET, "| lvt_clock_gate | CLK to GCLK | 5.04 |", "| lvt_clock_gate | CLK to GCLK | 5.O4 |"),
    (quiescent.CONTROL_DATASHEET, "| pass | 1 | 16 |", "| pass | 1 | l6 |"),
])
def test_a_garbled_number_stops_the_run(tree, source, old, new):
    edit(tree, source, old, new)
    with pytest.raises(quiescent.BudgetError, match="is not a number"):
        quiescent.budget(tree)


# corners outside the row
@pytest.mark.parametrize("supply, corner", [({"sf_cold": 2.40, "fs_hot": 10.09}, "fs_hot"),
                                            ({"sf_cold": 10.09, "fs_hot": 2.40}, "sf_cold")])
def test_the_report_names_the_comparator_where_it_draws_most_outside_the_row(committed, monkeypatch, supply, corner):
    inputs = dict(quiescent.COMPARATOR, supply_ua={"tt": 4.45, "ss": 3.43, "ff_hot": 7.74, **supply})
    monkeypatch.setattr(quiescent, "COMPARATOR", inputs)
    text = quiescent.report(committed)
    assert "not computed at sf_cold and fs_hot" in text
    assert f"comparator alone draws 10.09 uA at {corner}, over the row's 10 uA" in text


def test_a_comparator_within_the_row_outside_its_corners_is_not_called_over(committed, monkeypatch):
    inputs = dict(quiescent.COMPARATOR, supply_ua={"tt": 4.45, "ss": 3.43, "ff_hot": 7.74, "fs_hot": 9.99})
    monkeypatch.setattr(quiescent, "COMPARATOR", inputs)
    assert "draws 9.99 uA at fs_hot, within the row's 10 uA" in quiescent.report(committed)
