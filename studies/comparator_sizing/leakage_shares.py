"""Each device group's share of the comparator's leakage, from the leakage bench run on a schematic whose VIN
terminals each pass through their own 0 V source."""

import argparse
import re
import shlex
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from yanlay import decks  # noqa: E402

HERE = Path(__file__).resolve().parent
WORK = ROOT / "build/studies/leakage_shares"
BENCH = ROOT / "benches/leakage.sp"
REPORT = HERE / "leakage_shares.md"
SCRIPT = "studies/comparator_sizing/leakage_shares.py"
BOTH = (f"python3 {SCRIPT} build/last_layout/schematic.spice build/comparator/comparator.spice "
        "--label before --label after")
CELL = "comparator"
INSTANCE = "xdut"
SUPPLY = "VIN"
THREADS = 6

# name: process, temperature in C, VIN in V
CORNERS = {"tt": ("tt", 27, 0.70), "ff_hot": ("ff", 85, 0.735), "fs_hot": ("fs", 85, 0.735)}
# phase: the bench's measure and its figure in uA
PHASES = {"high": ("high_current", "leak_clk_high_ua"), "low": ("low_current", "leak_clk_low_ua")}
PHASE_TITLES = {"high": "CLK high", "low": "CLK low"}

# device groups
# A key that ends in a digit names one device. A key that ends in a letter names that device and a family,
# so MVN takes MVN1, MVN2 and any further MVN with a number. The new design's devices go here too.
GROUPS = {
    "MP1": "precharge", "MP2": "precharge",
    "MLP1": "latch", "MLP2": "latch", "MLN1": "latch", "MLN2": "latch",
    "MLT1": "tails", "MLT2": "tails", "MT1": "tails", "MT2": "tails",
    "MD1": "drive", "MD2": "drive",
    "MVN": "inverters", "MVP": "inverters",
    "MCN": "clock inverter", "MCP": "clock inverter",
    "MSN": "SR latch", "MSP": "SR latch",
    "MIA": "input pair", "MIB": "input pair", "MID": "input pair",
}
# the bulk terminals on VIN, sensed apart from the devices' groups
WELLS = "wells"

# agreement with the bench's figure
RELATIVE = 0.02
ABSOLUTE_UA = 0.002

DEVICE = re.compile(r"(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\w*)((?:\s.*)?)", re.I)
VDD_LINE = re.compile(r"^\.param vdd=\S+$", re.M)
ENDC = re.compile(r"^\.endc$", re.M)


class StudyError(RuntimeError):
    pass


# device names
def base_name(instance):
    """MP1 for the finger XMP1_0."""
    found = re.fullmatch(r"X?(\w+?)(?:_\d+)?", instance, re.I)
    if not found:
        raise StudyError(f"the instance {instance} does not read as a device name")
    return found[1].upper()


def group_of(device, groups=GROUPS):
    def takes(key):
        key = key.upper()
        return device == key or (not key[-1].isdigit() and re.fullmatch(re.escape(key) + r"\d+", device))

    keys = [key for key in groups if takes(key)]
    if not keys:
        raise StudyError(f"the device {device} matches no entry of GROUPS; add it to a group")
    if len({groups[key] for key in keys}) > 1:
        raise StudyError(f"the device {device} matches {', '.join(keys)} in GROUPS, which name different groups")
    return groups[keys[0]]


