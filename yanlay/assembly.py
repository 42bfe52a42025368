"""Rows of strips with a routing channel and a guard ring, stacked into one cell.

A group is one row of device strips, all NMOS or all PMOS, with a channel of
metal 2 tracks beside it and a closed tap ring around both. Each pin's metal 1
stub runs to its net's track and lands with a via. The channel lies above
the strips, or below them where the strips bring their pins out below. Nets
that leave a group, and every port, get a vertical metal 3 trunk, joined to
each of the net's tracks with a via2. A PMOS group is drawn as NMOS and
mirrored, so that its channel faces the NMOS groups below it.
"""

from dataclasses import dataclass, field
from functools import cache

from .guardring import CLEARANCE, WIDTH as RING_WIDTH, Ring
from .magic import Layout, Rect
from .tech import RuleError

STRIP_GAP = 0.27
CHANNEL_GAP = 0.35
TRACK_PITCH = 0.46
TRACK_HALF = 0.13
VIA_HALF = 0.13
VIA_PAD = (0.13, 0.16)
VIA2_HALF = 0.14
VIA2_PAD = (0.185, 0.14)
TRUNK_HALF = 0.17
TRUNK_PITCH = 0.7
ISOLATION = 2.5
TRACK_SPACING = 0.8
GROUP_GAP = 1.2


def via1(lay, x, y):
    lay.paint("m1", Rect(x - VIA_PAD[0], y - VIA_PAD[1], x + VIA_PAD[0], y + VIA_PAD[1]))
    lay.paint("m2", Rect(x - VIA_PAD[1], y - VIA_PAD[0], x + VIA_PAD[1], y + VIA_PAD[0]))
    lay.paint("via1", Rect(x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF))


def pack_tracks(spans, order):
    """Left-edge track assignment: nets whose spans do not come near each other share a track.

    Nets go in the order that the key order gives, and each takes the lowest
    track index whose last span ends TRACK_SPACING or more before its own.
    """
    ends, tracks = [], {}
    for net in sorted(spans, key=order):
        low, high = min(spans[net]), max(spans[net])
        for index, end in enumerate(ends):
            if low - end >= TRACK_SPACING:
                break
        else:
            index = len(ends)
            ends.append(None)
        ends[index] = high
        tracks[net] = index
    return tracks


def via2(lay, x, y):
    lay.paint("m2", Rect(x - VIA2_PAD[0], y - VIA2_PAD[1], x + VIA2_PAD[0], y + VIA2_PAD[1]))
    lay.paint("m3", Rect(x - TRUNK_HALF, y - TRUNK_HALF, x + TRUNK_HALF, y + TRUNK_HALF))
    lay.paint("via2", Rect(x - VIA2_HALF, y - VIA2_HALF, x + VIA2_HALF, y + VIA2_HALF))


def row_offsets(strips, start=0.0):
    """The x shift of each strip in a row laid from start, each a strip gap after the last."""
    offsets, cursor = [], start
    for strip in strips:
        box = strip.extent
        dx = round(cursor - box.x0, 3)
        offsets.append(dx)
        cursor = round(box.x1 + dx + STRIP_GAP, 3)
    return offsets


