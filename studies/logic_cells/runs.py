"""ngspice runs of the footer study and the hand check, on the cells that signoff extracts."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
EXTRACTED = ROOT / "build/extracted"

# name: process, VDD in V, temperature in C (signoff/ldo.limits.toml)
CORNERS = {
    "tt": ("tt", 0.70, 27),
    "ss": ("ss", 0.70, 27),
    "ff_hot": ("ff", 0.735, 85),
    "sf_cold": ("sf", 0.665, 0),
    "fs_hot": ("fs", 0.735, 85),
}

ERROR = re.compile(r"^\s*(?:error|fatal)\b.*$|simulation\(s\) aborted|Timestep too small|failed!?\s*$", re.I | re.M)
VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)(.*)$", re.M)
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


class RunError(RuntimeError):
    """An ngspice run that failed, or a log that lacks a figure."""


def kit_library():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")


def extract(cells):
    """build/extracted/CELL.spice for each cell, from the layouts that python3 -m yanlay.logic build/lvt wrote."""
    missing = [cell for cell in cells if not (ROOT / f"build/lvt/{cell}/{cell}.gds").is_file()]
    if missing:
        raise RunError(f"no layout of {', '.join(missing)}; run python3 -m yanlay.logic build/lvt first")
    done = subprocess.run(["signoff", "extract", "signoff/ldo.toml", *cells], cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise RunError(f"signoff extract failed: {(done.stdout + done.stderr)[-1000:]}")
    return [EXTRACTED / f"{cell}.spice" for cell in cells]


def header(corner, netlists):
    process, vdd, temp = CORNERS[corner]
    lines = [f".lib {kit_library()} {process}", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines + [f".include {path}" for path in netlists]) + "\n"


def run(folder, deck):
    """Run deck in folder with one thread; the log's text, or RunError if ngspice failed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode:
        raise RunError(f"ngspice exited with {done.returncode} in {folder}")
    return log


def figures(log, names, source="the log"):
    """{name: value} of the lines 'name = number' for each of names; the last line of a name counts.

    An error line, a missing name or a value that does not read as a number raises RunError.
    """
    found = ERROR.search(log)
    if found:
        raise RunError(f"{source} reports an error: {found[0].strip()[:200]}")
    values = {}
    for match in VALUE.finditer(log):
        values[match[1].lower()] = match[2]
    result = {}
    for name in names:
        text = values.get(name.lower())
        if text is None:
            raise RunError(f"{source} has no figure {name}")
        if not NUMBER.fullmatch(text):
            raise RunError(f"{source} gives {name} as {text!r}, which is no number")
        result[name] = float(text)
    return result
