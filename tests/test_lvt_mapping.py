import shutil
from pathlib import Path

import pytest

from yanlay import cosim
from yanlay.cosim import CosimError, Mismatch, Stimulus, Waves

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/lvt_mapping"
LIBRARY = {
    "lvt_inverter_1": ["A", "Y", "VGND", "VNB", "VPB", "VPWR"],
    "lvt_nand2": ["A", "B", "Y", "VGND", "VNB", "VPB", "VPWR"],
    "lvt_flop": ["CLK", "D", "RESET_B", "Q", "VGND", "VNB", "VPB", "VPWR"],
}


# mapped counter
@pytest.fixture(scope="module")
def prepared():
    shutil.rmtree(RUNS, ignore_errors=True)
    return cosim.prepare(RUNS)


def test_counter_maps_to_lvt_logic_cells(prepared):
    mapping, _, reference, _ = prepared
    print(f"\ncounter, {sum(mapping.counts.values())} cells: {mapping.counts}")
    assert set(mapping.counts) <= cosim.LOGIC_CELLS
    assert mapping.counts["lvt_flop"] == 5
    # both saturations reached
    assert reference[:4] == [0, 0, 0, 0]
    assert reference.count(31) >= 3
    assert reference[-1] != 0 and reference[-1] != 31


def cosimulate(prepared, corner):
    mapping, cells, reference, stimulus = prepared
    result = cosim.run_corner(corner, mapping, reference, cells, stimulus, RUNS / corner)
    reading = result.reading
    print(f"\n{corner}: {cosim.describe(result)}; last COUNT crossing {reading.slowest_ns:.1f} ns after the edge "
          f"(period {reading.slowest_period}), last D crossing {reading.slowest_d_ns:.1f} ns "
          f"(period {reading.slowest_d_period}); {result.seconds:.0f} s")
    if result.mismatch is not None:
        pytest.fail(cosim.describe(result))


def test_counter_matches_icarus_at_tt(prepared):
    cosimulate(prepared, "tt")


@pytest.mark.xfail(strict=True, reason="the cells are too slow for 10 MHz at sf_cold: the D input of COUNT_0 "
                   "settles after the edge that should take it in period 4, and COUNT settles up to 76 ns after "
                   "an edge")
def test_counter_matches_icarus_at_sf_cold(prepared):
    cosimulate(prepared, "sf_cold")


# mapping checks
def module(cells, ports=None):
    ports = ports or {"A": {"direction": "input", "bits": [2]}, "B": {"direction": "input", "bits": [3]},
                      "Y": {"direction": "output", "bits": [4]}}
    return {"ports": ports, "cells": cells}


def nand(a, b, y, kind="lvt_nand2"):
    return {"type": kind, "port_directions": {"A": "input", "B": "input", "Y": "output"},
            "connections": {"A": [a], "B": [b], "Y": [y]}}


def test_a_clean_module_passes_the_checks():
    cosim.check_design(module({"g": nand(2, 3, 4)}), "top", {"lvt_nand2"})


def test_a_foreign_cell_fails():
    with pytest.raises(CosimError, match="not lvt logic cells: lvt_isolate_low"):
        cosim.check_design(module({"g": nand(2, 3, 4, "lvt_isolate_low")}), "top", {"lvt_nand2"})


def test_a_constant_fails():
    with pytest.raises(CosimError, match="constant 1"):
        cosim.check_design(module({"g": nand(2, "1", 4)}), "top", {"lvt_nand2"})


def test_an_undriven_net_fails():
    with pytest.raises(CosimError, match="no driver"):
        cosim.check_design(module({"g": nand(2, 9, 4)}), "top", {"lvt_nand2"})


def test_two_drivers_fail():
    with pytest.raises(CosimError, match="drivers"):
        cosim.check_design(module({"g": nand(2, 3, 4), "h": nand(2, 3, 4)}), "top", {"lvt_nand2"})


# converter
def test_the_converter_orders_nodes_as_the_cell_library():
    text = cosim.spice_subcircuit(module({"g": nand(3, 2, 5), "h": nand(5, 5, 4)}), "top", LIBRARY)
    lines = text.splitlines()
    assert lines[1] == ".subckt top A B Y VGND VNB VPB VPWR"
    assert lines[2] == "X0 B A n5 VGND VNB VPB VPWR lvt_nand2"
    assert lines[3] == "X1 n5 n5 Y VGND VNB VPB VPWR lvt_nand2"
    assert lines[4] == ".ends top"


def test_a_bus_becomes_one_node_per_bit():
    ports = {"A": {"direction": "input", "bits": [2]}, "Q": {"direction": "output", "bits": [3, 4]}}
    text = cosim.spice_subcircuit(module({"g": nand(2, 2, 3), "h": nand(2, 3, 4)}, ports), "top", LIBRARY)
    assert ".subckt top A Q_0 Q_1 VGND VNB VPB VPWR" in text
    assert "X1 A Q_0 Q_1 VGND VNB VPB VPWR lvt_nand2" in text


