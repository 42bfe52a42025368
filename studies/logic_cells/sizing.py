"""PMOS length study of the own lvt inverter, NAND2 and flip-flop on their schematic netlists.

Run from the project's root with python3 studies/logic_cells/sizing.py. Each ngspice run has its own
folder under build/studies/logic_cells/sizing, and the tables go to sizing.md beside this script.
"""

import argparse
import dataclasses
import functools
import json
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

from yanlay import logic  # noqa: E402
from yanlay.netlist import subcircuit  # noqa: E402

HERE = Path(__file__).resolve().parent
WORK = ROOT / "build/studies/logic_cells/sizing"
COMMAND = "python3 studies/logic_cells/sizing.py"

# name: process, VDD in V, temperature in C
CORNERS = {
    "tt": ("tt", 0.70, 27),
    "ss": ("ss", 0.70, 27),
    "ff_hot": ("ff", 0.735, 85),
    "sf_cold": ("sf", 0.665, 0),
    "fs_hot": ("fs", 0.735, 85),
}
DELAY_CORNERS = ("sf_cold", "ss")
LEAKAGE_CORNERS = ("ff_hot", "fs_hot")
ENERGY_CORNER = "ff_hot"

LENGTHS = (0.35, 0.5, 0.7, 0.8, 0.9, 1.0)
STACK = "stack"
STACK_LENGTH = 0.35
VARIANTS = tuple(f"{length:g}" for length in LENGTHS) + (STACK,)
INVERTER, NAND, FLOP = "lvt_inverter_1", "lvt_nand2", "lvt_flop"
CELLS = (INVERTER, NAND, FLOP)

FANOUT = 4
TIMING_LIMIT = 50e-9
LEAKAGE_LIMIT = 15e-9
CLOCK_PERIOD = 100e-9

# Transitions of the ideal sources; the two inverters of each driver shape them.
EDGE = 1e-9
# A 2 ns step limit put 25 % of error on the shortest delays; 0.1 ns agrees with 0.025 ns to 0.1 %.
MAX_STEP = 0.1e-9
DELAY_HALF = 200e-9

# flop capture runs: preset edge, a long low phase, then the edge under test
LONG_LEAD = 200e-9
PRESET_EDGE = LONG_LEAD
TEST_EDGE = PRESET_EDGE + 2 * LONG_LEAD
CAPTURE_END = TEST_EDGE + LONG_LEAD
RESET_RELEASE = 10e-9
SLOWDOWN = 1.1
SEARCH_LOW = -LONG_LEAD / 2
SEARCH_POINTS = 4
SEARCH_RESOLUTION = 0.01
SEARCH_FLOOR = 0.1e-9
SEARCH_ROUNDS = 10

# static states are set up by 300 ns, then held; leakage is the mean of the last microsecond
HOLD_END = 4e-6
HOLD_STEP = 2e-9
LEAKAGE_WINDOWS = ((2e-6, 3e-6), (3e-6, 4e-6))
SETTLE_TOLERANCE = 0.03

ENERGY_PERIODS = (5, 15)

PARALLEL_RUNS = 2
ERROR = re.compile(r"^\s*(?:error|fatal)\b.*$|^.*(?:aborted|failed|no such vector).*$", re.I | re.M)
PRINTED = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


class RunError(RuntimeError):
    pass


class SearchError(RuntimeError):
    pass


class LowEndPasses(SearchError):
    def __init__(self, name, argument):
        super().__init__(f"{name}: the lowest argument {argument:g} already passes")
        self.name = name


# cells of a variant
def length_of(variant):
    return STACK_LENGTH if variant == STACK else float(variant)


def cell_devices(name, variant):
    """The cell's ports and devices for a variant, and a note where yanlay.logic cannot lay that variant out."""
    length = length_of(variant)
    note = ""
    try:
        cell = logic.build(name, {"lp": length})
        devices = cell.devices
    except logic.RoutingError:
        # the schematic does not depend on the routing, so take it from the default sizes
        cell = logic.build(name)
        devices = [dataclasses.replace(device, l=length) if is_pmos(device) else device for device in cell.devices]
        note = "no routed layout"
    if variant == STACK:
        devices = stacked(devices)
        note = "no layout"
    return cell.ports, devices, note


def is_pmos(device):
    return "pfet" in device.model


