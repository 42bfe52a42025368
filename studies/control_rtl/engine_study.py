"""Start-up of the behavioural regulator for each choice of the engine's trial length, fine-loop period and
step back. Writes engine_study.json next to this file.

Run from the repository root: python3 studies/control_rtl/engine_study.py [--jobs N]
"""

import argparse
import itertools
import json
import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from yanlay import controlsim  # noqa: E402

RUNS = ROOT / "build/studies/control_rtl/engine"
LOADS_UA = (500, 1000)
TRIALS = (2, 3, 4)
FINE_PERIODS = (1, 2, 3)
STEP_BACKS = {0: "none", 1: "half", 2: "whole"}
STOP_NS = 30000


def one(variant, corner, load):
    trial, fine_period, step_back = variant
    folder = RUNS / f"t{trial}_f{fine_period}_b{step_back}" / f"{corner}_{load}"
    text = controlsim.stimulus(corner, controlsim.CCLK_PERIODS[corner], 1, 0.0, STOP_NS,
                               controlsim.start_events(load))
    trace = controlsim.run(folder, controlsim.sources(ROOT), text,
                           {"TRIAL": trial, "FINE_PERIOD": fine_period, "STEP_BACK": step_back},
                           controlsim.include_dirs(ROOT))
    try:
        figure = controlsim.startup(trace, controlsim.ENABLE_NS)
        startup_us = figure.startup_us
        locks = len(controlsim.rises(trace, "locked", after=controlsim.ENABLE_NS))
    except controlsim.MeasurementError:
        startup_us, locks = None, 0
    return {"trial": trial, "fine_period": fine_period, "step_back": STEP_BACKS[step_back], "corner": corner,
            "load_ua": load, "startup_us": startup_us, "locks": locks}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    jobs = parser.parse_args().jobs
    shutil.rmtree(RUNS, ignore_errors=True)
    cases = [(variant, corner, load)
             for variant in itertools.product(TRIALS, FINE_PERIODS, STEP_BACKS)
             for corner in controlsim.CORNERS for load in LOADS_UA]
    with ThreadPoolExecutor(jobs) as pool:
        rows = list(pool.map(lambda case: one(*case), cases))
    report = {"generated_by": "studies/control_rtl/engine_study.py", "stop_ns": STOP_NS, "rows": rows}
    (Path(__file__).parent / "engine_study.json").write_text(json.dumps(report, indent=1) + "\n")

    # worst start-up of each variant
    print("trial fine_period step_back worst_us mean_us unsettled relocks")
    for variant in itertools.product(TRIALS, FINE_PERIODS, STEP_BACKS):
        mine = [row for row in rows if (row["trial"], row["fine_period"], row["step_back"]) ==
                (variant[0], variant[1], STEP_BACKS[variant[2]])]
        settled = [row["startup_us"] for row in mine if row["startup_us"] is not None]
        worst = max(settled) if len(settled) == len(mine) else None
        print(variant[0], variant[1], STEP_BACKS[variant[2]],
              "none" if worst is None else f"{worst:.2f}", f"{sum(settled) / max(len(settled), 1):.2f}",
              len(mine) - len(settled), sum(row["locks"] > 1 for row in mine))


if __name__ == "__main__":
    main()
