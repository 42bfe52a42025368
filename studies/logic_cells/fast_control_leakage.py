"""Leakage at ff_hot of fast_control mapped to the lvt cells by Yosys, split into the always-on domain and the
gated acquisition engine.

Run from the project's root with python3 studies/logic_cells/fast_control_leakage.py, after
views/lvt/lvt_cells.lib holds the leakage. It works in build/studies/logic_cells/fast_control and writes
fast_control_leakage.md beside this script.
"""

import json
import math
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
TOP = "fast_control"
BUDGET_NA = 700.0
GATED_BUDGET_NA = 50.0

# functions by the module that holds them
MODULES = {
    "always_on": "enable flip-flop, engine's clock gate, early charge, segment outputs and LOCKED",
    "footer_control": "footer's control",
    "pacer": "pacer's gating",
    "quiver_register": "quiver register",
    "gate_register": "gate register and owner flip-flop",
    "saturation_timer": "saturation timer",
    "capture_flops": "capture flip-flops",
    "acquisition_engine": "acquisition engine",
}
ISOLATION = "isolation gates"
ENGINE = "acquisition_engine"
ALWAYS_ON, GATED = "always-on", "gated"
# The plan fixes the domain of each function, and the hierarchy must agree with it.
ROOTS = {"always_on": ALWAYS_ON, ENGINE: GATED}
PLANNED = {name: GATED if name == ENGINE else ALWAYS_ON for name in MODULES}
FUNCTION_DOMAINS = {ISOLATION: ALWAYS_ON, **{MODULES[name]: PLANNED[name] for name in MODULES}}
ORDER = [MODULES["always_on"], ISOLATION] + [MODULES[name] for name in MODULES if name != "always_on"]

# Each instance of a wrapper module is one lvt cell of the function that holds it. The wrappers stand in for
# rtl/clock_gate.v and rtl/isolation.v, which Yosys would otherwise map to plain gates.
WRAPPERS = {"clock_gate": "lvt_clock_gate", "isolate_low": "lvt_isolate_low", "isolate_high": "lvt_isolate_high"}
WRAPPER_TEXT = """module clock_gate (input CLK, input ENABLE, output GCLK);
  lvt_clock_gate gate (.CLK(CLK), .EN(ENABLE), .GCLK(GCLK));
endmodule

module isolate_low (input A, input ENABLE, output Y);
  lvt_isolate_low gate (.A(A), .EN(ENABLE), .Y(Y));
endmodule

module isolate_high (input A, input ENABLE, output Y);
  lvt_isolate_high gate (.A(A), .EN(ENABLE), .Y(Y));
endmodule
"""
# The isolation gates belong at the engine's boundary, so abc may not take them for plain AND and OR gates.
KEPT_OUT = ("lvt_isolate_low", "lvt_isolate_high")
FLOP, CLOCK_GATE = "lvt_flop", "lvt_clock_gate"

# footer
FOOTER = "lvt_footer"
CELLS_PER_FOOTER = 132
CELLS_AT_ONCE = 44


class StudyError(RuntimeError):
    pass


# synthesis
def synthesize(library, folder, flatten=False):
    """The mapped design as Yosys JSON, with its hierarchy kept so that each module's cells stay apart."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.parent.mkdir(parents=True, exist_ok=True)
    wrappers = folder.parent / "wrappers_lvt.v"
    wrappers.write_text(WRAPPER_TEXT)
    lines = [f'read_liberty -lib "{Path(library).resolve()}"']
    lines += synthesis.reads([RTL / "fast_control.v", wrappers], [RTL])
    lines += [f"hierarchy -check -top {TOP}", f"synth -top {TOP}" + (" -flatten" if flatten else "")]
    lines += liberty.mapping(library, KEPT_OUT)
    lines += ["opt_clean -purge", "tee -q -o stat.txt stat", f"write_json {NETLIST_JSON}"]
    synthesis.run_yosys(lines, folder)
    path = folder / NETLIST_JSON
    if not path.is_file():
        raise StudyError(f"yosys wrote no netlist at {path}")
    return json.loads(path.read_text())


def module_name(name):
    """The RTL module of a Yosys module name, parameterized ones included."""
    for module in [TOP, *MODULES, *WRAPPERS]:
        if name == module or name.endswith("\\" + module) or name.startswith(f"$paramod\\{module}\\"):
            return module
    raise StudyError(f"the netlist holds a module {name} that the study does not place")


# hierarchy
def placed(design):
    """Yosys module name -> RTL module, for every module that is not an lvt cell."""
    return {name: module_name(name) for name, module in design["modules"].items()
            if not module.get("attributes", {}).get("blackbox") and not name.startswith("lvt_")}


def instance_of(kind, names):
    """The design's module that a cell of type kind instantiates, or None for an lvt cell."""
    for name in (kind, kind.lstrip("\\")):
        if name in names:
            return name
    return None


