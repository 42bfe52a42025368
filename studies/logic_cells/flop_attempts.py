"""Design attempts on lvt_flop_timing: PMOS lengths of the extracted flip-flop under signoff's own bench.

Run from the project's root with python3 studies/logic_cells/flop_attempts.py. Every variant gets a
copy of the project under /tmp/flop_attempts, so build/ here is left alone.
"""

import argparse
import hashlib
import json
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
TABLE = HERE / "flop_attempts.md"
COMMAND = "python3 studies/logic_cells/flop_attempts.py"
WORK = Path("/tmp/flop_attempts")
SHARED = Path("/work/shared")
CONFIG = "signoff/ldo.toml"
BENCH = "lvt_flop"
TIMING_ROW = "lvt_flop_timing"
LEAKAGE_ROW = "lvt_flop_leakage"
LEAKAGE_CORNER = "ff_hot"
SWEEP_CORNERS = ("ss", "sf_cold", "ff_hot")
CHOSEN_CORNERS = ("tt", "fs_hot")
# each variant takes one worker, and a worker runs one signoff sim at a time
PARALLEL_RUNS = 2
# the clock gate has the same clocked stages, so it follows the flop's lengths
CELLS = ("lvt_flop", "lvt_clock_gate")
PARTS = ("clk_q_rise_ns", "clk_q_fall_ns", "setup_rise_ns", "setup_fall_ns")
# files whose change makes stored results stale
SOURCES = ("yanlay/logic.py", "benches/lvt_flop.sp", CONFIG)


@dataclass(frozen=True)
class Variant:
    label: str
    lp: float
    lp_stack: float
    why: str

    @property
    def sizes(self):
        return {"lp": self.lp, "lp_stack": self.lp_stack}


# the reference is the layout as the study left it, every PMOS at 1 um
VARIANTS = (
    Variant("reference", 1.0, 1.0, "every PMOS at 1 um, as the study left the cells"),
    Variant("A", 1.0, 0.5, "stacked PMOS at 0.5 um, the rest at 1 um"),
    Variant("B", 1.0, 0.7, "stacked PMOS at 0.7 um, the rest at 1 um"),
    Variant("C", 0.9, 0.9, "every PMOS at 0.9 um, the shortest single length with leakage margin in the study"),
    Variant("D", 1.0, 0.8, "stacked PMOS at 0.8 um, the shortest that keeps the four leaking ones of the worst "
                           "state within 15 nA"),
    Variant("E", 0.8, 0.8, "every PMOS at 0.8 um, the shortest single length within 15 nA in the study"),
)


class AttemptError(RuntimeError):
    """A build or a run that failed, or output that lacks a figure."""


@dataclass
class Result:
    variant: Variant
    widths: dict = field(default_factory=dict)
    corners: dict = field(default_factory=dict)
    leakage_state: str = ""

    @property
    def leakage_na(self):
        return self.corners[LEAKAGE_CORNER]["leakage_na"]

    def timing(self, corner):
        return self.corners[corner]["timing_ns"]

    def worst_timing(self, corners=SWEEP_CORNERS):
        return max(self.timing(corner) for corner in corners)


# parsing of signoff sim
FIGURES = re.compile(r"^(\w+) (\w+): (.*)$", re.M)
ROW = re.compile(r"^row (\w+), (met|missed): (\S+) (\S+) \(at most (\S+)\) at (\w+)$", re.M)
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
RUN_FOLDER = re.compile(r"runs in (\S+)$", re.M)
STATE = re.compile(r"^leakage state: (.*)$", re.M)


def number(text, what):
    if not NUMBER.fullmatch(text):
        raise AttemptError(f"{what} = {text}, which is not a number")
    return float(text)


