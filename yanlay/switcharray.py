"""Segmented pfet_01v8_lvt switch arrays with one channel length.

Every segment is made of fingers of half a unit width, with sources on VIN
and drains on VOUT. The thermometer banks are spread over the main rows, each
segment in two mirrored runs a row, so every bank has its centroid in the
middle of the array. The binary banks share a bottom row split into two
mirrored strips, and a segment narrower than one finger gets a diffusion of
its own. Gates come up through one via stack a run to vertical metal 3
trunks that drop to metal 2 tracks below the array. Each row carries metal 2
stripes on VIN and VOUT that end on a metal 3 and metal 4 bus at each side.
"""

import math
from dataclasses import dataclass, field
from fractions import Fraction

from . import tech
from .assembly import TRACK_HALF, TRACK_PITCH, TRUNK_HALF, VIA2_PAD, pack_tracks, via1, via2
from .guardring import CLEARANCE, Ring
from .magic import Layout, Rect
from .mos import CONTACT_INSET, CUT, END, INNER, LEVEL_START, Device
from .tech import RuleError

FINGERS_PER_UNIT = 2
ROW_GAP = 0.9
STRIPES = ("VOUT", "VIN", "VOUT", "VIN")
STRIPE_GAP = 0.3
COLUMN_HALF = 0.13
TRUNK_SPACING = 0.7
STACK_HALF = 0.25
STACK_CLEARANCE = 0.8
CHANNEL_GAP = 0.6
BUS_WIDTH = 8.0
BUS_GAP = 1.0
DIFFUSION_GAP = 0.3
TAP_HALF = 0.205
TAP_GAP = round(2 * DIFFUSION_GAP + 2 * TAP_HALF, 3)
SOURCE, DRAIN = "VIN", "VOUT"


@dataclass(frozen=True)
class Bank:
    """Segments of one bank, each a width in unit widths; spread banks fill the main rows."""

    name: str
    prefix: str
    widths: tuple
    spread: bool

    def ports(self):
        if len(self.widths) == 1:
            return [self.prefix]
        return [f"{self.prefix}{index}" for index in range(len(self.widths))]


@dataclass
class Run:
    """Fingers of one gate net side by side in one strip."""

    port: str
    first: int
    count: int


@dataclass
class Diffusion:
    """One diffusion strip: fingers with a dummy at each end unless it is a narrow island."""

    x0: float
    y0: float
    w: float
    gates: list
    row: int
    dummies: bool = True
    runs: list = field(default_factory=list)

    def __post_init__(self):
        self.fingers = ([None] if self.dummies else []) + list(self.gates) + ([None] if self.dummies else [])
        for index, port in enumerate(self.fingers):
            if port is None:
                continue
            if self.runs and self.runs[-1].port == port and self.runs[-1].first + self.runs[-1].count == index:
                self.runs[-1].count += 1
            else:
                self.runs.append(Run(port, index, 1))

    def columns(self):
        """The net of every source and drain column; a dummy sits between two columns of one net."""
        net = SOURCE
        inner = [net]
        for _ in self.gates:
            net = DRAIN if net == SOURCE else SOURCE
            inner.append(net)
        if self.dummies:
            return [inner[0]] + inner + [inner[-1]]
        return inner


