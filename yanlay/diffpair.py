"""Common-centroid differential pairs in one diffusion, with dummies at both ends.

Each side is split into units of two fingers that share a drain between two
tail sources. The units follow A B B A, repeated, so both sides have the same
centroid and every shared diffusion between units is the tail. The end
diffusions are the tail too, so the dummies (gate on the dummy net, both
diffusions on the tail) load both sides alike.
"""

from .mos import Finger, Strip
from .tech import RuleError


def pattern(units):
    """The order of units, A and B, for units per side; units must be even."""
    if not isinstance(units, int) or units < 2 or units % 2:
        raise RuleError("units", units, "common centroid", "an even number of two-finger units a side, to follow A B B A")
    return "ABBA" * (units // 2)


def common_centroid(name, kind, w, l, nf, gates, drains, tail, dummy_gate, body, dummies=1, pins_below=False):
    """A pair of nf fingers a side: gates and drains are (A, B) pairs of nets.

    With pins_below the tail's columns are joined in local interconnect under
    the strip and only the middle one is brought out.
    """
    if not isinstance(nf, int) or nf < 4 or nf % 4:
        raise RuleError(f"{name}.nf", nf, "common centroid",
                        "each side needs a multiple of 4 fingers (an even number of two-finger units) to follow A B B A")
    if not isinstance(dummies, int) or dummies < 1:
        raise RuleError(f"{name}.dummies", dummies, "dummies at both ends", "at least one dummy finger at each end")
    sides = {"A": (gates[0], drains[0], f"{name}A"), "B": (gates[1], drains[1], f"{name}B")}
    fingers, diffusions = [], [tail]
    for _ in range(dummies):
        fingers.append(Finger(dummy_gate, f"{name}D", tail))
        diffusions.append(tail)
    for unit in pattern(nf // 2):
        gate, drain, device = sides[unit]
        fingers += [Finger(gate, device, tail), Finger(gate, device, tail)]
        diffusions += [drain, tail]
    for _ in range(dummies):
        fingers.append(Finger(dummy_gate, f"{name}D", tail))
        diffusions.append(tail)
    return Strip(kind, w, l, fingers, diffusions, body, name, pins_below, tail if pins_below else "")
