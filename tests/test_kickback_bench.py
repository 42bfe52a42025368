from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from yanlay import build, decks

ROOT = Path(__file__).resolve().parent.parent
INSTANCE = "Xdut VIN VSS CLK INP INN UP UP_B comparator"
EDGES = (250, 350, 450, 550)
NAMES = [f"{pin}_{half}_{edge}ns_fc" for pin in ("inn", "inp") for half in ("kickback", "reset") for edge in EDGES]
NAMES += ["kickback_inn_fc", "reset_inn_fc", "kickback_inp_fc", "reset_inp_fc", "swap_inn_fc", "swap_inp_fc"]

# 20 fF to a node that rises 0.5 V on each falling CLK edge and drops back on each rising edge
KNOWN_FARADS = 20e-15
KNOWN_STEP = 0.5
KNOWN_CAPACITOR = ["Cknown INN STEP 20f", "Vstep STEP 0 pulse(0 0.5 50n 100p 100p 49.9n 100n)"]


def schematic(tmp_path):
    netlist = tmp_path / "build/comparator/comparator.spice"
    build.write("comparator", netlist.parent)
    return netlist


def deck(netlist, extra=()):
    """The kickback bench on the schematic at tt, with extra lines after the cell's instance."""
    text = decks.rewrite((ROOT / "benches/kickback.sp").read_text(), "tt", [], netlist)
    assert INSTANCE in text
    return text.replace(INSTANCE, "\n".join([INSTANCE, *extra]))


def run(folder, text):
    return decks.figures(decks.ngspice(folder, text, 600), NAMES, folder)


def fc(volts):
    """The charge in fC that the known capacitor takes for a step of volts across it."""
    return KNOWN_FARADS * volts * 1e15


def worst(figures, pin, half):
    return max((figures[f"{pin}_{half}_{edge}ns_fc"] for edge in EDGES), key=abs)


def test_known_capacitor_moves_the_inn_figures_by_its_charge(tmp_path):
    netlist = schematic(tmp_path)
    # both runs at once, one ngspice each
    with ThreadPoolExecutor(2) as pool:
        bare = pool.submit(run, tmp_path / "bare", deck(netlist))
        loaded = pool.submit(run, tmp_path / "loaded", deck(netlist, KNOWN_CAPACITOR))
        bare, loaded = bare.result(), loaded.result()

    # The step pulls 10 fC out of INN while CLK is low, which the source sees as
    # less charge into the pin, and puts it back while CLK is high. The 10 mV
    # swap of INN in each reset half charges the capacitor as well, falling
    # after the decisions at 250 and 450 ns and rising after the other two.
    for edge, swap in zip(EDGES, (-0.01, 0.01, -0.01, 0.01)):
        kickback = f"inn_kickback_{edge}ns_fc"
        reset = f"inn_reset_{edge}ns_fc"
        assert loaded[kickback] - bare[kickback] == pytest.approx(-fc(KNOWN_STEP), abs=0.05), kickback
        assert loaded[reset] - bare[reset] == pytest.approx(fc(KNOWN_STEP + swap), abs=0.05), reset
        for half in ("kickback", "reset"):
            name = f"inp_{half}_{edge}ns_fc"
            assert loaded[name] == pytest.approx(bare[name], abs=0.05), name
    assert loaded["swap_inn_fc"] - bare["swap_inn_fc"] == pytest.approx(fc(-0.01), abs=0.05)
    assert loaded["swap_inp_fc"] == pytest.approx(bare["swap_inp_fc"], abs=0.05)

    # headline figures, the larger magnitude over the four decisions
    for figures in (bare, loaded):
        for pin in ("inn", "inp"):
            assert figures[f"kickback_{pin}_fc"] == worst(figures, pin, "kickback")
            assert figures[f"reset_{pin}_fc"] == worst(figures, pin, "reset")


def test_a_failed_measure_leaves_its_figures_missing(tmp_path):
    measure = "meas tran inn_reset_550 integ i(vsense_inn) from=600n to=650n"
    text = deck(schematic(tmp_path))
    assert measure in text
    # An integ window past the end of the run reads 0 rather than failing, so we
    # fail this measure by pointing it at a source that is not there.
    text = text.replace(measure, "meas tran inn_reset_550 integ i(vmissing) from=600n to=650n")
    folder = tmp_path / "failed"
    # The lines that use the measure print errors, which void the run.
    with pytest.raises(decks.RunError, match="inn_reset_550"):
        decks.ngspice(folder, text, 600)
    log = (folder / "run.log").read_text()
    assert "inn_reset_550 integ i(vmissing) from=600n to=650n failed" in log
    decks.figures(log, ["kickback_inn_fc", "inn_reset_450ns_fc"], folder)
    for name in ("inn_reset_550ns_fc", "reset_inn_fc"):
        with pytest.raises(decks.RunError, match=name):
            decks.figures(log, [name], folder)
