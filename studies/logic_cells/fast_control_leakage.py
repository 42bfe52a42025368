"""Leakage of fast_control at ff_hot once Yosys maps it to the lvt cells, split into the always-on part and the
gated acquisition engine.

Run from the project's root with python3 studies/logic_cells/fast_control_leakage.py, after
views/lvt/lvt_cells.lib holds the leakage. It works in build/studies/logic_cells/fast_control and writes
fast_control_leakage.md beside this script.
"""

import json
import shutil
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from yanlay import liberty, logic, synthesis  # noqa: E402

HERE = Path(__file__).resolve().parent
WORK = ROOT / "build/studies/logic_cells/fast_control"
RTL = ROOT / "rtl"
VIEWS = ROOT / "views/lvt"
COMMAND = "python3 studies/logic_cells/fast_control_leakage.py"
REPORT = HERE / "fast_control_leakage.md"
NETLIST_JSON = "netlist.json"
BUDGET_NA = 700.0

# the plan's always-on functions by the module that holds them; the saturation timer is carved out of the engine
MODULES = {
    "quiver_register": "quiver register",
    "gate_register": "gate register and owner flip-flop",
    "capture_flops": "capture flip-flops",
    "pacer": "pacer's gating",
    "clock_gate": "pacer's gating",
    "fast_control": "enable flip-flop and segment outputs",
    "acquisition_engine": "engine",
}
TIMER = "saturation timer"
TIMER_REGISTER = "saturated"
ALWAYS_ON = ("quiver register", "gate register and owner flip-flop", "capture flip-flops", "pacer's gating",
             TIMER, "enable flip-flop and segment outputs", "footer's control")
# The isolation gates belong at the engine's boundary, so abc may not take them for plain AND and OR gates.
KEPT_OUT = ("lvt_isolate_low", "lvt_isolate_high")
COMPARES = ("FINE_UP", "FINE_DOWN", "IN_FLIGHT", "CAN_UP", "CAN_DOWN")
# Each instance of the clock gate's wrapper module is one lvt_clock_gate of the function that holds it.
GATE_MODULE = "clock_gate"
GATE_CELL = "lvt_clock_gate"
COMPARE_ROW = "of which the gate register's compares"
CLOCK_GATE = """module clock_gate (input CLK, input ENABLE, output GCLK);
  lvt_clock_gate gate (.CLK(CLK), .EN(ENABLE), .GCLK(GCLK));
endmodule
"""


class StudyError(RuntimeError):
    pass


# synthesis
def synthesize(library, folder, flatten=False):
    """The mapped design as Yosys JSON, with its hierarchy kept so that each module's cells stay apart."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.parent.mkdir(parents=True, exist_ok=True)
    wrapper = folder.parent / "clock_gate_lvt.v"
    wrapper.write_text(CLOCK_GATE)
    lines = [f'read_liberty -lib "{Path(library).resolve()}"']
    lines += synthesis.reads([RTL / "fast_control.v", wrapper], [RTL])
    lines += ["hierarchy -check -top fast_control", "synth -top fast_control" + (" -flatten" if flatten else "")]
    lines += liberty.mapping(library, KEPT_OUT)
    lines += ["opt_clean -purge", "tee -q -o stat.txt stat", f"write_json {NETLIST_JSON}"]
    synthesis.run_yosys(lines, folder)
    path = folder / NETLIST_JSON
    if not path.is_file():
        raise StudyError(f"yosys wrote no netlist at {path}")
    return json.loads(path.read_text())


def module_name(name):
    """The RTL module of a Yosys module name, parameterized ones included."""
    for module in MODULES:
        if name == module or name.endswith("\\" + module) or name.startswith(f"$paramod\\{module}\\"):
            return module
    raise StudyError(f"the netlist holds a module {name} that the study does not place")


# attribution
def loads(module):
    """bit -> the cells that read it, and the bits that leave through the module's ports."""
    readers, outputs = {}, set()
    for port in module["ports"].values():
        if port["direction"] != "input":
            outputs.update(bit for bit in port["bits"] if isinstance(bit, int))
    for name, cell in module["cells"].items():
        directions = cell.get("port_directions", {})
        for port, bits in cell["connections"].items():
            if directions.get(port) == "input":
                for bit in bits:
                    if isinstance(bit, int):
                        readers.setdefault(bit, set()).add(name)
    return readers, outputs


