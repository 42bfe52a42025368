"""Rows of strips with a routing channel and a guard ring, stacked into one cell.

A group is one row of device strips, all NMOS or all PMOS, with a channel of
metal 2 tracks beside it and a closed tap ring around both. Each pin's metal 1
stub rises to its net's track and lands with a via. Nets that leave a group,
and every port, get a vertical metal 3 trunk to the right of the rows, joined
to each of the net's tracks with a via2. A PMOS group is drawn as NMOS and
mirrored, so that its channel faces the NMOS groups below it.
"""

from dataclasses import dataclass, field

from .guardring import CLEARANCE, WIDTH as RING_WIDTH, Ring
from .magic import Layout, Rect
from .tech import RuleError

STRIP_GAP = 0.35
CHANNEL_GAP = 0.35
TRACK_PITCH = 0.46
TRACK_HALF = 0.13
VIA_HALF = 0.13
VIA_PAD = (0.13, 0.16)
VIA2_HALF = 0.14
VIA2_PAD = (0.185, 0.14)
TRUNK_HALF = 0.17
TRUNK_PITCH = 0.7
TRACK_SPACING = 0.8
GROUP_GAP = 1.2


def _via1(lay, x, y):
    lay.paint("m1", Rect(x - VIA_PAD[0], y - VIA_PAD[1], x + VIA_PAD[0], y + VIA_PAD[1]))
    lay.paint("m2", Rect(x - VIA_PAD[1], y - VIA_PAD[0], x + VIA_PAD[1], y + VIA_PAD[0]))
    lay.paint("via1", Rect(x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF))


def _via2(lay, x, y):
    lay.paint("m2", Rect(x - VIA2_PAD[0], y - VIA2_PAD[1], x + VIA2_PAD[0], y + VIA2_PAD[1]))
    lay.paint("m3", Rect(x - TRUNK_HALF, y - TRUNK_HALF, x + TRUNK_HALF, y + TRUNK_HALF))
    lay.paint("via2", Rect(x - VIA2_HALF, y - VIA2_HALF, x + VIA2_HALF, y + VIA2_HALF))


@dataclass
class Group:
    """One row of strips of one kind, its channel and its ring."""

    name: str
    kind: str
    strips: list
    ring_net: str
    layout: Layout = None
    tracks: dict = field(default_factory=dict)
    ring: Ring = None

    def __post_init__(self):
        for strip in self.strips:
            if strip.kind != self.kind:
                raise RuleError(f"{self.name}.{strip.name}.kind", strip.kind, "one kind a group",
                                f"group {self.name} holds {self.kind} strips only")
        self.layout = Layout(self.name)
        self.pins, self.offsets = [], []
        cursor = 0.0
        for strip in self.strips:
            box = strip.extent
            dx = round(cursor - box.x0, 3)
            self.layout.add(strip.layout, dx, 0)
            self.offsets.append(dx)
            self.pins += [(pin.net, round(pin.x + dx, 3), pin.top) for pin in strip.pins]
            cursor = round(box.x1 + dx + STRIP_GAP, 3)
        self.nets = list(dict.fromkeys([net for net, _, _ in self.pins] + [self.ring_net]))
        self.channel = round(max(strip.top for strip in self.strips) + CHANNEL_GAP, 3)

    def draw(self, trunks):
        """Draw stubs, tracks and ring once the trunk positions are known; returns the layout."""
        lay = self.layout
        content = lay.bbox()
        spans = {net: [x for pin_net, x, _ in self.pins if pin_net == net] for net in self.nets}
        ring_landing = round(content.x0 - CLEARANCE - RING_WIDTH / 2, 3)
        spans[self.ring_net].append(ring_landing)
        for net in self.nets:
            if net in trunks:
                spans[net].append(trunks[net])
        self.tracks = self._pack(spans)
        top = max(content.y1, max(self.tracks.values()) + TRACK_HALF)
        inner = Rect(content.x0, content.y0, content.x1, top).grown(CLEARANCE)
        self.ring = Ring("nwell" if self.kind == "p" else "psub", inner, self.ring_net, f"{self.name}_ring")
        for net, x, top in self.pins:
            y = self.tracks[net]
            lay.paint("m1", Rect(x - 0.115, top - 0.2, x + 0.115, y + VIA_PAD[1]))
            _via1(lay, x, y)
        _via1(lay, ring_landing, self.tracks[self.ring_net])
        for net, xs in spans.items():
            y = self.tracks[net]
            lay.paint("m2", Rect(min(xs) - VIA_PAD[1], y - TRACK_HALF, max(xs) + VIA_PAD[1], y + TRACK_HALF))
        lay.add(self.ring.layout)
        return lay

    def _pack(self, spans):
        """Left-edge track assignment: nets whose spans do not come near each other share a track."""
        ends, tracks = [], {}
        for net in sorted(spans, key=lambda one: (min(spans[one]), one)):
            low, high = min(spans[net]), max(spans[net])
            for index, end in enumerate(ends):
                if low - end >= TRACK_SPACING:
                    break
            else:
                index = len(ends)
                ends.append(None)
            ends[index] = high
            tracks[net] = round(self.channel + TRACK_HALF + 0.05 + index * TRACK_PITCH, 3)
        return tracks


