"""Icarus Verilog runs of the LDO's control RTL in the behavioural regulator testbench, and the figures we
take from the trace that the testbench writes.

The trace has one E line per rising CLK edge. Its vmin_mv and vmax_mv describe the CLK period that ends at
that edge, so a period is named by the time of its closing edge throughout.
"""

import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

TESTBENCH = "regulator_tb"
CLOCK_PERIOD_NS = 100
CORNERS = ("tt", "ss", "ff_hot", "sf_cold", "fs_hot")

# trace fields
FIELDS = ("t_ns", "vout_mv", "vmin_mv", "vmax_mv", "load_ua", "array_ua", "en", "reset_b", "up", "count",
          "code", "ctrl_code", "owner", "run", "locked", "cclk", "lclk", "ratio", "flops", "footer", "awake",
          "clocks", "state")
MEASURED = ("vout_mv", "vmin_mv", "vmax_mv", "load_ua", "array_ua")
BITS = ("en", "reset_b", "up", "owner", "run", "locked", "cclk", "lclk", "footer", "awake")
# LCLK passes every ratio-th CLK edge
RATIOS = range(1, 8)
# The engine's states, and off and hold for its domain with the footer off, and with the footer on but the engine
# held in reset behind its isolation.
STATES = ("idle", "charge", "search", "fine", "back", "track", "lock", "off", "hold")
QUIVER_COUNTS = 32
# segments that each thermometer nibble turns on
LEVELS = {"0": 0, "1": 1, "3": 2, "7": 3, "f": 4}
# Wq of one coarse, medium and fine segment
SEGMENT_WQ = (64, 16, 4)

# stimulus events
EVENT_KINDS = ("reset_b", "en", "load_ua", "load_wq", "ramp_ua", "ramp_wq", "force_on")
SWITCHES = ("reset_b", "en", "force_on")
RAMPS = ("ramp_ua", "ramp_wq")
CCLK_EVERY = range(2, 16)
SEED_LIMIT = 2**31
# The hd replica's DONE arrives this far into the period before the pacer's edge.
DONE_PHASE_NS = 50
REPLICA_LIMIT_NS = 1400
# Delay of the lvt count path's replica at each corner, assumed from the plan's sizing (within about 65 ns at
# tt, ss and ff_hot, LCLK slower at sf_cold) until the count path's own bench gives it.
REPLICA_NS = {"tt": 35, "ss": 65, "ff_hot": 20, "sf_cold": 175, "fs_hot": 40}

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
INTEGER = re.compile(r"[+-]?\d+")
HEX = re.compile(r"[0-9a-f]+")
CLOCK_NET = re.compile(r"([a-z][a-z0-9_]*):(\d+)")
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")
COMPILE_ERROR = re.compile(r"(^|: )error:", re.IGNORECASE)


class TraceError(ValueError):
    pass


class StimulusError(ValueError):
    pass


class SimulationError(RuntimeError):
    pass


class MeasurementError(ValueError):
    pass


class UnitTableError(ValueError):
    pass


# parsed trace
@dataclass(frozen=True)
class Code:
    """A gate register code as three thermometer nibbles, coarse, medium and fine."""
    text: str

    @property
    def levels(self):
        return tuple(LEVELS[digit] for digit in self.text)

    @property
    def coarse(self):
        return self.levels[0]

    @property
    def medium(self):
        return self.levels[1]

    @property
    def fine(self):
        return self.levels[2]

    @property
    def wq(self):
        return sum(level * width for level, width in zip(self.levels, SEGMENT_WQ))


@dataclass(frozen=True)
class Edge:
    t_ns: int
    vout_mv: float
    vmin_mv: float
    vmax_mv: float
    load_ua: float
    array_ua: float
    en: int
    reset_b: int
    up: int
    count: int
    code: Code
    ctrl_code: Code
    owner: int
    run: int
    locked: int
    cclk: int
    lclk: int
    ratio: int
    flops: int
    footer: int
    awake: int
    clocks: int
    state: str

    @property
    def wq(self):
        return self.code.wq

    @property
    def ctrl_wq(self):
        return self.ctrl_code.wq

    @property
    def quiver_wq(self):
        return self.count / 4


