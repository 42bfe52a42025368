import os
import re
import subprocess
from pathlib import Path

import pytest

from yanlay import build, decks

ROOT = Path(__file__).resolve().parent.parent


def offset_with_series_source(folder, millivolts):
    """Run the offset bench on the schematic with a source of millivolts between the INP pin and the gate."""
    build.write("comparator", folder / "build/comparator")
    deck = decks.rewrite((ROOT / "benches/offset.sp").read_text(), "tt", [],
                         folder / "build/comparator/comparator.spice")
    instance = "Xdut VIN VSS CLK INP INN UP UP_B comparator"
    assert instance in deck
    deck = deck.replace(instance, f"Xdut VIN VSS CLK INP_GATE INN UP UP_B comparator\nVshift INP_GATE INP {millivolts}m")
    run = folder / "benches"
    run.mkdir()
    (run / "offset.sp").write_text(deck)
    (run / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n")
    result = subprocess.run(["ngspice", "-b", "offset.sp"], cwd=run, capture_output=True, text=True, timeout=600,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(run)))
    values = re.findall(r"^offset_mv = (\S+)", result.stdout, re.M)
    return [float(value) for value in values], result.stdout


@pytest.mark.parametrize("millivolts, expected", [(10, -10.0), (-10, 10.0)])
def test_bench_reads_a_known_series_source(tmp_path, millivolts, expected):
    values, log = offset_with_series_source(tmp_path, millivolts)
    assert len(values) == 1, log[-2000:]
    assert values[0] == pytest.approx(expected, abs=1.0)


def test_bench_prints_nothing_when_the_trip_point_is_out_of_range(tmp_path):
    values, log = offset_with_series_source(tmp_path, 60)
    assert values == []
    assert re.search(r"offset_mv.*failed", log)
