"""Offset mean and sigma of comparator sizings on their extracted layouts, at tt over mismatch seeds.

Same build and extraction as delay_study.py; the seeds are fixed, 1 to N.
"""

import json
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from delay_study import deck, extract, measure


def offset(folder, seed):
    text = deck("offset.sp", folder, "tt_mm", [f".option seed={seed}"])
    found = measure(folder / f"seed{seed}", text, ["offset_mv"])
    return None if found is None else found["offset_mv"]


def main():
    variants = json.loads(Path(sys.argv[1]).read_text())
    seeds = range(1, int(sys.argv[2]) + 1 if len(sys.argv) > 2 else 31)
    folders = {tag: extract(tag, sizes) for tag, sizes in variants.items()}
    with ThreadPoolExecutor(7) as pool:
        runs = {tag: [pool.submit(offset, folder, seed) for seed in seeds] for tag, folder in folders.items()}
        for tag, futures in runs.items():
            values = [future.result() for future in futures]
            kept = [value for value in values if value is not None]
            print(f"{tag}: {len(kept)} of {len(values)} samples, mean {statistics.mean(kept):.2f} mV, "
                  f"sigma {statistics.stdev(kept):.2f} mV", flush=True)


if __name__ == "__main__":
    main()