@dataclass(frozen=True)
class Trace:
    parameters: dict
    edges: list
    end_ns: int
    source: str = "trace"

    def at(self, t_ns):
        """The edge at t_ns exactly."""
        for edge in self.edges:
            if edge.t_ns == t_ns:
                return edge
        raise MeasurementError(f"{self.source} has no edge at {t_ns} ns")


# trace parser
def number(text, name, where):
    if not NUMBER.fullmatch(text):
        raise TraceError(f"{where}: {name} {text!r} is not a number")
    return float(text)


def integer(text, name, where):
    if not INTEGER.fullmatch(text):
        raise TraceError(f"{where}: {name} {text!r} is not an integer")
    return int(text)


def code(text, name, where):
    if len(text) != 3 or any(digit not in LEVELS for digit in text):
        raise TraceError(f"{where}: {name} {text!r} is not three thermometer nibbles, each one of 0 1 3 7 f")
    return Code(text)


def read_edge(values, where):
    if len(values) != len(FIELDS):
        raise TraceError(f"{where}: an E line needs {len(FIELDS)} fields after E, and has {len(values)}")
    given = dict(zip(FIELDS, values))
    fields = {"t_ns": integer(given["t_ns"], "t_ns", where)}
    if fields["t_ns"] < 0:
        raise TraceError(f"{where}: t_ns {fields['t_ns']} is negative")
    for name in MEASURED:
        fields[name] = number(given[name], name, where)
    for name in BITS:
        if given[name] not in ("0", "1"):
            raise TraceError(f"{where}: {name} {given[name]!r} is not 0 or 1")
        fields[name] = int(given[name])
    fields["count"] = integer(given["count"], "count", where)
    if not 0 <= fields["count"] < QUIVER_COUNTS:
        raise TraceError(f"{where}: count {fields['count']} is outside 0 to {QUIVER_COUNTS - 1}")
    fields["ratio"] = integer(given["ratio"], "ratio", where)
    if fields["ratio"] not in RATIOS:
        raise TraceError(f"{where}: ratio {fields['ratio']} is outside {RATIOS.start} to {RATIOS.stop - 1}")
    fields["flops"] = integer(given["flops"], "flops", where)
    if fields["flops"] < 0:
        raise TraceError(f"{where}: flops {fields['flops']} is negative")
    if not HEX.fullmatch(given["clocks"]):
        raise TraceError(f"{where}: clocks {given['clocks']!r} is not a hexadecimal mask")
    fields["clocks"] = int(given["clocks"], 16)
    for name in ("code", "ctrl_code"):
        fields[name] = code(given[name], name, where)
    if given["state"] not in STATES:
        raise TraceError(f"{where}: unknown state {given['state']!r}")
    fields["state"] = given["state"]
    vout, vmin, vmax = fields["vout_mv"], fields["vmin_mv"], fields["vmax_mv"]
    if not vmin <= vout <= vmax:
        raise TraceError(f"{where}: vout_mv {vout} must lie within vmin_mv {vmin} and vmax_mv {vmax}")
    return Edge(**fields)


