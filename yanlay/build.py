"""Writes a cell's Magic Tcl and schematic, then runs Magic to save its .mag and GDS."""

import argparse
import importlib
import os
import shutil
import subprocess
import sys
from pathlib import Path

from .netlist import subcircuit

MAGIC_SCRIPT = """\
drc off
source {name}.tcl
load {name}
select top cell
save {name}
gds write {name}.gds
quit -noprompt
"""


def magicrc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set; the build needs the sky130A kit")
    path = Path(root, "sky130A/libs.tech/magic/sky130A.magicrc")
    if not path.is_file():
        raise SystemExit(f"{path} is missing")
    return path


def write(cell_module, folder, sizes=None):
    module = importlib.import_module(f"yanlay.cells.{cell_module}")
    cell = module.build(sizes)
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / f"{cell.name}.tcl").write_text(cell.layout.tcl())
    (folder / f"{cell.name}.spice").write_text(subcircuit(cell.name, module.PORTS, cell.devices, f"yanlay.cells.{cell_module}"))
    return cell


def run_magic(name, folder):
    folder = Path(folder)
    (folder / f"make_{name}.tcl").write_text(MAGIC_SCRIPT.format(name=name))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), f"make_{name}.tcl"],
                            cwd=folder, capture_output=True, text=True, timeout=600, stdin=subprocess.DEVNULL)
    (folder / "magic.out").write_text(result.stdout + result.stderr)
    if result.returncode or not (folder / f"{name}.gds").is_file():
        raise SystemExit(f"Magic failed on {name}; see {folder / 'magic.out'}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yanlay.build")
    parser.add_argument("cell")
    parser.add_argument("folder")
    args = parser.parse_args(argv)
    cell = write(args.cell, args.folder)
    run_magic(cell.name, args.folder)
    print(f"{cell.name}: {len(cell.devices)} fingers, layout and schematic in {args.folder}")


if __name__ == "__main__":
    sys.exit(main())
