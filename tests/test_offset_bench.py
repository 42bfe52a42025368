import re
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
    return decks.ngspice(run, deck, timeout=600), run


@pytest.mark.parametrize("millivolts, expected", [(10, -10.0), (-10, 10.0)])
def test_bench_reads_a_known_series_source(tmp_path, millivolts, expected):
    log, run = offset_with_series_source(tmp_path, millivolts)
    assert decks.figures(log, ["offset_mv"], run)["offset_mv"] == pytest.approx(expected, abs=1.0)


def test_bench_prints_nothing_when_the_trip_point_is_out_of_range(tmp_path):
    log, run = offset_with_series_source(tmp_path, 60)
    with pytest.raises(decks.RunError, match=f"{re.escape(str(run))} printed no offset_mv"):
        decks.figures(log, ["offset_mv"], run)
    assert re.search(r"offset_mv.*failed", log)