def parse_trace(text, source="trace"):
    if not text:
        raise TraceError(f"{source} is empty")
    lines = text.split("\n")
    if lines[-1] == "":
        lines.pop()
    parameters, edges, end_ns = {}, [], None
    for line_number, line in enumerate(lines, 1):
        where = f"{source}:{line_number}"
        if end_ns is not None:
            raise TraceError(f"{where}: a line after END")
        fields = line.split()
        if not fields:
            raise TraceError(f"{where}: a blank line")
        kind, values = fields[0], fields[1:]
        if kind == "P":
            if edges:
                raise TraceError(f"{where}: a P line after the first E line")
            if len(values) != 2:
                raise TraceError(f"{where}: a P line needs a name and one value, and has {len(values)} fields")
            name, value = values
            if name in parameters:
                raise TraceError(f"{where}: parameter {name} is given a second time")
            parameters[name] = value
        elif kind == "E":
            edge = read_edge(values, where)
            if edges:
                last = edges[-1].t_ns
                if edge.t_ns <= last:
                    raise TraceError(f"{where}: t_ns {edge.t_ns} does not follow {last}")
                # We refuse a missing edge, since it would shift every count of periods after it.
                if edge.t_ns != last + CLOCK_PERIOD_NS:
                    raise TraceError(f"{where}: t_ns {edge.t_ns} is not one CLK period of "
                                     f"{CLOCK_PERIOD_NS} ns after {last}")
            edges.append(edge)
        elif kind == "END":
            if len(values) != 1:
                raise TraceError(f"{where}: an END line needs one time, and has {len(values)} fields")
            if not edges:
                raise TraceError(f"{where}: END comes before any E line")
            end_ns = integer(values[0], "END time", where)
            if end_ns < edges[-1].t_ns:
                raise TraceError(f"{where}: END {end_ns} comes before the last edge at {edges[-1].t_ns}")
        else:
            raise TraceError(f"{where}: unknown line kind {kind!r}")
    if end_ns is None:
        raise TraceError(f"{source} has no END line, so the run did not finish")
    return Trace(parameters, edges, end_ns, source)


def clock_nets(trace):
    """(name, flip-flops) of each clock net, in the order of the clocks mask from bit 0, from the clock_nets
    parameter, and a check that every edge's flops field is the sum over the nets in its mask."""
    text = trace.parameters.get("clock_nets")
    if text is None:
        raise TraceError(f"{trace.source} gives no clock_nets parameter")
    nets = []
    for item in text.split(","):
        match = CLOCK_NET.fullmatch(item)
        if match is None:
            raise TraceError(f"{trace.source}: clock net {item!r} does not read as NAME:FLOPS")
        if match.group(1) in (name for name, _ in nets):
            raise TraceError(f"{trace.source}: clock net {match.group(1)} is named twice")
        nets.append((match.group(1), int(match.group(2))))
    for edge in trace.edges:
        if edge.clocks >> len(nets):
            raise TraceError(f"{trace.source}: the clocks mask {edge.clocks:x} at {edge.t_ns} ns names a net past "
                             f"the {len(nets)} listed")
        total = sum(flops for index, (_, flops) in enumerate(nets) if edge.clocks >> index & 1)
        if total != edge.flops:
            raise TraceError(f"{trace.source}: at {edge.t_ns} ns the clocks mask {edge.clocks:x} gives {total} "
                             f"flip-flops and the flops field {edge.flops}")
    return nets


def clock_edges(trace, edges):
    """name -> the number of the given edges on which that clock net pulsed."""
    nets = clock_nets(trace)
    return {name: sum(edge.clocks >> index & 1 for edge in edges) for index, (name, _) in enumerate(nets)}