def stacked(devices):
    """Every PMOS replaced by two in series with the same gate, joined at a new inner node."""
    result = []
    for device in devices:
        if not is_pmos(device):
            result.append(device)
            continue
        inner = f"{device.name}_INNER"
        result.append(dataclasses.replace(device, name=f"{device.name}_1", source=inner, l=STACK_LENGTH))
        result.append(dataclasses.replace(device, name=f"{device.name}_2", drain=inner, l=STACK_LENGTH))
    return result


@functools.lru_cache(maxsize=None)
def library(variant):
    texts, notes = [], {}
    for name in CELLS:
        ports, devices, note = cell_devices(name, variant)
        texts.append(subcircuit(name, ports, devices, "studies/logic_cells/sizing.py"))
        if note:
            notes[name] = note
    return "\n".join(texts), notes


# deck pieces
def seconds(value):
    return f"{value * 1e9:.6g}n"


def header(title, corner, variant):
    process, vdd, temp = CORNERS[corner]
    text, _ = library(variant)
    lib = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    return [f"* {title}, PMOS {variant}, {corner} ({process}, {vdd} V, {temp} C)",
            f".lib {lib} {process}", f".temp {temp}", "", text, f"vdd vdd 0 {vdd}"]


def inverter(name, a, y, supply="vdd"):
    return f"x{name} {a} {y} 0 0 {supply} {supply} {INVERTER}"


def driver(name, source, pin, supply="vdd", extra_loads=FANOUT - 1):
    """Two inverters from an ideal source to the pin, the second with extra inverters beside the pin."""
    lines = [inverter(f"{name}_shape", source, f"{name}_mid"),
             inverter(f"{name}_drive", f"{name}_mid", pin, supply)]
    lines += [inverter(f"{name}_side{index}", pin, f"{name}_side{index}_y") for index in range(extra_loads)]
    return lines


def loads(name, net):
    return [inverter(f"{name}_load{index}", net, f"{name}_load{index}_y") for index in range(FANOUT)]


def pwl(points):
    return "pwl(" + " ".join(f"{seconds(time)} {level:g}" for time, level in points) + ")"


def step(level_before, level_after, at, vdd):
    return [(0, level_before * vdd), (at, level_before * vdd), (at + EDGE, level_after * vdd)]


def control(stop, body, max_step=MAX_STEP):
    return ["", ".control", f"tran {seconds(max_step / 10)} {seconds(stop)} 0 {seconds(max_step)}"] + body \
        + [".endc", ".end"]


# gate delays
def delay_deck(variant, corner):
    vdd = CORNERS[corner][1]
    half = vdd / 2
    lines = header("fan-out-of-four delay of the inverter and the NAND2", corner, variant)
    source = f"pulse(0 {vdd} 10n {seconds(EDGE)} {seconds(EDGE)} {seconds(DELAY_HALF)} {seconds(2 * DELAY_HALF)})"
    lines.append(f"vin in 0 {source}")
    lines += driver("inv_in", "in", "a_inv") + [inverter("inv_dut", "a_inv", "y_inv")] + loads("inv", "y_inv")
    lines += driver("nand_in", "in", "a_nand")
    lines.append(f"xnand_dut a_nand vdd y_nand 0 0 vdd vdd {NAND}")
    lines += loads("nand", "y_nand")
    body = []
    for cell in ("inv", "nand"):
        body += [f"meas tran fall_{cell} trig v(a_{cell}) val={half:g} rise=1 targ v(y_{cell}) val={half:g} fall=1",
                 f"meas tran rise_{cell} trig v(a_{cell}) val={half:g} fall=1 targ v(y_{cell}) val={half:g} rise=1",
                 f"print fall_{cell} rise_{cell}"]
    return lines + control(2 * DELAY_HALF + 20e-9, body), [f"{edge}_{cell}" for cell in ("inv", "nand")
                                                          for edge in ("rise", "fall")]


# static states
def inverter_states():
    return {f"A={a}": {"A": a} for a in (0, 1)}


def nand_states():
    return {f"A={a} B={b}": {"A": a, "B": b} for a in (0, 1) for b in (0, 1)}


def flop_states():
    """Held states as final (CLK, D, RESET_B) and the stored value that RESET_B high leaves in Q."""
    states = {}
    for clk in (0, 1):
        for stored in (0, 1):
            for data in (0, 1):
                states[f"CLK={clk} Q={stored} D={data}"] = {"CLK": clk, "Q": stored, "D": data, "RESET_B": 1}
    for clk in (0, 1):
        for data in (0, 1):
            states[f"RESET_B=0 CLK={clk} D={data}"] = {"CLK": clk, "Q": 0, "D": data, "RESET_B": 0}
    return states


