import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_half_width_input_halves_one_side_in_both_views(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "yanlay", copy / "yanlay")
    patch = (ROOT / "tests/faults/half_width_input.patch").read_text()
    assert patch.lower().startswith("deliberate test bug")
    subprocess.run(["patch", "-p1", "--quiet"], input=patch, text=True, cwd=copy, check=True)
    script = (
        "from yanlay.cells import comparator\n"
        "cell = comparator.build()\n"
        "a = sum(d.w for d in cell.devices if d.gate == 'INP')\n"
        "b = sum(d.w for d in cell.devices if d.gate == 'INN')\n"
        "print(a, b)\n"
    )
    out = subprocess.run([sys.executable, "-c", script], cwd=copy, capture_output=True, text=True, check=True,
                         env={"PYTHONPATH": str(copy), "PATH": "/usr/bin:/bin"}).stdout.split()
    a, b = map(float, out)
    assert a == b / 2