def read_trace(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise TraceError(f"{path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise TraceError(f"{path} cannot be read: {error}") from None
    return parse_trace(text, str(path))


# stimulus
def whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


def number_text(value, what):
    """A number as the testbench's $fscanf reads it, without an exponent."""
    if whole(value):
        return str(value)
    if isinstance(value, float) and math.isfinite(value):
        return format(Decimal(repr(value)), "f")
    raise StimulusError(f"{what} {value!r} is not a finite number")


def stimulus(corner, cclk_every, seed, offset_mv, stop_ns, events, replica_ns=None, done_phase_ns=DONE_PHASE_NS):
    """The testbench's stimulus file. replica_ns defaults to the corner's REPLICA_NS."""
    if corner not in CORNERS:
        raise StimulusError(f"unknown corner {corner!r}; the corners are {', '.join(CORNERS)}")
    replica_ns = REPLICA_NS[corner] if replica_ns is None else replica_ns
    for name, value, limit in (("replica_ns", replica_ns, REPLICA_LIMIT_NS),
                               ("done_phase_ns", done_phase_ns, CLOCK_PERIOD_NS)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < limit:
            raise StimulusError(f"{name} {value!r} is not a number of ns between 0 and {limit}, both excluded")
    if not whole(cclk_every) or not (cclk_every == 0 or cclk_every in CCLK_EVERY):
        raise StimulusError(f"cclk_every {cclk_every!r} is neither 0 nor a whole {CCLK_EVERY.start} to "
                            f"{CCLK_EVERY.stop - 1} CLK periods")
    if not whole(seed) or not 0 <= seed < SEED_LIMIT:
        raise StimulusError(f"seed {seed!r} is not a whole number from 0 to {SEED_LIMIT - 1}")
    if not whole(stop_ns) or stop_ns <= 0:
        raise StimulusError(f"stop_ns {stop_ns!r} is not a positive whole number of ns")
    lines = [f"corner {corner}", f"cclk_every {cclk_every}", f"replica_ns {number_text(replica_ns, 'replica_ns')}",
             f"done_phase_ns {number_text(done_phase_ns, 'done_phase_ns')}", f"seed {seed}",
             f"offset_mv {number_text(offset_mv, 'offset_mv')}", f"stop_ns {stop_ns}"]
    last = 0
    for event in events:
        if not isinstance(event, (tuple, list)) or len(event) not in (3, 4):
            raise StimulusError(f"event {event!r} is not (t_ns, kind, value) or (t_ns, kind, value, duration_ns)")
        t_ns, kind, value, *duration = event
        if kind not in EVENT_KINDS:
            raise StimulusError(f"unknown event kind {kind!r}; the kinds are {', '.join(EVENT_KINDS)}")
        if not whole(t_ns) or t_ns < 0 or t_ns % CLOCK_PERIOD_NS:
            raise StimulusError(f"{kind} at {t_ns!r}: event times are whole multiples of {CLOCK_PERIOD_NS} ns")
        if t_ns < last:
            raise StimulusError(f"{kind} at {t_ns} ns goes back from the event at {last} ns")
        last = t_ns
        if kind in SWITCHES:
            if not whole(value) or value not in (0, 1):
                raise StimulusError(f"{kind} at {t_ns} ns takes 0 or 1, not {value!r}")
            text = f"at {t_ns} {kind} {value}"
        else:
            text = f"at {t_ns} {kind} {number_text(value, f'{kind} at {t_ns} ns')}"
        if kind in RAMPS:
            if not duration:
                raise StimulusError(f"{kind} at {t_ns} ns needs a duration")
            if not whole(duration[0]) or duration[0] <= 0 or duration[0] % CLOCK_PERIOD_NS:
                raise StimulusError(f"{kind} at {t_ns} ns: the duration {duration[0]!r} is not a positive "
                                    f"multiple of {CLOCK_PERIOD_NS} ns")
            text += f" {duration[0]}"
        elif duration:
            raise StimulusError(f"{kind} at {t_ns} ns takes no duration")
        lines.append(text)
    if stop_ns <= last:
        raise StimulusError(f"stop_ns {stop_ns} is not after the last event at {last} ns")
    return "\n".join(lines + ["end"]) + "\n"


# runner
def parameter_text(name, value):
    if not isinstance(name, str) or not IDENTIFIER.fullmatch(name):
        raise SimulationError(f"{name!r} is not a Verilog parameter name")
    if isinstance(value, str):
        return value
    try:
        return number_text(value, f"parameter {name}")
    except StimulusError as error:
        raise SimulationError(str(error)) from None


def step(command, folder, log_name):
    log = folder / log_name
    with log.open("w") as output:
        result = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-10:])
        raise SimulationError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}:\n{tail}")
    return text


