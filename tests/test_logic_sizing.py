import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/logic_sizing"
SCRIPT = ROOT / "studies/logic_cells/sizing.py"

_spec = importlib.util.spec_from_file_location("sizing", SCRIPT)
sizing = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(sizing)

REFERENCE_KEYS = ["lead_rise0", "tcq_rise0", "lead_fall0", "tcq_fall0"]


def parse(case, expected=REFERENCE_KEYS):
    return sizing.parse((CASES / case).read_text(), expected, case)


# parsing
def test_a_clean_reference_run_gives_its_printed_values():
    values = parse("reference_clean.txt")
    assert values == {"lead_rise0": 4.9989e-07, "tcq_rise0": 2.453e-09, "lead_fall0": 4.99777e-07,
                      "tcq_fall0": 2.787e-09}


def test_measure_lines_are_not_taken_for_printed_values():
    values = parse("reference_clean.txt")
    assert "edge_rise0" not in values and "out_fall0" not in values


@pytest.mark.parametrize("case, message", [
    ("reference_truncated.txt", "left lead_fall0, tcq_fall0 unparsed"),
    ("reference_garbled.txt", "tcq_fall0 = 2.787000e-0g, which is not a number"),
    ("reference_failed_measure.txt", "printed an error: Error: measure  out_fall0"),
])
def test_a_faulty_run_fails(case, message):
    with pytest.raises(sizing.RunError, match=message):
        parse(case)


def test_a_value_printed_twice_differently_fails():
    text = (CASES / "reference_clean.txt").read_text() + "tcq_rise0 = 2.454000e-09\n"
    with pytest.raises(sizing.RunError, match="tcq_rise0 twice"):
        sizing.parse(text, REFERENCE_KEYS, "twice")


def test_a_printed_nan_fails():
    with pytest.raises(sizing.RunError, match="not finite"):
        sizing.parse("tcq_rise0 = nan\n", ["tcq_rise0"], "nan")


def test_a_failed_ngspice_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sizing, "WORK", tmp_path)
    deck = (["* no such subcircuit", "x1 a b no_such_cell", ".control", "op", "print v(a)", ".endc", ".end"],
            ["value"])
    with pytest.raises(sizing.RunError, match="ended with code"):
        sizing.run("broken", deck)
    # no run.log, so a later study does not read the failed run back
    assert (tmp_path / "broken/failed.log").is_file()
    assert not (tmp_path / "broken/run.log").exists()


# worst state
def test_worst_picks_the_greatest_in_either_order():
    assert sizing.worst({"A=0": 1e-9, "A=1": 2e-9}) == ("A=1", 2e-9)
    assert sizing.worst({"A=1": 2e-9, "A=0": 1e-9}) == ("A=1", 2e-9)


def test_worst_keeps_the_first_of_equal_states():
    assert sizing.worst({"A=1": 2e-9, "A=0": 2e-9}) == ("A=1", 2e-9)


@pytest.mark.parametrize("values", [{}, {"A=0": float("nan"), "A=1": 1e-9}])
def test_worst_of_nothing_or_of_no_number_fails(values):
    with pytest.raises(ValueError):
        sizing.worst(values)


# capture, settling and limits
@pytest.mark.parametrize("direction, at_limit, at_end, expected", [
    ("rise", 0.3501, 0.7, True),
    ("rise", 0.3499, 0.7, False),
    ("rise", 0.3501, 0.3499, False),
    ("fall", 0.3499, 0.0, True),
    ("fall", 0.3501, 0.0, False),
    ("fall", 0.3499, 0.3501, False),
])
def test_capture_needs_q_past_mid_rail_at_the_limit_and_the_end(direction, at_limit, at_end, expected):
    assert sizing.captured(direction, at_limit, at_end, 0.7) is expected


def test_leakage_settles_within_the_tolerance_only():
    assert sizing.settled(1.029e-9, 1e-9, 0.03)
    assert not sizing.settled(1.031e-9, 1e-9, 0.03)
    assert not sizing.settled(0.969e-9, 1e-9, 0.03)


def test_a_figure_at_its_limit_is_met_and_just_past_it_missed():
    assert sizing.verdict(50e-9, sizing.TIMING_LIMIT) == "met"
    assert sizing.verdict(50.01e-9, sizing.TIMING_LIMIT) == "missed"
    assert sizing.verdict(15.01e-9, sizing.LEAKAGE_LIMIT) == "missed"


# search
def threshold(limits, calls=None):
    """An evaluate that passes at or above each key's limit, with the argument as the value."""
    def evaluate(trials):
        if calls is not None:
            calls.append(trials)
        return {name: [(argument >= limits[name], argument) for argument in arguments]
                for name, arguments in trials.items()}
    return evaluate


def test_search_finds_each_threshold_within_the_resolution():
    found = sizing.search(threshold({"rise": 31.3, "fall": 76.1}), {"rise": (-250, 500, 499), "fall": (-250, 500, 498)},
                          resolution=0.5)
    for name, limit in (("rise", 31.3), ("fall", 76.1)):
        argument, value = found[name]
        assert limit <= argument <= limit + 0.5
        assert value == argument


def test_search_tries_the_low_end_once():
    calls = []
    sizing.search(threshold({"rise": 0.3}, calls), {"rise": (0, 1, 1)}, resolution=0.25, points=1)
    assert calls == [{"rise": [0, 0.5]}, {"rise": [0.25]}]


