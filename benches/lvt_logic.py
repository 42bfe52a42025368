"""Writes benches/lvt_logic.sp, the delay and energy bench of the own lvt logic cells.

Run from the project's root with python3 benches/lvt_logic.py.
"""

from pathlib import Path

HERE = Path(__file__).resolve().parent
DECK = HERE / "lvt_logic.sp"

# the ngspice start-up costs about 5 s of CPU at every corner, so all cells share one deck
SEGMENT_NS = 1200
SET_NS = 10
FIRST_EDGE_NS = 200
SECOND_EDGE_NS = 700
GUARD_NS = 5
LEAK_WINDOW_NS = 50
LOADS = 4
# both edges of an arc get windows of the same length
WINDOW_NS = SECOND_EDGE_NS - FIRST_EDGE_NS
assert SEGMENT_NS - SECOND_EDGE_NS == WINDOW_NS
# At ff_hot a 2 ns limit moved delays by 5 %; 0.5 ns stays within 1.5 % of a 0.05 ns run.
MAX_STEP_NS = 0.5


class Arc:
    """One input toggling with the other inputs held, and the output's sense (None: the output holds)."""

    def __init__(self, name, pin, held, sense):
        self.name, self.pin, self.held, self.sense = name, pin, held, sense


# cell: (ports, output, arcs)
CELLS = {
    "lvt_inverter_1": ("A Y", "Y", [Arc("a", "A", {}, "inverting")]),
    "lvt_inverter_2": ("A Y", "Y", [Arc("a", "A", {}, "inverting")]),
    "lvt_nand2": ("A B Y", "Y", [Arc("a", "A", {"B": 1}, "inverting"), Arc("b", "B", {"A": 1}, "inverting")]),
    "lvt_nor2": ("A B Y", "Y", [Arc("a", "A", {"B": 0}, "inverting"), Arc("b", "B", {"A": 0}, "inverting")]),
    "lvt_mux2": ("A0 A1 S Y", "Y", [Arc("a0", "A0", {"A1": 0, "S": 0}, "positive"),
                                    Arc("a1", "A1", {"A0": 0, "S": 1}, "positive"),
                                    Arc("s", "S", {"A0": 0, "A1": 1}, "positive")]),
    "lvt_clock_gate": ("CLK EN GCLK", "GCLK", [Arc("clk", "CLK", {"EN": 1}, "positive"),
                                                Arc("gated", "CLK", {"EN": 0}, None)]),
    "lvt_isolate_low": ("A EN Y", "Y", [Arc("a", "A", {"EN": 1}, "positive"), Arc("en", "EN", {"A": 1}, "positive")]),
    "lvt_isolate_high": ("A EN Y", "Y", [Arc("a", "A", {"EN": 1}, "positive"),
                                         Arc("en", "EN", {"A": 0}, "inverting")]),
}


def short(cell):
    return cell.removeprefix("lvt_")


def inputs(cell):
    ports, output, _ = CELLS[cell]
    return [port for port in ports.split() if port != output]


def levels(cell):
    """Each input's level at the start and its changes as (time in ns, level 0 or 1)."""
    first = CELLS[cell][2][0]
    initial = {pin: first.held.get(pin, 0) for pin in inputs(cell)}
    changes = {pin: [] for pin in initial}
    for index, arc in enumerate(CELLS[cell][2]):
        start = index * SEGMENT_NS
        for pin in changes:
            changes[pin].append((start + SET_NS, arc.held.get(pin, 0)))
        changes[arc.pin] += [(start + FIRST_EDGE_NS, 1), (start + SECOND_EDGE_NS, 0)]
    return {pin: (initial[pin], changes[pin]) for pin in changes}


def pwl(level, changes):
    """The driver's input for these pin levels, inverted since the driver inverts."""
    points = [f"0 {'0' if level else '{vdd}'}"]
    for time, new in changes:
        if new != level:
            points += [f"{time}n {'0' if level else '{vdd}'}", f"{time + 0.1:g}n {'0' if new else '{vdd}'}"]
            level = new
    return "pwl(" + " ".join(points) + ")"


