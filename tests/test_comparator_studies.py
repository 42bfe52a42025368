import importlib.util
import json
import sys
from pathlib import Path

import pytest

from yanlay import decks

ROOT = Path(__file__).resolve().parent.parent
STUDIES = ROOT / "studies/comparator_sizing"


def load(name):
    sys.path.insert(0, str(STUDIES))
    spec = importlib.util.spec_from_file_location(name, STUDIES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


nmos = load("nmos_regeneration")
delay_study = load("delay_study")
offset_study = load("offset_study")

# log lines as ngspice-45 prints them
UNSETTLED = ("Error: measure  up_fall  trig(TARG) : out of interval\n"
             'Error: RHS "max(max(up_rise, down_fall), max(up_fall, down_rise)) * 1e9" invalid\n')
NO_TRIP = "Error: measure  delay_ns  when(WHEN) : out of interval\n"
OTHER = "Error: unknown model sky130_fd_pr__nfet_01v8_lvt\n"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


# netlists
@pytest.mark.parametrize("topology", nmos.TOPOLOGIES)
def test_every_topology_has_the_cells_ports_and_kit_devices_only(topology):
    text = nmos.netlist(topology)
    assert text.splitlines()[0] == ".subckt comparator VIN VSS CLK INP INN UP UP_B"
    assert text.rstrip().endswith(".ends comparator")
    for fields in devices(text):
        assert fields[5] in (nmos.NMOS, nmos.PMOS), fields
        assert fields[4] == ("VSS" if fields[5] == nmos.NMOS else "VIN"), fields


def test_the_cross_pair_is_fed_from_the_opposite_side():
    # INP above INN pulls DIP down first, so CLEAR_B must discharge into DIP and UP fall
    cross = {fields[0]: fields[1:4] for fields in devices(nmos.netlist("cross_on_first_stage"))}
    assert cross["XMX2_0"] == ["CLEAR_B", "SET_B", "DIP"]
    assert cross["XMX1_0"] == ["SET_B", "CLEAR_B", "DIN"]


def test_sizes_and_wiring_change_what_they_name():
    text = nmos.netlist("isolated", {"keeper": [0.84, 1.0, 3]}, wire=6e-15)
    keepers = [fields for fields in devices(text) if fields[0].startswith("XMK1_")]
    assert len(keepers) == 3 and all(fields[6:8] == ["L=1.0", "W=0.84"] for fields in keepers)
    assert "Cwire0 DIP VSS 6e-15" in text


def test_an_unknown_topology_fails():
    with pytest.raises(ValueError, match="unknown topology"):
        nmos.netlist("strongarm")


# reading the delay bench
def fake_run(monkeypatch, log, fails):
    def ngspice(place, text, timeout=900):
        Path(place).mkdir(parents=True, exist_ok=True)
        (Path(place) / "run.log").write_text(log)
        if fails:
            raise decks.RunError(f"the run in {place} printed an ngspice error")
        return log
    monkeypatch.setattr(nmos.decks, "ngspice", ngspice)


def test_an_output_that_never_settles_reads_as_no_decision(tmp_path, monkeypatch):
    fake_run(monkeypatch, UNSETTLED, fails=True)
    assert nmos.run(tmp_path, tmp_path / "comparator.spice", "ss", "delay.sp") == "no settled decision"


def test_the_same_decision_at_both_ends_reads_as_no_trip_point(tmp_path, monkeypatch):
    fake_run(monkeypatch, NO_TRIP, fails=False)
    assert nmos.run(tmp_path, tmp_path / "comparator.spice", "ss", "delay.sp") == "no trip point within 40 mV"


def test_any_other_error_stops_the_study(tmp_path, monkeypatch):
    fake_run(monkeypatch, OTHER, fails=True)
    with pytest.raises(decks.RunError):
        nmos.run(tmp_path, tmp_path / "comparator.spice", "tt", "delay.sp")


def test_a_leakage_run_without_its_figures_fails(tmp_path, monkeypatch):
    fake_run(monkeypatch, UNSETTLED + "leak_clk_high_ua = 0.2\n", fails=True)
    with pytest.raises(decks.RunError):
        nmos.run(tmp_path, tmp_path / "comparator.spice", "tt", "leakage.sp")


def test_a_garbled_figure_fails(tmp_path, monkeypatch):
    log = "delay_ns = 12.5\nenergy_fj = 9x\ncurrent_ua = 1.2\nloser_low_v = 0.5\n"
    fake_run(monkeypatch, log, fails=False)
    with pytest.raises(decks.RunError, match="energy_fj"):
        nmos.run(tmp_path, tmp_path / "comparator.spice", "tt", "delay.sp")


def test_the_delay_study_voids_only_an_unsettled_run(tmp_path, monkeypatch, capsys):
    fake_run(monkeypatch, UNSETTLED, fails=True)
    assert delay_study.measure(tmp_path / "unsettled", "", ("delay_ns",)) is None
    assert "no settled decision" in capsys.readouterr().out
    fake_run(monkeypatch, OTHER, fails=True)
    with pytest.raises(decks.RunError):
        delay_study.measure(tmp_path / "other", "", ("delay_ns",))


# the offset study at a corner
def recorded_run(monkeypatch, log):
    """Stands in for ngspice, printing log, and keeps the folder and deck of the run."""
    seen = {}

    def ngspice(place, text, timeout=900):
        seen["place"], seen["lines"] = Path(place), text.splitlines()
        return log
    monkeypatch.setattr(delay_study.decks, "ngspice", ngspice)
    return seen


def test_an_offset_run_at_a_corner_loads_its_mismatch_section_temperature_and_supply(tmp_path, monkeypatch):
    seen = recorded_run(monkeypatch, "offset_mv = -2.5\n")
    assert offset_study.offset(tmp_path, 8, "fs_hot") == -2.5
    assert seen["place"] == tmp_path / "fs_hot_seed8"
    lines = seen["lines"]
    assert any(line.endswith("sky130.lib.spice fs_mm") for line in lines)
    assert ".option seed=8" in lines and ".temp 85" in lines and ".param vdd=0.735" in lines
    assert ".param vdd=0.7" not in lines


def test_an_offset_run_at_tt_keeps_its_folder_and_supply(tmp_path, monkeypatch):
    seen = recorded_run(monkeypatch, "offset_mv = 1.25\n")
    assert offset_study.offset(tmp_path, 3) == 1.25
    assert seen["place"] == tmp_path / "seed3"
    assert ".param vdd=0.7" in seen["lines"]


def test_an_offset_run_without_a_trip_point_is_void(tmp_path, monkeypatch):
    fake_run(monkeypatch, "Error: measure  offset_mv  when(WHEN) : out of interval\n", fails=False)
    assert offset_study.offset(tmp_path, 1, "sf_cold") is None


def test_the_offset_summary_needs_two_samples():
    assert offset_study.summary([1.0, None]) == "1 of 2 samples, too few for a sigma"
    assert offset_study.summary([1.0, 3.0, None]) == "2 of 3 samples, mean 2.00 mV, sigma 1.41 mV"


def test_an_unknown_corner_stops_the_offset_study_before_any_build(monkeypatch, tmp_path):
    variants = tmp_path / "variants.json"
    variants.write_text("{}")
    monkeypatch.setattr(offset_study, "extract", lambda *args: pytest.fail("built a variant"))
    monkeypatch.setattr(sys, "argv", ["offset_study.py", str(variants), "2", "tt,fs_cold"])
    with pytest.raises(SystemExit, match="unknown corner fs_cold"):
        offset_study.main()


def test_the_loser_probe_follows_the_benchs_decisions():
    # the delay bench's step is -1 mV at the 250 ns decision, so UP rises and CLEAR_B loses there
    text = (ROOT / "benches/delay.sp").read_text()
    assert "pulse(-1m 1m 125n 1n 1n 99n 200n)" in text
    assert "meas tran loser_clear min v(xdut.clear_b) from=250n to=300n" in nmos.LOSER
    deck = nmos.deck("delay.sp", Path("/runs/comparator.spice"), "tt")
    assert deck.count("echo loser_low_v") == 1


def test_the_variants_files_name_only_known_sizes():
    for name in ("nmos_regeneration.json",):
        for variant in json.loads((STUDIES / name).read_text()).values():
            assert variant["topology"] in nmos.TOPOLOGIES
            assert set(variant.get("sizes", {})) <= set(nmos.SIZES)
    from yanlay.cells import comparator
    for name in ("long_pmos_variants.json", "compact_variants.json", "drive_latch_variants.json"):
        for variant in json.loads((STUDIES / name).read_text()).values():
            assert set(variant) <= set(comparator.SIZES), name