def parse(output, corner, source="signoff sim"):
    """The bench's figures at corner from signoff sim's output; a missing or unreadable one raises."""
    lines = [match for match in FIGURES.finditer(output) if match[1] == BENCH and match[2] == corner]
    if len(lines) != 1:
        raise AttemptError(f"{source} printed {len(lines)} figure lines of {BENCH} at {corner}, not one")
    printed = {}
    for item in lines[0][3].split(", "):
        name, equals, value = item.partition("=")
        if not equals or not re.fullmatch(r"\w+", name):
            raise AttemptError(f"{source}: cannot read '{item}' at {corner}")
        printed[name] = value
    figures = {}
    for name in PARTS:
        if name not in printed:
            raise AttemptError(f"{source} gives no {name} at {corner}")
        figures[name] = number(printed[name], f"{name} at {corner}")
    rows = {match[1]: match for match in ROW.finditer(output)}
    for row, name in ((TIMING_ROW, "timing_ns"), (LEAKAGE_ROW, "leakage_na")):
        match = rows.get(row)
        if match is None:
            raise AttemptError(f"{source} gives no judged figure for {row} at {corner}")
        if match[6] != corner:
            raise AttemptError(f"{source} judged {row} at {match[6]}, not at {corner}")
        figures[name] = number(match[3], f"{row} at {corner}")
    # timing_ns must be the worse clock-to-Q plus the worse setup, or the bench has changed its meaning
    total = max(figures["clk_q_rise_ns"], figures["clk_q_fall_ns"]) + max(figures["setup_rise_ns"],
                                                                          figures["setup_fall_ns"])
    if abs(total - figures["timing_ns"]) > 0.01 + 1e-3 * abs(total):
        raise AttemptError(f"{source}: timing_ns {figures['timing_ns']:g} at {corner} is not the worse clock-to-Q "
                           f"plus the worse setup, {total:g}")
    return figures


def leakage_state(log, source="run.log"):
    """The worst held state of the leakage search, the last one that the deck announced."""
    states = STATE.findall(log)
    if not states:
        raise AttemptError(f"{source} names no leakage state")
    return states[-1].strip()


def choose(results, limits):
    """The variant with leakage within its limit and the least worst timing, or None if none has it.

    Equal timing goes to the narrower flop, then to the earlier variant.
    """
    allowed = [result for result in results if result.leakage_na <= limits[LEAKAGE_ROW]]
    if not allowed:
        return None
    return min(allowed, key=lambda result: (result.worst_timing(), result.widths["lvt_flop"]))


# the copies
def limits():
    config = tomllib.loads((ROOT / CONFIG).read_text())
    rows = {row["name"]: row for row in config.get("spec", [])}
    missing = [name for name in (TIMING_ROW, LEAKAGE_ROW) if "max" not in rows.get(name, {})]
    if missing:
        raise AttemptError(f"{CONFIG} gives no max for {', '.join(missing)}")
    return {name: float(rows[name]["max"]) for name in (TIMING_ROW, LEAKAGE_ROW)}


def digest():
    hashed = hashlib.sha256()
    for name in SOURCES:
        hashed.update((ROOT / name).read_bytes())
    return hashed.hexdigest()


def run(command, cwd, what, codes=(0,)):
    done = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    output = done.stdout + done.stderr
    if done.returncode not in codes:
        raise AttemptError(f"{what} exited with {done.returncode} in {cwd}: {output[-1500:]}")
    return output


def set_sizes(source, variant):
    """logic.py's text with SIZES giving the variant's lengths to CELLS."""
    block = re.search(r"^SIZES = \{\n(.*?)^\}", source, re.M | re.S)
    if block is None:
        raise AttemptError("yanlay/logic.py has no SIZES block")
    body = block[1]
    for cell in CELLS:
        entry = re.compile(rf'^    "{cell}": \{{[^\n]*\}},$', re.M)
        if len(entry.findall(body)) != 1:
            raise AttemptError(f"SIZES in yanlay/logic.py has no single line for {cell}")
        body = entry.sub(f'    "{cell}": {json.dumps(variant.sizes)},', body)
    return source[:block.start(1)] + body + source[block.end(1):]