@dataclass
class SwitchArray:
    name: str
    wq: float
    l: float
    banks: list
    rows: int = 8
    sections: int = 3
    layout: Layout = None
    devices: list = field(default_factory=list)
    trunks: dict = field(default_factory=dict)
    tracks: dict = field(default_factory=dict)

    def __post_init__(self):
        tech.check_device("p", self.wq / FINGERS_PER_UNIT, self.l, f"{self.name}.finger")
        self.finger = tech.on_grid(self.wq / FINGERS_PER_UNIT, f"{self.name}.finger")
        if not isinstance(self.rows, int) or self.rows < 1:
            raise RuleError(f"{self.name}.rows", self.rows, "main rows", "a whole number of rows, 1 or more")
        # Below L = 0.42 um we widen the gap between fingers, so that a run of one
        # finger still has room for its own gate trunk beside its neighbour's.
        self.gap = round(max(INNER, 2 * tech.GRID * math.ceil((TRUNK_SPACING - self.l) / (2 * tech.GRID) - 1e-6)), 4)
        self.pitch = round(self.l + self.gap, 4)
        self.row_pitch = round(self.finger + ROW_GAP, 4)
        self.ports = [SOURCE, DRAIN] + [port for bank in self.banks for port in bank.ports()]
        self.layout = Layout(self.name)
        self.numbers = {}
        self._place()
        self._draw()

    # segment sizes

    def fingers_of(self, bank, width):
        """Whole fingers of a segment, or a fraction below one for a narrow island."""
        count = Fraction(width).limit_denominator(64) * FINGERS_PER_UNIT
        if count < 1:
            tech.check_device("p", self.finger * float(count), self.l, f"{self.name}.{bank.name}")
            return count
        if count.denominator != 1:
            raise RuleError(f"{self.name}.{bank.name}", width, "whole fingers",
                            f"a segment of {width} Wq is no whole number of {1 / FINGERS_PER_UNIT} Wq fingers")
        return int(count)

    def main_row(self):
        """One main row's gates: each spread segment's run on the left, the odd fingers in the middle, and the
        left side mirrored on the right."""
        left, middle = [], []
        for bank in self.banks:
            if not bank.spread:
                continue
            for port, width in zip(bank.ports(), bank.widths):
                count = self.fingers_of(bank, width)
                if not isinstance(count, int) or count % self.rows:
                    raise RuleError(f"{self.name}.{bank.name}", width, "even spread",
                                    f"{count} fingers do not divide over {self.rows} rows")
                each = count // self.rows
                left += [port] * (each // 2)
                middle += [port] * (each % 2)
        right = list(reversed(left))
        return left + middle + right

    def bottom_row(self):
        """The binary banks' two strips, largest segments outermost, and the narrow islands."""
        left, right, islands = [], [], []
        segments = [(port, self.fingers_of(bank, width), index)
                    for bank in self.banks if not bank.spread
                    for index, (port, width) in enumerate(zip(bank.ports(), bank.widths))]
        for port, count, _ in sorted(segments, key=lambda one: (-one[1], one[2])):
            if count < 1:
                islands.append((port, count))
                continue
            odd_left = count % 2 and len(left) <= len(right)
            left += [port] * (count // 2 + (1 if odd_left else 0))
            right += [port] * (count // 2 + (1 if count % 2 and not odd_left else 0))
        return left, list(reversed(right)), islands

    # placement

    def _place(self):
        w = self.finger
        self.diffusions, self.taps = [], []
        main = self.main_row()
        # Latch-up rule LU.3 wants an N+ tap within 15 um of all P+ diffusion, so
        # each main row is split into sections with a tap column between them.
        bounds = [round(index * len(main) / self.sections / 2) * 2 for index in range(self.sections + 1)]
        pieces = [main[low:high] for low, high in zip(bounds, bounds[1:])]
        if any(not piece for piece in pieces):
            raise RuleError(f"{self.name}.sections", self.sections, "sections of a main row",
                            f"{len(main)} fingers do not fill {self.sections} sections of an even count")
        starts, x = [], 0.0
        for piece in pieces:
            starts.append(x)
            x = round(x + self.length(len(piece) + 2) + TAP_GAP, 3)
        self.main_length = round(x - TAP_GAP, 3)
        tap_columns = [round(start - TAP_GAP / 2, 3) for start in starts[1:]]
        for row in range(1, self.rows + 1):
            y0 = round(row * self.row_pitch, 3)
            for start, piece in zip(starts, pieces):
                self.diffusions.append(Diffusion(start, y0, w, piece, row))
            self.taps += [(x, y0) for x in tap_columns]
        left, right, islands = self.bottom_row()
        if left:
            self.diffusions.append(Diffusion(0.0, 0.0, w, left, 0))
        x = self.main_length
        if right:
            x = round(self.main_length - self.length(len(right) + 2), 3)
            self.diffusions.append(Diffusion(x, 0.0, w, right, 0))
        for port, count in islands:
            narrow = tech.on_grid(w * float(count), f"{self.name}.{port}")
            x = round(x - DIFFUSION_GAP - self.length(1), 3)
            self.diffusions.append(Diffusion(x, 0.0, narrow, [port], 0, dummies=False))
        if min(diffusion.x0 for diffusion in self.diffusions) < -1e-9:
            raise RuleError(f"{self.name}.bottom_row", len(left) + len(right), "bottom row fits",
                            "the binary banks need more fingers than a main row holds")
        self._place_trunks()

    def length(self, fingers):
        return round(2 * END + fingers * self.l + (fingers - 1) * self.gap, 4)

    def gate_centre(self, diffusion, index):
        half = int(round(self.l / tech.GRID)) // 2 * tech.GRID
        return round(diffusion.x0 + END + index * self.pitch + half, 4)

    def column_x(self, diffusion, index):
        """The middle of a source or drain column, half an inner gap past the finger before it."""
        return round(diffusion.x0 + END + index * self.pitch - self.gap / 2, 4)

    def band(self, diffusion):
        """The height of the gate contacts above a strip, which are at the row's top even for an island."""
        return round(diffusion.y0 + self.finger + LEVEL_START, 4)

    def _place_trunks(self):
        """Each run's trunk on one of its gate centres, at least a trunk pitch from every other trunk.

        A main row's runs sit in the same columns in every row, so one trunk
        serves a run in all of them. Runs with the fewest choices go first.
        """
        wanted = {}
        for diffusion in self.diffusions:
            for run in diffusion.runs:
                key = (run.port, diffusion.row == 0, round(diffusion.x0, 3), run.first)
                choices = [self.gate_centre(diffusion, run.first + offset) for offset in range(run.count)]
                entry = wanted.setdefault(key, {"port": run.port, "choices": choices, "landings": []})
                entry["landings"].append(round(self.band(diffusion) + CUT / 2, 4))
        placed = []
        for key in sorted(wanted, key=lambda one: (len(wanted[one]["choices"]), one)):
            entry = wanted[key]
            middle = (entry["choices"][0] + entry["choices"][-1]) / 2
            for x in sorted(entry["choices"], key=lambda one: (abs(one - middle), one)):
                if all(abs(x - other) >= TRUNK_SPACING - 1e-9 for other in placed):
                    break
            else:
                raise RuleError(f"{self.name}.trunks.{entry['port']}", key, "trunk pitch",
                                f"no gate of the run is {TRUNK_SPACING} um from every other trunk")
            placed.append(x)
            self.trunks.setdefault(entry["port"], []).append((x, max(entry["landings"]), entry["landings"]))

    # drawing

    def _draw(self):
        for diffusion in self.diffusions:
            self._draw_diffusion(diffusion)
        for x, y0 in self.taps:
            self._draw_tap(x, y0)
        content = self.layout.bbox()
        inner = Rect(*(round(round(value / tech.GRID) * tech.GRID, 3)
                       for value in (content.x0, content.y0, content.x1, content.y1))).grown(CLEARANCE)
        self.ring = Ring("nwell", inner, SOURCE, f"{self.name}_ring")
        self.layout.add(self.ring.layout)
        self._draw_stripes()
        self._draw_gates()

    def _draw_diffusion(self, diffusion):
        lay, w, l = self.layout, diffusion.w, self.l
        x0, y0 = diffusion.x0, diffusion.y0
        count = len(diffusion.fingers)
        columns = diffusion.columns()
        lay.paint("pdiff", Rect(x0, y0, round(x0 + self.length(count), 4), y0 + w))
        contact = self.band(diffusion)
        row_top = round(y0 + self.finger, 4)
        for index, port in enumerate(diffusion.fingers):
            gx = round(x0 + END + index * self.pitch, 4)
            centre = self.gate_centre(diffusion, index)
            lay.paint("pfetlvt", Rect(gx, y0, gx + l, y0 + w))
            lay.paint("poly", Rect(gx, y0 - tech.rule("poly.8"), gx + l, y0))
            lay.paint("poly", Rect(gx, y0 + w, gx + l, contact + CUT + 0.08))
            lay.paint("pc", Rect(centre - CUT / 2, contact, centre + CUT / 2, contact + CUT))
        for run in diffusion.runs:
            start = self.gate_centre(diffusion, run.first) - CUT / 2 - 0.08
            end = self.gate_centre(diffusion, run.first + run.count - 1) + CUT / 2 + 0.08
            lay.paint("li", Rect(start, contact, end, contact + CUT))
        for index, net in enumerate(columns):
            x = self.column_x(diffusion, index)
            top = y0 + w - CONTACT_INSET + 0.08
            if diffusion.dummies and index in (0, len(columns) - 1):
                # the outer column reaches up to its dummy's gate contact, which ties the dummy off
                top = contact + CUT
                dummy = self.gate_centre(diffusion, 0 if index == 0 else count - 1)
                low, high = sorted((x, dummy))
                lay.paint("li", Rect(low - CUT / 2 - 0.08, contact, high + CUT / 2 + 0.08, contact + CUT))
            lay.paint("li", Rect(x - CUT / 2, y0 + CONTACT_INSET - 0.08, x + CUT / 2, top))
            lay.paint("pdc", Rect(x - CUT / 2, y0 + CONTACT_INSET, x + CUT / 2, y0 + w - CONTACT_INSET))
            lay.paint("mcon", Rect(x - CUT / 2, y0 + CONTACT_INSET, x + CUT / 2, y0 + w - CONTACT_INSET))
            lay.paint("m1", Rect(x - COLUMN_HALF, y0, x + COLUMN_HALF, row_top))
        self._devices(diffusion, columns)

    def _draw_tap(self, x, y0):
        lay, top = self.layout, round(y0 + self.finger, 4)
        lay.paint("nsd", Rect(x - TAP_HALF, y0, x + TAP_HALF, top))
        lay.paint("li", Rect(x - CUT / 2, y0 + CONTACT_INSET - 0.08, x + CUT / 2, top - CONTACT_INSET + 0.08))
        lay.paint("nsc", Rect(x - CUT / 2, y0 + CONTACT_INSET + 0.06, x + CUT / 2, top - CONTACT_INSET - 0.06))
        lay.paint("mcon", Rect(x - CUT / 2, y0 + CONTACT_INSET, x + CUT / 2, top - CONTACT_INSET))
        lay.paint("m1", Rect(x - COLUMN_HALF, y0, x + COLUMN_HALF, top))

    def _devices(self, diffusion, columns):
        w, last, counts = diffusion.w, len(diffusion.fingers) - 1, self.numbers
        for index, port in enumerate(diffusion.fingers):
            left, right = columns[index], columns[index + 1]
            widths = [END if index == 0 else self.gap / 2, END if index == last else self.gap / 2]
            if port is None:
                prefix, gate, drain, source = f"DUMMY{diffusion.row}", left, left, left
                area_d, area_s = widths
            else:
                prefix, gate = port[2:] if port.startswith("G_") else port, port
                drain, source = DRAIN, SOURCE
                area_d, area_s = (widths[1], widths[0]) if right == DRAIN else widths
            number = counts.get(prefix, 0)
            counts[prefix] = number + 1
            self.devices.append(Device(
                f"{prefix}_{number}", tech.MODEL["p"], drain, gate, source, SOURCE, w, self.l,
                round(w * area_d, 4), round(w * area_s, 4), round(2 * (w + area_d), 4), round(2 * (w + area_s), 4)))

    def stripes(self, y0):
        height = round((self.finger - (len(STRIPES) - 1) * STRIPE_GAP) / len(STRIPES), 3)
        return [(net, round(y0 + index * (height + STRIPE_GAP), 3), round(y0 + index * (height + STRIPE_GAP) + height, 3))
                for index, net in enumerate(STRIPES)]

    def _draw_stripes(self):
        lay, ring = self.layout, self.ring.outer
        rows = sorted({diffusion.y0 for diffusion in self.diffusions})
        bottom, top = rows[0], round(rows[-1] + self.finger, 3)
        buses = {SOURCE: Rect(round(ring.x0 - BUS_GAP - BUS_WIDTH, 3), bottom, round(ring.x0 - BUS_GAP, 3), top),
                 DRAIN: Rect(round(ring.x1 + BUS_GAP, 3), bottom, round(ring.x1 + BUS_GAP + BUS_WIDTH, 3), top)}
        ring_side = self.ring.metal()[2]
        trunks = [x for runs in self.trunks.values() for x, _, _ in runs]
        for y0 in rows:
            strips = [diffusion for diffusion in self.diffusions if diffusion.y0 == y0]
            xs = {net: [self.column_x(diffusion, index) for diffusion in strips
                        for index, one in enumerate(diffusion.columns()) if one == net] for net in (SOURCE, DRAIN)}
            xs[SOURCE] += [x for x, y in self.taps if y == y0]
            for net, low, high in self.stripes(y0):
                bus = buses[net]
                if net == SOURCE:
                    x0, x1 = bus.x0, max(xs[net]) + COLUMN_HALF + 0.1
                else:
                    x0, x1 = min(xs[net]) - COLUMN_HALF - 0.1, bus.x1
                lay.paint("m2", Rect(round(x0, 3), low, round(x1, 3), high))
                lay.paint("m4", Rect(round(x0, 3), low, round(x1, 3), high))
                stacks = []
                for x in sorted(xs[net]):
                    lay.paint("via1", Rect(x - COLUMN_HALF, low + 0.03, x + COLUMN_HALF, high - 0.03))
                    if all(abs(x - other) >= STACK_CLEARANCE for other in trunks + stacks):
                        stacks.append(x)
                        # each column that no gate trunk passes joins the stripe's metal 4 twin
                        lay.paint("via2", Rect(x - 0.2, low + 0.06, x + 0.2, high - 0.06))
                        lay.paint("m3", Rect(x - STACK_HALF, low, x + STACK_HALF, high))
                        lay.paint("via3", Rect(x - 0.16, low + 0.1, x + 0.16, high - 0.1))
                lay.paint("via2", Rect(bus.x0 + 0.1, low + 0.06, bus.x1 - 0.1, high - 0.06))
                if net == SOURCE:
                    # the VIN stripes tie the well ring where they cross its left side
                    middle = round((ring_side.x0 + ring_side.x1) / 2, 3)
                    lay.paint("via1", Rect(middle - COLUMN_HALF, low + 0.03, middle + COLUMN_HALF, high - 0.03))
        self.buses = {}
        for net, rect in buses.items():
            lay.paint("m3", rect)
            lay.paint("m4", rect)
            lay.paint("via3", rect.grown(-0.1))
            middle = round((bottom + top) / 2, 3)
            lay.label(net, "m3", Rect(rect.x0, middle - 0.5, rect.x1, middle + 0.5), self.ports.index(net) + 1)
            self.buses[net] = rect

    def _draw_gates(self):
        lay = self.layout
        spans = {port: [x for x, _, _ in trunks] for port, trunks in self.trunks.items()}
        top = round(self.ring.outer.y0 - CHANNEL_GAP, 3)
        for port, index in pack_tracks(spans, lambda one: (min(spans[one]), one)).items():
            self.tracks[port] = round(top - TRACK_HALF - index * TRACK_PITCH, 3)
        for port, trunks in self.trunks.items():
            y = self.tracks[port]
            low, high = min(spans[port]), max(spans[port])
            lay.paint("m2", Rect(low - VIA2_PAD[0], y - TRACK_HALF, high + VIA2_PAD[0], y + TRACK_HALF))
            for x, landing, landings in trunks:
                lay.paint("m3", Rect(x - TRUNK_HALF, y - TRUNK_HALF, x + TRUNK_HALF, landing + TRUNK_HALF))
                via2(lay, x, y)
                for level in landings:
                    lay.paint("mcon", Rect(x - CUT / 2, level - CUT / 2, x + CUT / 2, level + CUT / 2))
                    via1(lay, x, level)
                    via2(lay, x, level)
            lay.label(port, "m2", Rect(low - VIA2_PAD[0], y - TRACK_HALF, low + VIA2_PAD[0], y + TRACK_HALF),
                      self.ports.index(port) + 1)
