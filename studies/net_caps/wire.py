"""Capacitance of isolated metal1 shapes, from netcaps on Magic's extraction and from the kit's coefficients.

Run from the project's root with python3 studies/net_caps/wire.py. It works in build/studies/net_caps.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from yanlay import build, netcaps  # noqa: E402
from yanlay.magic import Layout, Rect  # noqa: E402

WORK = ROOT / "build/studies/net_caps"
TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.tech")
# Shapes sit 60 um apart, well past the 8 um side halo of the extraction, so that they don't couple.
SHAPES = {"LONG": Rect(0, 0, 100, 1), "SQUARE": Rect(0, 60, 20, 80), "THIN": Rect(0, 140, 200, 140.14)}

# The commands of signoff's own extraction, on the GDS that Magic wrote
EXTRACT = """\
crashbackups stop
drc off
gds read wire.gds
load wire
select top cell
expand
extract style
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o wire.spice
quit -noprompt
"""


def coefficients():
    """Area cap in aF/um2 and perimeter cap in aF/um of metal1 over the substrate, in the default style."""
    section = TECH.read_text().split("\nextract\n", 1)[1].split("\nend\n", 1)[0]
    active, found = True, {}
    for line in section.splitlines():
        fields = line.split()
        if fields[:1] == ["variants"]:
            active = fields[1] == "*" or "()" in fields[1].split(",")
        elif active and fields[:3] in (["defaultareacap", "allm1", "metal1"], ["defaultperimeter", "allm1", "metal1"]):
            found.setdefault(fields[0], float(fields[3]))
    return found["defaultareacap"], found["defaultperimeter"]


def main():
    layout = Layout("wire")
    for port, (net, rect) in enumerate(SHAPES.items(), 1):
        layout.paint("m1", rect)
        layout.label(net, "m1", rect, port)
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / "wire.tcl").write_text(layout.tcl())
    build.run_magic("wire", WORK)
    (WORK / "extract.tcl").write_text(EXTRACT)
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(build.magicrc()), "extract.tcl"],
                            cwd=WORK, capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL)
    (WORK / "extract.out").write_text(result.stdout + result.stderr)
    style = re.search(r'^The current style is "(.*)"', result.stdout, re.M)
    if result.returncode or not style or not (WORK / "wire.spice").is_file():
        raise SystemExit(f"the extraction failed; see {WORK / 'extract.out'}")

    area_cap, perimeter_cap = coefficients()
    totals = netcaps.net_caps((WORK / "wire.spice").read_text(), "wire.spice")
    print(f"extract style {style.group(1)}; metal1 to substrate {area_cap} aF/um2 and {perimeter_cap} aF/um")
    print("net     width um  length um  area um2  perimeter um  calc fF  netcaps fF  ratio")
    worst = 0.0
    for net, rect in SHAPES.items():
        width, length = rect.y1 - rect.y0, rect.x1 - rect.x0
        area, perimeter = width * length, 2 * (width + length)
        calculated = (area * area_cap + perimeter * perimeter_cap) / 1000
        extracted = float(totals[net.lower()])
        worst = max(worst, abs(extracted / calculated - 1))
        print(f"{net:7} {width:8.2f}  {length:9.2f}  {area:8.1f}  {perimeter:12.2f}  {calculated:7.3f}  {extracted:10.3f}"
              f"  {extracted / calculated:5.3f}")
    print(f"largest difference {worst:.1%}")
    return 0 if worst < 0.05 else 1


if __name__ == "__main__":
    sys.exit(main())