def netlist(cell):
    ports, output, _ = CELLS[cell]
    name = short(cell)
    supply = f"VDUT_{name}"
    nets = {port: f"{port}_{name}" for port in ports.split()}
    lines = [f"* {cell}", f"V{name} {supply} 0 {{vdd}}",
             f"Xdut_{name} {' '.join(nets[p] for p in ports.split())} 0 0 {supply} {supply} {cell}"]
    for pin, (level, changes) in levels(cell).items():
        lines.append(f"Xdrive_{name}_{pin.lower()} SRC_{nets[pin]} {nets[pin]} 0 0 VDRV VDRV lvt_inverter_1")
        lines.append(f"Vsource_{name}_{pin.lower()} SRC_{nets[pin]} 0 {pwl(level, changes)}")
    for load in range(1, LOADS + 1):
        lines.append(f"Xload_{name}_{load} {nets[output]} LOAD_{name}_{load} 0 0 VDRV VDRV lvt_inverter_1")
    return lines


def measures(cell):
    ports, output, arcs = CELLS[cell]
    name = short(cell)
    out = f"v({output}_{name})"
    lines = [f"* {cell}"]
    for index, arc in enumerate(arcs):
        start = index * SEGMENT_NS
        first, second = start + FIRST_EDGE_NS, start + SECOND_EDGE_NS
        label = f"{name}_{arc.name}"
        pin = f"v({arc.pin}_{name})"
        if arc.sense:
            after_first = "fall" if arc.sense == "inverting" else "rise"
            after_second = "rise" if arc.sense == "inverting" else "fall"
            for edge, pin_sense, out_sense in ((first, "rise", after_first), (second, "fall", after_second)):
                td = f"{edge - GUARD_NS}n"
                lines.append(f"meas tran t_{label}_{out_sense} trig {pin} val=$&half {pin_sense}=1 td={td} "
                             f"targ {out} val=$&half {out_sense}=1 td={td}")
            for sense in ("rise", "fall"):
                lines += [f"let delay = t_{label}_{sense} * 1e9", f"echo {label}_delay_{sense}_ns = $&delay"]
        current = f"i(v{name})"
        windows = ((first - GUARD_NS, second - GUARD_NS), (second - GUARD_NS, start + SEGMENT_NS - GUARD_NS))
        for number, (begin, end) in enumerate(windows, 1):
            lines.append(f"meas tran q_{label}_{number} integ {current} from={begin}n to={end}n")
            lines.append(f"meas tran i_{label}_{number} avg {current} from={end - LEAK_WINDOW_NS}n to={end}n")
        span = f"{WINDOW_NS}e-9"
        lines += [f"let charge = -(q_{label}_1 - i_{label}_1 * {span}) - (q_{label}_2 - i_{label}_2 * {span})",
                  f"let energy = charge * supply / 2 * 1e15", f"echo {label}_energy_fj = $&energy"]
    return lines


def deck():
    stop = SEGMENT_NS * max(len(arcs) for _, _, arcs in CELLS.values())
    lines = ["Own lvt logic cells: delay and energy per transition at a fan-out of four",
             "* generated by benches/lvt_logic.py; edit the script, not this file",
             ".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt",
             ".include ../build/lvt/lvt_cells.spice", "", ".param vdd=0.7", "",
             "* Every cell sits on a supply of its own, so its current holds only its own charge. Each input",
             "* comes from an lvt_inverter_1 and each output drives four, all on VDRV.",
             "Vdrive VDRV 0 {vdd}", ""]
    for cell in CELLS:
        lines += netlist(cell) + [""]
    lines += [".control", "set num_threads=1", f"tran 0.1n {stop}n 0 {MAX_STEP_NS}n", "let supply = v(vdrv)[0]",
              "let half = supply / 2", "",
              "* Delays run from the input's 50 % point to the output's. The energy of each edge is the",
              f"* charge drawn in the {WINDOW_NS} ns after it, less the leakage at the end of that window.", ""]
    for cell in CELLS:
        lines += measures(cell) + [""]
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    DECK.write_text(deck())
    print(f"wrote {DECK.relative_to(HERE.parent)}")
