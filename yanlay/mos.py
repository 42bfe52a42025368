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
STRAP_BOTTOM = 0.45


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
    """A metal 1 stub that the router extends from its end to its net's track."""

    net: str
    x: float
    end: float


@dataclass
class Finger:
    gate: str
    device: str
    source: str = ""
    l: float = 0.0


@dataclass
class Strip:
    kind: str
    w: float
    l: float
    fingers: list
    diffusions: list
    body: str
    name: str = "strip"
    pins_below: bool = False
    strap: str = ""
    sides: dict = field(default_factory=dict)
    rail: str = ""
    gate_order: tuple = ()
    layout: Layout = None
    devices: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    rail_pins: list = field(default_factory=list)
    top: float = 0.0
    bottom: float = 0.0

    def __post_init__(self):
        if self.kind not in tech.MAGIC:
            raise RuleError(f"{self.name}.kind", self.kind, "device kind", "n or p")
        tech.check_device(self.kind, self.w, self.l, self.name)
        for finger in self.fingers:
            if finger.l:
                tech.check_device(self.kind, self.w, finger.l, f"{self.name}.{finger.device}")
        if not self.fingers:
            raise RuleError(f"{self.name}.fingers", 0, "finger count", "a strip needs at least one finger")
        if len(self.diffusions) != len(self.fingers) + 1:
            raise ValueError(f"{self.name}: {len(self.fingers)} fingers need {len(self.fingers) + 1} diffusion nets")
        if self.strap and (not self.pins_below or self.strap not in self.diffusions):
            raise ValueError(f"{self.name}: a strap joins diffusions of one net below the strip, so it needs pins_below")
        self.layout = Layout(self.name)
        self._draw()

    def finger_l(self, index):
        """A finger's own length where it has one, else the strip's."""
        return self.fingers[index].l or self.l

    @property
    def length(self):
        return round(2 * END + sum(self.finger_l(index) for index in range(len(self.fingers)))
                     + (len(self.fingers) - 1) * INNER, 4)

    def gate_x(self, index):
        return round(END + sum(self.finger_l(before) + INNER for before in range(index)), 4)

    def gate_centre(self, index):
        """The middle of a finger, rounded down to the grid where L is an odd multiple of 5 nm."""
        half = int(round(self.finger_l(index) / tech.GRID)) // 2 * tech.GRID
        return round(self.gate_x(index) + half, 4)

    def column_x(self, index):
        if index == 0:
            return END_ENCLOSURE + CUT / 2
        if index == len(self.fingers):
            return self.length - END_ENCLOSURE - CUT / 2
        return round(self.gate_x(index - 1) + self.finger_l(index - 1) + INNER / 2, 4)

    def _draw(self):
        layers, lay, w = tech.MAGIC[self.kind], self.layout, self.w
        # One level of gate contacts a net, in the order given, where two nets
        # named together share a level since their runners do not meet.
        levels = [[entry] if isinstance(entry, str) else list(entry) for entry in self.gate_order]
        named = [net for level in levels for net in level]
        for finger in self.fingers:
            if finger.gate not in named:
                named.append(finger.gate)
                levels.append([finger.gate])
        if len(named) != len(set(named)) or set(named) != {finger.gate for finger in self.fingers}:
            raise ValueError(f"{self.name}: gate order {self.gate_order} does not name each gate net once")
        gates = levels
        lay.paint(layers["diff"], Rect(0, 0, self.length, w))
        for index, finger in enumerate(self.fingers):
            lay.paint(layers["gate"], Rect(self.gate_x(index), 0, self.gate_x(index) + self.finger_l(index), w))
        strapped = [index for index, net in enumerate(self.diffusions) if net == self.strap]
        if strapped:
            # the middle strapped column carries the net's one pin
            brought = strapped[len(strapped) // 2]
        top_level = w + LEVEL_START + (len(gates) - 1) * LEVEL_PITCH
        self.top = top_level + CUT + 0.3
        self.bottom = -(STRAP_BOTTOM + 0.2) if self.strap else -0.2
        if self.pins_below:
            self.top = top_level + CUT + 0.06

        # source and drain columns
        for index, net in enumerate(self.diffusions):
            x = self.column_x(index)
            low = -STRAP_BOTTOM if index in strapped else CONTACT_INSET - 0.08
            lay.paint("li", Rect(x - CUT / 2, low, x + CUT / 2, w - CONTACT_INSET + 0.08))
            lay.paint(layers["contact"], Rect(x - CUT / 2, CONTACT_INSET, x + CUT / 2, w - CONTACT_INSET))
            if index in strapped and index != brought:
                continue
            lay.paint("mcon", Rect(x - CUT / 2, CONTACT_INSET, x + CUT / 2, w - CONTACT_INSET))
        if strapped:
            x0, x1 = self.column_x(strapped[0]), self.column_x(strapped[-1])
            lay.paint("li", Rect(x0 - CUT / 2, -STRAP_BOTTOM, x1 + CUT / 2, -STRAP_BOTTOM + CUT))

        # gate levels
        sides, runners = {}, []
        for level, net in [(level, net) for level, nets in enumerate(gates) for net in nets]:
            y = w + LEVEL_START + level * LEVEL_PITCH
            centres = [self.gate_centre(i) for i, finger in enumerate(self.fingers) if finger.gate == net]
            for index, finger in enumerate(self.fingers):
                if finger.gate != net:
                    continue
                x0, l = self.gate_x(index), self.finger_l(index)
                lay.paint("poly", Rect(x0, -rule("poly.8"), x0 + l, 0))
                lay.paint("poly", Rect(x0, w, x0 + l, y + CUT + 0.08))
                centre = self.gate_centre(index)
                pad = max(l, CUT + 2 * 0.05)
                if pad > l:
                    lay.paint("poly", Rect(centre - pad / 2, y - 0.08, centre + pad / 2, y + CUT + 0.08))
                else:
                    lay.paint("poly", Rect(x0, y - 0.08, x0 + l, y + CUT + 0.08))
                lay.paint("pc", Rect(centre - CUT / 2, y, centre + CUT / 2, y + CUT))
                if index + 1 < len(self.fingers) and self.fingers[index + 1].gate == net:
                    lay.paint("poly", Rect(centre, y - 0.08, self.gate_centre(index + 1), y + CUT + 0.08))
            # alternate the pins between the two ends
            side = self.sides.get(net, "left" if level % 2 == 0 else "right")
            if side not in ("left", "right"):
                raise ValueError(f"{self.name}: pin side of {net} is {side}, not left or right")
            count = sides.get(side, 0)
            sides[side] = count + 1
            if side == "left":
                pin_x = -PIN_OFFSET - count * PIN_PITCH
                x0, x1 = pin_x - CUT / 2, max(centres) + CUT / 2 + 0.08
            else:
                pin_x = self.length + PIN_OFFSET + count * PIN_PITCH
                x0, x1 = min(centres) - CUT / 2 - 0.08, pin_x + CUT / 2
            for other in runners:
                if other[2] == level and x0 < other[1] + rule("li.3") and other[0] < x1 + rule("li.3"):
                    raise ValueError(f"{self.name}: the runner of {net} meets another on level {level}")
            lay.paint("li", Rect(x0, y, x1, y + CUT))
            runners.append((x0, x1, level))
            lay.paint("mcon", Rect(pin_x - CUT / 2, y, pin_x + CUT / 2, y + CUT))
            if self.pins_below:
                lay.paint("m1", Rect(pin_x - COLUMN_HALF, self.bottom, pin_x + COLUMN_HALF, y + CUT + 0.06))
                self.pins.append(Pin(net, pin_x, self.bottom))
            else:
                lay.paint("m1", Rect(pin_x - COLUMN_HALF, y - 0.06, pin_x + COLUMN_HALF, self.top))
                self.pins.append(Pin(net, pin_x, self.top))

        for index, net in enumerate(self.diffusions):
            if index in strapped and index != brought:
                continue
            x = self.column_x(index)
            free = all(x < x0 or x > x1 for x0, x1, _ in runners)
            if self.pins_below and net == self.rail and free:
                # no gate runner crosses this column, so it rises to the ring instead of the channel
                lay.paint("m1", Rect(x - COLUMN_HALF, CONTACT_INSET - 0.06, x + COLUMN_HALF, self.top))
                self.rail_pins.append(Pin(net, x, self.top))
            elif self.pins_below:
                lay.paint("m1", Rect(x - COLUMN_HALF, self.bottom, x + COLUMN_HALF, w - CONTACT_INSET + 0.06))
                self.pins.append(Pin(net, x, self.bottom))
            else:
                lay.paint("m1", Rect(x - COLUMN_HALF, CONTACT_INSET - 0.06, x + COLUMN_HALF, self.top))
                self.pins.append(Pin(net, x, self.top))

        self._devices()

    def _devices(self):
        model, w, last = tech.MODEL[self.kind], self.w, len(self.fingers)
        counts = {}
        for index, finger in enumerate(self.fingers):
            left, right = self.diffusions[index], self.diffusions[index + 1]
            source, drain = (left, right) if finger.source != right else (right, left)
            widths = {left: END if index == 0 else INNER / 2, right: END if index + 1 == last else INNER / 2}
            number = counts.get(finger.device, 0)
            counts[finger.device] = number + 1
            self.devices.append(Device(
                f"{finger.device}_{number}", model, drain, finger.gate, source, self.body, w, self.finger_l(index),
                round(w * widths[drain], 4), round(w * widths[source], 4),
                round(2 * (w + widths[drain]), 4), round(2 * (w + widths[source]), 4)))

    @property
    def extent(self):
        """The strip's outline, with its gate pins but without the stubs' later extension."""
        return self.layout.bbox()


def device_strip(name, kind, w, l, nf, drain, gate, source, body, pins_below=False, side=None, flipped=False,
                 rail=""):
    """A plain multi-finger device, sources at both ends where nf is even; flipped is its mirror image.

    The gate pin goes to the side given, or else to the drain's end, which
    leaves the source column at the other end free to rise to a rail.
    """
    if not isinstance(nf, int) or nf < 1:
        raise RuleError(f"{name}.nf", nf, "finger count", "a whole number of fingers, 1 or more")
    side = side or ("left" if flipped else "right")
    diffusions = [source if index % 2 == 0 else drain for index in range(nf + 1)]
    if flipped:
        diffusions.reverse()
    fingers = [Finger(gate, name, source) for _ in range(nf)]
    return Strip(kind, w, l, fingers, diffusions, body, name, pins_below, "", {gate: side}, rail)
