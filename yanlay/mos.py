"""Multi-finger nfet_01v8_lvt and pfet_01v8_lvt strips drawn with Magic paint.

A strip is one diffusion crossed by poly fingers. Every source and drain gets
a contact column with local interconnect, mcon and a metal 1 stub that leaves
upwards, and every gate net gets its own level of poly contacts joined in
local interconnect above the diffusion, brought out at one end of the strip.
The strip is drawn for the NMOS orientation, with its nets leaving upwards;
a PMOS row mirrors it.
"""

from dataclasses import dataclass, field

from . import tech
from .magic import Layout, Rect
from .tech import RuleError, rule

CUT = rule("licon.1")
GATE_CLEARANCE = rule("licon.11")
END_ENCLOSURE = rule("licon.5c")
INNER = GATE_CLEARANCE + CUT + GATE_CLEARANCE
END = END_ENCLOSURE + CUT + GATE_CLEARANCE
CONTACT_INSET = 0.06
LEVEL_START = 0.25
LEVEL_PITCH = 0.55
PIN_OFFSET = 0.32
PIN_PITCH = 0.5
COLUMN_HALF = 0.115


@dataclass(frozen=True)
class Device:
    """One finger in the schematic."""

    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    w: float
    l: float
    ad: float
    as_: float
    pd: float
    ps: float


@dataclass(frozen=True)
class Pin:
    """A metal 1 stub that the router extends upwards to its net's track."""

    net: str
    x: float
    top: float


@dataclass
class Finger:
    gate: str
    device: str
    source: str = ""


@dataclass
class Strip:
    kind: str
    w: float
    l: float
    fingers: list
    diffusions: list
    body: str
    name: str = "strip"
    layout: Layout = None
    devices: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    top: float = 0.0

    def __post_init__(self):
        if self.kind not in tech.MAGIC:
            raise RuleError(f"{self.name}.kind", self.kind, "device kind", "n or p")
        tech.check_device(self.kind, self.w, self.l, self.name)
        if not self.fingers:
            raise RuleError(f"{self.name}.fingers", 0, "finger count", "a strip needs at least one finger")
        if len(self.diffusions) != len(self.fingers) + 1:
            raise ValueError(f"{self.name}: {len(self.fingers)} fingers need {len(self.fingers) + 1} diffusion nets")
        self.layout = Layout(self.name)
        self._draw()

    @property
    def pitch(self):
        return self.l + INNER

    @property
    def length(self):
        return 2 * END + len(self.fingers) * self.l + (len(self.fingers) - 1) * INNER

    def gate_x(self, index):
        return END + index * self.pitch

    def column_x(self, index):
        if index == 0:
            return END_ENCLOSURE + CUT / 2
        if index == len(self.fingers):
            return self.length - END_ENCLOSURE - CUT / 2
        return self.gate_x(index - 1) + self.l + INNER / 2

    def _draw(self):
        layers, lay, w, l = tech.MAGIC[self.kind], self.layout, self.w, self.l
        gates = list(dict.fromkeys(finger.gate for finger in self.fingers))
        lay.paint(layers["diff"], Rect(0, 0, self.length, w))
        for index, finger in enumerate(self.fingers):
            lay.paint(layers["gate"], Rect(self.gate_x(index), 0, self.gate_x(index) + l, w))

        # source and drain columns
        for index, net in enumerate(self.diffusions):
            x = self.column_x(index)
            lay.paint("li", Rect(x - CUT / 2, CONTACT_INSET - 0.08, x + CUT / 2, w - CONTACT_INSET + 0.08))
            lay.paint(layers["contact"], Rect(x - CUT / 2, CONTACT_INSET, x + CUT / 2, w - CONTACT_INSET))
            lay.paint("mcon", Rect(x - CUT / 2, CONTACT_INSET, x + CUT / 2, w - CONTACT_INSET))

        # gate levels
        top_level = w + LEVEL_START + (len(gates) - 1) * LEVEL_PITCH
        self.top = top_level + CUT + 0.3
        sides = {}
        for level, net in enumerate(gates):
            y = w + LEVEL_START + level * LEVEL_PITCH
            centres = [self.gate_x(i) + l / 2 for i, finger in enumerate(self.fingers) if finger.gate == net]
            for index, finger in enumerate(self.fingers):
                if finger.gate != net:
                    continue
                x0 = self.gate_x(index)
                lay.paint("poly", Rect(x0, -rule("poly.8"), x0 + l, 0))
                lay.paint("poly", Rect(x0, w, x0 + l, y + CUT + 0.08))
                centre = x0 + l / 2
                pad = max(l, CUT + 2 * 0.05)
                lay.paint("poly", Rect(centre - pad / 2, y - 0.08, centre + pad / 2, y + CUT + 0.08))
                lay.paint("pc", Rect(centre - CUT / 2, y, centre + CUT / 2, y + CUT))
                if index + 1 < len(self.fingers) and self.fingers[index + 1].gate == net:
                    lay.paint("poly", Rect(centre, y - 0.08, centre + self.pitch, y + CUT + 0.08))
            # alternate the pins between the two ends
            side = "left" if level % 2 == 0 else "right"
            count = sides.get(side, 0)
            sides[side] = count + 1
            if side == "left":
                pin_x = -PIN_OFFSET - count * PIN_PITCH
                x0, x1 = pin_x - CUT / 2, max(centres) + CUT / 2 + 0.08
            else:
                pin_x = self.length + PIN_OFFSET + count * PIN_PITCH
                x0, x1 = min(centres) - CUT / 2 - 0.08, pin_x + CUT / 2
            lay.paint("li", Rect(x0, y, x1, y + CUT))
            lay.paint("mcon", Rect(pin_x - CUT / 2, y, pin_x + CUT / 2, y + CUT))
            lay.paint("m1", Rect(pin_x - COLUMN_HALF, y - 0.06, pin_x + COLUMN_HALF, self.top))
            self.pins.append(Pin(net, pin_x, self.top))

        for index, net in enumerate(self.diffusions):
            x = self.column_x(index)
            lay.paint("m1", Rect(x - COLUMN_HALF, CONTACT_INSET - 0.06, x + COLUMN_HALF, self.top))
            self.pins.append(Pin(net, x, self.top))

        self._devices()

    def _devices(self):
        model, w, l, last = tech.MODEL[self.kind], self.w, self.l, len(self.fingers)
        counts = {}
        for index, finger in enumerate(self.fingers):
            left, right = self.diffusions[index], self.diffusions[index + 1]
            source, drain = (left, right) if finger.source != right else (right, left)
            widths = {left: END if index == 0 else INNER / 2, right: END if index + 1 == last else INNER / 2}
            number = counts.get(finger.device, 0)
            counts[finger.device] = number + 1
            self.devices.append(Device(
                f"{finger.device}_{number}", model, drain, finger.gate, source, self.body, w, l,
                round(w * widths[drain], 4), round(w * widths[source], 4),
                round(2 * (w + widths[drain]), 4), round(2 * (w + widths[source]), 4)))

    @property
    def extent(self):
        """The strip's outline, with its gate pins but without the stubs' later extension."""
        return self.layout.bbox()


def device_strip(name, kind, w, l, nf, drain, gate, source, body):
    """A plain multi-finger device, sources at both ends where nf is even."""
    if not isinstance(nf, int) or nf < 1:
        raise RuleError(f"{name}.nf", nf, "finger count", "a whole number of fingers, 1 or more")
    diffusions = [source if index % 2 == 0 else drain for index in range(nf + 1)]
    fingers = [Finger(gate, name, source) for _ in range(nf)]
    return Strip(kind, w, l, fingers, diffusions, body, name)