def key(text):
    return re.sub(r"\W+", "_", text).strip("_").lower()


def leakage_deck(variant, corner):
    vdd = CORNERS[corner][1]
    lines = header("VPWR leakage of the inverter, the NAND2 and the flip-flop in every held state", corner,
                   variant)
    lines += ["vhigh high 0 " + f"{vdd}", ""]
    names, checks = [], []
    level = {0: "0", 1: "high"}
    for prefix, cell, states in (("inv", INVERTER, inverter_states()), ("nand", NAND, nand_states())):
        for state, inputs in states.items():
            name = f"{prefix}_{key(state)}"
            pins = " ".join(level[inputs[pin]] for pin in ("A", "B") if pin in inputs)
            lines += [f"vp_{name} p_{name} 0 {vdd}", f"x{name} {pins} y_{name} 0 0 p_{name} p_{name} {cell}"]
            names.append(name)
    for state, held in flop_states().items():
        name = f"flop_{key(state)}"
        clk = step(0, 1, 100e-9, vdd) + ([] if held["CLK"] else [(200e-9, vdd), (200e-9 + EDGE, 0)])
        data = step(held["Q"], held["D"], 300e-9, vdd)
        reset = step(0, held["RESET_B"], RESET_RELEASE, vdd)
        lines += [f"vclk_{name} clk_{name} 0 {pwl(clk)}", f"vd_{name} d_{name} 0 {pwl(data)}",
                  f"vreset_{name} reset_{name} 0 {pwl(reset)}", f"vp_{name} p_{name} 0 {vdd}",
                  f"x{name} clk_{name} d_{name} reset_{name} q_{name} 0 0 p_{name} p_{name} {FLOP}"]
        names.append(name)
        checks.append(name)
    body = []
    for name in names:
        for index, (start, stop) in enumerate(LEAKAGE_WINDOWS):
            body.append(f"meas tran leak{index}_{name} avg i(vp_{name}) from={seconds(start)} to={seconds(stop)}")
        body.append(f"print leak0_{name} leak1_{name}")
    for name in checks:
        body += [f"meas tran q_{name} find v(q_{name}) at={seconds(HOLD_END)}", f"print q_{name}"]
    expected = [f"leak{index}_{name}" for name in names for index in range(2)] + [f"q_{name}" for name in checks]
    return lines + control(HOLD_END, body, HOLD_STEP), expected


# flop capture
def capture_deck(variant, corner, trials, limits=None):
    """One flop per trial, each with its own drivers and fan-out.

    trials maps a direction (rise or fall, of D and so of Q) to source leads of D before the tested CLK
    edge. Without limits the runs measure clock-to-Q; with them, Q at the limit and at the end.
    """
    vdd = CORNERS[corner][1]
    half = vdd / 2
    lines = header("flip-flop capture", corner, variant)
    reset = step(0, 1, RESET_RELEASE, vdd)
    lines.append(f"vreset reset 0 {pwl(reset)}")
    clk = [(0, 0), (PRESET_EDGE, 0), (PRESET_EDGE + EDGE, vdd), (PRESET_EDGE + LONG_LEAD, vdd),
           (PRESET_EDGE + LONG_LEAD + EDGE, 0), (TEST_EDGE, 0), (TEST_EDGE + EDGE, vdd)]
    lines.append(f"vclk clk_source 0 {pwl(clk)}")
    body, expected = [], []
    for direction, leads in trials.items():
        start = 0 if direction == "rise" else 1
        for index, lead in enumerate(leads):
            name = f"{direction}{index}"
            data = step(start, 1 - start, TEST_EDGE - lead, vdd)
            lines.append(f"vd_{name} d_source_{name} 0 {pwl(data)}")
            lines += driver(f"clk_{name}", "clk_source", f"clk_{name}", extra_loads=0)
            lines += driver(f"d_{name}", f"d_source_{name}", f"d_{name}")
            lines.append(f"x{name} clk_{name} d_{name} reset q_{name} 0 0 vdd vdd {FLOP}")
            lines += loads(name, f"q_{name}")
            body += [f"meas tran edge_{name} when v(clk_{name})={half:g} rise=2",
                     f"meas tran data_{name} when v(d_{name})={half:g} cross=1",
                     f"let lead_{name} = edge_{name} - data_{name}"]
            if limits is None:
                body += [f"meas tran out_{name} when v(q_{name})={half:g} {direction}=1",
                         f"let tcq_{name} = out_{name} - edge_{name}", f"print lead_{name} tcq_{name}"]
                expected += [f"lead_{name}", f"tcq_{name}"]
            else:
                body += [f"let check_{name} = edge_{name} + {limits[direction]:.6e}",
                         f"meas tran qcheck_{name} find v(q_{name}) at=$&check_{name}",
                         f"meas tran qend_{name} find v(q_{name}) at={seconds(CAPTURE_END)}",
                         f"print lead_{name} qcheck_{name} qend_{name}"]
                expected += [f"lead_{name}", f"qcheck_{name}", f"qend_{name}"]
    return lines + control(CAPTURE_END, body), expected


