"""Delay, energy, current and wiring of comparator sizings on their extracted layouts, at chosen corners.

Each variant is built into build/comparator, extracted with `signoff extract`, and
copied to build/studies/comparator_sizing/VARIANT before the next one is built, so
run this only when nothing else is using build/comparator. `make build` restores
the committed sizing afterwards.
"""

import json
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


def corner_deck(bench, folder, corner, seed=None):
    """The bench at a corner's process, temperature and supply, and with a seed in that process's mismatch section."""
    process, temp, vdd = CORNERS[corner]
    section, lines = (process, []) if seed is None else (f"{process}_mm", [f".option seed={seed}"])
    text = deck(bench, folder, section, lines + [f".temp {temp}"])
    return text.replace(".param vdd=0.7", f".param vdd={vdd}")


# a delay bench whose outputs never settle cannot form its delay, and ngspice reports that as an error
UNSETTLED = re.compile(r"measure\s+(up_rise|down_fall|up_fall|down_rise)\s+.*out of interval")


def measure(place, text, names):
    """The named figures of one run in place, or None when it did not print them."""
    try:
        log = decks.ngspice(place, text)
    except decks.RunError as error:
        if not UNSETTLED.search((Path(place) / "run.log").read_text()):
            raise
        print(f"void run, no settled decision: {error}", flush=True)
        return None
    try:
        return decks.figures(log, names, place)
    except decks.RunError as error:
        # A variant that never decides at a corner prints no figures, and the study goes on without it.
        print(f"void run, {error}", flush=True)
        return None


FIGURES = {"delay.sp": ("delay_ns", "energy_fj", "current_ua"), "leakage.sp": ("leak_clk_high_ua", "leak_clk_low_ua")}
CRITICAL = ("dip", "din", "lp", "ln", "tail")


def run(folder, corner, bench="delay.sp"):
    return measure(folder / f"{Path(bench).stem}_{corner}", corner_deck(bench, folder, corner), FIGURES[bench])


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