# netlist rewrite
def joined(text):
    """The netlist's lines with continuation lines joined to the line they continue."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def sensed(text, groups=GROUPS, cell=CELL):
    """The netlist with each VIN terminal of each device behind its own 0 V source, [(source, group)], and
    {group: [device]} for every device of the cell.

    Drain and source go to the device's group and bulk to WELLS. Gates stay on VIN.
    """
    lines, sensors, devices, inside, found = [], [], {}, False, False
    for number, line in enumerate(joined(text), 1):
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside = found = True
        elif first == ".ends":
            inside = False
        elif inside and words and not first.startswith("*"):
            device = DEVICE.fullmatch(line.strip())
            if not device:
                raise StudyError(f"line {number} of the netlist is not a transistor the study can read: {line.strip()}")
            name = base_name(device[1])
            group = group_of(name, groups)
            if name not in devices.setdefault(group, []):
                devices[group].append(name)
            line, added = sense_device(device, group)
            sensors += added
        lines.append(line)
    if not found:
        raise StudyError(f"the netlist has no subcircuit {cell}")
    return "\n".join(lines) + "\n", sensors, {group: sorted(names) for group, names in devices.items()}


def sense_device(device, group):
    name, drain, gate, source, body, model, rest = device.groups()
    both = drain.upper() == SUPPLY and source.upper() == SUPPLY
    nodes, extra, sensors = [drain, gate, source, body], [], []
    for index, suffix in ((0, "_D"), (2, "_S")):
        if nodes[index].upper() != SUPPLY:
            continue
        tag = name + (suffix if both else "")
        nodes[index] = f"{SUPPLY}_{tag}"
        extra.append(f"Vsense_{tag} {SUPPLY} {nodes[index]} 0")
        sensors.append((f"Vsense_{tag}", group))
    if body.upper() == SUPPLY:
        nodes[3] = f"{SUPPLY}_WELL_{name}"
        extra.append(f"Vwell_{name} {SUPPLY} {nodes[3]} 0")
        sensors.append((f"Vwell_{name}", WELLS))
    return "\n".join([" ".join([name, *nodes, model]) + rest, *extra]), sensors


# bench
def figure_name(source, phase):
    return f"{source.lower()}_{phase}_ua"


def window(text, measure):
    found = re.findall(rf"^meas tran {measure} avg i\(vsupply\) from=(\S+) to=(\S+)$", text, re.M)
    if len(found) != 1:
        raise StudyError(f"the bench has {len(found)} lines for its measure {measure}, where the study needs one")
    return found[0]


def deck(bench, netlist, corner, sensors):
    """The bench at corner on netlist, printing each source's mean current over the bench's own windows."""
    process, temp, vdd = CORNERS[corner]
    text = decks.rewrite(bench, process, [f".temp {temp}", ".option seed=1"], netlist)
    if len(VDD_LINE.findall(text)) != 1 or len(ENDC.findall(text)) != 1:
        raise StudyError("the bench needs one `.param vdd=` line and one `.endc` line")
    text = VDD_LINE.sub(f".param vdd={vdd}", text)
    windows = {phase: window(text, measure) for phase, (measure, _) in PHASES.items()}
    lines = []
    for index, (source, _) in enumerate(sensors):
        for phase, (start, stop) in windows.items():
            name = figure_name(source, phase)
            lines += [f"meas tran sense{index}_{phase} avg i(v.{INSTANCE}.{source.lower()}) from={start} to={stop}",
                      f"let {name} = sense{index}_{phase} * 1e6", f"echo {name} = $&{name}"]
    return ENDC.sub(lambda _: "\n".join([*lines, ".endc"]), text)


# sums and check
def check_sum(total, bench, what):
    if abs(total - bench) > max(RELATIVE * abs(bench), ABSOLUTE_UA):
        raise StudyError(f"{what}: the groups sum to {total:.4f} uA against the bench's {bench:.4f} uA, "
                         f"outside {RELATIVE:.0%} or {ABSOLUTE_UA * 1000:.0f} nA")


def shares(log, sensors, source, what):
    """{"groups": {group: {phase: uA}}, "bench": {phase: uA}} from a run's log, checked against the bench."""
    names = [figure_name(sensor, phase) for sensor, _ in sensors for phase in PHASES]
    values = decks.figures(log, names + [figure for _, figure in PHASES.values()], source)
    groups = {}
    for sensor, group in sensors:
        for phase in PHASES:
            groups.setdefault(group, dict.fromkeys(PHASES, 0.0))[phase] += values[figure_name(sensor, phase)]
    bench = {phase: values[figure] for phase, (_, figure) in PHASES.items()}
    for phase in PHASES:
        check_sum(sum(group[phase] for group in groups.values()), bench[phase], f"{what}, {PHASE_TITLES[phase]}")
    return {"groups": groups, "bench": bench}


# runs
def study(netlists, labels):
    bench = BENCH.read_text()
    jobs, members = {}, {}
    for path, label in zip(netlists, labels):
        folder = WORK / label
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        text, sensors, members[label] = sensed(Path(path).read_text())
        (folder / f"{CELL}.spice").write_text(text)
        for corner in CORNERS:
            jobs[label, corner] = (folder / corner, deck(bench, folder / f"{CELL}.spice", corner, sensors), sensors)

    def one(label, corner):
        folder, text, sensors = jobs[label, corner]
        log = decks.ngspice(folder, text, timeout=900)
        return shares(log, sensors, folder, f"{label} at {corner}")

    with ThreadPoolExecutor(THREADS) as pool:
        runs = {key: pool.submit(one, *key) for key in jobs}
        return {key: run.result() for key, run in runs.items()}, members


