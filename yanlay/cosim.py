"""A small module mapped to the own lvt cells, run in Icarus on the mapped netlist and in ngspice on the cells'
schematics with the same stimulus, and compared period by period.

A period is named by its index from 0. Period p ends at the rising CLK edge at (p + 1) * PERIOD_NS, and its
COUNT is read SAMPLE_LEAD_NS before that edge.
"""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import decks, logic, synthesis

ROOT = Path(__file__).resolve().parent.parent
VIEWS = ROOT / "views/lvt"
LIBERTY = VIEWS / "lvt_cells.lib"
MODELS = VIEWS / "lvt_cells.v"
COUNTER = ROOT / "tests/cases/lvt_counter/counter.v"
LIMITS = ROOT / "signoff/ldo.limits.toml"
TOP = "counter"

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
LOGIC_CELLS = frozenset({"lvt_inverter_1", "lvt_inverter_2", "lvt_nand2", "lvt_nor2", "lvt_mux2", "lvt_flop"})
# The isolation cells compute AND and OR-NOT, and abc would take them for plain logic. They belong at the
# power-domain boundaries, so the mapping leaves them out with the other special cells.
KEPT_OUT = ("lvt_clock_gate", "lvt_isolate_low", "lvt_isolate_high", "lvt_footer", "lvt_tap")
# abc's default script for a Liberty library ends in &nf, which crashes on the lvt library ("ABC failed with
# status B"), since the set has no buffer. We take the script that the Liberty file names in its header.
ABC_SCRIPT = "+strash;&get,-n;&fraig,-x;&put;scorr;dc2;dretime;strash;dch,-f;amap;topo"
BUFFER = "lvt_inverter_1"
STAGE = "lvt_flop"

PERIOD_NS = 100
# The print step is also the largest time step ngspice takes.
TRAN_STEP_NS = 1
PERIODS = 64
EDGE_NS = 1
SAMPLE_LEAD_NS = 1
RESET_RELEASE_NS = 150
START_NS = 1
LAUNCH_NS = 1
# UP for each rising edge 1 to 63 of the run, launched just after the edge before it. Edge 1 falls in the
# reset. The counter then holds at 0 while counting down, climbs to 31 and holds there, and works back down.
UP_PATTERN = "0" + "00" + "1" * 33 + "0" * 10 + "111" + "0" * 14
CORNERS = ("tt", "sf_cold")

MAPPED_VERILOG = "mapped.v"
MAPPED_JSON = "mapped.json"
STAT = "stat.json"
WAVES = "waves.txt"

SAMPLE_LINE = re.compile(r"SAMPLE (\d+) ([01xzXZ]+)")
DONE_LINE = re.compile(r"DONE (\d+)")
NGSPICE_ERROR = re.compile(r"^\s*(?:error|fatal)\b.*$|^.*simulation\(s\) aborted.*$|^.*timestep too small.*$",
                           re.IGNORECASE | re.MULTILINE)
SUBCKT = re.compile(r"^\.subckt[ \t]+(\S+)((?:[ \t]+\S+)*)[ \t]*$", re.IGNORECASE | re.MULTILINE)


class CosimError(RuntimeError):
    pass


class Mismatch(CosimError):
    def __init__(self, message, period=None, expected=None, found=None):
        super().__init__(message)
        self.period = period
        self.expected = expected
        self.found = found


# corners
def corner(name, limits=LIMITS):
    entries = {entry["name"]: entry for entry in tomllib.loads(Path(limits).read_text())["corner"]}
    if name not in entries:
        raise CosimError(f"{limits} has no corner {name}; it lists {', '.join(entries)}")
    entry = entries[name]
    return {"name": name, "section": entry["process"], "vdd": float(entry["vdd"]), "temp": float(entry["temp"])}


# mapping
@dataclass
class Mapping:
    verilog: Path
    json: Path
    counts: dict
    module: dict


