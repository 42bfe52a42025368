import subprocess
import sys


def test_half_width_input_halves_one_side_in_both_views(patched_copy):
    copy = patched_copy("half_width_input")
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
