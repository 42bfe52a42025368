"""Widest gap between the cuts of rings drawn by yanlay.guardring and written by Magic.

Run from the project's root with an interpreter that has the klayout module:
$PYTHON_EXE studies/ring_check/cut_gaps.py. It works in build/studies/ring_check.
"""

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from yanlay.guardring import Ring  # noqa: E402
from yanlay.magic import Rect  # noqa: E402

WORK = ROOT / "build/studies/ring_check"
SIZES = [(round(2.0 + step * 0.035, 3), round(1.5 + step * 0.045, 3)) for step in range(40)]
CUTS = {"licon": (66, 44), "mcon": (67, 44)}
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc")


def closes(cuts, grow):
    merged = cuts.sized(grow).merged()
    return merged.count() == 1 and next(iter(merged.each())).holes() == 1


def widest_gap(cuts):
    """Twice the least growth, in nm, that joins the cuts into one loop."""
    low, high = 0, 1000
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (low, middle) if closes(cuts, middle) else (middle, high)
    return 2 * high


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    script = ["drc off"]
    for index, (width, height) in enumerate(SIZES):
        for kind in ("psub", "nwell"):
            ring = Ring(kind, Rect(0, 0, width, height), "VSS", f"{kind}_{index}")
            script += [ring.layout.tcl(), f"gds write {ring.name}.gds"]
    (WORK / "rings.tcl").write_text("\n".join(script) + "\nquit -noprompt\n")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "rings.tcl"], cwd=WORK, check=True,
                   capture_output=True, stdin=subprocess.DEVNULL, timeout=600)
    widest = {name: (0, None) for name in CUTS}
    for gds in sorted(WORK.glob("*.gds")):
        layout = db.Layout()
        layout.read(str(gds))
        top = layout.top_cell()
        for name, (layer, datatype) in CUTS.items():
            gap = widest_gap(db.Region(top.begin_shapes_rec(layout.layer(layer, datatype))))
            if gap > widest[name][0]:
                widest[name] = (gap, gds.stem)
    print(f"{len(SIZES) * 2} rings, inner boxes from {SIZES[0][0]} x {SIZES[0][1]} to {SIZES[-1][0]} x {SIZES[-1][1]} um")
    for name, (gap, ring) in widest.items():
        print(f"{name}: widest gap {gap / 1000:.3f} um, in {ring}")


if __name__ == "__main__":
    main()