def test_an_unknown_cell_fails_in_the_converter():
    with pytest.raises(CosimError, match="lvt_nand3, which the cell library does not define"):
        cosim.spice_subcircuit(module({"g": nand(2, 3, 4, "lvt_nand3")}), "top", LIBRARY)


def test_a_missing_pin_fails_in_the_converter():
    cell = nand(2, 3, 4)
    del cell["connections"]["B"]
    with pytest.raises(CosimError, match="signal ports A B Y"):
        cosim.spice_subcircuit(module({"g": cell}), "top", LIBRARY)


def test_a_constant_fails_in_the_converter():
    with pytest.raises(CosimError, match="constant 0"):
        cosim.spice_subcircuit(module({"g": nand("0", 3, 4)}), "top", LIBRARY)


def test_the_cell_library_is_read_from_its_subckt_lines():
    text = ".subckt lvt_nand2 A B Y VGND VNB VPB VPWR\nXM1 a b c d m\n.ends lvt_nand2\n"
    assert cosim.library_ports(text) == {"lvt_nand2": LIBRARY["lvt_nand2"]}
    with pytest.raises(CosimError, match="twice"):
        cosim.library_ports(text + text)
    with pytest.raises(CosimError, match="no subcircuit"):
        cosim.library_ports("* nothing here\n")


# stimulus and Icarus output
def test_the_stimulus_needs_one_up_level_per_edge():
    with pytest.raises(CosimError, match="63 characters"):
        Stimulus(up=cosim.UP_PATTERN[:-1])
    with pytest.raises(CosimError, match="start with 00"):
        Stimulus(up="01" + cosim.UP_PATTERN[2:])


def icarus_text(counts, done=True):
    lines = [f"SAMPLE {period} {count:05b}" for period, count in enumerate(counts)]
    return "\n".join(lines + ([f"DONE {len(counts)}"] if done else []))


def test_icarus_samples_read_back():
    assert cosim.icarus_samples(icarus_text([0, 1, 2]), 3) == [0, 1, 2]


@pytest.mark.parametrize("text, error", [
    (icarus_text([0, 1, 2]).replace("00010", "0001x"), "not a number"),
    (icarus_text([0, 1, 2], done=False), "stopped early"),
    (icarus_text([0, 1, 2]).replace("SAMPLE 1", "SAMPLE 0"), "twice"),
    (icarus_text([0, 1, 2]) + "\nsomething else", "do not read"),
])
def test_garbled_icarus_output_fails(text, error):
    with pytest.raises(CosimError, match=error):
        cosim.icarus_samples(text, 3)


# comparison
def test_equal_traces_pass():
    assert cosim.compare([0, 1, 2], [0, 1, 2]) == 3


@pytest.mark.parametrize("first, second, found", [([0, 1, 2], [0, 1, 3], 3), ([0, 1, 3], [0, 1, 2], 2)])
def test_different_traces_fail_in_both_orders(first, second, found):
    with pytest.raises(Mismatch, match=f"period 2: Icarus COUNT {first[2]}, ngspice COUNT {found}") as caught:
        cosim.compare(first, second)
    assert (caught.value.period, caught.value.expected, caught.value.found) == (2, first[2], second[2])


@pytest.mark.parametrize("first, second", [([0, 1, 2], [0, 1]), ([0, 1], [0, 1, 2])])
def test_a_trace_one_period_short_fails(first, second):
    with pytest.raises(Mismatch, match=f"Icarus has {len(first)} periods and ngspice has {len(second)}"):
        cosim.compare(first, second)


# ngspice waveform
TRACES = {"COUNT_0": "COUNT_0", "D_0": "xdut.n7"}


def waves_text(rows):
    header = "time v(count_0) v(xdut.n7)"
    return "\n".join([header] + [" ".join(f"{value:.7e}" for value in row) for row in rows])


def test_a_waveform_reads_back_and_interpolates():
    waves = cosim.parse_waves(waves_text([(0, 0, 0), (1e-9, 0.7, 0.35)]), TRACES)
    assert waves.at("COUNT_0", 0.5e-9) == pytest.approx(0.35)
    assert waves.at("D_0", 1e-9) == pytest.approx(0.35)


@pytest.mark.parametrize("text, error", [
    ("", "empty"),
    ("time v(count_0) v(xdut.n9)\n0 0 0\n1e-9 0 0", "columns"),
    (waves_text([(0, 0, 0)]) + "\n1e-9 0.7", "2 fields where 3"),
    (waves_text([(0, 0, 0)]) + "\n1e-9 0.7 abc", "numbers"),
    (waves_text([(0, 0, 0)]) + "\n1e-9 nan 0", "not finite"),
    (waves_text([(1e-9, 0, 0), (0, 0, 0)]), "back in time"),
    (waves_text([(0, 0, 0)]), "fewer than two"),
])
def test_a_garbled_waveform_fails(text, error):
    with pytest.raises(CosimError, match=error):
        cosim.parse_waves(text, TRACES)