def top_module(design, names):
    """The one module for the top, holding only the two domains."""
    tops = [name for name, rtl in names.items() if rtl == TOP]
    if len(tops) != 1:
        raise StudyError(f"the netlist holds {len(tops)} modules for {TOP}, not one")
    top = design["modules"][tops[0]]
    children = sorted(names.get(instance_of(cell["type"], names), cell["type"]) for cell in top["cells"].values())
    if children != sorted(ROOTS):
        raise StudyError(f"the top {TOP} holds {', '.join(children) or 'no cells'}, "
                         f"where only always_on and {ENGINE} belong")
    return tops[0]


def walk(design, names):
    """Instances of each module under the top, and the domains that each module sits in."""
    count, inside = Counter(), {}

    def visit(name, where, path):
        for cell in design["modules"][name]["cells"].values():
            child = instance_of(cell["type"], names)
            if not child:
                continue
            if child in path:
                raise StudyError(f"the module {child} instantiates itself through {' > '.join(path)}")
            count[child] += 1
            below = where or ROOTS[names[child]]
            inside.setdefault(child, set()).add(below)
            visit(child, below, path + [child])

    top = top_module(design, names)
    visit(top, None, [top])
    return count, inside


def domains(names, inside):
    """Yosys module name -> domain, refused where the hierarchy puts a function outside its planned domain."""
    placement = {}
    for name, found in inside.items():
        rtl = names[name]
        if rtl in WRAPPERS:
            continue
        if found != {PLANNED[rtl]}:
            holder = "always_on" if PLANNED[rtl] == GATED else ENGINE
            raise StudyError(f"the module {name} sits under {holder}, but the plan keeps "
                             f"the {MODULES[rtl]} in the {PLANNED[rtl]} domain")
        placement[name] = PLANNED[rtl]
    return placement


def check_hierarchy(design):
    """Each function's module once under the top and in its planned domain, each wrapper one lvt cell."""
    names = placed(design)
    missing = sorted(set([TOP, *MODULES, *WRAPPERS]) - set(names.values()))
    if missing:
        raise StudyError(f"the netlist has no module {', '.join(missing)}")
    for name, rtl in names.items():
        if rtl not in WRAPPERS:
            continue
        kinds = [cell["type"] for cell in design["modules"][name]["cells"].values()]
        if kinds != [WRAPPERS[rtl]]:
            raise StudyError(f"the wrapper {name} holds {', '.join(kinds) or 'no cells'}, "
                             f"not one {WRAPPERS[rtl]}")
    count, inside = walk(design, names)
    for name, rtl in names.items():
        if rtl in MODULES and count[name] != 1:
            raise StudyError(f"the module {name} is instantiated {count[name]} times under {TOP}, not once")
    domains(names, inside)


# attribution
def attribute(design):
    """function -> Counter of lvt cell types, for the modules reached from the top."""
    names = placed(design)
    groups = {}
    for name in domains(names, walk(design, names)[1]):
        rtl = names[name]
        for cell_name, cell in design["modules"][name]["cells"].items():
            child = instance_of(cell["type"], names)
            if child and names[child] not in WRAPPERS:
                continue
            kind = WRAPPERS[names[child]] if child else cell["type"]
            if not kind.startswith("lvt_"):
                raise StudyError(f"module {name} keeps the cell {cell_name} of type {kind}, no lvt cell")
            function = ISOLATION if kind in KEPT_OUT else MODULES[rtl]
            if kind in KEPT_OUT and rtl != "always_on":
                raise StudyError(f"module {name} holds the isolation gate {cell_name}, which belongs in always_on")
            groups.setdefault(function, Counter())[kind] += 1
    return groups


