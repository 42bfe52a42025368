"""The regulator's quiescent current at tt, ss and ff_hot, line by line against the plan's budget, from the
figures that the project's runs and studies have committed.

Run from the project's root with python3 studies/logic_cells/quiescent_budget.py. It writes
quiescent_budget.md beside this script.
"""

import functools
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from yanlay import liberty, logic  # noqa: E402

HERE = Path(__file__).resolve().parent
COMMAND = "python3 studies/logic_cells/quiescent_budget.py"
REPORT = HERE / "quiescent_budget.md"

# from the comparator datasheet's Results; take them again after each new comparator run, then rerun
COMPARATOR = {
    "run": "signoff run signoff/ldo.toml",
    "document": "comparator datasheet, section Results",
    "supply_ua": {"tt": 4.45, "ss": 3.43, "ff_hot": 7.74, "sf_cold": 2.40, "fs_hot": 10.09},
}

# the plan, section Budgets, at ff_hot
PLAN_UA = {
    "comparator": 2.0,
    "always_on": 2.0,
    "engine": 0.05,
    "controller": 1.0,
    "drivers": 1.0,
    "replicas": 1.0,
}
PLAN_LEAKAGE_UA = 0.7

# sources
LIMITS = "signoff/ldo.limits.toml"
LEAKAGE = "views/lvt/leakage.csv"
MAPPING = "studies/logic_cells/fast_control_leakage.md"
FOOTERS = "studies/logic_cells/footer_table.md"
SIZING = "studies/logic_cells/sizing.md"
CELL_DATASHEET = "doc/logic_cells.md"
CONTROL_DATASHEET = "doc/control.md"
SOURCES = (LIMITS, LEAKAGE, MAPPING, FOOTERS, SIZING, CELL_DATASHEET, CONTROL_DATASHEET)

SPEC_ROW = "quiescent_current"
ALWAYS_ON, GATED = "always-on", "gated"
FLOP, CLOCK_GATE, FOOTER = "lvt_flop", "lvt_clock_gate", "lvt_footer"
# the one clock net with no clock gate
UNGATED = "CLK"
PASSING, HELD = "CLK to GCLK", "CLK with EN low"

LEAKAGE_RUN = "`python3 studies/logic_cells/leakage.py`"
MAPPING_RUN = "`python3 studies/logic_cells/fast_control_leakage.py`"
LOGIC_RUN = "`signoff sim signoff/ldo.toml lvt_logic`"
SIZING_RUN = "`python3 studies/logic_cells/sizing.py`"
FOOTER_RUN = "`python3 studies/logic_cells/footer.py`"


class BudgetError(RuntimeError):
    pass


# The flip-flop takes about a second to draw, and every corner asks for it.
@functools.cache
def drawn(name):
    return logic.build(name)


# reading
def read(root, relative):
    path = Path(root) / relative
    if not path.is_file():
        raise BudgetError(f"{relative} is missing")
    return path.read_text()


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise BudgetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise BudgetError(f"{where}: {text!r} is not a finite figure of zero or more")
    return value


def whole(text, where):
    value = number(text, where)
    if value != int(value):
        raise BudgetError(f"{where}: {text!r} is not a whole number")
    return int(value)


@dataclass
class Row:
    source: str
    line: int
    cells: dict

    def text(self, column):
        if column not in self.cells:
            raise BudgetError(f"{self.source}:{self.line}: the table has no column {column!r}")
        return self.cells[column]

    def number(self, column):
        return number(self.text(column), f"{self.source}:{self.line}, {column}")