def test_search_stops_at_the_resolution_and_one_step_past_it_goes_on():
    calls = []
    sizing.search(threshold({"rise": 0.3}, calls), {"rise": (0, 1, 1)}, resolution=0.5, points=1)
    assert len(calls) == 1
    calls.clear()
    sizing.search(threshold({"rise": 0.3}, calls), {"rise": (0, 1, 1)}, resolution=0.4999, points=1)
    assert len(calls) == 2


def test_search_within_its_round_limit_passes_and_one_round_short_fails():
    brackets = {"rise": (0, 1, 1)}
    assert sizing.search(threshold({"rise": 0.3}), brackets, resolution=0.25, points=1, limit=2)["rise"][0] == 0.5
    with pytest.raises(sizing.SearchError, match="not within 0.25 after 1 rounds"):
        sizing.search(threshold({"rise": 0.3}), brackets, resolution=0.25, points=1, limit=1)


def test_search_fails_where_the_low_end_passes():
    with pytest.raises(sizing.SearchError, match="lowest argument -250 already passes"):
        sizing.search(threshold({"rise": -300}), {"rise": (-250, 500, 499)}, resolution=0.5)


def test_search_fails_on_a_pass_below_a_fail():
    def evaluate(trials):
        return {name: [(index == 1, argument) for index, argument in enumerate(arguments)]
                for name, arguments in trials.items()}
    with pytest.raises(sizing.SearchError, match="not monotonic"):
        sizing.search(evaluate, {"rise": (0, 1, 1)}, resolution=0.01, points=3)


@pytest.mark.parametrize("outcomes", [{}, {"rise": [(False, 0.0)]}])
def test_search_fails_on_missing_outcomes(outcomes):
    with pytest.raises(sizing.SearchError, match="trials gave"):
        sizing.search(lambda trials: outcomes, {"rise": (0, 1, 1)}, resolution=0.01, points=3)


# variants
def test_the_stack_variant_puts_two_short_pmos_in_series_for_each():
    ports, devices, note = sizing.cell_devices("lvt_nand2", sizing.STACK)
    _, plain, _ = sizing.cell_devices("lvt_nand2", "1")
    assert note == "no layout"
    pmos = [device for device in devices if sizing.is_pmos(device)]
    nmos = [device for device in devices if not sizing.is_pmos(device)]
    assert nmos == [device for device in plain if not sizing.is_pmos(device)]
    assert len(pmos) == 2 * sum(sizing.is_pmos(device) for device in plain)
    assert {device.l for device in pmos} == {0.35}
    for original in (device for device in plain if sizing.is_pmos(device)):
        first, second = (device for device in pmos if device.name.startswith(f"{original.name}_"))
        assert (first.drain, first.source) == (original.drain, second.drain)
        assert second.source == original.source
        assert first.gate == second.gate == original.gate
        assert first.source not in ports and sum(first.source in (d.drain, d.source) for d in devices) == 2


def test_a_length_variant_sets_every_pmos_and_no_nmos():
    _, devices, _ = sizing.cell_devices("lvt_inverter_1", "0.5")
    assert {(sizing.is_pmos(device), device.l) for device in devices} == {(True, 0.5), (False, 0.15)}


# flop faults
def fake_run(reference, rounds):
    def run(name, deck):
        _, expected = deck
        if name.endswith("reference"):
            return reference
        return {item: rounds(item) for item in expected}
    return run


def test_a_flop_that_drops_its_preset_before_the_edge_is_a_fault(monkeypatch):
    reference = {"lead_rise0": 2e-7, "tcq_rise0": 3e-9, "lead_fall0": 2e-7, "tcq_fall0": -3.8e-7}
    monkeypatch.setattr(sizing, "run", fake_run(reference, None))
    assert sizing.flop_timing("1", "fs_hot") == {"fault": "Q drops the stored 1 380 ns before the tested CLK edge"}


def test_a_flop_whose_q_falls_with_d_still_high_is_a_fault(monkeypatch):
    reference = {"lead_rise0": 2e-7, "tcq_rise0": 3e-9, "lead_fall0": 2e-7, "tcq_fall0": 4e-9}
    # Q low everywhere: every rising trial fails, every falling one passes, even at the lowest lead
    monkeypatch.setattr(sizing, "run", fake_run(reference, lambda item: 1e-7 if item.startswith("lead") else 0.0))
    assert sizing.flop_timing("1", "fs_hot") == {
        "fault": "Q leaves 1 at the CLK edge although D changes only 100 ns later"}


def test_a_run_with_the_same_deck_and_a_log_is_read_back(tmp_path, monkeypatch):
    monkeypatch.setattr(sizing, "WORK", tmp_path)
    deck = (["* reread", ".end"], REFERENCE_KEYS)
    folder = tmp_path / "reread"
    folder.mkdir()
    (folder / "deck.spice").write_text("* reread\n.end\n")
    (folder / "run.log").write_text((CASES / "reference_clean.txt").read_text())
    monkeypatch.setattr(sizing.subprocess, "run", lambda *args, **kwargs: pytest.fail("ngspice ran again"))
    assert sizing.run("reread", deck)["tcq_fall0"] == 2.787e-09