def run(folder, sources, stimulus_text, parameters=None, include_dirs=(), defines=()):
    folder = Path(folder)
    if (folder / "trace.txt").exists():
        raise SimulationError(f"{folder} already holds a trace.txt; every run needs a fresh folder")
    tools = {}
    for tool in ("iverilog", "vvp"):
        tools[tool] = shutil.which(tool)
        if tools[tool] is None:
            raise SimulationError(f"{tool} is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stimulus.txt").write_text(stimulus_text)

    # Icarus runs in the run folder, so every path it gets is absolute.
    command = [tools["iverilog"], "-g2005", "-o", "sim.vvp", "-s", TESTBENCH]
    for directory in include_dirs:
        command += ["-I", str(Path(directory).resolve())]
    for name, value in (parameters or {}).items():
        command.append(f"-P{TESTBENCH}.{name}={parameter_text(name, value)}")
    command += [f"-D{define}" for define in defines]
    command += [str(Path(source).resolve()) for source in sources]
    # Icarus takes a -P value that it cannot read with an error line and still exits 0, leaving the
    # parameter at its default, so we fail on error lines as well as on the exit status.
    output = step(command, folder, "compile.log")
    errors = [line for line in output.splitlines() if COMPILE_ERROR.search(line)]
    if errors:
        raise SimulationError(f"{folder / 'compile.log'} reports {len(errors)} error lines, the first: {errors[0]}")

    output = step([tools["vvp"], "-n", "sim.vvp", "+stimulus=stimulus.txt", "+trace=trace.txt"], folder, "run.log")
    errors = [line for line in output.splitlines() if line.startswith("ERROR")]
    if errors:
        raise SimulationError(f"{folder / 'run.log'} reports {len(errors)} ERROR lines, the first: {errors[0]}")
    return read_trace(folder / "trace.txt")


# measurements
def rises(trace, field, after=0):
    """Times after `after` where a 0/1 field goes from 0 to 1. The first edge has no earlier one to rise from."""
    if field not in BITS:
        raise MeasurementError(f"{field!r} is not a 0/1 field; those are {', '.join(BITS)}")
    return [edge.t_ns for previous, edge in zip(trace.edges, trace.edges[1:])
            if edge.t_ns > after and getattr(previous, field) == 0 and getattr(edge, field) == 1]


def nth_cclk_after(trace, t_ns, n):
    if not whole(n) or n < 1:
        raise MeasurementError(f"n {n!r} is not a whole number from 1 up")
    times = [edge.t_ns for edge in trace.edges if edge.t_ns > t_ns and edge.cclk]
    if len(times) < n:
        raise MeasurementError(f"{trace.source} has {len(times)} CCLK edges after {t_ns} ns, and {n} are asked for")
    return times[n - 1]


def periods_after(trace, start, periods):
    if not whole(periods) or periods < 1:
        raise MeasurementError(f"periods {periods!r} is not a whole number from 1 up")
    edges = [edge for edge in trace.edges if edge.t_ns > start][:periods]
    if len(edges) < periods:
        raise MeasurementError(f"{trace.source} ends {len(edges)} periods after {start} ns, and {periods} are "
                               "asked for")
    return edges


def ripple(trace, start, periods):
    """Greatest vmax_mv less least vmin_mv over the first `periods` periods that end after start."""
    edges = periods_after(trace, start, periods)
    return max(edge.vmax_mv for edge in edges) - min(edge.vmin_mv for edge in edges)


def mean_vout(trace, start, periods):
    """Mean of vout_mv at the closing edges of the first `periods` periods that end after start."""
    edges = periods_after(trace, start, periods)
    return sum(edge.vout_mv for edge in edges) / periods


def settle_time(trace, low_mv, high_mv, start, judge_end):
    """Time after which VOUT stays within low_mv to high_mv, limits included, up to judge_end, or None.

    The answer is None when the last period judged is outside. When the last period outside closes inside
    and opened outside, the crossing is interpolated between its two edge samples.
    """
    if not low_mv <= high_mv:
        raise MeasurementError(f"the window {low_mv} to {high_mv} mV is empty")
    if judge_end < start:
        raise MeasurementError(f"judge_end {judge_end} ns is before start {start} ns")
    if judge_end > trace.edges[-1].t_ns:
        raise MeasurementError(f"judge_end {judge_end} ns is past the last edge at {trace.edges[-1].t_ns} ns")
    judged = [index for index, edge in enumerate(trace.edges) if start < edge.t_ns <= judge_end]
    if not judged:
        raise MeasurementError(f"no period of {trace.source} ends after {start} ns and by {judge_end} ns")

    def within(value):
        return low_mv <= value <= high_mv

    outside = [index for index in judged
               if not (trace.edges[index].vmin_mv >= low_mv and trace.edges[index].vmax_mv <= high_mv)]
    if not outside:
        return float(start)
    if outside[-1] == judged[-1]:
        return None
    index = outside[-1]
    closing = trace.edges[index]
    if index > 0 and within(closing.vout_mv) and not within(trace.edges[index - 1].vout_mv):
        opening = trace.edges[index - 1]
        limit = low_mv if opening.vout_mv < low_mv else high_mv
        share = (limit - opening.vout_mv) / (closing.vout_mv - opening.vout_mv)
        return max(float(start), opening.t_ns + share * (closing.t_ns - opening.t_ns))
    return float(closing.t_ns)


