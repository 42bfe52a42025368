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