def count_waves(levels, vdd=0.7, stop=400e-9):
    """COUNT_0..4 as steps of the given counts, one per 100 ns period, each change a 1 ns ramp at the edge."""
    times, values = [0.0], {f"COUNT_{bit}": [float(levels[0] >> bit & 1) * vdd] for bit in range(5)}
    for period, count in enumerate(levels[1:], start=1):
        for t in (period * 100e-9, period * 100e-9 + 1e-9):
            times.append(t)
            level = count if t > period * 100e-9 else levels[period - 1]
            for bit in range(5):
                values[f"COUNT_{bit}"].append(float(level >> bit & 1) * vdd)
    times.append(stop)
    for name in values:
        values[name].append(values[name][-1])
    for bit in range(5):
        values[f"D_{bit}"] = values[f"COUNT_{bit}"]
    return Waves(list(values), times, values)


def test_counts_are_read_just_before_each_edge():
    stimulus = Stimulus(up="00", periods=3)
    reading = cosim.read_counts(count_waves([0, 5, 31, 31]), stimulus, 0.7)
    assert reading.counts == [0, 5, 31]
    assert reading.slowest_ns == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("volts, count", [(0.351, 1), (0.349, 0)])
def test_a_bit_is_read_against_half_vdd(volts, count):
    stimulus = Stimulus(up="", periods=1)
    names = [f"COUNT_{bit}" for bit in range(5)]
    values = {name: [0.0, 0.0] for name in names}
    values["COUNT_0"] = [volts, volts]
    assert cosim.read_counts(Waves(names, [0.0, 100e-9], values), stimulus, 0.7).counts == [count]


def test_a_waveform_that_ends_before_the_last_sample_fails():
    stimulus = Stimulus(up="00", periods=3)
    with pytest.raises(CosimError, match="before the last sample"):
        cosim.read_counts(count_waves([0, 5, 31], stop=250e-9), stimulus, 0.7)


def test_a_late_bit_is_timed_against_the_sample():
    stimulus = Stimulus(up="00", periods=3)
    # COUNT_0 should rise at 200 ns and rises only at 300 ns
    late = cosim.settling_miss(count_waves([0, 0, 0, 1]), stimulus, 0.7, 2, 1)
    assert [item.bit for item in late] == ["COUNT_0"]
    assert late[0].q_after_sample_ns == pytest.approx(1.5, abs=0.01)
    assert late[0].d_after_edge_ns is None


# ngspice run
def test_a_failed_ngspice_run_fails(tmp_path):
    deck = "broken deck\nX1 a b missing_cell\n.tran 1n 10n\n.end\n"
    with pytest.raises(CosimError, match="ngspice"):
        cosim.ngspice(tmp_path / "run", deck)


@pytest.mark.parametrize("line", ["Error: no such vector v(count_9)", "doAnalyses: TRAN:  Timestep too small",
                                  "tran simulation(s) aborted"])
def test_an_ngspice_error_line_fails(line):
    with pytest.raises(CosimError, match="ngspice error"):
        cosim.check_log(f"Circuit: counter\n{line}\nngspice-45 done\n", "run.log")


def test_a_clean_ngspice_log_passes():
    cosim.check_log("Circuit: counter\nNo. of Data Rows : 6512\nngspice-45 done\n", "run.log")


def test_an_ngspice_run_needs_a_fresh_folder(tmp_path):
    (tmp_path / "run").mkdir()
    (tmp_path / "run/deck.sp").write_text("old")
    with pytest.raises(CosimError, match="fresh folder"):
        cosim.ngspice(tmp_path / "run", "* deck\n.end\n")


def test_the_deck_runs_one_thread(prepared, tmp_path):
    mapping, cells, _, stimulus = prepared
    library = cosim.library_ports(Path(cells).read_text())
    subcircuit = tmp_path / "counter.spice"
    subcircuit.write_text(cosim.spice_subcircuit(mapping.module, "counter", library))
    library.update(cosim.library_ports(subcircuit.read_text()))
    deck = cosim.spice_deck(cosim.corner("sf_cold"), cells, subcircuit, stimulus, library,
                            cosim.probes(mapping.module))
    assert "set num_threads=1" in deck
    assert " sf\n" in deck and ".temp 0\n" in deck and "Vsupply vpwr 0 0.665" in deck
    assert " m=" not in subcircuit.read_text().lower()


def test_an_unknown_corner_fails():
    with pytest.raises(CosimError, match="no corner hot"):
        cosim.corner("hot")