def code_moves(trace, start, end):
    """(t_ns, old wq, new wq) at every edge after start and by end where the gate register code changes."""
    if end < start:
        raise MeasurementError(f"end {end} ns is before start {start} ns")
    if end > trace.edges[-1].t_ns:
        raise MeasurementError(f"end {end} ns is past the last edge at {trace.edges[-1].t_ns} ns")
    return [(edge.t_ns, previous.wq, edge.wq) for previous, edge in zip(trace.edges, trace.edges[1:])
            if start < edge.t_ns <= end and edge.code != previous.code]


# states in which the quiver register counts freely
FREE_STATES = ("track", "lock", "off")
FINE_WQ = SEGMENT_WQ[2]


def unmatched_moves(trace, start, end):
    """(t_ns, wq change, count change) at each edge after start and by end where the gate register makes a fine
    move while the quiver register counts freely, and the count does not move by 16 the other way.

    The count takes its own step of one as well, and a move by 16 from below 16 stops at 0, from above 15 at 31.
    """
    found = []
    for t_ns, old_wq, new_wq in code_moves(trace, start, end):
        before, after = trace.at(t_ns - CLOCK_PERIOD_NS), trace.at(t_ns)
        if before.state not in FREE_STATES or after.state not in FREE_STATES:
            continue
        step, change = new_wq - old_wq, after.count - before.count
        if step == FINE_WQ:
            matched = -17 <= change <= -15 or (after.count == 0 and before.count < 17)
        elif step == -FINE_WQ:
            matched = 15 <= change <= 17 or (after.count == QUIVER_COUNTS - 1 and before.count > 14)
        else:
            matched = False
        if not matched:
            found.append((t_ns, step, change))
    return found


# regulator runs
# comparator delay after the rising CLK edge, ns, from the comparator's delay row in signoff run
DECISION_DELAY_NS = {"tt": 19.59, "ss": 33.28, "ff_hot": 11.16, "sf_cold": 36.05, "fs_hot": 22.81}
# CCLK period of the pacer's replica at each corner, in CLK periods
CCLK_PERIODS = {"tt": 4, "ss": 15, "ff_hot": 8, "sf_cold": 15, "fs_hot": 8}
# the testbench applies EN 25 ns after the event's edge
ENABLE_NS = 300
ENABLE_DELAY_NS = 25
START_WINDOW_MV = (588.0, 612.0)
CCLK_AFTER_RUN = 4


def sources(root):
    root = Path(root)
    return [root / "tests/rtl/regulator_tb.v", root / "rtl/fast_control.v", root / "rtl/clock_gate.v",
            root / "rtl/isolation.v", root / "rtl/controller.v"]


def include_dirs(root):
    return [Path(root) / "rtl", Path(root) / "tests/cases/control"]


def start_events(load, kind="load_ua"):
    """Reset, then EN at ENABLE_NS with the load already on, in uA or, with kind load_wq, in Wq."""
    return [(0, "reset_b", 0), (200, kind, load), (200, "reset_b", 1), (ENABLE_NS, "en", 1)]


@dataclass(frozen=True)
class Startup:
    run_ns: int
    judge_ns: int
    settled_ns: float | None
    enable_ns: int

    @property
    def startup_us(self):
        return None if self.settled_ns is None else (self.settled_ns - self.enable_ns) / 1000