def map_module(source, top, folder, liberty=LIBERTY, kept_out=KEPT_OUT):
    liberty = Path(liberty)
    if not liberty.is_file():
        raise CosimError(f"missing Liberty file {liberty}")
    lib = synthesis.quoted(liberty)
    avoided = "".join(f" -dont_use {name}" for name in kept_out)
    lines = [f"read_liberty -lib {lib}", *synthesis.reads([source], []),
             f"hierarchy -check -top {top}", f"synth -top {top} -flatten",
             f"dfflibmap -liberty {lib}{avoided}", f"abc -liberty {lib}{avoided} -script {ABC_SCRIPT}",
             "opt_clean -purge", f"tee -q -o {STAT} stat -json -liberty {lib}",
             f"write_verilog -noattr {MAPPED_VERILOG}", f"write_json {MAPPED_JSON}"]
    try:
        synthesis.run_yosys(lines, folder)
        counts = synthesis.cell_counts(Path(folder) / STAT, top)
    except synthesis.SynthesisError as error:
        raise CosimError(str(error)) from None
    folder = Path(folder)
    module = read_design(folder / MAPPED_JSON, top)
    check_design(module, top, LOGIC_CELLS)
    return Mapping(folder / MAPPED_VERILOG, folder / MAPPED_JSON, counts, module)


def read_design(path, top):
    path = Path(path)
    try:
        design = json.loads(path.read_text())
    except FileNotFoundError:
        raise CosimError(f"{path} is missing, so yosys wrote no JSON netlist") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CosimError(f"{path} does not parse: {error}") from None
    module = design.get("modules", {}).get(top) if isinstance(design, dict) else None
    if not isinstance(module, dict):
        raise CosimError(f"{path} has no module {top}")
    return module


def check_design(module, top, allowed):
    """Refuse a mapped module with foreign cells, constants, or a net with no driver or two."""
    cells = module.get("cells", {})
    ports = module.get("ports", {})
    if not cells:
        raise CosimError(f"{top} has no cells")
    foreign = sorted({cell["type"] for cell in cells.values()} - set(allowed))
    if foreign:
        raise CosimError(f"{top} keeps cells that are not lvt logic cells: {', '.join(foreign)}")

    # The lvt set has no tie cell, and we do not wire a gate straight to a rail, so a constant stops the flow.
    drivers, loads = {}, []
    for name, port in ports.items():
        for bit in port["bits"]:
            if isinstance(bit, str):
                raise CosimError(f"{top} drives port {name} from the constant {bit}")
            if port["direction"] == "input":
                drivers.setdefault(bit, []).append(f"input {name}")
            else:
                loads.append((bit, f"output {name}"))
    for name, cell in cells.items():
        directions = cell.get("port_directions", {})
        for pin, bits in cell["connections"].items():
            for bit in bits:
                if isinstance(bit, str):
                    raise CosimError(f"{top}: {cell['type']} {name} has pin {pin} on the constant {bit}")
                if directions.get(pin) == "output":
                    drivers.setdefault(bit, []).append(f"{cell['type']} {name}.{pin}")
                elif directions.get(pin) == "input":
                    loads.append((bit, f"{cell['type']} {name}.{pin}"))
                else:
                    raise CosimError(f"{top}: {cell['type']} {name} pin {pin} has no direction")
    doubled = sorted(bit for bit, names in drivers.items() if len(names) > 1)
    if doubled:
        raise CosimError(f"{top}: net bit {doubled[0]} has the drivers {', '.join(drivers[doubled[0]])}")
    undriven = [what for bit, what in loads if bit not in drivers]
    if undriven:
        raise CosimError(f"{top}: {undriven[0]} sits on a net with no driver")


# converter
def library_ports(text, source="the cell library"):
    """Cell name to its ports in order, from the .subckt lines of a SPICE library."""
    cells = {}
    for match in SUBCKT.finditer(text):
        name = match.group(1)
        if name in cells:
            raise CosimError(f"{source} defines {name} twice")
        cells[name] = match.group(2).split()
    if not cells:
        raise CosimError(f"{source} defines no subcircuit")
    return cells


def port_nodes(ports):
    """Port name to the SPICE node of each of its bits; a bus bit i of COUNT becomes COUNT_i."""
    nodes = {}
    for name, port in ports.items():
        if port.get("offset", 0) != 0 or port.get("upto", 0):
            raise CosimError(f"port {name} is not a plain [N-1:0] bus")
        bits = port["bits"]
        nodes[name] = [name] if len(bits) == 1 else [f"{name}_{index}" for index in range(len(bits))]
    return nodes


