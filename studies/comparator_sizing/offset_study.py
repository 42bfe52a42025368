"""Offset mean and sigma of comparator sizings on their extracted layouts, over mismatch seeds at chosen corners.

Same build and extraction as delay_study.py; the seeds are fixed, 1 to N, and the corners
default to tt. `offset_study.py VARIANTS.json 30 tt,fs_hot` runs seeds 1 to 30 at two corners.
"""

import json
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from delay_study import CORNERS, corner_deck, extract, measure


def offset(folder, seed, corner="tt"):
    place = folder / (f"seed{seed}" if corner == "tt" else f"{corner}_seed{seed}")
    found = measure(place, corner_deck("offset.sp", folder, corner, seed), ["offset_mv"])
    return None if found is None else found["offset_mv"]


def summary(values):
    kept = [value for value in values if value is not None]
    if len(kept) < 2:
        return f"{len(kept)} of {len(values)} samples, too few for a sigma"
    return (f"{len(kept)} of {len(values)} samples, mean {statistics.mean(kept):.2f} mV, "
            f"sigma {statistics.stdev(kept):.2f} mV")


def main():
    variants = json.loads(Path(sys.argv[1]).read_text())
    seeds = range(1, int(sys.argv[2]) + 1 if len(sys.argv) > 2 else 31)
    corners = sys.argv[3].split(",") if len(sys.argv) > 3 else ["tt"]
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        sys.exit(f"unknown corner {', '.join(unknown)}; the corners are {', '.join(CORNERS)}")
    folders = {tag: extract(tag, sizes) for tag, sizes in variants.items()}
    with ThreadPoolExecutor(7) as pool:
        runs = {(tag, corner): [pool.submit(offset, folder, seed, corner) for seed in seeds]
                for tag, folder in folders.items() for corner in corners}
        for (tag, corner), futures in runs.items():
            print(f"{tag} {corner}: {summary([future.result() for future in futures])}", flush=True)


if __name__ == "__main__":
    main()