@dataclass
class Group:
    """One row of strips of one kind, its channel and its ring."""

    name: str
    kind: str
    strips: list
    ring_net: str
    first: tuple = ()
    start: float = 0.0
    extend: dict = field(default_factory=dict)
    layout: Layout = None
    tracks: dict = field(default_factory=dict)
    ring: Ring = None

    def __post_init__(self):
        for strip in self.strips:
            if strip.kind != self.kind:
                raise RuleError(f"{self.name}.{strip.name}.kind", strip.kind, "one kind a group",
                                f"group {self.name} holds {self.kind} strips only")
        self.layout = Layout(self.name)
        self.pins, self.rail_pins = [], []
        self.offsets = row_offsets(self.strips, self.start)
        for strip, dx in zip(self.strips, self.offsets):
            self.layout.add(strip.layout, dx, 0)
            self.pins += [(pin.net, round(pin.x + dx, 3), pin.end) for pin in strip.pins]
            self.rail_pins += [(pin.net, round(pin.x + dx, 3), pin.end) for pin in strip.rail_pins]
            if any(pin.net != self.ring_net for pin in strip.rail_pins):
                raise RuleError(f"{self.name}.{strip.name}.rail", strip.rail, "rail on the ring's net",
                                f"a rail column of group {self.name} rises to its {self.ring_net} ring")
        self.nets = list(dict.fromkeys([net for net, _, _ in self.pins] + [self.ring_net]))
        below = {strip.pins_below for strip in self.strips}
        if len(below) != 1:
            raise RuleError(f"{self.name}.pins_below", sorted(below), "one channel a group",
                            f"group {self.name} mixes strips with pins above and below")
        self.below = below.pop()
        if self.below:
            self.channel = round(min(strip.bottom for strip in self.strips) - CHANNEL_GAP, 3)
        else:
            self.channel = round(max(strip.top for strip in self.strips) + CHANNEL_GAP, 3)

    def draw(self, trunks):
        """Draw stubs, tracks and ring once the trunk positions are known; returns the layout."""
        lay = self.layout
        content = lay.bbox()
        spans = {net: [x for pin_net, x, _ in self.pins if pin_net == net] for net in self.nets}
        ring_landing = round(content.x0 - CLEARANCE - RING_WIDTH / 2, 3)
        if self.below:
            # pins on the ring's net drop straight onto the ring's near side
            del spans[self.ring_net]
        else:
            spans[self.ring_net].append(ring_landing)
        for net in spans:
            spans[net] += self.extend.get(net, [])
            if net in trunks:
                spans[net].append(trunks[net])
        self.tracks = self._pack(spans)
        if self.below:
            bottom, top = min([content.y0] + [y - TRACK_HALF for y in self.tracks.values()]), content.y1
        else:
            bottom, top = content.y0, max(content.y1, max(self.tracks.values()) + TRACK_HALF)
        inner = Rect(content.x0, bottom, content.x1, top).grown(CLEARANCE)
        self.ring = Ring("nwell" if self.kind == "p" else "psub", inner, self.ring_net, f"{self.name}_ring")
        if self.below:
            self.tracks[self.ring_net] = round(inner.y0 - RING_WIDTH / 2, 3)
        for net, x, end in self.pins:
            y = self.tracks[net]
            if self.below:
                lay.paint("m1", Rect(x - 0.115, y - VIA_PAD[1], x + 0.115, end + 0.2))
            else:
                lay.paint("m1", Rect(x - 0.115, end - 0.2, x + 0.115, y + VIA_PAD[1]))
            if not (self.below and net == self.ring_net):
                via1(lay, x, y)
        if not self.below:
            via1(lay, ring_landing, self.tracks[self.ring_net])
        for net, x, end in self.rail_pins:
            lay.paint("m1", Rect(x - 0.115, end - 0.2, x + 0.115, inner.y1 + RING_WIDTH / 2))
        for net, xs in spans.items():
            y = self.tracks[net]
            lay.paint("m2", Rect(min(xs) - VIA_PAD[1], y - TRACK_HALF, max(xs) + VIA_PAD[1], y + TRACK_HALF))
        lay.add(self.ring.layout)
        return lay

    def _pack(self, spans):
        """The nets named in first are packed before the rest, so that they get the
        tracks nearest the strips and the shortest stubs."""
        tracks = {}
        for net, index in pack_tracks(spans, lambda one: (one not in self.first, min(spans[one]), one)).items():
            step = TRACK_HALF + 0.05 + index * TRACK_PITCH
            tracks[net] = round(self.channel - step if self.below else self.channel + step, 3)
        return tracks


