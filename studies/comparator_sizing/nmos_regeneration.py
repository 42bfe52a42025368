"""Schematic runs of comparators whose second stage regenerates with NMOS devices only."""

import argparse
import json
import re
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from yanlay import decks  # noqa: E402
from delay_study import CORNERS, UNSETTLED  # noqa: E402

WORK = ROOT / "build/studies/nmos_regeneration"
NMOS = "sky130_fd_pr__nfet_01v8_lvt"
PMOS = "sky130_fd_pr__pfet_01v8_lvt"
WIRED = ("DIP", "DIN", "TAIL", "SET_B", "CLEAR_B", "SECOND_TAIL", "SET", "CLEAR", "CLKE", "UP", "UP_B")
TOPOLOGIES = ("drive", "cross_on_first_stage", "cross_on_first_stage_keepers", "isolated")

# finger width, length and count in um
SIZES = {
    "pair": (3.0, 2.0, 4), "tail": (0.42, 1.5, 2), "precharge": (1.0, 1.0, 2),
    "drive": (0.84, 0.5, 1), "cross": (0.84, 0.5, 1), "second_tail": (0.84, 0.5, 1),
    "second_precharge": (1.0, 1.0, 1), "keeper": (0.42, 1.0, 1),
    "clock_n": (0.84, 0.15, 1), "clock_p": (2.0, 1.0, 3),
    "nand_n": (0.84, 0.15, 2), "nand_p": (1.26, 1.0, 2),
    "inverter_n": (0.42, 0.15, 1), "inverter_p": (0.84, 0.5, 1),
    "nor_n": (0.42, 0.15, 1), "nor_p": (1.26, 0.35, 2), "nor_hold_p": (1.26, 0.35, 2),
}
WIRE_F = 3e-15


def devices(lines, name, model, drain, gate, source, body, size):
    width, length, fingers = size
    for index in range(fingers):
        lines.append(f"X{name}_{index} {drain} {gate} {source} {body} {model} L={length} W={width} nf=1")