def prepare(variant):
    """A built copy of the project with the variant's sizes; the cells' widths."""
    copy = WORK / variant.label
    copy.mkdir(parents=True, exist_ok=True)
    run(["rsync", "-a", "--delete", "--exclude", "build", "--exclude", ".git", f"{ROOT}/", f"{copy}/"], ROOT, "rsync")
    logic = copy / "yanlay/logic.py"
    logic.write_text(set_sizes(logic.read_text(), variant))
    run([sys.executable, "-m", "yanlay.logic", "build/lvt"], copy, f"the build of variant {variant.label}")
    probe = ("import json; from yanlay import logic; "
             f"print(json.dumps({{cell: [logic.SIZES[cell], logic.build(cell).width] for cell in {list(CELLS)!r}}}))")
    built = json.loads(run([sys.executable, "-c", probe], copy, "the width probe").strip().splitlines()[-1])
    for cell, (sizes, _) in built.items():
        if sizes != variant.sizes:
            raise AttemptError(f"the copy of variant {variant.label} gives {cell} {sizes}, not {variant.sizes}")
    return copy, {cell: width for cell, (_, width) in built.items()}


def simulate(copy, corner):
    # signoff sim exits 1 when a row is missed; the figures are still there
    output = run(["signoff", "sim", CONFIG, BENCH, "--corner", corner], copy, f"signoff sim at {corner}", codes=(0, 1))
    source = f"signoff sim in {copy} at {corner}"
    figures = parse(output, corner, source)
    folder = RUN_FOLDER.search(output)
    if folder is None:
        raise AttemptError(f"{source} names no run folder")
    log = copy / folder[1] / BENCH / corner / "run.log"
    if not log.is_file():
        raise AttemptError(f"{source} left no {log}")
    return figures, leakage_state(log.read_text(), str(log))


def attempt(variant, corners, stored):
    key = f"{variant.label} {json.dumps(variant.sizes)}"
    if key in stored and all(corner in stored[key]["corners"] for corner in corners):
        kept = stored[key]
        return Result(variant, kept["widths"], kept["corners"], kept["leakage_state"])
    copy, widths = prepare(variant)
    result = Result(variant, widths)
    for corner in corners:
        result.corners[corner], state = simulate(copy, corner)
        if corner == LEAKAGE_CORNER:
            result.leakage_state = state
    print(f"{variant.label}: " + ", ".join(f"{corner} {result.timing(corner):.4g} ns" for corner in corners)
          + f", leakage {result.leakage_na:.4g} nA", flush=True)
    return result


def more_corners(result, corners):
    copy = WORK / result.variant.label
    if not (copy / "build/lvt/lvt_flop/lvt_flop.gds").is_file():
        copy, _ = prepare(result.variant)
    for corner in corners:
        if corner not in result.corners:
            result.corners[corner], _ = simulate(copy, corner)


# the table
def figure(value):
    return f"{value:.3g}" if abs(value) < 100 else f"{value:.0f}"


def verdict(value, limit):
    return f"{figure(value)} {'met' if value <= limit else 'missed'}"


def words(items):
    items = list(items)
    if len(items) < 2:
        return "".join(items) or "no corner"
    return ", ".join(items[:-1]) + " and " + items[-1]


