import os
import subprocess

from yanlay.build import magicrc
from yanlay.magic import Layout, Rect


def test_subcell_is_placed_where_asked(tmp_path):
    child = Layout("unit")
    child.paint("m1", Rect(0, 0, 1, 1))
    parent = Layout("holder")
    parent.place("unit", 2.0, 3.0, "unit_0")
    parent.paint("m2", Rect(0, 0, 0.5, 0.5))
    parent.label("A", "m2", Rect(0, 0, 0.5, 0.5), 1)
    script = child.tcl() + parent.tcl() + "quit -noprompt\n"
    (tmp_path / "run.tcl").write_text(script)
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), "run.tcl"], cwd=tmp_path,
                   check=True, capture_output=True, timeout=120, stdin=subprocess.DEVNULL, env=dict(os.environ))
    text = (tmp_path / "holder.mag").read_text()
    assert any(line.split() == ["use", "unit", "unit_0"] for line in text.splitlines())
    transform = next(line for line in text.splitlines() if line.startswith("transform"))
    # the .mag file counts in 10 nm steps, so 2 um is 200 and 3 um is 300
    assert transform.split()[1:] == ["1", "0", "200", "0", "1", "300"]
    assert "rlabel metal2 0 0 50 50 0 A" in text and "port 1" in text
