"""The regulator's comparator: an lvt double-tail latched comparator with a NAND SR latch.

CLK falling starts a decision and CLK high resets both stages, so the SR latch
holds the last decision through the reset half. UP is high when INP is below INN.
"""

from ..assembly import Cell, Group, row_offsets
from ..diffpair import common_centroid
from ..mos import Finger, Strip, device_strip

NAME = "comparator"
PORTS = ["VIN", "VSS", "CLK", "INP", "INN", "UP", "UP_B"]

# finger width, length and finger count, in um; the first-stage tail and the
# latch tail are each two devices of the size given, one at each end of the latch.
# The drive devices must hold LP and LN low against the latch PMOS until DIP and
# DIN have fallen. With fewer drive fingers the latch decides at fs_hot on its own
# mismatch, before the input pair has built any gain.
SIZES = {
    "pair": (3.0, 2.0, 4),
    "tail": (0.42, 1.5, 1),
    "precharge": (0.84, 0.35, 1),
    "drive": (0.84, 0.5, 6),
    "latch_n": (0.84, 0.15, 1),
    "latch_p": (0.84, 0.35, 3),
    "latch_tail": (1.68, 0.35, 1),
    "clock_n": (0.84, 0.15, 1),
    "clock_p": (1.26, 0.35, 2),
    "inverter_n": (0.84, 0.15, 2),
    "inverter_p": (0.42, 0.35, 1),
    "nand_n": (0.84, 0.15, 2),
    "nand_p": (1.26, 0.35, 2),
    "nand_hold_p": (0.42, 1.0, 1),
}
MIRRORED = (("DIP", "DIN"), ("LP", "LN"), ("CLEAR_B", "SET_B"), ("UP_B", "UP"))


def build(sizes=None):
    rows = groups(sizes)
    pair = next(group for group in rows if group.name == "pair").strips[0]
    return Cell(NAME, rows, PORTS, MIRRORED, axis(pair))


def axis(pair):
    """The middle of the pair's diffusion, where its row places it."""
    return round(pair.length / 2 - pair.extent.x0, 3)


def middle_of(strips, name):
    """Where the middle of the named strip falls in a row of strips laid from x = 0."""
    for strip, dx in zip(strips, row_offsets(strips)):
        if strip.name == name:
            box = strip.extent
            return dx + (box.x0 + box.x1) / 2
    raise KeyError(name)


def cross_coupled(names, kind, size, drains, middle, body, lower):
    """Both latch devices of one kind in one strip, sharing their source in the middle.

    Each device's gate is the other's drain, and each gate pin comes out at
    the end of the strip where that drain's column is, so the cross-coupling
    runs in the gates' own local interconnect. The two gate runners overlap,
    so one of them, the lower, sits nearer the diffusion than the other.
    """
    w, l, nf = size
    left = [drains[0] if (index % 2 == 0) == (nf % 2 == 1) else middle for index in range(nf + 1)]
    diffusions = left + left[::-1][1:]
    diffusions[-nf - 1:] = [drains[1] if net == drains[0] else net for net in diffusions[-nf - 1:]]
    fingers = [Finger(drains[1], names[0], middle)] * nf + [Finger(drains[0], names[1], middle)] * nf
    return Strip(kind, w, l, fingers, diffusions, body, names[0] + names[1][2:], True, "",
                 {drains[1]: "right", drains[0]: "left"}, body if middle == body else "",
                 gate_order=(lower, drains[1] if lower == drains[0] else drains[0]))