@dataclass
class Cell:
    """Groups stacked from the bottom up, with metal 3 trunks for nets shared between them and for ports."""

    name: str
    groups: list
    ports: list
    layout: Layout = None
    trunks: dict = field(default_factory=dict)

    def __post_init__(self):
        nets_in = {}
        for group in self.groups:
            for net in group.nets:
                nets_in.setdefault(net, []).append(group)
        missing = [port for port in self.ports if port not in nets_in]
        if missing:
            raise RuleError(f"{self.name}.ports", missing, "ports on metal", "every port must be a net of some group")
        shared = [net for net, groups in nets_in.items() if len(groups) > 1 or net in self.ports]
        self.trunks = self._trunk_positions(shared)
        self.layout = Layout(self.name)
        offset, placed = 0.0, {}
        for group in self.groups:
            drawn = group.draw(self.trunks)
            flip = group.kind == "p"
            box = drawn.bbox()
            low = -box.y1 if flip else box.y0
            dy = round(offset - low, 3)
            self.layout.add(drawn, 0, dy, flip)
            placed[group.name] = (dy, flip)
            offset = round(dy + (-box.y0 if flip else box.y1) + GROUP_GAP, 3)
        for net, x in self.trunks.items():
            ys = [(-group.tracks[net] if placed[group.name][1] else group.tracks[net]) + placed[group.name][0]
                  for group in nets_in[net]]
            for y in ys:
                _via2(self.layout, x, y)
            low, high = min(ys), max(ys)
            if high - low < 0.8:
                high = low + 0.8
            self.layout.paint("m3", Rect(x - TRUNK_HALF, low - TRUNK_HALF, x + TRUNK_HALF, high + TRUNK_HALF))
            if net in self.ports:
                y = round(low, 3)
                self.layout.label(net, "m3", Rect(x - TRUNK_HALF, y - TRUNK_HALF, x + TRUNK_HALF, y + TRUNK_HALF),
                                  self.ports.index(net) + 1)

    def _trunk_positions(self, nets):
        """Each trunk near the middle of its net's pins, at least a trunk pitch from the last."""
        wanted = {}
        for net in nets:
            xs = [x for group in self.groups for pin_net, x, _ in group.pins if pin_net == net]
            wanted[net] = sum(xs) / len(xs) if xs else 0.0
        placed, last = {}, None
        for net in sorted(nets, key=lambda one: (wanted[one], one)):
            x = wanted[net] if last is None else max(wanted[net], last + TRUNK_PITCH)
            placed[net] = last = round(round(x / 0.005) * 0.005, 3)
        return placed

    @property
    def devices(self):
        return [device for group in self.groups for strip in group.strips for device in strip.devices]