def netlist(topology, changes=None, wire=WIRE_F):
    """The comparator's subcircuit for one topology, with the same ports as the cell."""
    if topology not in TOPOLOGIES:
        raise ValueError(f"unknown topology {topology}, where the study knows {', '.join(TOPOLOGIES)}")
    size = dict(SIZES, **{key: tuple(value) for key, value in (changes or {}).items()})
    lines = [".subckt comparator VIN VSS CLK INP INN UP UP_B"]

    # clock inverter and first stage
    devices(lines, "MCN", NMOS, "CLKE", "CLK", "VSS", "VSS", size["clock_n"])
    devices(lines, "MCP", PMOS, "CLKE", "CLK", "VIN", "VIN", size["clock_p"])
    devices(lines, "MIA", NMOS, "DIP", "INP", "TAIL", "VSS", size["pair"])
    devices(lines, "MIB", NMOS, "DIN", "INN", "TAIL", "VSS", size["pair"])
    devices(lines, "MT", NMOS, "TAIL", "CLKE", "VSS", "VSS", size["tail"])
    devices(lines, "MP1", PMOS, "DIP", "CLKE", "VIN", "VIN", size["precharge"])
    devices(lines, "MP2", PMOS, "DIN", "CLKE", "VIN", "VIN", size["precharge"])

    # NMOS second stage
    if topology == "drive":
        devices(lines, "MD1", NMOS, "SET_B", "DIP", "SECOND_TAIL", "VSS", size["drive"])
        devices(lines, "MD2", NMOS, "CLEAR_B", "DIN", "SECOND_TAIL", "VSS", size["drive"])
        devices(lines, "MX1", NMOS, "SET_B", "CLEAR_B", "SECOND_TAIL", "VSS", size["cross"])
        devices(lines, "MX2", NMOS, "CLEAR_B", "SET_B", "SECOND_TAIL", "VSS", size["cross"])
        devices(lines, "MT2", NMOS, "SECOND_TAIL", "CLKE", "VSS", "VSS", size["second_tail"])
    else:
        devices(lines, "MX1", NMOS, "SET_B", "CLEAR_B", "DIN", "VSS", size["cross"])
        devices(lines, "MX2", NMOS, "CLEAR_B", "SET_B", "DIP", "VSS", size["cross"])
    if topology in ("cross_on_first_stage_keepers", "isolated"):
        devices(lines, "MK1", PMOS, "SET_B", "CLEAR_B", "VIN", "VIN", size["keeper"])
        devices(lines, "MK2", PMOS, "CLEAR_B", "SET_B", "VIN", "VIN", size["keeper"])
    devices(lines, "MR1", PMOS, "SET_B", "CLKE", "VIN", "VIN", size["second_precharge"])
    devices(lines, "MR2", PMOS, "CLEAR_B", "CLKE", "VIN", "VIN", size["second_precharge"])

    if topology == "isolated":
        # Inverters keep the SR latch's state off the NMOS latch, whose nodes
        # would otherwise see a load that depends on the last decision.
        devices(lines, "MVN1", NMOS, "SET", "SET_B", "VSS", "VSS", size["inverter_n"])
        devices(lines, "MVP1", PMOS, "SET", "SET_B", "VIN", "VIN", size["inverter_p"])
        devices(lines, "MVN2", NMOS, "CLEAR", "CLEAR_B", "VSS", "VSS", size["inverter_n"])
        devices(lines, "MVP2", PMOS, "CLEAR", "CLEAR_B", "VIN", "VIN", size["inverter_p"])

        # NOR SR latch, UP = NOR(CLEAR, UP_B) and UP_B = NOR(SET, UP)
        devices(lines, "MON1", NMOS, "UP", "CLEAR", "VSS", "VSS", size["nor_n"])
        devices(lines, "MON2", NMOS, "UP", "UP_B", "VSS", "VSS", size["nor_n"])
        devices(lines, "MOP1", PMOS, "UP_STACK", "CLEAR", "VIN", "VIN", size["nor_p"])
        devices(lines, "MOP2", PMOS, "UP", "UP_B", "UP_STACK", "VIN", size["nor_hold_p"])
        devices(lines, "MON3", NMOS, "UP_B", "SET", "VSS", "VSS", size["nor_n"])
        devices(lines, "MON4", NMOS, "UP_B", "UP", "VSS", "VSS", size["nor_n"])
        devices(lines, "MOP3", PMOS, "DOWN_STACK", "SET", "VIN", "VIN", size["nor_p"])
        devices(lines, "MOP4", PMOS, "UP_B", "UP", "DOWN_STACK", "VIN", size["nor_hold_p"])
        return finish(lines, wire)

    # NAND SR latch
    devices(lines, "MSP1", PMOS, "UP", "SET_B", "VIN", "VIN", size["nand_p"])
    devices(lines, "MSP2", PMOS, "UP", "UP_B", "VIN", "VIN", size["nand_p"])
    devices(lines, "MSN1", NMOS, "UP", "SET_B", "UP_STACK", "VSS", size["nand_n"])
    devices(lines, "MSN2", NMOS, "UP_STACK", "UP_B", "VSS", "VSS", size["nand_n"])
    devices(lines, "MSP3", PMOS, "UP_B", "CLEAR_B", "VIN", "VIN", size["nand_p"])
    devices(lines, "MSP4", PMOS, "UP_B", "UP", "VIN", "VIN", size["nand_p"])
    devices(lines, "MSN3", NMOS, "UP_B", "CLEAR_B", "DOWN_STACK", "VSS", size["nand_n"])
    devices(lines, "MSN4", NMOS, "DOWN_STACK", "UP", "VSS", "VSS", size["nand_n"])

    return finish(lines, wire)


def finish(lines, wire):
    used = {net for line in lines[1:] for net in line.split()[1:5]}
    for index, net in enumerate(net for net in WIRED if net in used):
        lines.append(f"Cwire{index} {net} VSS {wire}")
    lines.append(".ends comparator")
    return "\n".join(lines) + "\n"