def driven(cell):
    directions = cell.get("port_directions", {})
    return [bit for port, bits in cell["connections"].items() if directions.get(port) == "output"
            for bit in bits if isinstance(bit, int)]


def closure(module, group):
    """group grown by every cell whose outputs feed nothing but the group."""
    group = set(group)
    readers, outputs = loads(module)
    changed = True
    while changed:
        changed = False
        for name, cell in module["cells"].items():
            if name in group:
                continue
            out = driven(cell)
            if out and not outputs & set(out) and all(readers.get(bit) and readers[bit] <= group for bit in out):
                group.add(name)
                changed = True
    return group


def timer_cells(module):
    """The saturation timer's flip-flops and every cell whose outputs feed nothing but the timer."""
    bits = set(module["netnames"].get(TIMER_REGISTER, {}).get("bits", []))
    if len(bits) != 3:
        raise StudyError(f"the engine has no 3-bit register {TIMER_REGISTER}, so the timer cannot be found")
    group = {name for name, cell in module["cells"].items()
             if cell["type"] == "lvt_flop" and set(cell["connections"]["Q"]) <= bits}
    if len(group) != 3:
        raise StudyError(f"{len(group)} flip-flops drive {TIMER_REGISTER}, not 3")
    return closure(module, group)


def port_cells(module, ports):
    """The cells that drive the given output ports and every cell that feeds nothing but them."""
    bits = set()
    for port in ports:
        if port not in module["ports"]:
            raise StudyError(f"the module has no port {port}")
        bits.update(bit for bit in module["ports"][port]["bits"] if isinstance(bit, int))
    group = {name for name, cell in module["cells"].items() if bits & set(driven(cell))}
    if not group:
        raise StudyError(f"no cell drives {', '.join(ports)}")
    return closure(module, group)


def fan_in(module, group):
    """Every cell in the combinational fan-in of group, up to flip-flops and module inputs."""
    drivers = {bit: name for name, cell in module["cells"].items() for bit in driven(cell)}
    seen, queue = set(), list(group)
    while queue:
        name = queue.pop()
        cell = module["cells"][name]
        directions = cell.get("port_directions", {})
        for port, bits in cell["connections"].items():
            if directions.get(port) != "input":
                continue
            for bit in bits:
                source = drivers.get(bit)
                if source and source not in seen and source not in group:
                    seen.add(source)
                    if module["cells"][source]["type"] != "lvt_flop":
                        queue.append(source)
    return seen


def attribute(design):
    """function -> Counter of cell types, the engine cells that the timer also reads, and the compares."""
    groups, shared, compares = {}, Counter(), Counter()
    for name, module in design["modules"].items():
        if module.get("attributes", {}).get("blackbox") or name.startswith("lvt_") or module_name(name) == GATE_MODULE:
            continue
        function = MODULES[module_name(name)]
        cells = module["cells"]
        timer = timer_cells(module) if function == "engine" else set()
        for cell_name, cell in cells.items():
            kind = GATE_CELL if cell["type"].lstrip("\\") == GATE_MODULE else cell["type"]
            if kind.startswith("$paramod") or kind.lstrip("\\") in MODULES or kind in MODULES:
                continue
            if not kind.startswith("lvt_"):
                raise StudyError(f"module {name} keeps the cell {cell_name} of type {kind}, no lvt cell")
            groups.setdefault(TIMER if cell_name in timer else function, Counter())[kind] += 1
        if timer:
            shared.update(cells[cell]["type"] for cell in fan_in(module, timer))
        if module_name(name) == "gate_register":
            compares.update(cells[cell]["type"] for cell in port_cells(module, COMPARES))
    return groups, shared, compares


# leakage
def per_cell(table):
    """cell -> (mean, worst) nA at ff_hot."""
    figures = {}
    for name in logic.NAMES:
        cell = logic.build(name)
        if not liberty.states(cell):
            continue
        states = liberty.cell_leakage(cell, table)
        figures[name] = (sum(states.values()) / len(states), max(states.values()))
    return figures


def totals(counts, figures):
    missing = sorted(set(counts) - set(figures))
    if missing:
        raise StudyError(f"no leakage figure for {', '.join(missing)}")
    mean = sum(count * figures[kind][0] for kind, count in counts.items())
    worst = sum(count * figures[kind][1] for kind, count in counts.items())
    return sum(counts.values()), mean, worst


