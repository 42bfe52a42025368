import re
import subprocess

import pytest

from yanlay import tech
from yanlay.build import magicrc
from yanlay.cells import comparator
from yanlay.mos import device_strip

# L of an odd and an even multiple of 5 nm, for each kind
LENGTHS = [("n", 1.875), ("n", 1.88), ("n", 1.555), ("n", 0.155), ("n", 0.16), ("p", 0.355), ("p", 0.36)]


def magic_drc(folder, strips):
    script = ""
    for strip in strips:
        if strip.kind == "p":
            strip.layout.paint("nwell", strip.layout.bbox().grown(0.4))
        script += strip.layout.tcl()
        script += f"load {strip.name}\nselect top cell\ndrc on\ndrc check\ndrc catchup\n"
        script += f'puts "count {strip.name} [drc list count total]"\n'
    (folder / "drc.tcl").write_text(script + "quit -noprompt\n")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), "drc.tcl"], cwd=folder,
                            capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL)
    return dict(re.findall(r"^count (\S+) (\d+)$", result.stdout, re.M)), result.stdout


def test_odd_and_even_lengths_draw_clean(tmp_path):
    strips = [device_strip(f"grid{index}", kind, 0.845, l, 2, "D", "G", "S", "B")
              for index, (kind, l) in enumerate(LENGTHS)]
    counts, log = magic_drc(tmp_path, strips)
    assert counts == {strip.name: "0" for strip in strips}, log[-3000:]


@pytest.mark.parametrize("kind, l", LENGTHS)
def test_gate_contact_sits_on_the_grid_within_half_a_step_of_the_middle(kind, l):
    strip = device_strip("grid", kind, 0.84, l, 1, "D", "G", "S", "B")
    cuts = [rect for layer, rect in strip.layout.shapes if layer == "pc"]
    assert len(cuts) == 1
    middle = strip.gate_x(0) + l / 2
    centre = (cuts[0].x0 + cuts[0].x1) / 2
    assert abs(centre - middle) <= tech.GRID / 2 + 1e-9
    for value in (cuts[0].x0, cuts[0].x1):
        assert abs(value / tech.GRID - round(value / tech.GRID)) < 1e-6


def test_comparator_with_odd_lengths_writes_its_tcl():
    cell = comparator.build({"pair": (3.0, 1.875, 4), "latch_n": (0.84, 1.555, 1)})
    assert "nfetlvt" in cell.layout.tcl()


def test_length_off_the_grid_is_a_rule_error():
    with pytest.raises(tech.RuleError, match="grid"):
        device_strip("grid", "n", 0.84, 1.8725, 1, "D", "G", "S", "B")