# The loser's lowest voltage in the decisions at 250 ns, where UP rises and
# CLEAR_B must stay high, and at 350 ns, where SET_B must, so that the SR
# latch's inputs are seen apart.
LOSER = """meas tran loser_clear min v(xdut.clear_b) from=250n to=300n
meas tran loser_set min v(xdut.set_b) from=350n to=400n
let loser = min(loser_set, loser_clear)
echo loser_low_v = $&loser
"""
FIGURES = {"delay.sp": ("delay_ns", "energy_fj", "current_ua", "loser_low_v"),
           "leakage.sp": ("leak_clk_high_ua", "leak_clk_low_ua")}
# the delay bench's own sign that the decision is the same at both ends of its search
NO_TRIP = re.compile(r"measure\s+delay_ns\s+when.*out of interval")


def deck(bench, netlist_path, corner, lines=(), section=None):
    process, temp, vdd = CORNERS[corner]
    text = decks.rewrite((ROOT / "benches" / bench).read_text(), section or process, [f".temp {temp}", *lines],
                         netlist_path)
    text = text.replace(".param vdd=0.7", f".param vdd={vdd}")
    if bench == "delay.sp":
        anchor = "echo current_ua = $&current\n"
        if anchor not in text:
            raise decks.DeckError("the delay bench no longer prints current_ua where the loser's probe goes")
        text = text.replace(anchor, anchor + LOSER)
    return text


def run(folder, netlist_path, corner, bench):
    """One bench's figures at one corner, or a phrase saying why the delay bench has none."""
    place = folder / f"{Path(bench).stem}_{corner}"
    try:
        log = decks.ngspice(place, deck(bench, netlist_path, corner))
    except decks.RunError:
        log = (place / "run.log").read_text()
        # The delay bench cannot form its delay when an output never settles, and ngspice then
        # reports the expression as an error; anything else is a real failure.
        if bench == "delay.sp" and UNSETTLED.search(log):
            return "no settled decision"
        raise
    if bench == "delay.sp" and NO_TRIP.search(log):
        return "no trip point within 40 mV"
    return decks.figures(log, FIGURES[bench], place)


def offset(folder, netlist_path, seed):
    place = folder / f"offset_seed{seed}"
    log = decks.ngspice(place, deck("offset.sp", netlist_path, "tt", [f".option seed={seed}"], "tt_mm"))
    try:
        return decks.figures(log, ("offset_mv",), place)["offset_mv"]
    except decks.RunError:
        return None


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("variants", help="JSON file of variants: topology and size changes")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--seeds", type=int, default=0, help="offset samples at tt, seeds 1 to N")
    parser.add_argument("--only", default="", help="comma-separated variant names")
    parser.add_argument("--jobs", type=int, default=6)
    args = parser.parse_args(argv)
    variants = json.loads(Path(args.variants).read_text())
    if args.only:
        variants = {name: variants[name] for name in args.only.split(",")}
    corners = args.corners.split(",")
    jobs = {}
    with ThreadPoolExecutor(args.jobs) as pool:
        for name, variant in variants.items():
            folder = WORK / name
            folder.mkdir(parents=True, exist_ok=True)
            path = folder / "comparator.spice"
            path.write_text(netlist(variant["topology"], variant.get("sizes"), variant.get("wire_f", WIRE_F)))
            for corner in corners:
                for bench in FIGURES:
                    jobs[(name, corner, bench)] = pool.submit(run, folder, path, corner, bench)
            for seed in range(1, args.seeds + 1):
                jobs[(name, "tt", f"seed{seed}")] = pool.submit(offset, folder, path, seed)
        results = {key: job.result() for key, job in jobs.items()}
    for name in variants:
        for corner in corners:
            print(name, corner, results[(name, corner, "delay.sp")], results[(name, corner, "leakage.sp")], flush=True)
        if args.seeds:
            values = [results[(name, "tt", f"seed{seed}")] for seed in range(1, args.seeds + 1)]
            kept = [value for value in values if value is not None]
            summary = (f"mean {statistics.mean(kept):.2f} mV, sigma {statistics.stdev(kept):.2f} mV"
                       if len(kept) > 1 else "too few samples")
            print(name, f"offset: {len(kept)} of {len(values)} samples, {summary}", flush=True)


if __name__ == "__main__":
    main()
