"""Layers and design rules of SKY130 that the generators use.

Rule names and values are those of the SkyWater SKY130 PDK documentation,
section Periphery Rules, unless a rule says otherwise.
"""

from dataclasses import dataclass

GRID = 0.005


class RuleError(ValueError):
    """A parameter that breaks a design rule or a model's range."""

    def __init__(self, parameter, value, rule, text):
        self.parameter, self.value, self.rule = parameter, value, rule
        super().__init__(f"{parameter} = {value!r} breaks {rule}: {text}")


@dataclass(frozen=True)
class Rule:
    name: str
    value: float
    text: str


_RULES = [
    # manufacturing grid
    Rule("grid", GRID, "coordinates on the 5 nm manufacturing grid (Periphery Rules, section Manufacturing grid)"),
    # diffusion and tap
    Rule("difftap.2", 0.42, "diffusion width of a transistor at least 0.42 um"),
    Rule("difftap.3", 0.27, "diffusion spacing at least 0.27 um"),
    Rule("difftap.8", 0.18, "n-well encloses p+ diffusion by 0.18 um"),
    Rule("difftap.9", 0.34, "n+ diffusion at least 0.34 um from n-well"),
    Rule("difftap.10", 0.18, "n-well encloses n+ tap by 0.18 um"),
    # poly
    Rule("poly.1a", 0.15, "poly width at least 0.15 um"),
    Rule("poly.2", 0.21, "poly spacing at least 0.21 um"),
    Rule("poly.7", 0.25, "diffusion extends past a gate by 0.25 um"),
    Rule("poly.8", 0.13, "poly extends past diffusion by 0.13 um"),
    # local interconnect contact
    Rule("licon.1", 0.17, "licon is 0.17 um square"),
    Rule("licon.5c", 0.06, "diffusion encloses licon by 0.06 um on one of two adjacent sides"),
    Rule("licon.8a", 0.08, "poly encloses licon by 0.08 um on one of two adjacent sides"),
    Rule("licon.11", 0.055, "licon on diffusion at least 0.055 um from a gate"),
    Rule("licon.14", 0.19, "licon on poly at least 0.19 um from diffusion"),
    # local interconnect and mcon
    Rule("li.1", 0.17, "li width at least 0.17 um"),
    Rule("li.3", 0.17, "li spacing at least 0.17 um"),
    Rule("li.5", 0.08, "li encloses licon by 0.08 um on one of two adjacent sides"),
    Rule("ct.1", 0.17, "mcon is 0.17 um square"),
    Rule("m1.4", 0.03, "metal 1 encloses mcon by 0.03 um"),
    Rule("m1.5", 0.06, "metal 1 encloses mcon by 0.06 um on one of two adjacent sides"),
    # metal 1 and via
    Rule("m1.1", 0.14, "metal 1 width at least 0.14 um"),
    Rule("m1.2", 0.14, "metal 1 spacing at least 0.14 um"),
    Rule("via.1a", 0.15, "via is 0.15 um square"),
    Rule("via.4a", 0.055, "metal 1 encloses via by 0.055 um"),
    Rule("via.5a", 0.085, "metal 1 encloses via by 0.085 um on one of two adjacent sides"),
    # metal 2 and via2
    Rule("m2.1", 0.14, "metal 2 width at least 0.14 um"),
    Rule("m2.2", 0.14, "metal 2 spacing at least 0.14 um"),
    Rule("m2.4", 0.055, "metal 2 encloses via by 0.055 um"),
    Rule("m2.5", 0.085, "metal 2 encloses via by 0.085 um on one of two adjacent sides"),
    Rule("via2.1a", 0.2, "via2 is 0.2 um square"),
    Rule("via2.4", 0.04, "metal 2 encloses via2 by 0.04 um"),
    Rule("via2.5", 0.085, "metal 2 encloses via2 by 0.085 um on one of two adjacent sides"),
    # metal 3
    Rule("m3.1", 0.3, "metal 3 width at least 0.3 um"),
    Rule("m3.2", 0.3, "metal 3 spacing at least 0.3 um"),
    Rule("m3.4", 0.065, "metal 3 encloses via2 by 0.065 um"),
    # wells and threshold implant
    Rule("nwell.1", 0.84, "n-well width at least 0.84 um"),
    Rule("nwell.2a", 1.27, "n-well spacing at least 1.27 um"),
    Rule("lvtn.4b", 0.18, "lvtn encloses a gate by 0.18 um"),
    Rule("lvtn.2", 0.38, "lvtn spacing at least 0.38 um"),
]

RULES = {rule.name: rule for rule in _RULES}


def rule(name):
    return RULES[name].value


# Model ranges of the SkyWater SKY130 PDK documentation, section Device Details,
# entries sky130_fd_pr__nfet_01v8_lvt and sky130_fd_pr__pfet_01v8_lvt
MODEL_MIN_L = {"nfet_01v8_lvt": 0.15, "pfet_01v8_lvt": 0.35}
MODEL_MIN_W = {"nfet_01v8_lvt": 0.42, "pfet_01v8_lvt": 0.42}

# Magic layer names of the sky130A technology file
MAGIC = {
    "n": {"gate": "nfetlvt", "diff": "ndiff", "contact": "ndc", "tap": "psd", "tapcontact": "psc"},
    "p": {"gate": "pfetlvt", "diff": "pdiff", "contact": "pdc", "tap": "nsd", "tapcontact": "nsc"},
}
MODEL = {"n": "nfet_01v8_lvt", "p": "pfet_01v8_lvt"}


def on_grid(value, parameter):
    """Raise unless value lies on the manufacturing grid."""
    steps = value / GRID
    if abs(steps - round(steps)) > 1e-6:
        raise RuleError(parameter, value, "grid", RULES["grid"].text)
    return round(round(steps) * GRID, 4)


def check_device(kind, w, l, parameter="device"):
    """Raise unless a finger of width w and length l is legal for the lvt model of kind n or p."""
    model = MODEL[kind]
    on_grid(w, f"{parameter}.w")
    on_grid(l, f"{parameter}.l")
    if w < MODEL_MIN_W[model] - 1e-9:
        raise RuleError(f"{parameter}.w", w, "difftap.2", f"{RULES['difftap.2'].text}, the least width of sky130_fd_pr__{model}")
    if l < MODEL_MIN_L[model] - 1e-9:
        raise RuleError(f"{parameter}.l", l, f"sky130_fd_pr__{model} length",
                        f"the model sky130_fd_pr__{model} needs L of {MODEL_MIN_L[model]} um or more")
