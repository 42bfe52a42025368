from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from yanlay import build, decks

ROOT = Path(__file__).resolve().parent.parent
INSTANCE = "Xdut VIN VSS CLK INP INN UP UP_B comparator"
FIGURES = ("leak_clk_high_ua", "leak_clk_low_ua")


def deck(netlist, extra):
    """The leakage bench on the schematic at tt, with extra lines after the cell's instance."""
    text = decks.rewrite((ROOT / "benches/leakage.sp").read_text(), "tt", [], netlist)
    assert INSTANCE in text
    return text.replace(INSTANCE, "\n".join([INSTANCE, *extra]))


def test_bench_reads_a_known_resistor_across_the_supply(tmp_path):
    netlist = tmp_path / "build/comparator/comparator.spice"
    build.write("comparator", netlist.parent)
    extras = {"bare": [], "loaded": ["Rknown VIN VSS 7meg"]}
    # both runs at once, one ngspice each
    with ThreadPoolExecutor(2) as pool:
        logs = {name: pool.submit(decks.ngspice, tmp_path / name, deck(netlist, extra), 600)
                for name, extra in extras.items()}
    bare, loaded = (decks.figures(logs[name].result(), FIGURES, tmp_path / name) for name in extras)
    for name, value in bare.items():
        assert 0 < value < 0.1, name
        # 0.7 V across 7 MOhm is 0.1 uA
        assert loaded[name] - value == pytest.approx(0.1, abs=1e-3), name
