"""Delay, energy, current and wiring of comparator sizings on their extracted layouts, at chosen corners.

Each variant is built into build/comparator, extracted with `signoff extract`, and
copied to build/studies/comparator_sizing/VARIANT before the next one is built, so
run this only when nothing else is using build/comparator. `make build` restores
the committed sizing afterwards.
"""

import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from yanlay import build, decks, netcaps  # noqa: E402

WORK = ROOT / "build/studies/comparator_sizing"
CORNERS = {"tt": ("tt", 27, 0.7), "ss": ("ss", 27, 0.7), "ff_hot": ("ff", 85, 0.735),
           "sf_cold": ("sf", 0, 0.665), "fs_hot": ("fs", 85, 0.735)}


def extract(tag, sizes):
    folder = WORK / tag
    shutil.rmtree(folder, ignore_errors=True)
    build.write("comparator", ROOT / "build/comparator", {key: tuple(value) for key, value in sizes.items()})
    build.run_magic("comparator", ROOT / "build/comparator")
    subprocess.run(["signoff", "extract", "signoff/ldo.toml", "comparator"], cwd=ROOT, check=True, capture_output=True)
    folder.mkdir(parents=True)
    shutil.copy(ROOT / "build/extracted/comparator.spice", folder / "comparator.spice")
    return folder


def deck(bench, folder, section, lines):
    return decks.rewrite((ROOT / "benches" / bench).read_text(), section, lines, folder / "comparator.spice")


def ngspice(run, text):
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n")
    (run / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True, timeout=900,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(run)))
    (run / "run.out").write_text(result.stdout)
    return result.stdout


FIGURES = {"delay.sp": ("delay_ns", "energy_fj", "current_ua"), "leakage.sp": ("leak_clk_high_ua", "leak_clk_low_ua")}
CRITICAL = ("dip", "din", "lp", "ln", "tail")


def run(folder, corner, bench="delay.sp"):
    process, temp, vdd = CORNERS[corner]
    text = deck(bench, folder, process, [f".temp {temp}"]).replace(".param vdd=0.7", f".param vdd={vdd}")
    out = ngspice(folder / f"{Path(bench).stem}_{corner}", text)
    values = dict(re.findall(r"^(\w+) = (\S+)", out, re.M))
    return {name: float(values[name]) if name in values else None for name in FIGURES[bench]}


def wiring(folder):
    caps = netcaps.net_caps((folder / "comparator.spice").read_text())
    return {net: round(float(caps[net]), 2) for net in CRITICAL}


def main():
    variants = json.loads(Path(sys.argv[1]).read_text())
    corners = sys.argv[2].split(",") if len(sys.argv) > 2 else ["tt", "ss"]
    benches = sys.argv[3].split(",") if len(sys.argv) > 3 else ["delay.sp"]
    folders = {tag: extract(tag, sizes) for tag, sizes in variants.items()}
    for tag, folder in folders.items():
        print(tag, "wiring_ff", wiring(folder), flush=True)
    with ThreadPoolExecutor(6) as pool:
        runs = {(tag, corner, bench): pool.submit(run, folder, corner, bench)
                for tag, folder in folders.items() for corner in corners for bench in benches}
        for (tag, corner, bench), result in runs.items():
            print(tag, corner, result.result(), flush=True)


if __name__ == "__main__":
    main()
