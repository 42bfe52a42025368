"""Static leakage of every lvt cell in each of its states at the five corners, from ngspice operating points
of the extracted cells.

Run from the project's root with python3 studies/logic_cells/leakage.py. It rebuilds build/lvt, extracts
each cell with signoff, works in build/studies/logic_cells/leakage and writes views/lvt/leakage.csv.
"""

import argparse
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
sys.path.insert(0, str(ROOT))

from yanlay import liberty, logic  # noqa: E402

WORK = ROOT / "build/studies/logic_cells/leakage"
EXTRACTED = ROOT / "build/extracted"
TABLE = ROOT / "views/lvt" / liberty.LEAKAGE
COMMAND = "python3 studies/logic_cells/leakage.py"
CONFIGURATION = "signoff/ldo.toml"

# name: process, VDD in V, temperature in C
CORNERS = {
    "tt": ("tt", 0.70, 27),
    "ss": ("ss", 0.70, 27),
    "ff_hot": ("ff", 0.735, 85),
    "sf_cold": ("sf", 0.665, 0),
    "fs_hot": ("fs", 0.735, 85),
}
PARALLEL_RUNS = 2
# an output or stored node counts as settled within a tenth of the supply of its rail
SETTLED = 0.1
ERROR = re.compile(r"^\s*(?:error|fatal)\b.*$|^.*(?:aborted|failed|singular|no convergence).*$", re.I | re.M)
VALUE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


class RunError(RuntimeError):
    pass


