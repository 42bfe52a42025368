"""The regulator's comparator: an lvt double-tail latched comparator with a NAND SR latch.

CLK falling starts a decision and CLK high resets both stages, so the latch
holds the last decision through the reset half. UP is high when INP is below INN.
"""

from ..assembly import Cell, Group
from ..diffpair import common_centroid
from ..mos import device_strip

NAME = "comparator"
PORTS = ["VIN", "VSS", "CLK", "INP", "INN", "UP", "UP_B"]

# finger width, length and finger count of each device, in um
SIZES = {
    "pair": (1.0, 0.5, 4),
    "tail": (1.0, 0.15, 2),
    "load": (0.42, 0.35, 1),
    "latch_tail": (1.0, 0.35, 2),
    "latch_p": (0.42, 0.35, 1),
    "latch_n": (0.42, 0.15, 1),
    "latch_in": (0.42, 0.15, 1),
    "clock_n": (0.42, 0.15, 1),
    "clock_p": (0.42, 0.35, 1),
    "buffer_n": (0.42, 0.15, 1),
    "buffer_p": (0.42, 0.35, 1),
    "nand_n": (0.42, 0.15, 1),
    "nand_p": (0.42, 0.35, 1),
}


def build(sizes=None):
    size = dict(SIZES, **(sizes or {}))

    def n(name, part, drain, gate, source):
        w, l, nf = size[part]
        return device_strip(name, "n", w, l, nf, drain, gate, source, "VSS")

    def p(name, part, drain, gate, source):
        w, l, nf = size[part]
        return device_strip(name, "p", w, l, nf, drain, gate, source, "VIN")

    w, l, nf = size["pair"]
    pair = common_centroid("MI", "n", w, l, nf, ("INP", "INN"), ("DP", "DN"), "TAIL", "VSS", "VSS")

    nmos = [
        n("MT1", "tail", "TAIL", "CLKB", "VSS"),
        n("MR1", "latch_in", "OP", "DN", "VSS"),
        n("ML1", "latch_n", "OP", "ON", "VSS"),
        n("ML2", "latch_n", "ON", "OP", "VSS"),
        n("MR2", "latch_in", "ON", "DP", "VSS"),
        n("MCN", "clock_n", "CLKB", "CLK", "VSS"),
        n("MBN1", "buffer_n", "OPB", "OP", "VSS"),
        n("MBN2", "buffer_n", "ONB", "ON", "VSS"),
        n("MSN1", "nand_n", "UP", "OPB", "X1"),
        n("MSN2", "nand_n", "X1", "UP_B", "VSS"),
        n("MSN3", "nand_n", "UP_B", "ONB", "X2"),
        n("MSN4", "nand_n", "X2", "UP", "VSS"),
    ]
    pmos = [
        p("MP1", "load", "DP", "CLKB", "VIN"),
        p("MP2", "load", "DN", "CLKB", "VIN"),
        p("MT2", "latch_tail", "TL", "CLK", "VIN"),
        p("ML3", "latch_p", "OP", "ON", "TL"),
        p("ML4", "latch_p", "ON", "OP", "TL"),
        p("MCP", "clock_p", "CLKB", "CLK", "VIN"),
        p("MBP1", "buffer_p", "OPB", "OP", "VIN"),
        p("MBP2", "buffer_p", "ONB", "ON", "VIN"),
        p("MSP1", "nand_p", "UP", "OPB", "VIN"),
        p("MSP2", "nand_p", "UP", "UP_B", "VIN"),
        p("MSP3", "nand_p", "UP_B", "ONB", "VIN"),
        p("MSP4", "nand_p", "UP_B", "UP", "VIN"),
    ]
    groups = [Group("pair", "n", [pair], "VSS"), Group("nmos", "n", nmos, "VSS"), Group("pmos", "p", pmos, "VIN")]
    return Cell(NAME, groups, PORTS)
