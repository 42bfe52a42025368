"""The regulator's comparator: an lvt double-tail latched comparator with a NAND SR latch.

CLK falling starts a decision and CLK high resets both stages, so the SR latch
holds the last decision through the reset half. UP is high when INP is below INN.
"""

from ..assembly import Cell, Group
from ..diffpair import common_centroid
from ..mos import device_strip

NAME = "comparator"
PORTS = ["VIN", "VSS", "CLK", "INP", "INN", "UP", "UP_B"]

# finger width, length and finger count, in um
SIZES = {
    "pair": (3.0, 2.0, 4),
    "tail": (0.42, 1.0, 1),
    "precharge": (0.84, 0.35, 2),
    "drive": (0.84, 1.0, 2),
    "latch_n": (0.84, 0.15, 1),
    "latch_p": (0.84, 0.35, 2),
    "latch_tail": (0.84, 0.35, 3),
    "clock_n": (0.42, 0.15, 1),
    "clock_p": (0.84, 0.35, 2),
    "inverter_n": (0.84, 0.15, 2),
    "inverter_p": (0.84, 0.35, 2),
    "nand_n": (0.84, 0.15, 2),
    "nand_p": (0.84, 0.35, 3),
}


def build(sizes=None):
    size = dict(SIZES, **(sizes or {}))

    def n(name, part, drain, gate, source):
        w, l, nf = size[part]
        return device_strip(name, "n", w, l, nf, drain, gate, source, "VSS")

    def p(name, part, drain, gate, source):
        w, l, nf = size[part]
        return device_strip(name, "p", w, l, nf, drain, gate, source, "VIN")

    # input pair, alone in its ring
    w, l, nf = size["pair"]
    pair = common_centroid("MI", "n", w, l, nf, ("INP", "INN"), ("DIP", "DIN"), "TAIL", "VSS", "VSS")

    # Each row keeps the two halves of the latch mirrored about its tail, with the
    # SR latch split across both ends so that SET_B and CLEAR_B stay short.
    nmos = [
        n("MSN1", "nand_n", "UP", "SET_B", "UP_STACK"),
        n("MSN2", "nand_n", "UP_STACK", "UP_B", "VSS"),
        n("MVN1", "inverter_n", "SET_B", "LN", "VSS"),
        n("MD1", "drive", "LP", "DIP", "VSS"),
        n("MLN1", "latch_n", "LP", "LN", "VSS"),
        n("MT", "tail", "TAIL", "CLKE", "VSS"),
        n("MLN2", "latch_n", "LN", "LP", "VSS"),
        n("MD2", "drive", "LN", "DIN", "VSS"),
        n("MVN2", "inverter_n", "CLEAR_B", "LP", "VSS"),
        n("MSN3", "nand_n", "UP_B", "CLEAR_B", "DOWN_STACK"),
        n("MSN4", "nand_n", "DOWN_STACK", "UP", "VSS"),
        n("MCN", "clock_n", "CLKE", "CLK", "VSS"),
    ]
    pmos = [
        p("MSP1", "nand_p", "UP", "SET_B", "VIN"),
        p("MSP2", "nand_p", "UP", "UP_B", "VIN"),
        p("MVP1", "inverter_p", "SET_B", "LN", "VIN"),
        p("MP1", "precharge", "DIP", "CLKE", "VIN"),
        p("MLP1", "latch_p", "LP", "LN", "LTAIL"),
        p("MLT", "latch_tail", "LTAIL", "CLK", "VIN"),
        p("MLP2", "latch_p", "LN", "LP", "LTAIL"),
        p("MP2", "precharge", "DIN", "CLKE", "VIN"),
        p("MVP2", "inverter_p", "CLEAR_B", "LP", "VIN"),
        p("MSP3", "nand_p", "UP_B", "CLEAR_B", "VIN"),
        p("MSP4", "nand_p", "UP_B", "UP", "VIN"),
        p("MCP", "clock_p", "CLKE", "CLK", "VIN"),
    ]
    groups = [Group("pair", "n", [pair], "VSS"), Group("nmos", "n", nmos, "VSS"), Group("pmos", "p", pmos, "VIN")]
    return Cell(NAME, groups, PORTS)