def table(results, chosen, bars):
    timing_bar, leakage_bar = bars[TIMING_ROW], bars[LEAKAGE_ROW]
    script = Path(__file__).relative_to(ROOT)
    lines = [f"<!-- generated by {script}; rerun with `{COMMAND}` from the project's root -->",
             "# Attempts on the flip-flop's timing", "",
             f"Each variant is a copy of the project with the lengths below in SIZES for lvt_flop and "
             f"lvt_clock_gate, built with python3 -m yanlay.logic build/lvt and run with signoff sim {CONFIG} "
             f"{BENCH} --corner C on the extracted flop. Stacked PMOS are those marked with * in the token rows and "
             f"take lp_stack. In the flop they are the ten PMOS of the clocked inverters and the clocked feedbacks, "
             f"while the clock inverter and the inverters from X to Y and from Z to Q keep lp. Timing is the worse "
             f"clock-to-Q at a fan-out of four plus the worse setup, in ns, against at most {timing_bar:g} ns "
             f"({TIMING_ROW}). Leakage is the worst static state at {LEAKAGE_CORNER}, in nA, against at most "
             f"{leakage_bar:g} nA ({LEAKAGE_ROW}).", "",
             "| Variant | lp (um) | lp_stack (um) | Flop width (um) | Clock gate width (um) | "
             + " | ".join(f"{corner} timing" for corner in SWEEP_CORNERS) + f" | {LEAKAGE_CORNER} leakage |",
             "|---|---|---|---|---|" + "---|" * (len(SWEEP_CORNERS) + 1)]
    for result in results:
        variant = result.variant
        lines.append(f"| {variant.label} | {variant.lp:g} | {variant.lp_stack:g} | {result.widths['lvt_flop']:g} | "
                     f"{result.widths['lvt_clock_gate']:g} | "
                     + " | ".join(verdict(result.timing(corner), timing_bar) for corner in SWEEP_CORNERS)
                     + f" | {verdict(result.leakage_na, leakage_bar)} |")
    lines += ["", "What each variant tries, and its worst held state at " + LEAKAGE_CORNER + ".", "",
              "| Variant | Idea | Worst leakage state |", "|---|---|---|"]
    lines += [f"| {result.variant.label} | {result.variant.why} | {result.leakage_state} |" for result in results]
    lines += ["", "The parts of the timing, in ns.", "",
              "| Variant | Corner | Clock-to-Q, Q rising | Clock-to-Q, Q falling | Setup, D rising | Setup, D falling "
              "| Timing |", "|---|---|---|---|---|---|---|"]
    for result in results:
        # a stored run may hold more corners, but only the chosen variant's extra corners belong here
        shown = SWEEP_CORNERS + (CHOSEN_CORNERS if result is chosen else ())
        for corner in shown:
            values = result.corners[corner]
            lines.append(f"| {result.variant.label} | {corner} | "
                         + " | ".join(figure(values[name]) for name in PARTS) + f" | {figure(values['timing_ns'])} |")
    lines.append("")
    if chosen is None:
        lines.append(f"No variant keeps the leakage within {leakage_bar:g} nA at {LEAKAGE_CORNER}, so none is chosen.")
    else:
        corners = SWEEP_CORNERS + CHOSEN_CORNERS
        unmet = [f"{corner} ({figure(chosen.timing(corner))} ns)" for corner in corners
                 if chosen.timing(corner) > timing_bar]
        met = [corner for corner in corners if chosen.timing(corner) <= timing_bar]
        lines.append(f"Of the variants within {leakage_bar:g} nA at {LEAKAGE_CORNER}, {chosen.variant.label} "
                     f"(lp {chosen.variant.lp:g} um, lp_stack {chosen.variant.lp_stack:g} um) has the least worst "
                     f"timing, {figure(chosen.worst_timing())} ns. Its leakage is {figure(chosen.leakage_na)} nA, "
                     f"{figure(leakage_bar - chosen.leakage_na)} nA inside the limit.")
        if unmet:
            lines.append(f"It meets {TIMING_ROW} at {words(met)} and still misses it at {words(unmet)}.")
        else:
            lines.append(f"It meets {TIMING_ROW} at every corner.")
    return "\n".join(lines) + "\n"


def load(path, current):
    if not path.is_file():
        return {}
    saved = json.loads(path.read_text())
    return saved["results"] if saved.get("digest") == current else {}


def save(path, results, current):
    stored = {f"{result.variant.label} {json.dumps(result.variant.sizes)}":
              {"widths": result.widths, "corners": result.corners, "leakage_state": result.leakage_state}
              for result in results}
    path.write_text(json.dumps({"digest": current, "results": stored}, indent=1))


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--fresh", action="store_true", help="rerun every variant, even one with stored figures")
    args = parser.parse_args(argv)
    bars = limits()
    current = digest()
    WORK.mkdir(parents=True, exist_ok=True)
    # signoff looks for ../shared beside the project
    (WORK / "shared").unlink(missing_ok=True)
    (WORK / "shared").symlink_to(SHARED)
    saved = WORK / "results.json"
    stored = {} if args.fresh else load(saved, current)
    with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        results = list(pool.map(lambda variant: attempt(variant, SWEEP_CORNERS, stored), VARIANTS))
    save(saved, results, current)
    chosen = choose(results, bars)
    if chosen is not None:
        more_corners(chosen, CHOSEN_CORNERS)
        save(saved, results, current)
    TABLE.write_text(table(results, chosen, bars))
    print(f"wrote {TABLE.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