def split(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def table(text, source, first, after=None):
    """The header and rows of the first table whose first column is `first`, past the line `after`."""
    lines = text.splitlines()
    start = 0
    if after is not None:
        marks = [index for index, line in enumerate(lines) if line.strip() == after]
        if not marks:
            raise BudgetError(f"{source} has no line {after!r}")
        start = marks[0] + 1
    for index in range(start, len(lines)):
        if not lines[index].startswith("|") or split(lines[index])[0] != first:
            continue
        header = split(lines[index])
        rows = []
        for line_number, line in enumerate(lines[index + 2:], start=index + 3):
            if not line.startswith("|"):
                break
            cells = split(line)
            if len(cells) != len(header):
                raise BudgetError(f"{source}:{line_number}: {len(cells)} columns where the header has "
                                  f"{len(header)}")
            rows.append(Row(source, line_number, dict(zip(header, cells))))
        if not rows:
            raise BudgetError(f"{source}:{index + 1}: the table of {first!r} has no rows")
        return header, rows
    place = f" after {after!r}" if after else ""
    raise BudgetError(f"{source} has no table with the first column {first!r}{place}")


def find(pattern, text, source, what):
    match = re.search(pattern, text)
    if match is None:
        raise BudgetError(f"{source} does not give {what}")
    return match


# specification
def specification(root):
    try:
        limits = tomllib.loads(read(root, LIMITS))
    except tomllib.TOMLDecodeError as error:
        raise BudgetError(f"{LIMITS}: {error}") from None
    rows = [spec for spec in limits.get("spec", []) if spec.get("name") == SPEC_ROW]
    if len(rows) != 1:
        raise BudgetError(f"{LIMITS} holds {len(rows)} rows named {SPEC_ROW}, not one")
    row = rows[0]
    vdd = {corner.get("name"): corner.get("vdd") for corner in limits.get("corner", [])}
    corners = row.get("corners", [])
    for corner in corners:
        if not isinstance(vdd.get(corner), (int, float)):
            raise BudgetError(f"{LIMITS} gives no vdd for the corner {corner}")
    if not corners or not isinstance(row.get("max"), (int, float)):
        raise BudgetError(f"{LIMITS}: the row {SPEC_ROW} gives no corners or no max")
    clock = find(r"(\d+(?:\.\d+)?) MHz clock", row.get("about", ""), LIMITS, f"the clock of {SPEC_ROW}")
    return {"corners": corners, "limit_ua": float(row["max"]), "clock_mhz": float(clock.group(1)),
            "vdd": {corner: float(vdd[corner]) for corner in corners}}


# mapped fast_control
def mapping(root):
    """Cell counts of each domain, and the study's own always-on leakage at ff_hot."""
    text = read(root, MAPPING)
    _, functions = table(text, MAPPING, "Function", after="## By function")
    domain = {row.text("Function"): row.text("Domain") for row in functions}
    header, mix = table(text, MAPPING, "Function", after="## Cells by function")
    counts = {ALWAYS_ON: {}, GATED: {}}
    for row in mix:
        function = row.text("Function")
        if domain.get(function) not in counts:
            raise BudgetError(f"{MAPPING}:{row.line}: the function {function!r} has no domain in the table by function")
        for cell in header[1:]:
            place = counts[domain[function]]
            place[cell] = place.get(cell, 0) + whole(row.text(cell), f"{MAPPING}:{row.line}, {cell}")
    _, domains = table(text, MAPPING, "Domain", after="## By domain")
    study = {row.text("Domain"): row for row in domains}
    if ALWAYS_ON not in study:
        raise BudgetError(f"{MAPPING} gives no always-on row by domain")
    return counts, study[ALWAYS_ON].number("Mean leakage (nA)")


def cells_per_footer(root):
    text = read(root, FOOTERS)
    match = find(r"One footer serves \d+ chains switching together \((\d+) cells\)", text, FOOTERS,
                 "the cells that one footer serves")
    return whole(match.group(1), FOOTERS)


def leakage_table(root):
    read(root, LEAKAGE)
    try:
        return liberty.read_leakage(Path(root) / LEAKAGE)
    except liberty.LibertyError as error:
        raise BudgetError(f"{LEAKAGE}: {error}") from None


def mean_leakage(table, name, corner):
    try:
        states = liberty.cell_leakage(drawn(name), table, corner)
    except KeyError:
        raise BudgetError(f"{MAPPING} counts {name}, which is no cell of yanlay.logic") from None
    except liberty.LibertyError as error:
        raise BudgetError(f"{LEAKAGE}: {error}") from None
    return sum(states.values()) / len(states)


# clocking in steady state
def net_names(text, where):
    ranged = re.fullmatch(r"(\w*?)(\d+) to \1(\d+)", text)
    if ranged:
        prefix, first, last = ranged.group(1), int(ranged.group(2)), int(ranged.group(3))
        return [f"{prefix}{index}" for index in range(first, last + 1)]
    names = [name.strip() for name in text.split(",")]
    if not all(re.fullmatch(r"\w+", name) for name in names):
        raise BudgetError(f"{where}: {text!r} does not read as clock nets")
    return names


def per_net(text, count, where, described=False):
    """One whole number per net, from 'N each', a list, a single figure for all, or 'N, what they are'."""
    each = re.fullmatch(r"(\S+) each", text)
    if each:
        return [whole(each.group(1), where)] * count
    fields = [item.strip() for item in text.split(",")]
    if described and count == 1:
        fields = fields[:1]
    if len(fields) == 1:
        fields *= count
    if len(fields) != count:
        raise BudgetError(f"{where}: {text!r} gives {len(fields)} figures for {count} nets")
    return [whole(item, where) for item in fields]


def clocking(root):
    """Flip-flops clocked and clock gates passing per LCLK edge in the steady tt run of the control datasheet."""
    header, rows = table(read(root, CONTROL_DATASHEET), CONTROL_DATASHEET, "Clock net")
    column = next((name for name in header if name.startswith("Edges of ")), None)
    if column is None:
        raise BudgetError(f"{CONTROL_DATASHEET}: the clock-net table has no column 'Edges of N'")
    edges = whole(column.removeprefix("Edges of "), f"{CONTROL_DATASHEET}, {column}")
    nets = {}
    for row in rows:
        where = f"{CONTROL_DATASHEET}:{row.line}"
        names = net_names(row.text("Clock net"), where)
        flops = per_net(row.text("Flip-flops"), len(names), where, described=True)
        pulses = per_net(row.text(column), len(names), where)
        for name, flop_count, pulse_count in zip(names, flops, pulses):
            if pulse_count > edges:
                raise BudgetError(f"{where}: {name} pulses {pulse_count} times in {edges} edges")
            nets[name] = (flop_count, pulse_count)
    if UNGATED not in nets:
        raise BudgetError(f"{CONTROL_DATASHEET}: the clock-net table has no net {UNGATED}")
    return {
        "edges": edges,
        "flops": sum(flops for flops, _ in nets.values()),
        "clocked": sum(flops * pulses for flops, pulses in nets.values()) / edges,
        "passing": sum(pulses for name, (_, pulses) in nets.items() if name != UNGATED) / edges,
    }


# switching energies
def clock_gate_energy(root, corners):
    """fJ per transition of lvt_clock_gate passing its clock and holding it, at each corner."""
    _, rows = table(read(root, CELL_DATASHEET), CELL_DATASHEET, "cell", after="Energy per transition (fJ)")
    energy = {}
    for state in (PASSING, HELD):
        found = [row for row in rows if row.text("cell") == CLOCK_GATE and row.text("input") == state]
        if len(found) != 1:
            raise BudgetError(f"{CELL_DATASHEET}: the energy table has {len(found)} rows for {CLOCK_GATE} "
                              f"{state!r}, not one")
        energy[state] = {corner: found[0].number(corner) for corner in corners}
    return energy


def flop_clock_charge(root):
    """fC per clock period of lvt_flop at the drawn PMOS length, and the one corner that the study took."""
    text = read(root, SIZING)
    caption = find(r"Clock charge is per [\d.]+ ns period at (\w+)", text, SIZING, "the corner of the clock charge")
    _, rows = table(text, SIZING, "PMOS (um)", after="## Flip-flop")
    length = drawn(FLOP).lp
    for row in rows:
        try:
            matches = float(row.text("PMOS (um)")) == length
        except ValueError:
            continue
        if matches:
            return caption.group(1), row.number("Clock charge (fC)")
    raise BudgetError(f"{SIZING} has no flip-flop row at the drawn PMOS length of {length:g} um")


# budget
@dataclass
class Line:
    name: str
    figures: dict
    plan: float | None
    source: str
    planned: tuple = ()


@dataclass
class Budget:
    spec: dict
    lines: list
    parts: list
    facts: dict = field(default_factory=dict)

    @property
    def corners(self):
        return self.spec["corners"]

    def total(self, corner):
        return sum(line.figures[corner] for line in self.lines)


def budget(root=ROOT):
    spec = specification(root)
    corners, clock = spec["corners"], spec["clock_mhz"]
    for corner in corners:
        if corner not in COMPARATOR["supply_ua"]:
            raise BudgetError(f"the comparator's inputs give no supply current at {corner}")
    counts, study_leakage = mapping(root)
    leakage = leakage_table(root)
    activity = clocking(root)
    gates = clock_gate_energy(root, corners)
    charge_corner, flop_charge = flop_clock_charge(root)

    mapped_flops = counts[ALWAYS_ON].get(FLOP, 0) + counts[GATED].get(FLOP, 0)
    if activity["flops"] != mapped_flops:
        raise BudgetError(f"{CONTROL_DATASHEET} lists {activity['flops']} flip-flops on its clock nets and "
                          f"{MAPPING} maps {mapped_flops}")
    always_on_gates = counts[ALWAYS_ON].get(CLOCK_GATE, 0)
    if activity["passing"] > always_on_gates:
        raise BudgetError(f"{CONTROL_DATASHEET} passes {activity['passing']:g} clock gates an edge, more than the "
                          f"{always_on_gates} always-on ones of {MAPPING}")
    held = always_on_gates - activity["passing"]

    # always-on lvt logic
    static = {corner: sum(count * mean_leakage(leakage, name, corner) for name, count in counts[ALWAYS_ON].items())
              for corner in corners}
    if "ff_hot" in static and abs(static["ff_hot"] - study_leakage) > 0.05:
        raise BudgetError(f"{LEAKAGE} gives {static['ff_hot']:.1f} nA for the always-on cells at ff_hot and "
                          f"{MAPPING} {study_leakage:.1f} nA. Run {MAPPING_RUN} again")

    def switching(energy_fj, corner):
        # a clock period is one rising and one falling transition
        return 2 * energy_fj / spec["vdd"][corner] * clock

    parts = [
        Line("leakage, every cell in its mean state", {c: static[c] / 1e3 for c in corners}, None,
             f"views/lvt/leakage.csv ({LEAKAGE_RUN}) times the counts of {MAPPING_RUN}"),
        Line(f"flip-flops clocked, {activity['clocked']:g} an edge",
             {c: activity["clocked"] * flop_charge * clock / 1e3 if c == charge_corner else None for c in corners},
             None, f"clock charge of the PMOS length study ({SIZING_RUN}), schematic, {charge_corner} only"),
        Line(f"clock gates passing, {activity['passing']:g} an edge",
             {c: activity["passing"] * switching(gates[PASSING][c], c) / 1e3 for c in corners}, None,
             f"lvt_logic bench ({LOGIC_RUN}), {CLOCK_GATE} {PASSING}"),
        Line(f"clock gates holding, {held:g} an edge",
             {c: held * switching(gates[HELD][c], c) / 1e3 for c in corners}, None,
             f"lvt_logic bench ({LOGIC_RUN}), {CLOCK_GATE} {HELD}"),
    ]
    unmeasured = tuple(c for c in corners if any(part.figures[c] is None for part in parts))
    always_on = {c: PLAN_UA["always_on"] if c in unmeasured else sum(part.figures[c] for part in parts)
                 for c in corners}

    # gated engine with its footers off
    engine_cells = sum(counts[GATED].values())
    per_footer = cells_per_footer(root)
    footers = math.ceil(engine_cells / per_footer)
    engine = {c: footers * mean_leakage(leakage, FOOTER, c) / 1e3 for c in corners}

    lines = [
        Line("comparator with its leakage", {c: COMPARATOR["supply_ua"][c] for c in corners},
             PLAN_UA["comparator"], f"{COMPARATOR['document']}, `{COMPARATOR['run']}`"),
        Line("always-on lvt logic with its clock", always_on, PLAN_UA["always_on"],
             "its parts (quiescent current budget, section Always-on lvt logic)"
             + (f", and the plan at {listing(unmeasured)}" if unmeasured else ""),
             unmeasured),
        Line(f"gated engine, {footers} footers off", engine, PLAN_UA["engine"],
             f"{FOOTER} off-current in views/lvt/leakage.csv, one footer for {per_footer} cells "
             f"from {FOOTER_RUN}"),
        Line("hd controller at CLK/8", {c: PLAN_UA["controller"] for c in corners}, PLAN_UA["controller"],
             "plan", tuple(corners)),
        Line("gate drivers", {c: PLAN_UA["drivers"] for c in corners}, PLAN_UA["drivers"], "plan", tuple(corners)),
        Line("pacer's lvt and hd replicas", {c: PLAN_UA["replicas"] for c in corners}, PLAN_UA["replicas"],
             "plan", tuple(corners)),
    ]
    facts = {"activity": activity, "always_on_gates": always_on_gates, "held": held, "flop_charge": flop_charge,
             "charge_corner": charge_corner, "engine_cells": engine_cells, "per_footer": per_footer,
             "unmeasured": unmeasured}
    return Budget(spec, lines, parts, facts)


# report
def ua(value):
    if value is None:
        return "not measured"
    if value >= 0.01 or value == 0:
        return f"{value:.2f}"
    # two significant figures without an exponent
    return f"{value:.{1 - math.floor(math.log10(value))}f}"


def listing(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def report(result):
    corners, facts = result.corners, result.facts
    activity, spec = facts["activity"], result.spec
    limit = spec["limit_ua"]
    plan_total = sum(line.plan for line in result.lines)

    main = ["| Line | " + " | ".join(corners) + " | Plan at ff_hot | Source |", "|---" * (len(corners) + 3) + "|"]
    for line in result.lines:
        figures = [ua(line.figures[c]) + (" (plan)" if c in line.planned else "") for c in corners]
        main.append(f"| {line.name} | " + " | ".join(figures) + f" | {line.plan:g} | {line.source} |")
    main.append("| total | " + " | ".join(ua(result.total(c)) for c in corners) + f" | {plan_total:g} | |")
    main.append(f"| limit, row {SPEC_ROW} | " + " | ".join(f"{limit:g}" for _ in corners)
                + f" | {limit:g} | {LIMITS} |")

    parts = ["| Part | " + " | ".join(corners) + " | Source |", "|---" * (len(corners) + 2) + "|"]
    for part in result.parts:
        parts.append(f"| {part.name} | " + " | ".join(ua(part.figures[c]) for c in corners) + f" | {part.source} |")

    over = [c for c in corners if result.total(c) > limit]
    standing = (f"The total is over the {limit:g} uA of row {SPEC_ROW} at {listing(over)}."
                if over else f"The total is within the {limit:g} uA of row {SPEC_ROW} at every corner.")
    worst = max(corners, key=result.total)
    others = {c: current for c, current in COMPARATOR["supply_ua"].items() if c not in corners}
    beyond = ""
    if others:
        corner, alone = max(others.items(), key=lambda item: item[1])
        beyond = (f" The budget is not computed at {listing(others)}, which the row does not take, but the "
                  f"comparator alone draws {alone:.2f} uA at {corner}, "
                  f"{'over' if alone > limit else 'within'} the row's {limit:g} uA.")
    always_on = result.lines[1]
    measured = [c for c in corners if c not in facts["unmeasured"]]
    sums = {c: sum(part.figures[c] for part in result.parts if part.figures[c] is not None) for c in corners}

    lines = [
        f"<!-- generated by studies/logic_cells/quiescent_budget.py, run as `{COMMAND}` -->",
        "# Quiescent current budget", "",
        f"The plan budgets the quiescent current at ff_hot line by line (the plan, section Budgets), and row "
        f"{SPEC_ROW} holds it to {limit:g} uA at {listing(corners)}. Here each line takes its part's measured "
        "figure where one exists and keeps the plan's figure where none does, which the table marks as plan. "
        f"Figures are in uA at the {spec['clock_mhz']:g} MHz clock. Every figure comes from one run, `{COMMAND}`, "
        "which reads the sources named in the table.", "",
        "## Lines", ""] + main + [
        "",
        f"{standing} Of the corners computed, {worst} is the worst, at "
        f"{result.total(worst):.2f} uA against the plan's {plan_total:g} uA.{beyond} The comparator's figures "
        "sit at the top of the script, copied from the "
        f"{COMPARATOR['document']}, so a new sign-off run of the comparator needs one edit there and one run of "
        "the script.", "",
        "## Always-on lvt logic", "",
        f"The always-on part is the mapped fast_control of {MAPPING_RUN}. Its cells are counted in their mean "
        f"leakage states. The clock counts come from the steady tt run at 0.5 mA in the control logic datasheet "
        f"(section Results), which clocks {activity['clocked']:g} of its {activity['flops']} flip-flops and passes "
        f"{activity['passing']:g} of the {facts['always_on_gates']} always-on clock gates on an average LCLK edge, "
        f"over {activity['edges']} edges. Every clock gate takes CLK, so the other {facts['held']:g} see each CLK "
        "edge with their enable low. We take the same counts at every corner, since the pacer runs LCLK at CLK "
        "at all three in the Icarus runs. A clock gate draws two transitions of the lvt_logic bench's energy in "
        "each period.", "",
    ] + parts + [
        "",
        f"The flip-flop's clock charge, {facts['flop_charge']:g} fC a period, was taken only at "
        f"{facts['charge_corner']} and only on the schematic, with the inverter that drives its clock pin and the "
        "leakage of both.",
    ]
    if facts["unmeasured"]:
        shown = facts["unmeasured"][0]
        room = (always_on.plan - sums[shown]) * 1e3 / activity["clocked"]
        lines[-1] += (
            f" At {listing(facts['unmeasured'])} no figure exists, so the line keeps the plan's "
            f"{always_on.plan:g} uA there. Its leakage and clock gates alone take "
            + " and ".join(f"{sums[c]:.2f} uA at {c}" for c in facts["unmeasured"])
            + f", which leaves {room:.0f} nA for each clocked flip-flop at {shown}.")
    if measured:
        lines[-1] += (" At " + " and ".join(measured) + " the line comes to "
                      + " and ".join(f"{always_on.figures[c]:.2f} uA" for c in measured)
                      + f" against the plan's {always_on.plan:g} uA, and its leakage to "
                      + " and ".join(f"{result.parts[0].figures[c]:.2f} uA" for c in measured)
                      + f" against {PLAN_LEAKAGE_UA:g} uA.")
    lines += [
        "",
        "The parts leave out the wiring of the clock nets and the real load on each gated clock, where the "
        "bench drives four inverters. A clocked flip-flop's clock pin is counted twice, once in the gate's load "
        "and once in its own driver, and its leakage is in both its clock charge and the leakage line, so "
        "these parts err high by a little.", "",
        "## Gated engine", "",
        f"With its footers off the engine's {facts['engine_cells']} cells leak only through the footers, one "
        f"for {facts['per_footer']} cells in chains of three (logic cell datasheet, section Footer), and each "
        "footer leaks its off-current with the whole supply across it.", "",
        "## Still the plan's figure", "",
        "The hd controller, the gate drivers and the pacer's replicas have no cells or benches yet, so their "
        "lines keep the plan's figures at every corner. The pacer's divider and gating are mapped lvt cells and "
        "sit in the always-on line, so the pacer's line now stands for its replicas alone.", "",
    ]
    return "\n".join(lines)


def main():
    try:
        text = report(budget())
    except BudgetError as error:
        sys.exit(f"quiescent_budget: {error}")
    REPORT.write_text(text)
    print(text)


if __name__ == "__main__":
    main()