def domain(function):
    """The planned domain, which attribute has matched against the hierarchy."""
    return FUNCTION_DOMAINS[function]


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
    module = design["modules"].get(TOP)
    if module is None:
        raise StudyError(f"the flattened netlist has no module {TOP}")
    counts = Counter(cell["type"] for cell in module["cells"].values())
    foreign = sorted(kind for kind in counts if not kind.startswith("lvt_"))
    if foreign:
        raise StudyError(f"the flattened {TOP} keeps cells of type {', '.join(foreign)}")
    return counts


# report
def row(name, counts, figures, *columns):
    count, mean, worst = totals(counts, figures)
    isolation = sum(counts.get(kind, 0) for kind in KEPT_OUT)
    fields = [name, *columns, count, counts.get(FLOP, 0), counts.get(CLOCK_GATE, 0), isolation,
              f"{mean:.1f}", f"{worst:.1f}"]
    return "| " + " | ".join(str(field) for field in fields) + " |"


def report(groups, figures, flat):
    header = "Cells | Flip-flops | Clock gates | Isolation gates | Mean leakage (nA) | Worst-state leakage (nA) |"
    domains = {ALWAYS_ON: Counter(), GATED: Counter()}
    for function in ORDER:
        domains[domain(function)].update(groups.get(function, Counter()))
    by_domain = ["| Domain | " + header, "|---" * 7 + "|"]
    by_domain += [row(name, counts, figures) for name, counts in domains.items()]
    by_function = ["| Function | Domain | " + header, "|---" * 8 + "|"]
    by_function += [row(function, groups.get(function, Counter()), figures, domain(function)) for function in ORDER]

    _, always_on_mean, always_on_worst = totals(domains[ALWAYS_ON], figures)
    margin = always_on_mean - BUDGET_NA
    engine_cells = sum(domains[GATED].values())
    footers = math.ceil(engine_cells / CELLS_PER_FOOTER)
    _, off, _ = totals(Counter({FOOTER: footers}), figures)
    busy_footers = math.ceil(engine_cells / CELLS_AT_ONCE)
    _, busy_off, _ = totals(Counter({FOOTER: busy_footers}), figures)
    _, engine_mean, _ = totals(domains[GATED], figures)
    flat_cells, flat_mean, flat_worst = totals(flat, figures)
    kept_cells, kept_mean, kept_worst = totals(domains[ALWAYS_ON] + domains[GATED], figures)
    isolation = groups.get(ISOLATION, Counter())

    kinds = sorted({kind for counts in groups.values() for kind in counts})
    mix = ["| Function | " + " | ".join(kinds) + " |", "|---|" + "---|" * len(kinds)]
    for function in ORDER:
        counts = groups.get(function, Counter())
        mix.append(f"| {function} | " + " | ".join(str(counts.get(kind, 0)) for kind in kinds) + " |")
    cells = ["| Cell | Mean at ff_hot (nA) | Worst state at ff_hot (nA) |", "|---|---|---|"]
    cells += [f"| {name} | {mean:.3g} | {worst:.3g} |" for name, (mean, worst) in figures.items()
              if name in kinds or name == FOOTER]

    lines = [
        f"<!-- generated by studies/logic_cells/fast_control_leakage.py, run as `{COMMAND}` -->",
        "# Leakage of fast_control at ff_hot", "",
        "fast_control has two power domains. The acquisition engine sits behind an NMOS footer that the "
        "always-on part turns off while EN is low or the controller owns the gate register, and everything "
        "else, the isolation gates at the engine's outputs included, stays powered. We map fast_control to the "
        "lvt cells with Yosys, keep its hierarchy so that each module's cells stay apart, and multiply the count "
        "of each cell by its mean and its worst-state leakage at ff_hot from views/lvt/leakage.csv. "
        "A module's cells belong to the domain of the module it sits under, always_on or acquisition_engine. "
        "The plan fixes which functions are always-on, so the study stops where the hierarchy puts a function "
        "in the other domain, for example the saturation timer inside the engine. "
        "A cell's mean is the plain mean over its states, not weighted by how long each state lasts, and the "
        "figures leave out the taps, the wiring and the clock's energy. "
        f"Every figure here comes from one run, `{COMMAND}`.", "",
        "## By domain", ""] + by_domain + [
        "",
        f"With the footer on, the always-on domain leaks {always_on_mean:.0f} nA with every cell in its mean "
        f"state and {always_on_worst:.0f} nA with every cell in its worst state. The plan allows "
        f"{BUDGET_NA:.0f} nA of leakage for the always-on logic (the plan, section Budgets), so the domain is "
        f"{abs(margin):.0f} nA {'over' if margin > 0 else 'under'} it in the mean states. The engine adds "
        f"{engine_mean:.0f} nA in its mean states while its footer is on.", "",
        "## The engine with its footer off", "",
        "With the footer off, the engine's cells leak only through the footer. The logic cell datasheet "
        f"(section Footer) gives one footer for {CELLS_AT_ONCE} cells switching at once or for "
        f"{CELLS_PER_FOOTER} cells in chains of three. We take the second, so the engine's {engine_cells} cells "
        f"need ceil({engine_cells} / {CELLS_PER_FOOTER}) = {footers} footers. The lvt_footer's off-current at "
        f"ff_hot is {figures[FOOTER][0]:.3g} nA in views/lvt/leakage.csv, taken with the virtual ground at VDD, "
        f"so the gated domain leaks {off:.2f} nA against the {GATED_BUDGET_NA:.0f} nA that the plan allows "
        f"for the gated engine (section Budgets). With one footer per {CELLS_AT_ONCE} cells it would take "
        f"{busy_footers} footers and {busy_off:.2f} nA.", "",
        "The isolation gates that read the engine's outputs are counted in the always-on domain, in their "
        "static states only. With the footer off those inputs are not driven to either rail, and no state of "
        "the leakage table covers that.", "",
        "## By function", ""] + by_function + [
        "",
        f"The isolation gates are the instances of isolate_low and isolate_high in always_on, "
        f"{isolation.get('lvt_isolate_low', 0)} holding their output low and "
        f"{isolation.get('lvt_isolate_high', 0)} holding it high. The mapping keeps lvt_isolate_low and "
        "lvt_isolate_high out of abc's choice, so these are the only isolation gates in the netlist.", "",
        "## Flattened", "",
        f"Flattened, fast_control maps to {flat_cells} cells that leak {flat_mean:.0f} nA in their mean states "
        f"and {flat_worst:.0f} nA in their worst, against {kept_cells} cells that leak {kept_mean:.0f} nA and "
        f"{kept_worst:.0f} nA with the hierarchy kept. "
        "Flattening lets Yosys share and simplify logic across the module boundaries, the boundary between "
        "the domains included, which the two supplies do not allow, so the flattened figure only shows what "
        "the hierarchy costs.", "",
        "## Cells by function", ""] + mix + ["", "## Figures per cell", ""] + cells + [""]
    return "\n".join(lines)


def main():
    library = VIEWS / liberty.LIBERTY
    try:
        table = liberty.read_leakage(VIEWS / liberty.LEAKAGE)
        figures = per_cell(table)
        design = synthesize(library, WORK / "run")
        check_hierarchy(design)
        groups = attribute(design)
        flat = flat_counts(synthesize(library, WORK / "flat", flatten=True))
        text = report(groups, figures, flat)
    except (StudyError, liberty.LibertyError, synthesis.SynthesisError) as error:
        sys.exit(f"fast_control_leakage: {error}")
    REPORT.write_text(text)
    print(text)


if __name__ == "__main__":
    main()
