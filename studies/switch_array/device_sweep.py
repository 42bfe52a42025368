"""Per-micrometre figures of the pfet_01v8_lvt switch finger over the corners, lengths and widths of the
array sizing study.

Run from the project's root with python3 studies/switch_array/device_sweep.py. It works in
build/studies/switch_array and writes device_table.md and device_table.csv beside this script.
"""

import csv
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
WORK = ROOT / "build/studies/switch_array"
COMMAND = "python3 studies/switch_array/device_sweep.py"

# name: process, VIN in V, temperature in C
CORNERS = {
    "tt": ("tt", 0.70, 27),
    "ss": ("ss", 0.70, 27),
    "ff_hot": ("ff", 0.735, 85),
    "sf_cold": ("sf", 0.665, 0),
    "fs_hot": ("fs", 0.735, 85),
}
LENGTHS = (0.35, 0.4, 0.5, 0.6)
WIDTHS = (2.45, 4.9, 9.8, 19.6)
DRAIN_VOLTAGES = (0.582, 0.59, 0.6, 0.61)
LEAKAGE_DRAIN = 0.6

# gate capacitance
CAP_CORNERS = ("tt", "ff_hot", "sf_cold")
CAP_WIDTH = 9.8
RAMP_NS = 100

PARALLEL_RUNS = 6
ERROR = re.compile(r"^\s*(?:error|fatal)\b.*$|^.*(?:aborted|failed).*$", re.I | re.M)
VALUE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


class RunError(RuntimeError):
    pass


def tag(value):
    return f"{value:g}".replace(".", "")