def captured(direction, at_limit, at_end, vdd):
    """Whether Q has passed mid-rail towards D by the limit and stays there to the end."""
    if direction == "rise":
        return at_limit > vdd / 2 and at_end > vdd / 2
    return at_limit < vdd / 2 and at_end < vdd / 2


# clock energy
def energy_deck(variant, corner=ENERGY_CORNER):
    vdd = CORNERS[corner][1]
    lines = header("clock charge of the flip-flop with D and Q held", corner, variant)
    period = CLOCK_PERIOD
    lines.append(f"vclk clk_source 0 pulse(0 {vdd} {seconds(period / 2)} {seconds(EDGE)} {seconds(EDGE)} "
                 f"{seconds(period / 2 - EDGE)} {seconds(period)})")
    lines.append(f"vreset reset 0 {pwl(step(0, 1, RESET_RELEASE, vdd))}")
    body, expected = [], []
    start, stop = (count * period for count in ENERGY_PERIODS)
    for data in (0, 1):
        name = f"d{data}"
        lines += [f"vflop_{name} p_flop_{name} 0 {vdd}", f"vdriver_{name} p_driver_{name} 0 {vdd}"]
        lines += driver(f"clk_{name}", "clk_source", f"clk_{name}", supply=f"p_driver_{name}", extra_loads=0)
        lines.append(f"x{name} clk_{name} {'vdd' if data else '0'} reset q_{name} 0 0 p_flop_{name} p_flop_{name} "
                     f"{FLOP}")
        for part in ("flop", "driver"):
            body += [f"meas tran charge_{part}_{name} integ i(v{part}_{name}) from={seconds(start)} "
                     f"to={seconds(stop)}", f"print charge_{part}_{name}"]
            expected.append(f"charge_{part}_{name}")
        body += [f"meas tran q_{name} find v(q_{name}) at={seconds(stop)}", f"print q_{name}"]
        expected.append(f"q_{name}")
    return lines + control(stop, body), expected


# running
def parse(log, expected, name):
    """The printed values of one run; any error line, repeated key, non-number or missing key raises."""
    errors = ERROR.findall(log)
    if errors:
        raise RunError(f"run {name} printed an error: {errors[0].strip()}")
    values = {}
    for found, text in PRINTED.findall(log):
        try:
            value = float(text)
        except ValueError:
            raise RunError(f"run {name} printed {found} = {text}, which is not a number")
        if not math.isfinite(value):
            raise RunError(f"run {name} printed {found} = {text}, which is not finite")
        if found in values and values[found] != value:
            raise RunError(f"run {name} printed {found} twice with different values")
        values[found] = value
    missing = [item for item in expected if item not in values]
    if missing:
        raise RunError(f"run {name} left {', '.join(missing)} unparsed")
    return values


def run(name, deck):
    lines, expected = deck
    folder = WORK / name
    text = "\n".join(lines) + "\n"
    # a folder that holds the same deck and its log from an earlier run of the study is read again, not rerun
    if (folder / "deck.spice").is_file() and (folder / "run.log").is_file() \
            and (folder / "deck.spice").read_text() == text:
        return parse((folder / "run.log").read_text(), expected, name)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (folder / "deck.spice").write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    if result.returncode != 0:
        (folder / "failed.log").write_text(log)
        raise RunError(f"run {name} ended with code {result.returncode}, see {folder / 'failed.log'}")
    (folder / "run.log").write_text(log)
    return parse(log, expected, name)