def flat_counts(design):
    module = design["modules"].get("fast_control")
    if module is None:
        raise StudyError("the flattened netlist has no module fast_control")
    counts = Counter(cell["type"] for cell in module["cells"].values())
    foreign = sorted(kind for kind in counts if not kind.startswith("lvt_"))
    if foreign:
        raise StudyError(f"the flattened fast_control keeps cells of type {', '.join(foreign)}")
    return counts


def report(groups, shared, compares, figures, flat):
    rows = ["| Function | Domain | Cells | Flip-flops | Mean leakage (nA) | Worst-state leakage (nA) |",
            "|---|---|---|---|---|---|"]
    sums = {"always-on": [0, 0.0, 0.0], "engine": [0, 0.0, 0.0]}
    order = list(ALWAYS_ON) + ["engine"]
    for function in order:
        counts = groups.get(function, Counter())
        count, mean, worst = totals(counts, figures)
        domain = "engine" if function == "engine" else "always-on"
        for index, value in enumerate((count, mean, worst)):
            sums[domain][index] += value
        rows.append(f"| {function} | {domain} | {count} | {counts.get('lvt_flop', 0)} | {mean:.1f} | {worst:.1f} |")
        if function == "gate register and owner flip-flop":
            count, mean, worst = totals(compares, figures)
            rows.append(f"| {COMPARE_ROW} | always-on | {count} | {compares.get('lvt_flop', 0)} | {mean:.1f} | "
                        f"{worst:.1f} |")
    for domain, (count, mean, worst) in sums.items():
        rows.append(f"| all of the {domain} part | {domain} | {count} | | {mean:.1f} | {worst:.1f} |")
    share_count, share_mean, share_worst = totals(shared, figures)
    kinds = sorted({kind for counts in groups.values() for kind in counts})
    mix = ["| Function | " + " | ".join(kinds) + " |", "|---|" + "---|" * len(kinds)]
    for function in order:
        counts = groups.get(function, Counter())
        mix.append(f"| {function} | " + " | ".join(str(counts.get(kind, 0)) for kind in kinds) + " |")
    cells = ["| Cell | Mean at ff_hot (nA) | Worst state at ff_hot (nA) |", "|---|---|---|"]
    cells += [f"| {name} | {mean:.3g} | {worst:.3g} |" for name, (mean, worst) in figures.items()
              if name in kinds]
    always_on = sums["always-on"]
    lines = [f"<!-- generated by studies/logic_cells/fast_control_leakage.py, run as `{COMMAND}` -->",
             "# Leakage of fast_control at ff_hot", "",
             "## By function", ""] + rows + [
             "",
             f"The always-on part leaks {always_on[1]:.0f} nA with every cell in its mean state and "
             f"{always_on[2]:.0f} nA with every cell in its worst state, against {BUDGET_NA:.0f} nA in the plan. "
             f"The timer also reads {share_count} engine cells that feed the engine as well "
             f"({share_mean:.1f} nA mean, {share_worst:.1f} nA worst), which are counted in the engine. "
             f"The compares are the cells that drive {', '.join(COMPARES)} and the cells that feed only them, "
             "and they are counted once, in the gate register's row. The mapping keeps the isolation gates "
             "out, since they belong at the engine's boundary, which the RTL does not draw yet.",
             "",
             f"Flattened, fast_control maps to {totals(flat, figures)[0]} cells that leak "
             f"{totals(flat, figures)[1]:.0f} nA in their mean states and {totals(flat, figures)[2]:.0f} nA in "
             f"their worst, against {sum(sums[d][0] for d in sums)} cells with the hierarchy kept, since Yosys "
             "cannot share or simplify logic across the module boundaries there.",
             "", "## Cells by function", ""] + mix + ["", "## Figures per cell", ""] + cells + [""]
    return "\n".join(lines)


def main():
    library = VIEWS / liberty.LIBERTY
    try:
        table = liberty.read_leakage(VIEWS / liberty.LEAKAGE)
        figures = per_cell(table)
        design = synthesize(library, WORK / "run")
        groups, shared, compares = attribute(design)
        flat = flat_counts(synthesize(library, WORK / "flat", flatten=True))
        text = report(groups, shared, compares, figures, flat)
    except (StudyError, liberty.LibertyError, synthesis.SynthesisError) as error:
        sys.exit(f"fast_control_leakage: {error}")
    REPORT.write_text(text)
    print(text)


if __name__ == "__main__":
    main()