def instance(name, cell, pins, library, supplies=SUPPLIES):
    """One X line, its nodes in the order of the cell's .subckt line."""
    if cell not in library:
        raise CosimError(f"{name} is a {cell}, which the cell library does not define")
    ports = library[cell]
    wanted = [port for port in ports if port not in SUPPLIES]
    if sorted(pins) != sorted(wanted):
        raise CosimError(f"{name}: {cell} has the signal ports {' '.join(wanted)}, and the netlist connects "
                         f"{' '.join(sorted(pins)) or 'none'}")
    rails = dict(zip(SUPPLIES, supplies))
    return " ".join([name, *(pins[port] if port in pins else rails[port] for port in ports), cell])


def node_names(module):
    """Net bit to SPICE node: the port bits by name, every other bit as n<bit>."""
    ports = module.get("ports", {})
    nodes = port_nodes(ports)
    return {bit: node for name, port in ports.items() for bit, node in zip(port["bits"], nodes[name])}


def flop_inputs(module, instance_name="xdut"):
    """The D node of the flop behind each output bit, as a node path inside the instance."""
    names = node_names(module)
    inputs = {}
    for cell in module.get("cells", {}).values():
        if cell["type"] == STAGE:
            q, d = cell["connections"]["Q"][0], cell["connections"]["D"][0]
            inputs[names.get(q, f"n{q}")] = f"{instance_name}.{names.get(d, f'n{d}')}"
    return inputs


def spice_subcircuit(module, top, library):
    """The mapped module as a .subckt of lvt cell instances, its rails VGND VNB VPB VPWR on every instance."""
    ports = module.get("ports", {})
    nodes = port_nodes(ports)
    names = node_names(module)
    lines = [f"* {top} mapped to the lvt cells: generated by yanlay.cosim; edit the generator, not this file",
             f".subckt {top} {' '.join(node for name in ports for node in nodes[name])} {' '.join(SUPPLIES)}"]
    for index, (name, cell) in enumerate(sorted(module.get("cells", {}).items())):
        pins = {}
        for pin, bits in cell["connections"].items():
            if len(bits) != 1:
                raise CosimError(f"{cell['type']} {name} has pin {pin} on {len(bits)} bits")
            bit = bits[0]
            if isinstance(bit, str):
                raise CosimError(f"{cell['type']} {name} has pin {pin} on the constant {bit}")
            pins[pin] = names.get(bit, f"n{bit}")
        lines.append(instance(f"X{index}", cell["type"], pins, library))
    lines += [f".ends {top}", ""]
    return "\n".join(lines)