def startup(trace, enable_ns, window=START_WINDOW_MV):
    """Start-up after an EN rise at enable_ns: RUN, the judging end four CCLK edges later, and the settling.

    The EN event at enable_ns reaches the block ENABLE_DELAY_NS later, and the time counts from there.
    """
    runs = rises(trace, "run", after=enable_ns)
    if not runs:
        raise MeasurementError(f"{trace.source} never raises RUN after {enable_ns} ns")
    judge = nth_cclk_after(trace, runs[0], CCLK_AFTER_RUN)
    start = enable_ns + ENABLE_DELAY_NS
    return Startup(runs[0], judge, settle_time(trace, *window, start, judge), start)


# unit current tables of the behavioural array
UNIT_TABLES = "tests/cases/control/unit_currents.vh"
# 4 coarse of 64 Wq, 4 medium of 16, 4 fine of 4, the quivering bank of 7.75 and the proportional segment
ARRAY_WQ = 4 * 64 + 4 * 16 + 4 * 4 + 7.75 + 1
UNIT_HEADER = {"points": re.compile(r"^localparam integer UNIT_POINTS = (\d+);$", re.M),
               "step_v": re.compile(r"^localparam real UNIT_STEP_V = (\S+);$", re.M),
               "corners": re.compile(r"^localparam integer UNIT_CORNERS = (\d+);$", re.M)}
UNIT_ENTRY = re.compile(r"unit_(on|off)\[(\d+)\] = (\S+);")


@dataclass(frozen=True)
class UnitTable:
    """One corner's current of a switch of width Wq against VOUT, on and off, in uA."""
    corner: str
    step_v: float
    on: tuple
    off: tuple

    def per_wq(self, on, volts):
        """Interpolated as the testbench does it: clamped below 0 V, extended past the last point."""
        table = self.on if on else self.off
        position = max(volts / self.step_v, 0.0)
        index = min(int(position), len(table) - 2)
        share = position - index
        return table[index] * (1.0 - share) + table[index + 1] * share

    def current(self, on_wq, volts, array_wq=ARRAY_WQ):
        """The array's current in uA with on_wq of its width on and the rest off."""
        return on_wq * self.per_wq(True, volts) + (array_wq - on_wq) * self.per_wq(False, volts)


def read_unit_tables(path):
    """corner -> UnitTable from the testbench's include file, or an error for anything it cannot read."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise UnitTableError(f"{path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise UnitTableError(f"{path} cannot be read: {error}") from None
    header = {}
    for name, pattern in UNIT_HEADER.items():
        match = pattern.search(text)
        if match is None:
            raise UnitTableError(f"{path} gives no {name}")
        header[name] = match.group(1)
    points, corners = int(header["points"]), int(header["corners"])
    if not NUMBER.fullmatch(header["step_v"]) or float(header["step_v"]) <= 0:
        raise UnitTableError(f"{path}: the step {header['step_v']!r} is not a positive number")
    if corners != len(CORNERS) or points < 2:
        raise UnitTableError(f"{path} gives {corners} corners of {points} points, where the model takes "
                             f"{len(CORNERS)} corners of at least 2")
    values = {"on": {}, "off": {}}
    for name, index, value in UNIT_ENTRY.findall(text):
        if not NUMBER.fullmatch(value):
            raise UnitTableError(f"{path}: unit_{name}[{index}] = {value!r} is not a number")
        if int(index) in values[name]:
            raise UnitTableError(f"{path} gives unit_{name}[{index}] twice")
        values[name][int(index)] = float(value)
    for name, found in values.items():
        missing = sorted(set(range(corners * points)) - set(found))
        extra = sorted(set(found) - set(range(corners * points)))
        if missing or extra:
            raise UnitTableError(f"{path}: unit_{name} lacks {len(missing)} entries and has {len(extra)} past "
                                 f"the end, the first at {(missing or extra)[0]}")
    return {corner: UnitTable(corner, float(header["step_v"]),
                              tuple(values["on"][k * points + i] for i in range(points)),
                              tuple(values["off"][k * points + i] for i in range(points)))
            for k, corner in enumerate(CORNERS)}