def groups(sizes=None):
    """The cell's groups from the bottom up, not yet drawn."""
    size = dict(SIZES, **(sizes or {}))

    def n(name, part, drain, gate, source, side=None, flipped=False):
        w, l, nf = size[part]
        return device_strip(name, "n", w, l, nf, drain, gate, source, "VSS", True, side, flipped, "VSS")

    def p(name, part, drain, gate, source, side=None, flipped=False):
        w, l, nf = size[part]
        return device_strip(name, "p", w, l, nf, drain, gate, source, "VIN", True, side, flipped, "VIN")

    # Both second-stage rows are mirror images about the latch strip, which
    # sits under the middle of the pair, so that each pair of nets sees the
    # same wiring. Drive, inverter and latch of each half sit next to each
    # other, and the tails at the ends.
    core_n = [
        n("MT1", "tail", "TAIL", "CLKE", "VSS"),
        n("MVN2", "inverter_n", "CLEAR_B", "LP", "VSS"),
        n("MD1", "drive", "LP", "DIP", "VSS", "left"),
        cross_coupled(("MLN1", "MLN2"), "n", size["latch_n"], ("LP", "LN"), "VSS", "VSS", "LN"),
        n("MD2", "drive", "LN", "DIN", "VSS", "right", flipped=True),
        n("MVN1", "inverter_n", "SET_B", "LN", "VSS", flipped=True),
        n("MT2", "tail", "TAIL", "CLKE", "VSS", flipped=True),
    ]
    core_p = [
        p("MLT1", "latch_tail", "LTAIL", "CLK", "VIN"),
        p("MP1", "precharge", "DIP", "CLKE", "VIN"),
        p("MVP2", "inverter_p", "CLEAR_B", "LP", "VIN"),
        cross_coupled(("MLP1", "MLP2"), "p", size["latch_p"], ("LP", "LN"), "LTAIL", "VIN", "LP"),
        p("MVP1", "inverter_p", "SET_B", "LN", "VIN", flipped=True),
        p("MP2", "precharge", "DIN", "CLKE", "VIN", flipped=True),
        p("MLT2", "latch_tail", "LTAIL", "CLK", "VIN", flipped=True),
    ]

    # SR latch and clock inverter, in rows of their own below the core, keep
    # their tracks out of the core's channels
    logic_n = [
        n("MSN4", "nand_n", "DOWN_STACK", "UP", "VSS"),
        n("MSN3", "nand_n", "UP_B", "CLEAR_B", "DOWN_STACK", flipped=True),
        n("MCN", "clock_n", "CLKE", "CLK", "VSS"),
        n("MSN1", "nand_n", "UP", "SET_B", "UP_STACK"),
        n("MSN2", "nand_n", "UP_STACK", "UP_B", "VSS", flipped=True),
    ]
    logic_p = [
        p("MSP4", "nand_hold_p", "UP_B", "UP", "VIN"),
        p("MSP3", "nand_p", "UP_B", "CLEAR_B", "VIN"),
        p("MCP", "clock_p", "CLKE", "CLK", "VIN"),
        p("MSP1", "nand_p", "UP", "SET_B", "VIN"),
        p("MSP2", "nand_hold_p", "UP", "UP_B", "VIN", flipped=True),
    ]

    w, l, nf = size["pair"]
    pair = common_centroid("MI", "n", w, l, nf, ("INP", "INN"), ("DIP", "DIN"), "TAIL", "VSS", "VSS",
                           pins_below=True)
    centre = axis(pair)
    start_n = round(round((centre - middle_of(core_n, "MLN1N2")) / 0.005) * 0.005, 3)
    start_p = round(round((centre - middle_of(core_p, "MLP1P2")) / 0.005) * 0.005, 3)
    # ABBA puts the A drains outside the B drains, so DIN's track in the pair's
    # channel is drawn as long as DIP's to give both the same wiring.
    outer = [round(pair.column_x(index) - pair.extent.x0, 3) for index, net in enumerate(pair.diffusions) if net == "DIP"]
    critical = ("DIP", "DIN", "LP", "LN", "TAIL")
    # Two n-wells side by side would need 1.27 um between them, so an NMOS row
    # separates the two PMOS rows.
    return [Group("logic_p", "p", logic_p, "VIN", start=start_p), Group("logic_n", "n", logic_n, "VSS", start=start_n),
            Group("core_p", "p", core_p, "VIN", critical, start_p), Group("core_n", "n", core_n, "VSS", critical, start_n),
            Group("pair", "n", [pair], "VSS", critical, extend={"DIN": [min(outer), max(outer)]})]
