import re
from pathlib import Path

import pytest

from yanlay import decks

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
KIT_LINE = f".lib {LIBRARY} tt"
INCLUDE = ".include ../build/comparator/comparator.spice"
BODY = "Xdut VIN VSS CLK INP INN UP UP_B comparator\nVsupply VIN 0 {vdd}\n.end\n"


def deck(*lines):
    return "\n".join(["Comparator test deck", *lines, BODY])


def test_kit_line_and_include_are_replaced_in_place():
    text = decks.rewrite(deck(KIT_LINE, INCLUDE), "ff", [".temp 85", ".option seed=3"], "/runs/ff/comparator.spice",
                         library=LIBRARY)
    assert text == deck(f".lib {LIBRARY} ff", ".temp 85", ".option seed=3", ".include /runs/ff/comparator.spice")


def test_library_defaults_to_the_kit_under_pdk_root(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/somewhere/pdk")
    text = decks.rewrite(deck(KIT_LINE, INCLUDE), "tt", [], Path("/runs/tt/comparator.spice"))
    assert text.splitlines()[1] == ".lib /somewhere/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt"
    assert text.splitlines()[2] == ".include /runs/tt/comparator.spice"


@pytest.mark.parametrize("bench", sorted(path.name for path in (ROOT / "benches").glob("*.sp")))
def test_every_bench_can_be_rewritten(bench):
    text = decks.rewrite((ROOT / "benches" / bench).read_text(), "ss", [".temp 27"], "/runs/ss/comparator.spice")
    assert "\n.include /runs/ss/comparator.spice\n" in text
    assert "sky130.lib.spice ss\n.temp 27\n" in text
    assert " tt\n" not in text and "../build/" not in text


@pytest.mark.parametrize("lines, missing", [
    ([INCLUDE], "kit line"),
    ([f".lib {LIBRARY} ss", INCLUDE], "kit line"),
    ([KIT_LINE], "cell include"),
    ([KIT_LINE, ".include ../build/comparator/other.spice"], "cell include"),
])
def test_a_deck_without_the_line_fails(lines, missing):
    with pytest.raises(decks.DeckError, match=f"no {missing}"):
        decks.rewrite(deck(*lines), "tt", [], "/runs/tt/comparator.spice")


def test_a_deck_with_two_kit_lines_fails():
    with pytest.raises(decks.DeckError, match="2 lines"):
        decks.rewrite(deck(KIT_LINE, KIT_LINE, INCLUDE), "tt", [], "/runs/tt/comparator.spice")


# ngspice runs
def divider(*control):
    return "\n".join(["Divider", "vtop top 0 1", "rupper top middle 1k", "rlower middle 0 3k",
                      ".control", "op", "let ratio = v(middle) / v(top)", *control, ".endc", ".end", ""])


def test_a_printed_figure_comes_back(tmp_path):
    folder = tmp_path / "runs/divider"
    log = decks.ngspice(folder, divider("echo ratio = $&ratio"))
    assert decks.figures(log, ["ratio"], folder) == {"ratio": pytest.approx(0.75)}
    assert (folder / "run.log").read_text() == log
    assert "set num_threads=1" in (folder / ".spiceinit").read_text()


def test_an_ngspice_error_fails(tmp_path):
    text = divider("echo ratio = $&ratio").replace("rlower middle 0 3k", "mlower middle top 0 0 nomodel")
    with pytest.raises(decks.RunError, match=f"exited with 1 in {re.escape(str(tmp_path))}"):
        decks.ngspice(tmp_path, text)


def test_an_error_line_fails_even_when_ngspice_exits_cleanly(tmp_path):
    with pytest.raises(decks.RunError, match=f"{re.escape(str(tmp_path))} printed an ngspice error: Error: RHS"):
        decks.ngspice(tmp_path, divider("let twice = absent * 2"))


def test_a_failed_measure_leaves_the_figure_missing(tmp_path):
    log = decks.ngspice(tmp_path, divider("tran 1n 10n", "meas tran ratio when v(middle) = 10"))
    assert re.search(r"ratio.*failed", log)
    with pytest.raises(decks.RunError, match=f"{re.escape(str(tmp_path))} printed no ratio"):
        decks.figures(log, ["ratio"], tmp_path)


@pytest.mark.parametrize("control, message", [
    ([], "printed no ratio"),
    (["echo ratio = $&ratio", "echo ratio = $&ratio"], "printed ratio 2 times"),
    (["echo ratio = 0.7x5"], "printed ratio = '0.7x5', which is not a number"),
    (["echo ratio = nan"], "printed ratio = 'nan', which is not a number"),
])
def test_a_missing_repeated_or_garbled_figure_fails(tmp_path, control, message):
    log = decks.ngspice(tmp_path, divider(*control))
    with pytest.raises(decks.RunError, match=f"{re.escape(str(tmp_path))} {re.escape(message)}"):
        decks.figures(log, ["ratio"], tmp_path)


def test_a_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(decks.RunError, match=f"no ngspice on the PATH to run {re.escape(str(tmp_path))}"):
        decks.ngspice(tmp_path, divider("echo ratio = $&ratio"))


def test_a_run_past_its_time_limit_fails(tmp_path):
    text = divider("tran 1p 1").replace("vtop top 0 1", "vtop top 0 sin(0 1 1g)")
    with pytest.raises(decks.RunError, match=f"ran past 0.5 s in {re.escape(str(tmp_path))}"):
        decks.ngspice(tmp_path, text, timeout=0.5)
    assert (tmp_path / "run.log").is_file()