# picking
def worst(values):
    """The state of the greatest value and the value; the first such state where two are equal."""
    if not values:
        raise ValueError("no states to pick a worst from")
    for state, value in values.items():
        if not math.isfinite(value):
            raise ValueError(f"state {state} has no finite value")
    state = max(values, key=lambda item: values[item])
    return state, values[state]


def settled(early, late, tolerance=SETTLE_TOLERANCE):
    return abs(late - early) <= tolerance * abs(late)


def search(evaluate, brackets, resolution, points=SEARCH_POINTS, limit=SEARCH_ROUNDS):
    """For each key, the smallest passing argument and its value, found between a failing low and a passing high.

    brackets maps a key to (low, high, value at high). evaluate takes {key: [arguments]} and gives
    {key: [(passed, value)]}. The low end is tried in the first round and must fail; within a round the
    outcomes must not fall back from pass to fail as the argument grows.
    """
    state = {name: list(bracket) for name, bracket in brackets.items()}
    tested = set()
    rounds = 0
    while True:
        unsettled = [name for name, (low, high, _) in state.items() if high - low > resolution]
        if not unsettled:
            return {name: (high, value) for name, (_, high, value) in state.items()}
        if rounds == limit:
            raise SearchError(f"{', '.join(unsettled)} not within {resolution:g} after {limit} rounds")
        rounds += 1
        trials = {}
        for name in unsettled:
            low, high, _ = state[name]
            inner = [low + (high - low) * (index + 1) / (points + 1) for index in range(points)]
            trials[name] = inner if name in tested else [low] + inner
        outcomes = evaluate(trials)
        for name, arguments in trials.items():
            results = outcomes.get(name)
            if results is None or len(results) != len(arguments):
                raise SearchError(f"{name}: {len(arguments)} trials gave {0 if results is None else len(results)} "
                                  "outcomes")
            passed = [bool(outcome) for outcome, _ in results]
            if name not in tested and passed[0]:
                raise LowEndPasses(name, arguments[0])
            tested.add(name)
            if any(before and not after for before, after in zip(passed, passed[1:])):
                raise SearchError(f"{name}: the outcome is not monotonic in the argument")
            for argument, (outcome, value) in zip(arguments, results):
                if outcome:
                    state[name][1:] = [argument, value]
                    break
                state[name][0] = argument


# study
def combinational(variant):
    result = {"delay": {}, "leakage": {}}
    for corner in DELAY_CORNERS:
        result["delay"][corner] = run(f"{key(variant)}/delay_{corner}", delay_deck(variant, corner))
    for corner in LEAKAGE_CORNERS:
        values = run(f"{key(variant)}/leakage_{corner}", leakage_deck(variant, corner))
        vdd = CORNERS[corner][1]
        currents = {}
        for found in values:
            if not found.startswith("leak1_"):
                continue
            name = found[len("leak1_"):]
            early, late = -values[f"leak0_{name}"], -values[found]
            if not settled(early, late):
                raise RunError(f"leakage of {name} at {corner} moves from {early:g} to {late:g} A")
            currents[name] = late
        lost = [state for state, held in flop_states().items()
                if (values[f"q_flop_{key(state)}"] > vdd / 2) != bool(held["Q"])]
        result["leakage"][corner] = {
            INVERTER: worst({state: currents[f"inv_{key(state)}"] for state in inverter_states()}),
            NAND: worst({state: currents[f"nand_{key(state)}"] for state in nand_states()}),
            FLOP: worst({state: currents[f"flop_{key(state)}"] for state in flop_states()}) if not lost
            else {"fault": f"loses Q in {len(lost)} of {len(flop_states())} states, first {lost[0]}"},
        }
    return result