# report
def table(result, devices):
    order = [group for group in dict.fromkeys(GROUPS.values()) if group in devices or group in result["groups"]]
    totals = {phase: sum(group[phase] for group in result["groups"].values()) for phase in PHASES}
    rows = ["| Group | Devices | CLK high (uA) | Share | CLK low (uA) | Share |", "|---|---|---|---|---|---|"]
    for group in [*order, WELLS]:
        cells = []
        for phase in PHASES:
            if group not in result["groups"]:
                cells += ["-", "-"]
                continue
            value = result["groups"][group][phase]
            cells += [f"{value:.4f}", f"{100 * value / totals[phase]:.1f} %" if totals[phase] else "-"]
        names = "bulk of every device on VIN" if group == WELLS else ", ".join(devices.get(group, []))
        rows.append(f"| {group} | {names} | " + " | ".join(cells) + " |")
    rows.append(f"| sum of groups | | {totals['high']:.4f} | 100 % | {totals['low']:.4f} | 100 % |")
    rows.append(f"| bench figure | | {result['bench']['high']:.4f} | | {result['bench']['low']:.4f} | |")
    return rows


def largest(result, phase):
    total = sum(group[phase] for group in result["groups"].values())
    ranked = sorted(result["groups"].items(), key=lambda item: -item[1][phase])[:2]
    if total <= 0 or len(ranked) < 2:
        return ""
    (first, a), (second, b) = ranked
    return (f"With {PHASE_TITLES[phase]} the {first} group carries {100 * a[phase] / total:.0f} % "
            f"and the {second} group {100 * b[phase] / total:.0f} %.")


def report(command, netlists, labels, results, members):
    lines = [f"<!-- generated by {SCRIPT}, run as `{command}` -->", "# Comparator leakage by device group", "",
             "The comparator's leakage comes from the `leakage` bench, which holds CLK low after a decision and then "
             "high and averages the supply current once it has settled (doc/comparator.md). Here we run that bench on "
             "the cell's schematic with a 0 V source in series with every drain or source on VIN, one source per "
             "terminal, and average each source's current over the bench's own two windows, 450 to 650 ns with CLK "
             "low and 4.65 to 5.65 us with CLK high. Each bulk terminal on VIN has its own source as well, and those "
             "currents, the n-well junctions and the bulk currents of the PMOS devices, make up the wells row. "
             "Gates stay on VIN.", "",
             "Each current counts against the device through which it leaves VIN, so a path through an off PMOS and "
             "on into NMOS devices belongs to the PMOS's group. Where an on device sits between VIN and an off one, "
             "the current shows in the on device's group. In the before design the latch tails are on while CLK is "
             "low, so with CLK low the tails row carries what the latch PMOS lets through. A group with no terminal "
             "on VIN shows a dash. A device belongs to a group by its name, through GROUPS in the script, and a "
             "device that no entry names stops the study. In each run the groups and the wells must add up to the "
             "bench's own figure within 2 % or 2 nA, or the study fails. The bench figure row repeats "
             "leak_clk_high_ua and leak_clk_low_ua from the same run.", "",
             "| Corner | Process | Temperature (C) | VIN (V) |", "|---|---|---|---|"]
    lines += [f"| {corner} | {process} | {temp} | {vdd} |" for corner, (process, temp, vdd) in CORNERS.items()]
    lines += ["", "The before part is the last layout's schematic, build/last_layout/schematic.spice. The after part "
              "is the new design's schematic, build/comparator/comparator.spice as yanlay.build writes it. "
              f"Run from the project's root, `{BOTH}` writes both parts. This file holds the parts that the command "
              "in its first line ran."]
    for path, label in zip(netlists, labels):
        lines += ["", f"## {label.capitalize()}", "", f"Netlist {path}."]
        for corner in CORNERS:
            result = results[label, corner]
            lines += ["", f"### {corner}", "", *table(result, members[label])]
            summary = " ".join(filter(None, (largest(result, phase) for phase in PHASES)))
            if summary:
                lines += ["", summary]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 {SCRIPT}")
    parser.add_argument("netlists", nargs="+", help="schematic netlists of the comparator subcircuit")
    parser.add_argument("--label", action="append", required=True, help="one per netlist, in the same order")
    parser.add_argument("--output", type=Path, default=REPORT)
    args = parser.parse_args(argv)
    if len(args.label) != len(args.netlists) or len(set(args.label)) != len(args.label):
        parser.error("give one distinct --label per netlist")
    results, members = study(args.netlists, args.label)
    command = " ".join(["python3", SCRIPT, *map(shlex.quote, sys.argv[1:] if argv is None else argv)])
    text = report(command, args.netlists, args.label, results, members)
    args.output.write_text(text)
    print(text)


if __name__ == "__main__":
    main()