@dataclass
class Cell:
    """Groups stacked from the bottom up, with metal 3 trunks for nets shared between them and for ports."""

    name: str
    groups: list
    ports: list
    mirror: tuple = ()
    axis: float = 0.0
    layout: Layout = None
    trunks: dict = field(default_factory=dict)
    placed: dict = field(default_factory=dict)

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
        offset, placed = 0.0, self.placed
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
            for group, y in zip(nets_in[net], ys):
                if group.below and net == group.ring_net:
                    # land on the ring's near side, with a short strap where the trunk passes beside the ring
                    side = group.ring.outer
                    landing = min(max(x, side.x0 + 0.3), side.x1 - 0.3)
                    if landing != x:
                        self.layout.paint("m2", Rect(min(x, landing) - VIA_PAD[1], y - TRACK_HALF,
                                                     max(x, landing) + VIA_PAD[1], y + TRACK_HALF))
                    via1(self.layout, landing, y)
                via2(self.layout, x, y)
            low, high = min(ys), max(ys)
            if high - low < 0.8:
                high = low + 0.8
            self.layout.paint("m3", Rect(x - TRUNK_HALF, low - TRUNK_HALF, x + TRUNK_HALF, high + TRUNK_HALF))
            if net in self.ports:
                y = round(low, 3)
                self.layout.label(net, "m3", Rect(x - TRUNK_HALF, y - TRUNK_HALF, x + TRUNK_HALF, y + TRUNK_HALF),
                                  self.ports.index(net) + 1)

    def _trunk_positions(self, nets):
        """Each trunk where it lengthens its net's tracks least, on the grid.

        A trunk adds to a track in every group that it lands in by the distance
        from that group's pins. Trunks of the nets that some group packs first
        are placed before the rest and kept a wider pitch from every other
        trunk, since a long parallel neighbour on metal 3 would add most of
        their capacitance.
        """
        spans = {}
        for net in nets:
            for group in self.groups:
                xs = [x for pin_net, x, _ in group.pins + group.rail_pins if pin_net == net]
                if xs:
                    spans.setdefault(net, []).append((min(xs), max(xs)))
        critical = {net for group in self.groups for net in group.first if net in nets}
        placed = {}

        def cost(x, net):
            return sum(max(0.0, low - x, x - high) for low, high in spans.get(net, [(0.0, 0.0)]))

        def clear(x, net):
            return all(abs(x - other) >= (ISOLATION if critical & {net, name} else TRUNK_PITCH) - 1e-9
                       for name, other in placed.items())

        def first_clear(net):
            for _, _, x in best(net):
                if clear(x, net):
                    return x
            raise RuleError(f"{self.name}.trunks.{net}", None, "trunk pitch", "no free place for the trunk")

        @cache
        def best(net):
            edges = sorted({edge for span in spans.get(net, [(0.0, 0.0)]) for edge in span})
            low = min(edges) - 6 * ISOLATION
            high = max(edges) + 6 * ISOLATION
            steps = range(round(low / 0.005), round(high / 0.005) + 1)
            middle = (edges[0] + edges[-1]) / 2
            choices = [(round(cost(step * 0.005, net), 4), abs(step * 0.005 - middle), round(step * 0.005, 3))
                       for step in steps]
            return sorted(choices)

        # first nets without a twin, then mirrored pairs about the axis, then the rest
        twins = {net for pair in self.mirror for net in pair}
        for net in sorted(critical - twins, key=lambda one: (best(one)[0][0], one)):
            placed[net] = first_clear(net)
        for left, right in self.mirror:
            if left not in nets or right not in nets:
                continue
            choices = []
            for _, _, x in best(left):
                twin = round(2 * self.axis - x, 3)
                if x < self.axis - ISOLATION / 2 + 1e-9 and clear(x, left) and clear(twin, right):
                    choices.append((round(cost(x, left) + cost(twin, right), 4), x, twin))
            if not choices:
                raise RuleError(f"{self.name}.mirror", (left, right), "trunk pitch",
                                f"no free places mirrored about x = {self.axis} um")
            _, placed[left], placed[right] = min(choices)
        for net in sorted(nets, key=lambda one: (one not in critical, best(one)[0][0], one)):
            if net not in placed:
                placed[net] = first_clear(net)
        return placed

    @property
    def devices(self):
        return [device for group in self.groups for strip in group.strips for device in strip.devices]