def flop_timing(variant, corner):
    vdd = CORNERS[corner][1]
    folder = f"{key(variant)}/capture_{corner}"
    reference = run(f"{folder}/reference", capture_deck(variant, corner, {"rise": [LONG_LEAD], "fall": [LONG_LEAD]}))
    tcq = {direction: reference[f"tcq_{direction}0"] for direction in ("rise", "fall")}
    for direction, value in tcq.items():
        if value <= 0:
            old = "1" if direction == "fall" else "0"
            return {"fault": f"Q drops the stored {old} {-value * 1e9:.0f} ns before the tested CLK edge"}
    limits = {direction: SLOWDOWN * value for direction, value in tcq.items()}
    rounds = iter(range(1, SEARCH_ROUNDS + 1))

    def evaluate(trials):
        values = run(f"{folder}/round{next(rounds)}", capture_deck(variant, corner, trials, limits))
        return {direction: [(captured(direction, values[f"qcheck_{direction}{index}"],
                                      values[f"qend_{direction}{index}"], vdd), values[f"lead_{direction}{index}"])
                            for index in range(len(leads))]
                for direction, leads in trials.items()}

    brackets = {direction: (SEARCH_LOW, LONG_LEAD, reference[f"lead_{direction}0"]) for direction in tcq}
    # search to 1 % of the clock-to-Q, but no finer than 0.1 ns
    try:
        found = search(evaluate, brackets, resolution=max(SEARCH_FLOOR, SEARCH_RESOLUTION * min(tcq.values())))
    except LowEndPasses as error:
        old = "1" if error.name == "fall" else "0"
        return {"fault": f"Q leaves {old} at the CLK edge although D changes only {-SEARCH_LOW * 1e9:g} ns later"}
    setup = {direction: value for direction, (_, value) in found.items()}
    for direction, value in setup.items():
        if value > LONG_LEAD / 2:
            raise SearchError(f"{variant} {corner}: setup {value:g} s for D {direction} is not short against the "
                              "long lead")
    return {"tcq": tcq, "setup": setup, "timing": max(tcq.values()) + max(setup.values())}


def clock_energy(variant):
    values = run(f"{key(variant)}/energy_{ENERGY_CORNER}", energy_deck(variant))
    vdd = CORNERS[ENERGY_CORNER][1]
    periods = ENERGY_PERIODS[1] - ENERGY_PERIODS[0]
    charges = {}
    for data in (0, 1):
        if (values[f"q_d{data}"] > vdd / 2) != bool(data):
            raise RunError(f"{variant}: the clocked flop with D = {data} holds Q = {values[f'q_d{data}']:g} V")
        flop = -values[f"charge_flop_d{data}"] / periods
        clock_driver = -values[f"charge_driver_d{data}"] / periods
        charges[f"D={data}"] = (flop + clock_driver, flop, clock_driver)
    state, total = worst({state: parts[0] for state, parts in charges.items()})
    return {"state": state, "charge": total, "flop": charges[state][1], "driver": charges[state][2],
            "energy": total * vdd, "current": total / CLOCK_PERIOD}


def study():
    jobs = {}
    with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        for variant in VARIANTS:
            jobs[variant, "combinational"] = pool.submit(combinational, variant)
            jobs[variant, "energy"] = pool.submit(clock_energy, variant)
            for corner in CORNERS:
                jobs[variant, corner] = pool.submit(flop_timing, variant, corner)
    failures = [f"{variant} {part}: {job.exception()}" for (variant, part), job in jobs.items() if job.exception()]
    if failures:
        sys.exit("\n".join(f"sizing: {failure}" for failure in failures))
    results = {}
    for variant in VARIANTS:
        entry = jobs[variant, "combinational"].result()
        entry["energy"] = jobs[variant, "energy"].result()
        entry["flop"] = {corner: jobs[variant, corner].result() for corner in CORNERS}
        entry["notes"] = library(variant)[1]
        results[variant] = entry
    return results


# tables
def label(variant):
    return f"2 x {STACK_LENGTH:g} in series" if variant == STACK else variant


def nano(value):
    return f"{value * 1e9:.3g}"


def verdict(value, limit):
    return "met" if value <= limit else "missed"


