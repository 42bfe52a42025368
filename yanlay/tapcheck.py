"""Extraction check of the lvt tap cell, which signoff's LVS cannot judge since the cell holds no device.

The tap is right when Magic's extraction names the substrate VSS, finds no
node but the rails, and so ties the n-well to VPWR and keeps VGND apart.
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

from .build import magicrc

PORTS = {"VSS", "VGND", "VPWR"}
EXTRACT = """\
gds read {gds}
load {cell}
select top cell
extract do local
extract all
quit -noprompt
"""


class TapError(ValueError):
    """The extraction shows a tap that does not tie the wells as it should, or cannot be read."""


def ties(text):
    """Check an .ext file of the tap and return its nodes; raise TapError on a wrong tie or an unread file."""
    ports, nodes, substrate = set(), set(), []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0] not in ("port", "node", "substrate"):
            continue
        match = re.match(r'(port|node|substrate) "([^"]+)"', line)
        if not match:
            raise TapError(f"line {number} names no net in quotes: {line!r}")
        kind, name = match.groups()
        {"port": ports, "node": nodes}.get(kind, set()).add(name)
        if kind == "substrate":
            substrate.append(name)
    if not ports:
        raise TapError("the extraction lists no port, so it is no extraction of the tap")
    if ports != PORTS:
        raise TapError(f"the ports are {', '.join(sorted(ports))}, not {', '.join(sorted(PORTS))}")
    if substrate != ["VSS"]:
        raise TapError(f"the substrate is {', '.join(substrate) or 'not named'}, not VSS alone")
    if nodes != {"VGND", "VPWR"}:
        raise TapError(f"the nodes are {', '.join(sorted(nodes))}; only VGND and VPWR may be, "
                       "so a well is untied or a rail is shorted")
    return nodes


def extract(gds, folder):
    """Run Magic's extraction of the tap's GDS in folder and return the .ext text."""
    gds, folder = Path(gds).resolve(), Path(folder)
    if not gds.is_file():
        raise TapError(f"{gds} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    cell = gds.stem
    (folder / "extract.tcl").write_text(EXTRACT.format(gds=gds, cell=cell))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), "extract.tcl"], cwd=folder,
                            capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL)
    (folder / "magic.out").write_text(result.stdout + result.stderr)
    ext = folder / f"{cell}.ext"
    if result.returncode or not ext.is_file():
        raise TapError(f"Magic wrote no {ext.name}; see {folder / 'magic.out'}")
    return ext.read_text()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yanlay.tapcheck")
    parser.add_argument("gds")
    parser.add_argument("folder")
    args = parser.parse_args(argv)
    try:
        ties(extract(args.gds, args.folder))
    except TapError as error:
        print(f"tap: FAIL {error}")
        return 1
    print("tap: PASS substrate on VSS, n-well on VPWR, VGND apart")
    return 0


if __name__ == "__main__":
    sys.exit(main())
