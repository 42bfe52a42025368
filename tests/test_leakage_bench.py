import os
import re
import subprocess
from pathlib import Path

import pytest

from yanlay import build, decks

ROOT = Path(__file__).resolve().parent.parent
INSTANCE = "Xdut VIN VSS CLK INP INN UP UP_B comparator"


def start(folder, netlist, extra):
    """Start the leakage bench on the schematic at tt, with extra lines after the cell's instance."""
    deck = decks.rewrite((ROOT / "benches/leakage.sp").read_text(), "tt", [], netlist)
    assert INSTANCE in deck
    folder.mkdir()
    (folder / "leakage.sp").write_text(deck.replace(INSTANCE, "\n".join([INSTANCE, *extra])))
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n")
    return subprocess.Popen(["ngspice", "-b", "leakage.sp"], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))


def figures(run):
    log = run.communicate(timeout=600)[0]
    found = dict(re.findall(r"^(leak_clk_high_ua|leak_clk_low_ua) = (\S+)$", log, re.M))
    assert sorted(found) == ["leak_clk_high_ua", "leak_clk_low_ua"], log[-2000:]
    return {name: float(value) for name, value in found.items()}


def test_bench_reads_a_known_resistor_across_the_supply(tmp_path):
    netlist = tmp_path / "build/comparator/comparator.spice"
    build.write("comparator", netlist.parent)
    # both runs at once, one ngspice each
    bare = start(tmp_path / "bare", netlist, [])
    loaded = start(tmp_path / "loaded", netlist, ["Rknown VIN VSS 7meg"])
    bare, loaded = figures(bare), figures(loaded)
    for name, value in bare.items():
        assert 0 < value < 0.1, name
        # 0.7 V across 7 MOhm is 0.1 uA
        assert loaded[name] - value == pytest.approx(0.1, abs=1e-3), name