def table(results):
    lines = [f"<!-- generated by studies/logic_cells/sizing.py; rerun with `{COMMAND}` from the project's root -->",
             "# PMOS length study of the own lvt cells",
             "",
             "Schematic netlists of yanlay.logic without wiring. PMOS gives the length of every pfet_01v8_lvt, "
             "the NMOS stay at 0.15 um. Delays are 50 % to 50 % at a fan-out of four, in ns. Leakage is the "
             "current from VPWR in the worst held state, in nA.",
             "",
             "## Inverter and NAND2",
             "",
             "| Cell | PMOS (um) | sf_cold rise | sf_cold fall | ss rise | ss fall | ff_hot leakage | "
             "fs_hot leakage |",
             "|---|---|---|---|---|---|---|---|"]
    for cell, prefix in ((INVERTER, "inv"), (NAND, "nand")):
        for variant in VARIANTS:
            entry = results[variant]
            delays = [nano(entry["delay"][corner][f"{edge}_{prefix}"]) for corner in DELAY_CORNERS
                      for edge in ("rise", "fall")]
            leaks = [f"{nano(entry['leakage'][corner][cell][1])} ({entry['leakage'][corner][cell][0]})"
                     for corner in LEAKAGE_CORNERS]
            lines.append(f"| {cell} | {label(variant)} | " + " | ".join(delays + leaks) + " |")
    lines += ["",
              "## Flip-flop",
              "",
              f"Timing is the greater clock-to-Q plus the greater setup time, in ns, against at most "
              f"{nano(TIMING_LIMIT)} ns (lvt_flop_timing). Leakage is against at most {nano(LEAKAGE_LIMIT)} nA "
              f"(lvt_flop_leakage). Clock charge is per {nano(CLOCK_PERIOD)} ns period at {ENERGY_CORNER}, "
              "flop and clock driver together, in the worse of D held at 0 or 1.",
              "",
              "| PMOS (um) | " + " | ".join(f"{corner} timing" for corner in CORNERS)
              + " | ff_hot leakage | fs_hot leakage | Clock charge (fC) | Energy (fJ) | Current at 10 MHz (nA) |",
              "|---|" + "---|" * (len(CORNERS) + 5)]
    faults = []
    for variant in VARIANTS:
        entry = results[variant]
        timing, leaks = [], []
        for corner in CORNERS:
            flop = entry["flop"][corner]
            if "fault" in flop:
                timing.append("fails")
                faults.append(f"At PMOS {label(variant)} and {corner} the flop's capture fails: {flop['fault']}.")
            else:
                timing.append(f"{nano(flop['timing'])} {verdict(flop['timing'], TIMING_LIMIT)}")
        for corner in LEAKAGE_CORNERS:
            found = entry["leakage"][corner][FLOP]
            if isinstance(found, dict):
                leaks.append("fails")
                faults.append(f"At PMOS {label(variant)} and {corner} the held flop {found['fault']}.")
            else:
                state, value = found
                leaks.append(f"{nano(value)} {verdict(value, LEAKAGE_LIMIT)} ({state})")
        energy = entry["energy"]
        lines.append(f"| {label(variant)} | " + " | ".join(timing + leaks) + f" | {energy['charge'] * 1e15:.3g} | "
                     f"{energy['energy'] * 1e15:.3g} | {nano(energy['current'])} |")
    lines += ["",
              "The parts of the timing at the two slow corners, in ns. Setup is the least lead of D at its pin "
              f"before CLK at its pin at which Q still passes mid-rail by {SLOWDOWN:g} times the long-lead "
              "clock-to-Q.",
              "",
              "| PMOS (um) | Corner | Clock-to-Q, Q rising | Clock-to-Q, Q falling | Setup, D rising | "
              "Setup, D falling |",
              "|---|---|---|---|---|---|"]
    for variant in VARIANTS:
        for corner in DELAY_CORNERS:
            flop = results[variant]["flop"][corner]
            if "fault" in flop:
                parts = ["fails"] * 4
            else:
                parts = [nano(flop["tcq"]["rise"]), nano(flop["tcq"]["fall"]), nano(flop["setup"]["rise"]),
                         nano(flop["setup"]["fall"])]
            lines.append(f"| {label(variant)} | {corner} | " + " | ".join(parts) + " |")
    if faults:
        lines += [""] + faults
    flagged = {}
    for variant in VARIANTS:
        for cell, note in sorted(results[variant]["notes"].items()):
            flagged.setdefault((variant, note), []).append(cell)
    if flagged:
        lines.append("")
        for (variant, note), cells in flagged.items():
            lines.append(f"yanlay.logic gives {note} for {', '.join(cells)} at PMOS {label(variant)}, and we "
                         "simulate the schematic all the same.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--fresh", action="store_true", help="rerun every deck, even one whose log is there")
    parser.add_argument("--table-only", action="store_true",
                        help="rewrite sizing.md from the last run's results.json")
    args = parser.parse_args(argv)
    saved = WORK / "results.json"
    if args.table_only:
        results = json.loads(saved.read_text())
    else:
        if args.fresh:
            shutil.rmtree(WORK, ignore_errors=True)
        WORK.mkdir(parents=True, exist_ok=True)
        results = study()
        saved.write_text(json.dumps(results, indent=1))
    (HERE / "sizing.md").write_text(table(results))


if __name__ == "__main__":
    main()