# stimulus
@dataclass(frozen=True)
class Stimulus:
    up: str = UP_PATTERN
    periods: int = PERIODS
    period_ns: int = PERIOD_NS
    reset_release_ns: int = RESET_RELEASE_NS

    def __post_init__(self):
        if len(self.up) != self.periods - 1 or set(self.up) - {"0", "1"}:
            raise CosimError(f"the UP pattern needs {self.periods - 1} characters of 0 and 1, one per rising edge")
        # The staging flop is held in reset through the first edge, so UP is 0 for the first two.
        if "1" in self.up[:2]:
            raise CosimError("the UP pattern must start with 00, since the staging flop is in reset until edge 2")

    @property
    def stop_ns(self):
        return self.periods * self.period_ns

    @property
    def samples_ns(self):
        return [(period + 1) * self.period_ns - SAMPLE_LEAD_NS for period in range(self.periods)]

    @property
    def rises_ns(self):
        return [edge * self.period_ns for edge in range(1, self.periods)]

    def changes(self):
        """Each input of the counter as its level at 0 and each later (time in ns, level) where it changes.
        UP takes the value for the next edge LAUNCH_NS after the edge before it."""
        half = self.period_ns // 2
        clock = [(0, 0)]
        for rise in self.rises_ns:
            clock += [(rise, 1), (rise + half, 0)]
        return {"CLK": clock, "RESET_B": [(0, 0), (self.reset_release_ns, 1)],
                "UP": self._steps(lambda edge: edge * self.period_ns + LAUNCH_NS)}

    def staged_up(self):
        """The D input of the staging flop, which takes each UP level half a period before the edge that
        passes it on."""
        return self._steps(lambda edge: edge * self.period_ns - self.period_ns // 2)

    def _steps(self, at):
        steps = [(0, int(self.up[0]))]
        for edge, level in enumerate(self.up):
            if edge and int(level) != steps[-1][1]:
                steps.append((at(edge), int(level)))
        return steps


def testbench(stimulus, top=TOP, width=5):
    lines = ["`timescale 1ns / 1ps", f"module {top}_cosim;"]
    changes = stimulus.changes()
    lines += [f"  reg {name};" for name in changes]
    lines += [f"  wire [{width - 1}:0] COUNT;", "",
              f"  {top} dut ({', '.join(f'.{name}({name})' for name in changes)}, .COUNT(COUNT));", ""]
    # The inputs stay x until 1 ns. A reset that starts low at 0 would give the flops no edge to see, where
    # the fall from x is one.
    for name, events in changes.items():
        lines += ["  initial begin", f"    #{START_NS} {name} = 1'b{events[0][1]};"]
        before = START_NS
        for at, level in events[1:]:
            lines.append(f"    #{at - before} {name} = 1'b{level};")
            before = at
        lines.append("  end")
    lines += ["", "  initial begin"]
    before = 0
    for period, at in enumerate(stimulus.samples_ns):
        lines.append(f'    #{at - before} $display("SAMPLE {period} %b", COUNT);')
        before = at
    lines += [f'    $display("DONE {stimulus.periods}");', "    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


# Icarus
def icarus(sources, stimulus, folder, top=TOP):
    folder = Path(folder)
    if folder.exists() and any(folder.iterdir()):
        raise CosimError(f"{folder} is not empty; every run needs a fresh folder")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise CosimError(f"{tool} is not on PATH")
    missing = [str(source) for source in sources if not Path(source).is_file()]
    if missing:
        raise CosimError(f"missing input: {', '.join(missing)}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "testbench.v").write_text(testbench(stimulus, top))
    command = ["iverilog", "-g2012", "-o", "sim.vvp", "-s", f"{top}_cosim", "testbench.v",
               *(str(Path(source).resolve()) for source in sources)]
    compiled = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode or "error" in (compiled.stdout + compiled.stderr).lower():
        raise CosimError(f"iverilog failed in {folder}, see compile.log there:\n{compiled.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", "sim.vvp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise CosimError(f"vvp exited with {result.returncode} in {folder}, see run.log there")
    return icarus_samples(result.stdout, stimulus.periods, folder / "run.log")


def icarus_samples(text, periods, source="the Icarus output"):
    counts = {}
    done = None
    for line in text.splitlines():
        sample = SAMPLE_LINE.fullmatch(line.strip())
        finished = DONE_LINE.fullmatch(line.strip())
        if sample:
            period, bits = int(sample.group(1)), sample.group(2)
            if period in counts:
                raise CosimError(f"{source} samples period {period} twice")
            if set(bits.lower()) - {"0", "1"}:
                raise CosimError(f"{source}: period {period} reads COUNT {bits}, which is not a number")
            counts[period] = int(bits, 2)
        elif finished:
            done = int(finished.group(1))
        elif line.strip() and not line.startswith(("VCD info", "testbench.v:")):
            raise CosimError(f"{source} has a line we do not read: {line.strip()}")
    if done != periods:
        raise CosimError(f"{source} does not close with DONE {periods}, so the run stopped early")
    if sorted(counts) != list(range(periods)):
        raise CosimError(f"{source} samples {len(counts)} periods where {periods} were run")
    return [counts[period] for period in range(periods)]


# ngspice
def probes(module, width=5):
    """Waveform label to SPICE node for every trace we write: the inputs, COUNT and each flop's D."""
    found = {"CLK": "CLK", "RESET_B": "RESET_B", "UP_STAGED": "up_staged", "UP": "UP"}
    found.update({f"COUNT_{bit}": f"COUNT_{bit}" for bit in range(width)})
    inputs = flop_inputs(module)
    for bit in range(width):
        if f"COUNT_{bit}" not in inputs:
            raise CosimError(f"no flop drives COUNT_{bit}")
        found[f"D_{bit}"] = inputs[f"COUNT_{bit}"]
    return found


def spice_deck(corner, cells, subcircuit, stimulus, library, traces, top=TOP, width=5):
    vdd = corner["vdd"]
    rails = ("0", "0", "vpwr", "vpwr")
    lines = [f"* {top} on the lvt cell schematics at {corner['name']}: generated by yanlay.cosim",
             f".lib {decks.kit_library()} {corner['section']}", f".temp {corner['temp']:g}",
             f".include {Path(cells).resolve()}", f".include {Path(subcircuit).resolve()}", "",
             f"Vsupply vpwr 0 {vdd:g}"]
    # CLK and RESET_B straight from sources with 1 ns edges
    changes = stimulus.changes()
    for name in ("CLK", "RESET_B"):
        lines.append(f"V{name.lower()} {name} 0 {pwl(changes[name], vdd)}")
    # UP comes through a pair of inverters and a flop on the counter's own clock, so at every corner it
    # changes one clock-to-Q after the edge, as an input from the surrounding logic would.
    lines.append(f"Vup up_source 0 {pwl(stimulus.staged_up(), vdd)}")
    lines.append(instance("Xup_first", BUFFER, {"A": "up_source", "Y": "up_between"}, library, rails))
    lines.append(instance("Xup_second", BUFFER, {"A": "up_between", "Y": "up_staged"}, library, rails))
    lines.append(instance("Xup_stage", STAGE, {"CLK": "CLK", "D": "up_staged", "RESET_B": "RESET_B", "Q": "UP"},
                          library, rails))
    outputs = [f"COUNT_{bit}" for bit in range(width)]
    lines.append(instance("Xdut", top, {node: node for node in [*changes, *outputs]}, library, rails))
    # fan-out of two on each output
    for node in outputs:
        for load in (1, 2):
            lines.append(instance(f"X{node.lower()}_load{load}", BUFFER,
                                  {"A": node, "Y": f"{node.lower()}_load{load}"}, library, rails))
    vectors = " ".join(f"v({node.lower()})" for node in traces.values())
    lines += ["", f".tran {TRAN_STEP_NS}n {stimulus.stop_ns}n", "", ".control", "set num_threads=1",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=7", "run", f"wrdata {WAVES} {vectors}", "quit",
              ".endc", ".end", ""]
    return "\n".join(lines)


def pwl(events, vdd, per_line=6):
    points = [f"0 {events[0][1] * vdd:g}"]
    for (_, old), (at, level) in zip(events, events[1:]):
        points.append(f"{at}n {old * vdd:g} {at + EDGE_NS}n {level * vdd:g}")
    rows = [" ".join(points[start:start + per_line]) for start in range(0, len(points), per_line)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def ngspice(folder, deck):
    folder = Path(folder)
    if folder.exists() and any(folder.iterdir()):
        raise CosimError(f"{folder} is not empty; every run needs a fresh folder")
    if shutil.which("ngspice") is None:
        raise CosimError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n")
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1"))
    (folder / "run.log").write_text(result.stdout)
    if result.returncode:
        raise CosimError(f"ngspice exited with {result.returncode} in {folder}, see run.log there")
    check_log(result.stdout, folder / "run.log")
    waves = folder / WAVES
    if not waves.is_file():
        raise CosimError(f"ngspice wrote no {WAVES} in {folder}")
    return waves.read_text()


def check_log(text, source):
    error = NGSPICE_ERROR.search(text)
    if error:
        raise CosimError(f"{source} carries an ngspice error: {error.group(0).strip()}")


@dataclass
class Waves:
    names: list
    time: list
    values: dict = field(default_factory=dict)

    def at(self, name, t):
        """The value of name at t by linear interpolation between the two nearest points."""
        times, values = self.time, self.values[name]
        if not times[0] <= t <= times[-1]:
            raise CosimError(f"{t * 1e9:g} ns lies outside the waveform, which ends at {times[-1] * 1e9:g} ns")
        low, high = 0, len(times) - 1
        while high - low > 1:
            middle = (low + high) // 2
            if times[middle] <= t:
                low = middle
            else:
                high = middle
        if times[high] == times[low]:
            return values[high]
        share = (t - times[low]) / (times[high] - times[low])
        return values[low] + share * (values[high] - values[low])

    def crossings(self, name, level, start, stop):
        """Times in (start, stop] where name crosses level, with the direction (1 up, 0 down)."""
        times, values = self.time, self.values[name]
        found = []
        for index in range(1, len(times)):
            if times[index] <= start or times[index - 1] > stop:
                continue
            a, b = values[index - 1] - level, values[index] - level
            if (a < 0) == (b < 0):
                continue
            t = times[index - 1] + (times[index] - times[index - 1]) * a / (a - b) if a != b else times[index]
            if start < t <= stop:
                found.append((t, int(b >= 0)))
        return found


def parse_waves(text, traces, source="the ngspice waveform"):
    """The columns of a wrdata file, keyed by the labels of traces (label to SPICE node)."""
    names = list(traces)
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise CosimError(f"{source} is empty")
    header = [name.lower() for name in lines[0]]
    wanted = ["time", *(f"v({node.lower()})" for node in traces.values())]
    if header != wanted:
        raise CosimError(f"{source} has the columns {' '.join(lines[0])}, where {' '.join(wanted)} are expected")
    columns = [[] for _ in wanted]
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(wanted):
            raise CosimError(f"{source} line {number} has {len(row)} fields where {len(wanted)} are expected")
        try:
            values = [float(value) for value in row]
        except ValueError:
            raise CosimError(f"{source} line {number} does not read as numbers: {' '.join(row)}") from None
        if not all(math.isfinite(value) for value in values):
            raise CosimError(f"{source} line {number} carries a value that is not finite")
        if columns[0] and values[0] < columns[0][-1]:
            raise CosimError(f"{source} line {number} goes back in time")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise CosimError(f"{source} has fewer than two points")
    return Waves(list(names), columns[0], dict(zip(names, columns[1:])))


@dataclass
class Reading:
    counts: list
    vdd: float
    # per period from 1, in ns from the period's opening edge: the last COUNT crossing and the last D crossing
    settle_ns: dict
    d_settle_ns: dict

    @property
    def slowest_period(self):
        return slowest(self.settle_ns)

    @property
    def slowest_ns(self):
        return self.settle_ns[self.slowest_period] if self.settle_ns else float("nan")

    @property
    def slowest_d_period(self):
        return slowest(self.d_settle_ns)

    @property
    def slowest_d_ns(self):
        return self.d_settle_ns[self.slowest_d_period] if self.d_settle_ns else float("nan")


def slowest(settle):
    """The period with the latest settling; the earlier one of equal periods."""
    return max(settle, key=lambda period: (settle[period], -period)) if settle else None


def last_crossings(waves, labels, stimulus, half):
    settle = {}
    for period in range(1, stimulus.periods):
        edge = period * stimulus.period_ns
        last = [t for name in labels if name in waves.values
                for t, _ in waves.crossings(name, half, edge * 1e-9, stimulus.samples_ns[period] * 1e-9)]
        if last:
            settle[period] = max(last) * 1e9 - edge
    return settle


def read_counts(waves, stimulus, vdd, width=5):
    """COUNT in each period from the bit voltages just before the closing edge, thresholded at VDD/2."""
    bits = [f"COUNT_{bit}" for bit in range(width)]
    if waves.time[-1] < stimulus.samples_ns[-1] * 1e-9:
        raise CosimError(f"the waveform ends at {waves.time[-1] * 1e9:g} ns, before the last sample at "
                         f"{stimulus.samples_ns[-1]} ns")
    half = vdd / 2
    counts = []
    for at in stimulus.samples_ns:
        counts.append(sum(1 << index for index, name in enumerate(bits) if waves.at(name, at * 1e-9) > half))
    return Reading(counts, vdd, last_crossings(waves, bits, stimulus, half),
                   last_crossings(waves, [f"D_{bit}" for bit in range(width)], stimulus, half))


@dataclass
class Late:
    """A COUNT bit that reads wrong: when its D settled, from the edge that should have taken it, and when the
    bit itself crossed, from the sample. Either is None where it did not cross in the window searched."""
    bit: str
    d_after_edge_ns: float
    q_after_sample_ns: float


def settling_miss(waves, stimulus, vdd, period, expected, width=5):
    at = stimulus.samples_ns[period] * 1e-9
    edge = period * stimulus.period_ns * 1e-9
    half = vdd / 2
    late = []
    for bit in range(width):
        name = f"COUNT_{bit}"
        level = (expected >> bit) & 1
        if int(waves.at(name, at) > half) == level:
            continue
        start = max(edge - stimulus.period_ns * 1e-9, 0)
        d = [t for t, direction in waves.crossings(f"D_{bit}", half, start, at) if direction == level]
        q = [t for t, direction in waves.crossings(name, half, at, waves.time[-1]) if direction == level]
        late.append(Late(name, (d[-1] - edge) * 1e9 if d else None, (q[0] - at) * 1e9 if q else None))
    return late


# comparison
def compare(reference, trace, names=("Icarus", "ngspice")):
    """Fail on the first period where the two COUNT traces differ, or where one is shorter."""
    first, second = names
    if len(reference) != len(trace):
        raise Mismatch(f"{first} has {len(reference)} periods and {second} has {len(trace)}")
    for period, (expected, found) in enumerate(zip(reference, trace)):
        if expected != found:
            raise Mismatch(f"period {period}: {first} COUNT {expected}, {second} COUNT {found}",
                           period, expected, found)
    return len(reference)


# flow
@dataclass
class Result:
    corner: str
    reference: list
    reading: Reading
    mismatch: Mismatch = None
    late: list = None
    seconds: float = 0.0


def cell_library(folder):
    """The schematics of every lvt cell, written afresh from yanlay.logic so that the sizes are current."""
    logic.write(folder)
    return Path(folder) / "lvt_cells.spice"


def reference_trace(mapping, source, stimulus, folder, models=MODELS):
    rtl = icarus([source], stimulus, Path(folder) / "icarus_rtl")
    mapped = icarus([mapping.verilog, models], stimulus, Path(folder) / "icarus_mapped")
    compare(rtl, mapped, ("the RTL", "the mapped netlist"))
    return mapped


def run_corner(name, mapping, reference, cells, stimulus, folder):
    started = time.monotonic()
    folder = Path(folder)
    settings = corner(name)
    library = library_ports(Path(cells).read_text(), cells)
    folder.mkdir(parents=True, exist_ok=True)
    subcircuit = folder / f"{TOP}.spice"
    subcircuit.write_text(spice_subcircuit(mapping.module, TOP, library))
    library.update(library_ports(subcircuit.read_text(), subcircuit))
    traces = probes(mapping.module)
    text = ngspice(folder / "ngspice", spice_deck(settings, cells, subcircuit, stimulus, library, traces))
    waves = parse_waves(text, traces, folder / "ngspice" / WAVES)
    reading = read_counts(waves, stimulus, settings["vdd"])
    result = Result(name, reference, reading)
    try:
        compare(reference, reading.counts)
    except Mismatch as mismatch:
        result.mismatch = mismatch
        result.late = settling_miss(waves, stimulus, settings["vdd"], mismatch.period, mismatch.expected)
    result.seconds = time.monotonic() - started
    return result


def prepare(folder, source=COUNTER, liberty=LIBERTY, models=MODELS, stimulus=None):
    """Map the module, write the cell schematics and take the Icarus trace, once for any number of corners."""
    folder = Path(folder)
    stimulus = stimulus or Stimulus()
    mapping = map_module(source, TOP, folder / "yosys", liberty)
    cells = cell_library(folder / "lvt")
    reference = reference_trace(mapping, source, stimulus, folder, models)
    return mapping, cells, reference, stimulus


def describe(result):
    if result.mismatch is None:
        return "match"
    bits = []
    for late in result.late:
        d = "not settled" if late.d_after_edge_ns is None else f"{late.d_after_edge_ns:+.1f} ns"
        q = "never" if late.q_after_sample_ns is None else f"{late.q_after_sample_ns:.1f} ns later"
        bits.append(f"{late.bit} (D from the edge {d}, crossing {q})")
    return f"{result.mismatch}; wrong bits {', '.join(bits)}"


def report(mapping, results):
    lines = ["| cell | count |", "|---|---|"]
    lines += [f"| {name} | {count} |" for name, count in mapping.counts.items()]
    lines += [f"| total | {sum(mapping.counts.values())} |", "",
              "| corner | result | last COUNT crossing after the edge | last D crossing after the edge | run time |",
              "|---|---|---|---|---|"]
    for result in results:
        reading = result.reading
        settle = f"{reading.slowest_ns:.1f} ns in period {reading.slowest_period}"
        d = f"{reading.slowest_d_ns:.1f} ns in period {reading.slowest_d_period}"
        lines.append(f"| {result.corner} | {describe(result)} | {settle} | {d} | {result.seconds:.0f} s |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m yanlay.cosim")
    parser.add_argument("folder", nargs="?", default=str(ROOT / "build/cosim"))
    parser.add_argument("--corner", nargs="+", choices=CORNERS, default=list(CORNERS))
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    if folder.exists():
        shutil.rmtree(folder)
    mapping, cells, reference, stimulus = prepare(folder)
    # one ngspice per corner, at most two at once
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(run_corner, name, mapping, reference, cells, stimulus, folder / name)
                for name in args.corner]
        results = [run.result() for run in runs]
    print(report(mapping, results))
    return 0 if all(result.mismatch is None for result in results) else 1


if __name__ == "__main__":
    raise SystemExit(main())