def library():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("device_sweep: PDK_ROOT is not set, point it at the folder that holds sky130A")
    path = Path(pdk_root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not path.is_file():
        sys.exit(f"device_sweep: no model library at {path}")
    return path


def header(title, corner, lib):
    process, vin, temp = CORNERS[corner]
    return [f"* {title}, {corner} ({process}, {vin} V, {temp} C)",
            f".lib {lib} {process}", f".temp {temp}", "", f"vin vin 0 {vin}"]


def current_deck(corner, length, lib):
    lines = header(f"pfet_01v8_lvt drain current at L = {length} um", corner, lib)
    lines += ["vgate_on gate_on 0 0", f"vout vout 0 {DRAIN_VOLTAGES[0]}", "",
              "* on with the gate at 0 V, off with the gate at VIN"]
    for width in WIDTHS:
        for state, gate in (("on", "gate_on"), ("off", "vin")):
            name = f"{state}_w{tag(width)}"
            lines.append(f"x{name} drain_{name} {gate} vin vin sky130_fd_pr__pfet_01v8_lvt "
                         f"l={length} w={width} nf=1")
            lines.append(f"vsense_{name} drain_{name} vout 0")
    lines += ["", ".control"]
    for drain in DRAIN_VOLTAGES:
        lines += [f"alter vout dc = {drain}", "op"]
        for key, sense in current_keys(drain):
            lines += [f"let {key} = i({sense})", f"print {key}"]
    return lines + [".endc", ".end"]


def current_keys(drain):
    states = ("on", "off") if drain == LEAKAGE_DRAIN else ("on",)
    return [(f"{state}_{tag(drain)}_w{tag(width)}", f"vsense_{state}_w{tag(width)}")
            for width in WIDTHS for state in states]


def cap_deck(corner, length, lib):
    vin = CORNERS[corner][1]
    ramp = RAMP_NS
    lines = header(f"pfet_01v8_lvt gate charge at L = {length} um, W = {CAP_WIDTH} um", corner, lib)
    lines += ["vout vout 0 0.6",
              f"vgate gate 0 pwl(0 {vin} {ramp}n 0 {2 * ramp}n 0 {3 * ramp}n {vin})",
              f"xdut vout gate vin vin sky130_fd_pr__pfet_01v8_lvt l={length} w={CAP_WIDTH} nf=1",
              "", ".control", f"tran 0.1n {3 * ramp}n 0 0.1n",
              f"meas tran charge_fall integ i(vgate) from=0 to={ramp}n",
              f"meas tran charge_rise integ i(vgate) from={2 * ramp}n to={3 * ramp}n",
              "print charge_fall", "print charge_rise", ".endc", ".end"]
    return lines


def run(name, lines, expected):
    folder = WORK / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (folder / "deck.spice").write_text("\n".join(lines) + "\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise RunError(f"run {name} timed out after 600 s")
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise RunError(f"run {name} ended with code {result.returncode}, see {folder / 'run.log'}")
    errors = ERROR.findall(log)
    if errors:
        raise RunError(f"run {name} printed an error: {errors[0].strip()}")
    values = {}
    for key, text in VALUE.findall(log):
        try:
            values[key] = float(text)
        except ValueError:
            raise RunError(f"run {name} printed {key} = {text}, which is not a number")
    missing = [key for key in expected if key not in values or not math.isfinite(values[key])]
    if missing:
        raise RunError(f"run {name} left {', '.join(missing)} unparsed")
    return values


def sweep(lib):
    jobs = {}
    for corner in CORNERS:
        for length in LENGTHS:
            expected = [key for drain in DRAIN_VOLTAGES for key, _ in current_keys(drain)]
            jobs[f"current_{corner}_l{tag(length)}"] = (current_deck(corner, length, lib), expected)
    for corner in CAP_CORNERS:
        for length in LENGTHS:
            jobs[f"cap_{corner}_l{tag(length)}"] = (cap_deck(corner, length, lib),
                                                    ["charge_fall", "charge_rise"])
    with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        futures = {name: pool.submit(run, name, *job) for name, job in jobs.items()}
    failures = [str(future.exception()) for future in futures.values() if future.exception()]
    if failures:
        sys.exit("\n".join(f"device_sweep: {failure}" for failure in failures))
    return {name: future.result() for name, future in futures.items()}


def figures(results):
    rows = []
    for corner in CORNERS:
        for length in LENGTHS:
            name = f"current_{corner}_l{tag(length)}"
            values = results[name]
            for width in WIDTHS:
                on = {drain: values[f"on_{tag(drain)}_w{tag(width)}"] / width for drain in DRAIN_VOLTAGES}
                leak = values[f"off_{tag(LEAKAGE_DRAIN)}_w{tag(width)}"] / width
                slope = -(on[0.61] - on[0.59]) / 0.02 / on[0.6]
                if min(on.values()) <= 0 or leak <= 0:
                    sys.exit(f"device_sweep: run {name} gave a current of zero or less at W = {width} um")
                rows.append((corner, length, width, "on_0582", on[0.582] * 1e6, "uA/um"))
                rows.append((corner, length, width, "on_0600", on[0.6] * 1e6, "uA/um"))
                rows.append((corner, length, width, "slope_0600", slope, "1/V"))
                rows.append((corner, length, width, "leakage_0600", leak * 1e9, "nA/um"))
    for corner in CAP_CORNERS:
        vin = CORNERS[corner][1]
        for length in LENGTHS:
            values = results[f"cap_{corner}_l{tag(length)}"]
            area = CAP_WIDTH * length
            # ngspice counts i(vgate) positive into the source's plus terminal, so the charge
            # onto the gate is minus its integral
            for ramp, charge, step in (("gate_cap_fall", values["charge_fall"], -vin),
                                       ("gate_cap_rise", values["charge_rise"], vin)):
                cap = -charge / step / area * 1e15
                if cap <= 0:
                    sys.exit(f"device_sweep: run cap_{corner}_l{tag(length)} gave {ramp} = {cap:g} fF/um2")
                rows.append((corner, length, CAP_WIDTH, ramp, cap, "fF/um2"))
    return rows


def write_csv(rows):
    with open(HERE / "device_table.csv", "w", newline="") as handle:
        handle.write(f"# generated by studies/switch_array/device_sweep.py, run as `{COMMAND}`\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "process", "vin_v", "temp_c", "l_um", "w_um", "figure", "value", "unit"])
        for corner, length, width, figure, value, unit in rows:
            process, vin, temp = CORNERS[corner]
            writer.writerow([corner, process, vin, temp, length, width, figure, f"{value:.6g}", unit])


def write_table(rows):
    table = {(corner, length, width, figure): value for corner, length, width, figure, value, _ in rows}
    lines = [
        f"<!-- generated by studies/switch_array/device_sweep.py, run as `{COMMAND}` "
        "from the project's root. Do not edit. -->",
        "# Switch finger figures",
        "",
        "These are the device figures of the switch array sizing study. Each finger is one "
        "sky130_fd_pr__pfet_01v8_lvt with nf = 1 and its source and body on VIN. The array's fingers "
        "are 9.8 um wide and its least significant segment is one finger of 4.9 um. Every figure is per "
        "micrometre of width, or per square micrometre of gate for the capacitance. "
        "device_table.csv beside this file holds the same figures to six digits.",
        "",
        "## Corners",
        "",
        "| Corner | Process | VIN | Temperature |",
        "|---|---|---|---|",
    ]
    for corner, (process, vin, temp) in CORNERS.items():
        lines.append(f"| {corner} | {process} | {vin} V | {temp} °C |")
    lines += [
        "",
        "## Drain current",
        "",
        "The on current has the gate at 0 V and the drain (VOUT) at 0.582 V or 0.6 V. The relative slope "
        "is -(dI/dVOUT)/I of the on current at 0.6 V, from a central difference of the points at 0.59 V and "
        "0.61 V. The leakage has the gate at VIN and the drain at 0.6 V.",
    ]
    for corner in CORNERS:
        lines += ["", f"### {corner}", "",
                  "| L (um) | W (um) | On at 0.582 V (uA/um) | On at 0.6 V (uA/um) | Relative slope (1/V) "
                  "| Leakage at 0.6 V (nA/um) |",
                  "|---|---|---|---|---|---|"]
        for length in LENGTHS:
            for width in WIDTHS:
                cells = [f"{table[corner, length, width, figure]:.3g}"
                         for figure in ("on_0582", "on_0600", "slope_0600", "leakage_0600")]
                lines.append(f"| {length} | {width} | " + " | ".join(cells) + " |")
    lines += [
        "",
        "## Gate capacitance",
        "",
        f"The finger is {CAP_WIDTH} um wide with its drain held at 0.6 V. A voltage source ramps the gate "
        f"linearly over {RAMP_NS} ns, and we integrate its current over the ramp. The capacitance is that "
        "charge over the swing, divided by W*L. The falling ramp runs from VIN to 0 V, which turns the "
        "finger on, and the rising ramp runs from 0 V back to VIN. The charge takes in the overlap and fringe "
        "to source and drain, so the figure is the whole load that the finger puts on its gate driver.",
        "",
        "| Corner | L (um) | Falling, VIN to 0 V (fF/um2) | Rising, 0 V to VIN (fF/um2) |",
        "|---|---|---|---|",
    ]
    for corner in CAP_CORNERS:
        for length in LENGTHS:
            fall = table[corner, length, CAP_WIDTH, "gate_cap_fall"]
            rise = table[corner, length, CAP_WIDTH, "gate_cap_rise"]
            lines.append(f"| {corner} | {length} | {fall:.3g} | {rise:.3g} |")
    (HERE / "device_table.md").write_text("\n".join(lines) + "\n")


def main():
    rows = figures(sweep(library()))
    write_csv(rows)
    write_table(rows)


if __name__ == "__main__":
    main()