def library():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(pdk_root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not path.is_file():
        raise RunError(f"no model library at {path}; point PDK_ROOT at the folder that holds sky130A")
    return path


# cells
def prepare(names, build=True):
    """Extracted netlists of the cells, from a fresh build/lvt unless build is False."""
    if build:
        step = subprocess.run([sys.executable, "-m", "yanlay.logic", "build/lvt"], cwd=ROOT,
                              capture_output=True, text=True)
        if step.returncode != 0:
            raise RunError(f"python3 -m yanlay.logic build/lvt failed:\n{step.stderr[-2000:]}")
    netlists = {}
    for name in names:
        step = subprocess.run(["signoff", "extract", CONFIGURATION, name], cwd=ROOT, capture_output=True, text=True)
        path = EXTRACTED / f"{name}.spice"
        if step.returncode != 0 or not path.is_file():
            raise RunError(f"signoff extract {name} failed:\n{(step.stderr or step.stdout)[-2000:]}")
        netlists[name] = path
    return netlists


def subcircuit_ports(path, name):
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise RunError(f"{path} has no .subckt {name}")


# states
def expected(cell, state):
    """Inputs, nodesets and the node levels that the state must show, each as 0 or 1."""
    levels = liberty.assignment(state)
    name = cell.name
    if name == "lvt_footer":
        return {"ON": 0}, {}, {}
    if name == "lvt_flop":
        reset = levels["RESET_B"] == 0
        clock = 0 if reset else levels["CLK"]
        data = 0 if reset else levels["D"]
        stored = 0 if reset else levels["Q"]
        inputs = {"CLK": clock, "D": data, "RESET_B": 0 if reset else 1}
        # the master follows D while CLK is low and holds Q while it is high
        master = data if clock == 0 else stored
        nodes = {"xcell.ckb": 1 - clock, "xcell.x": 1 - master, "xcell.y": master, "xcell.z": 1 - stored,
                 "q": stored}
        return inputs, nodes, {"q": stored, "xcell.y": master}
    if name == "lvt_clock_gate":
        clock, enable = levels["CLK"], levels["EN"]
        latched = enable if clock == 0 else levels["GCLK"]
        nodes = {"xcell.ckb": 1 - clock, "xcell.lb": 1 - latched, "xcell.l": latched,
                 "xcell.gn": 1 - (latched & clock), "gclk": latched & clock}
        return {"CLK": clock, "EN": enable}, nodes, {"gclk": latched & clock, "xcell.l": latched}
    outputs = {pin.lower(): int(liberty.evaluate(cell.function[pin], levels)) for pin in cell.outputs}
    return levels, {}, outputs


def deck(cell, state, corner, netlist, lib):
    process, vdd, temp = CORNERS[corner]
    inputs, nodes, checks = expected(cell, state)
    nets = {"VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr", "VSS": "0"}
    if cell.name == "lvt_footer":
        # full supply across the open switch, the most its virtual ground can rise
        nets["VGND"] = "vgnd"
    connections = [nets.get(port, port.lower()) for port in subcircuit_ports(netlist, cell.name)]
    lines = [f"* {cell.name} leakage in state {state}, {corner} ({process}, {vdd} V, {temp} C)",
             f".lib {lib} {process}", f".temp {temp}", f".include {netlist}", "",
             f"vpwr vpwr 0 {vdd}"]
    if cell.name == "lvt_footer":
        lines.append(f"vvgnd vgnd 0 {vdd}")
    lines += [f"v{pin.lower()} {pin.lower()} 0 {vdd * level}" for pin, level in inputs.items()]
    lines.append(f"xcell {' '.join(connections)} {cell.name}")
    if nodes:
        lines.append(".nodeset " + " ".join(f"v({node})={vdd * level:g}" for node, level in nodes.items()))
    source = "vvgnd" if cell.name == "lvt_footer" else "vpwr"
    lines += ["", ".control", "op", f"let leakage = -i({source})", "print leakage"]
    for index, node in enumerate(checks):
        lines += [f"let level_{index} = v({node})", f"print level_{index}"]
    return lines + [".endc", ".end"], checks, vdd


def run(name, lines, expected_keys):
    folder = WORK / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (folder / "deck.spice").write_text("\n".join(lines) + "\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, env=environment,
                            capture_output=True, text=True)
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
    missing = [key for key in expected_keys if key not in values or not math.isfinite(values[key])]
    if missing:
        raise RunError(f"run {name} left {', '.join(missing)} unparsed")
    return values


def judge(name, values, checks, vdd):
    """The leakage in nA, once every checked node sits at its rail."""
    for index, (node, level) in enumerate(checks.items()):
        voltage = values[f"level_{index}"]
        if abs(voltage - vdd * level) > SETTLED * vdd:
            raise RunError(f"run {name}: {node} is at {voltage:.3f} V, not at the {'high' if level else 'low'} rail")
    leakage = values["leakage"] * 1e9
    if leakage <= 0:
        raise RunError(f"run {name} gave a leakage of {leakage:g} nA, which is no current from the supply")
    return leakage


def measure(cell, index, state, corner, netlist, lib):
    name = f"{cell.name}_{corner}_{index}"
    lines, checks, vdd = deck(cell, state, corner, netlist, lib)
    keys = ["leakage"] + [f"level_{i}" for i in range(len(checks))]
    return judge(name, run(name, lines, keys), checks, vdd)


# table
def sweep(cells, netlists, lib, corners):
    jobs = {(cell.name, state, corner): (cell, index, state, corner, netlists[cell.name], lib)
            for cell in cells for index, state in enumerate(liberty.states(cell)) for corner in corners}
    with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        futures = {key: pool.submit(measure, *job) for key, job in jobs.items()}
    failures = [str(future.exception()) for future in futures.values() if future.exception()]
    if failures:
        raise RunError("\n".join(failures))
    return {key: future.result() for key, future in futures.items()}


def write_table(results, path=TABLE):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by studies/logic_cells/leakage.py, run as `{COMMAND}`; "
                     "nA from VPWR (the footer: from VGND to VSS)\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(liberty.LEAKAGE_FIELDS)
        for (cell, state, corner), value in results.items():
            writer.writerow([cell, state, corner, f"{value:.6g}"])


def summary(table, corners=("ff_hot", "fs_hot")):
    """Markdown rows of the worst and the mean state of each cell at the given corners."""
    header = "| Cell | States | " + " | ".join(f"Worst at {c} (nA) | Worst state at {c} | Mean at {c} (nA)"
                                               for c in corners) + " |"
    lines = [header, "|---|---|" + "---|---|---|" * len(corners)]
    for name in logic.NAMES:
        cell = logic.build(name)
        if not liberty.states(cell):
            continue
        parts = [name, str(len(liberty.states(cell)))]
        for corner in corners:
            per_state = liberty.cell_leakage(cell, table, corner)
            worst = max(per_state, key=per_state.get)
            mean = sum(per_state.values()) / len(per_state)
            parts += [f"{per_state[worst]:.3g}", f"`{worst}`", f"{mean:.3g}"]
        lines.append("| " + " | ".join(parts) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--no-build", action="store_true", help="keep build/lvt as it is and extract from it")
    parser.add_argument("--summary", action="store_true", help="print the worst and mean states of the table")
    args = parser.parse_args(argv)
    if args.summary:
        print(summary(liberty.read_leakage(TABLE)))
        return
    cells = [logic.build(name) for name in logic.NAMES if liberty.states(logic.build(name))]
    try:
        netlists = prepare([cell.name for cell in cells], build=not args.no_build)
        for cell in cells:
            ports = subcircuit_ports(netlists[cell.name], cell.name)
            if ports != cell.ports:
                raise RunError(f"{netlists[cell.name]} gives {cell.name} the ports {ports}, not {cell.ports}")
        results = sweep(cells, netlists, library(), CORNERS)
    except RunError as error:
        sys.exit(f"leakage: {error}")
    write_table(results)
    print(f"wrote {TABLE.relative_to(ROOT)}, {len(results)} rows")


if __name__ == "__main__":
    main()
