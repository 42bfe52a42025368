"""Own lvt logic cells at the sky130_fd_sc_hd row height.

A cell is a gate matrix: NMOS diffusions along the bottom, PMOS along the
top, and poly gate columns that cross both. Each cell is written as two
token rows, one per device row, that alternate diffusion slots and gate
columns. A diffusion token is a contacted net, "~" for diffusion that runs
on uncontacted between two gates, "." for no diffusion, or "LEFT|RIGHT"
where the row breaks and restarts. A gate token is the gate's net or "."
for no device, and a PMOS gate marked with * sits in a series stack. Nets
other than the rails are routed on a grid of the columns and five
horizontal tracks, in local interconnect, metal 1 and metal 2.
"""

import random
from dataclasses import dataclass, field
from itertools import count

from . import tech
from .magic import Layout, Rect
from .mos import Device
from .tech import RuleError

HEIGHT = 2.72
SITE = 0.46
RAIL_HALF = 0.24
LI_RAIL_HALF = 0.085
NWELL_BOTTOM = 1.305
WELL_OVERHANG = 0.19
N_BOTTOM = 0.235
P_TOP = 2.485
EDGE = 0.2
N_IMPLANT_TOP = 1.015
P_IMPLANT_BOTTOM = 1.355
TRACKS = (0.5, 0.93, 1.335, 1.745, 2.22)
BAND = (1, 2, 3)
CUT = 0.17
HALF = CUT / 2
CUT_PITCH = 0.34
CONTACT_INSET = 0.06
DIFF_END = HALF + 0.06
CONTACT_TO_GATE = 0.14
LI_PITCH = 0.42
BREAK = 0.56
ENDCAP = 0.13
PAD_HALF = (0.165, 0.135)
LI_PAD = (0.165, 0.085)
# a gate contact keeps 0.19 um from N diffusion, and 0.235 um from P diffusion for its implant
PAD_TO_N = 0.19 + HALF
PAD_TO_P = 0.235 + HALF
POLY_SPACE = 0.21
LI_HALF = 0.085
M1_HALF = 0.115
M1_END = HALF + 0.06
M1_SPACE = 0.14
M1_LANDING = (0.165, 0.13)
LI_SPACE = 0.17
M2_HALF = 0.07
VIA_HALF = 0.13
VIA_PAD = (0.16, 0.13)
PIN_LENGTH = 0.5
RAILS = ("VGND", "VPWR")
BODIES = ("VNB", "VPB")


@dataclass
class Slot:
    """A diffusion slot: one or two contact positions, each with a net per row."""

    tokens: tuple
    xs: list = field(default_factory=list)

    @property
    def contacted(self):
        return any(token not in ("~", ".") for token in self.tokens)

    @property
    def broken(self):
        return any("|" in token for token in self.tokens)

    def nets(self, row, position):
        token = self.tokens[row]
        if "|" in token:
            return token.split("|")[position]
        return token


@dataclass
class Column:
    gates: tuple
    lengths: tuple
    x: float = 0.0

    @property
    def width(self):
        return max(length for gate, length in zip(self.gates, self.lengths) if gate != ".")


def _up(value, step=tech.GRID):
    """Value rounded up to a whole number of steps."""
    steps = value / step
    return round(-(-round(steps, 6) // 1) * step, 4)


ATTEMPTS = 400
SPREADS = (0.0, 0.03, 0.06)


class RoutingError(ValueError):
    """No assignment of tracks and layers fits the cell's nets."""


class Drawn:
    """What a logic cell and the tap share: conductors noted by net for the abstract, and the row frame."""

    def _paint(self, net, layer, rect):
        """Paint a conductor of a net, and note it for the abstract."""
        self.net_shapes.setdefault(net, []).append((layer, rect))
        return self.layout.paint(layer, rect)

    def _frame(self):
        """The hd rails with a contact on every site, and the n-well over the upper half."""
        lay, w = self.layout, self.width
        for rail, y in (("VGND", 0.0), ("VPWR", HEIGHT)):
            self._paint(rail, "m1", Rect(0, y - RAIL_HALF, w, y + RAIL_HALF))
            self._paint(rail, "li", Rect(0, y - LI_RAIL_HALF, w, y + LI_RAIL_HALF))
            for step in range(int(round(w / SITE))):
                x = SITE / 2 + step * SITE
                lay.paint("mcon", Rect(x - HALF, y - HALF, x + HALF, y + HALF))
        lay.paint("nwell", Rect(-WELL_OVERHANG, NWELL_BOTTOM, w + WELL_OVERHANG, HEIGHT + WELL_OVERHANG))


@dataclass
class LogicCell(Drawn):
    """One cell: its token rows, sizes, ports and function, drawn on construction."""

    name: str
    rows: tuple
    inputs: tuple
    outputs: tuple
    function: dict
    wn: float = 0.42
    wp: float = 0.42
    ln: float = 0.15
    lp: float = 1.0
    lp_stack: float = 0.0
    extra_ports: tuple = ()
    layout: Layout = None
    devices: list = field(default_factory=list)
    routes: dict = field(default_factory=dict)
    net_shapes: dict = field(default_factory=dict)
    width: float = 0.0

    def __post_init__(self):
        tech.check_device("n", self.wn, self.ln, f"{self.name}.n")
        tech.check_device("p", self.wp, self.lp, f"{self.name}.p")
        if self.lp_stack:
            tech.check_device("p", self.wp, self.lp_stack, f"{self.name}.p_stack")
        self.layout = Layout(self.name)
        self.n_top = round(N_BOTTOM + self.wn, 3)
        self.p_bottom = round(P_TOP - self.wp, 3)
        self.pad_tracks = [index for index in BAND
                           if TRACKS[index] - PAD_TO_N >= self.n_top - 1e-9
                           and TRACKS[index] + PAD_TO_P <= self.p_bottom + 1e-9]
        if not self.pad_tracks:
            raise RuleError(f"{self.name}.w", (self.wn, self.wp), "licon.14",
                            "no track between the rows is 0.19 um from both diffusions for a gate contact")
        self._parse()
        # A cell too crowded to route is drawn again with its contacts spread apart.
        for spread in SPREADS:
            self.spread = spread
            self._place()
            try:
                self._route()
                break
            except RoutingError:
                if spread == SPREADS[-1]:
                    raise
        self._devices()
        self._draw()

    @property
    def ports(self):
        return list(self.inputs) + list(self.outputs) + list(self.extra_ports) + ["VGND", "VNB", "VPB", "VPWR"]

    def _parse(self):
        n_tokens, p_tokens = (row.split() for row in self.rows)
        if len(n_tokens) != len(p_tokens) or len(n_tokens) % 2 == 0:
            raise ValueError(f"{self.name}: the rows need the same odd number of tokens")
        self.slots, self.columns = [], []
        for index, (n, p) in enumerate(zip(n_tokens, p_tokens)):
            if index % 2 == 0:
                self.slots.append(Slot((n, p)))
            else:
                # a PMOS marked with * sits in a series stack and takes the stack's length
                stacked = p.endswith("*")
                p = p.rstrip("*")
                self.columns.append(Column((n, p), (self.ln, self.lp_stack or self.lp if stacked else self.lp)))
        for position in (0, -1):
            if not self.slots[position].contacted or self.slots[position].broken:
                raise ValueError(f"{self.name}: the end slots need contacts and no break")

    def _place(self):
        first = self.slots[0]
        first.xs = [EDGE + DIFF_END]
        self.columns[0].x = round(first.xs[0] + self._contact_gap(self.columns[0]), 3)
        for index, slot in enumerate(self.slots[1:], start=1):
            before = self.columns[index - 1]
            after = self.columns[index] if index < len(self.columns) else None
            if not slot.contacted:
                after.x = round(before.x + self._gate_gap(before, after), 3)
                continue
            x = round(before.x + self._contact_gap(before), 3)
            slot.xs = [x] + ([round(x + BREAK, 3)] if slot.broken else [])
            if after:
                after.x = round(slot.xs[-1] + self._contact_gap(after), 3)
        self.width = round(_up(self.slots[-1].xs[-1] + DIFF_END + EDGE, SITE), 3)

    def _contact_gap(self, column):
        return _up(max(CONTACT_TO_GATE + column.width / 2, LI_PITCH) + self.spread)

    def _gate_gap(self, left, right):
        widest = max(left.width, right.width)
        return _up(max(left.width / 2 + right.width / 2 + POLY_SPACE, PAD_HALF[0] + POLY_SPACE + widest / 2,
                       2 * PAD_HALF[0] + POLY_SPACE))

    def _devices(self):
        names = count(1)
        self.internal = {}
        kinds = ("n", "p")
        for row in (0, 1):
            for index, column in enumerate(self.columns):
                gate = column.gates[row]
                if gate == ".":
                    continue
                left = self._side_net(row, index, -1)
                right = self._side_net(row, index, 1)
                if "." in (left, right):
                    raise ValueError(f"{self.name}: gate {gate} in row {kinds[row]} has no diffusion beside it")
                w = (self.wn, self.wp)[row]
                l = column.lengths[row]
                ad = round(w * (CONTACT_TO_GATE + HALF), 4)
                pd = round(2 * (w + CONTACT_TO_GATE + HALF), 4)
                device = Device(f"M{kinds[row].upper()}{next(names)}", tech.MODEL[kinds[row]], right, gate, left,
                                BODIES[row], w, l, ad, ad, pd, pd)
                self.devices.append(device)

    def _side_net(self, row, index, direction):
        slot_index = index if direction < 0 else index + 1
        slot = self.slots[slot_index]
        token = slot.tokens[row]
        if token == "~":
            key = (row, slot_index)
            if key not in self.internal:
                self.internal[key] = f"{'NP'[row]}_{slot_index}"
            return self.internal[key]
        if "|" in token:
            # the slot left of a gate gives it the net after the break, the slot right of it the net before
            return token.split("|")[1 if direction < 0 else 0]
        return token

    def terminals(self):
        """Each routed net's terminals as (kind, x): n and p contacts, shared gate pads g, split pads gn and gp."""
        nets = {}
        for slot in self.slots:
            for position, x in enumerate(slot.xs):
                for row, kind in ((0, "n"), (1, "p")):
                    net = slot.nets(row, position)
                    if net in ("~", ".") or net in RAILS:
                        continue
                    if "|" not in slot.tokens[row] and position == 1:
                        continue
                    nets.setdefault(net, []).append((kind, x))
        for column in self.columns:
            n, p = column.gates
            if n == p or "." in (n, p):
                nets.setdefault(p if n == "." else n, []).append(("g", column.x))
                continue
            nets.setdefault(n, []).append(("gn", column.x))
            nets.setdefault(p, []).append(("gp", column.x))
        return nets

    def _route(self):
        nets = self.terminals()
        pins = set(self.inputs) | set(self.outputs) | set(self.extra_ports)
        for net in pins:
            if net not in nets and net not in RAILS:
                raise ValueError(f"{self.name}: port {net} reaches no device")
        self.nets = nets
        self.grid = Grid(self)
        spans = {net: max(x for _, x in t) - min(x for _, x in t) for net, t in nets.items()}
        order = sorted(nets, key=lambda net: (-spans[net], net))
        shuffle = random.Random(1)
        for attempt in range(ATTEMPTS):
            self.grid.clear()
            failed = next((net for net in order if not self.grid.route(net, nets[net], net in pins)), None)
            if failed is None:
                break
            # The net that found no way goes first next time, and every tenth try starts from a
            # shuffled order, since moving one net forward can cycle.
            order.remove(failed)
            order.insert(0, failed)
            if attempt % 10 == 9:
                shuffle.shuffle(order)
        else:
            raise RoutingError(f"{self.name}: {failed} finds no way after {ATTEMPTS} orders of the nets")
        self.routes = self.grid.owned

    def _draw(self):
        lay, w = self.layout, self.width
        self._frame()
        lay.paint("pwell", Rect(0, 0, w, NWELL_BOTTOM - 0.35))
        # Implants and the lvt marker span the whole cell, as the hd cells' do, so that
        # neighbours in a row and the flipped row above merge with them.
        lay.hint("NSDM", Rect(0, -WELL_OVERHANG, w, N_IMPLANT_TOP))
        lay.hint("PSDM", Rect(0, P_IMPLANT_BOTTOM, w, HEIGHT + WELL_OVERHANG))
        lay.hint("LVTN", Rect(0, -WELL_OVERHANG, w, HEIGHT + WELL_OVERHANG))
        self._diffusions()
        self._gates()
        self._nets()
        for rail, y in (("VGND", 0.0), ("VPWR", HEIGHT)):
            lay.label(rail, "m1", Rect(SITE / 2 - HALF, y - HALF, SITE / 2 + HALF, y + HALF), self.ports.index(rail) + 1)
        lay.label("VPB", "nwell", Rect(SITE / 2 - HALF, HEIGHT - HALF, SITE / 2 + HALF, HEIGHT + HALF),
                  self.ports.index("VPB") + 1)
        lay.label("VNB", "pwell", Rect(SITE / 2 - HALF, 0.0, SITE / 2 + HALF, HALF), self.ports.index("VNB") + 1)

    def _row_box(self, row):
        return (N_BOTTOM, self.n_top) if row == 0 else (self.p_bottom, P_TOP)

    def _diffusions(self):
        lay = self.layout
        for row, layer in ((0, "ndiff"), (1, "pdiff")):
            y0, y1 = self._row_box(row)
            start = None
            for index, slot in enumerate(self.slots):
                token = slot.tokens[row]
                if token == ".":
                    continue
                if start is None:
                    if not slot.xs or token == "~":
                        raise ValueError(f"{self.name}: a diffusion of row {'np'[row]} starts without a contact")
                    start = slot.xs[0] - DIFF_END
                if "|" in token:
                    lay.paint(layer, Rect(round(start, 3), y0, round(slot.xs[0] + DIFF_END, 3), y1))
                    start = slot.xs[1] - DIFF_END
                if index == len(self.slots) - 1 or self.columns[index].gates[row] == ".":
                    if not slot.xs or token == "~":
                        raise ValueError(f"{self.name}: a diffusion of row {'np'[row]} ends without a contact")
                    lay.paint(layer, Rect(round(start, 3), y0, round(slot.xs[-1] + DIFF_END, 3), y1))
                    start = None
        for slot in self.slots:
            for position, x in enumerate(slot.xs):
                for row, contact in ((0, "ndc"), (1, "pdc")):
                    net = slot.nets(row, position)
                    if net in ("~", "."):
                        continue
                    if "|" not in slot.tokens[row] and position == 1:
                        continue
                    y0, y1 = self._row_box(row)
                    low, high = self._contact_li(row)
                    lay.paint(contact, Rect(x - HALF, low + 0.08, x + HALF, high - 0.08))
                    if net == "VGND":
                        low = 0.0
                    if net == "VPWR":
                        high = HEIGHT
                    self._paint(net, "li", Rect(x - LI_HALF, low, x + LI_HALF, high))

    def _contact_li(self, row):
        """Local interconnect over a contact column, 0.08 um beyond a contact that is as tall as its cuts.

        A contact as tall as the diffusion would bring its local interconnect
        within 0.17 um of the rail's, so the cuts keep to the rail's far side.
        """
        y0, y1 = self._row_box(row)
        if row == 0:
            low, high = max(y0 + CONTACT_INSET, LI_RAIL_HALF + LI_SPACE + 0.08), y1 - CONTACT_INSET
        else:
            low, high = y0 + CONTACT_INSET, min(y1 - CONTACT_INSET, HEIGHT - LI_RAIL_HALF - LI_SPACE - 0.08)
        cuts = int((high - low + CUT_PITCH - CUT + 1e-9) // CUT_PITCH)
        span = cuts * CUT_PITCH - (CUT_PITCH - CUT)
        if row == 0:
            return round(low - 0.08, 3), round(low + span + 0.08, 3)
        return round(high - span - 0.08, 3), round(high + 0.08, 3)

    def _gates(self):
        lay = self.layout
        for column in self.columns:
            x = column.x
            for row, device in ((0, "nfetlvt"), (1, "pfetlvt")):
                if column.gates[row] == ".":
                    continue
                half = column.lengths[row] / 2
                y0, y1 = self._row_box(row)
                lay.paint(device, Rect(x - half, y0, x + half, y1))
                lay.paint("poly", Rect(x - half, y0 - ENDCAP, x + half, y0))
                lay.paint("poly", Rect(x - half, y1, x + half, y1 + ENDCAP))
            n, p = column.gates
            strip = min(length for gate, length in zip(column.gates, column.lengths) if gate != ".") / 2
            low, high = self.n_top + ENDCAP, self.p_bottom - ENDCAP
            if n == p or "." in (n, p):
                rows = tuple(row for row in (0, 1) if column.gates[row] != ".")
                y = TRACKS[self._pad(p if n == "." else n, x, rows)]
                lay.paint("poly", Rect(x - strip, low if n != "." else y, x + strip, high if p != "." else y))
                continue
            lay.paint("poly", Rect(x - strip, low, x + strip, TRACKS[self._pad(n, x, (0,))]))
            lay.paint("poly", Rect(x - strip, TRACKS[self._pad(p, x, (1,))], x + strip, high))

    def _pad(self, net, x, rows=(0, 1)):
        track = self.grid.pads[(net, round(x, 3))]
        lay, y = self.layout, TRACKS[track]
        low, high = y - PAD_HALF[1], y + PAD_HALF[1]
        # a gap under the poly spacing between the pad and its own endcap would leave a notch
        if 1 in rows and 0 < self.p_bottom - ENDCAP - high < POLY_SPACE:
            high = self.p_bottom - ENDCAP
        if 0 in rows and 0 < low - self.n_top - ENDCAP < POLY_SPACE:
            low = self.n_top + ENDCAP
        lay.paint("poly", Rect(x - PAD_HALF[0], low, x + PAD_HALF[0], high))
        self._paint(net, "li", Rect(x - LI_PAD[0], y - LI_PAD[1], x + LI_PAD[0], y + LI_PAD[1]))
        lay.paint("pc", Rect(x - HALF, y - HALF, x + HALF, y + HALF))
        return track

    def _nets(self):
        lay, grid = self.layout, self.grid
        pins = set(self.inputs) | set(self.outputs) | set(self.extra_ports)
        for net in sorted(grid.owned):
            shapes = {"li": [], "m1": [], "m2": []}
            for layer, i, t in sorted(grid.owned[net]):
                x, y = grid.xs[i], TRACKS[t]
                if layer == "li" and (t in (0, len(TRACKS) - 1) or (net, round(x, 3)) in grid.pads):
                    continue
                half = {"li": (LI_HALF, LI_HALF), "m1": (M1_END, M1_HALF), "m2": (M2_HALF, M2_HALF)}[layer]
                if layer in ("m1", "m2") and (i, t) in grid.vias[net]["via1"]:
                    half = VIA_PAD
                elif layer == "m1" and not any(edge[0] == "m1" and (i, t) in edge[1:] for edge in grid.edges[net]):
                    # a lone landing grows to the metal 1 minimum area
                    if t not in BAND:
                        raise RoutingError(f"{self.name}: {net} has a lone metal 1 landing beside a rail")
                    half = M1_LANDING
                shapes[layer].append(self._paint(net, layer, Rect(x - half[0], y - half[1], x + half[0], y + half[1])))
            for layer, (i0, t0), (i1, t1) in sorted(grid.edges[net]):
                width = {"li": LI_HALF, "m1": M1_HALF, "m2": M2_HALF}[layer]
                if layer == "m1" and t0 != t1:
                    # a jog as wide as the landings leaves no notch beside it
                    width = M1_END
                x0, x1 = sorted((grid.xs[i0], grid.xs[i1]))
                y0, y1 = sorted((TRACKS[t0], TRACKS[t1]))
                if t0 == t1:
                    rect = Rect(x0, y0 - width, x1, y0 + width)
                else:
                    reach = M1_HALF if layer == "m1" else width
                    low = y0 - reach
                    if layer == "li" and min(t0, t1) == 0:
                        low = self._contact_li(0)[1] - 0.01
                    high = y1 + reach
                    if layer == "li" and max(t0, t1) == len(TRACKS) - 1:
                        high = self._contact_li(1)[0] + 0.01
                    rect = Rect(x0 - width, low, x0 + width, high)
                shapes[layer].append(self._paint(net, layer, rect))
            for i, t in sorted(grid.vias[net]["mcon"]):
                x, y = grid.xs[i], TRACKS[t]
                lay.paint("mcon", Rect(x - HALF, y - HALF, x + HALF, y + HALF))
            for i, t in sorted(grid.vias[net]["via1"]):
                x, y = grid.xs[i], TRACKS[t]
                lay.paint("via1", Rect(x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF))
            if net in pins:
                layer = "m1" if shapes["m1"] else "li"
                pads = [rect for layer_, rect in self.net_shapes[net] if layer_ == layer]
                lay.label(net, layer, (shapes[layer] or pads)[0], self.ports.index(net) + 1)


class Grid:
    """Routing nodes at every contact and gate column on the five tracks, in li, metal 1 and metal 2."""

    LAYERS = ("li", "m1", "m2")
    # cost of a micrometre on each layer, and of each via
    COST = {"li": 1.0, "m1": 1.6, "m2": 5.0}
    VIA_COST = {"mcon": 0.6, "via1": 2.0}
    # nodes of two nets on one track of metal keep this far apart
    NEAR = {"m1": M1_LANDING[0] + VIA_PAD[0] + M1_SPACE + 0.005, "m2": 2 * VIA_PAD[0] + M1_SPACE}

    def __init__(self, cell):
        self.cell = cell
        xs = set()
        for slot in cell.slots:
            xs.update(round(x, 3) for x in slot.xs)
        xs.update(round(column.x, 3) for column in cell.columns)
        self.xs = sorted(xs)
        self.index = {x: i for i, x in enumerate(self.xs)}
        # contact nodes at the outer tracks, with the net that owns each
        self.fixed = {}
        for slot in cell.slots:
            for position, x in enumerate(slot.xs):
                for row, track in ((0, 0), (1, len(TRACKS) - 1)):
                    net = slot.nets(row, position)
                    if net in ("~", ".") or ("|" not in slot.tokens[row] and position == 1):
                        continue
                    i = self.index[round(x, 3)]
                    self.fixed[("li", i, track)] = net
                    # a tall contact's local interconnect comes too near a track between the rows
                    low, high = cell._contact_li(row)
                    for band in BAND:
                        if row == 0 and TRACKS[band] - LI_HALF < high + LI_SPACE - 1e-9 or \
                                row == 1 and TRACKS[band] + LI_HALF > low - LI_SPACE + 1e-9:
                            self.fixed[("li", i, band)] = net
        self.clear()

    def clear(self):
        self.owner = dict(self.fixed)
        self.owned, self.edges, self.vias, self.pads = {}, {}, {}, {}

    def _free(self, node, net):
        layer, i, t = node
        holder = self.owner.get(node)
        if holder is not None:
            return holder == net
        if layer == "li" and t in (0, len(TRACKS) - 1):
            return False
        if layer == "m2" and t not in BAND:
            return False
        if layer in self.NEAR:
            x = self.xs[i]
            for j in range(len(self.xs)):
                if j != i and abs(self.xs[j] - x) < self.NEAR[layer] - 1e-9:
                    other = self.owner.get((layer, j, t))
                    if other is not None and other != net:
                        return False
        return True

    def _neighbours(self, node, net):
        layer, i, t = node
        steps = []
        for j in (i - 1, i + 1):
            if 0 <= j < len(self.xs) and not (layer == "li" and t not in BAND):
                steps.append(((layer, j, t), abs(self.xs[j] - self.xs[i]) * self.COST[layer], None))
        for u in (t - 1, t + 1):
            if 0 <= u < len(TRACKS):
                steps.append(((layer, i, u), abs(TRACKS[u] - TRACKS[t]) * self.COST[layer], None))
        level = self.LAYERS.index(layer)
        for other, via in ((level - 1, "mcon" if level == 1 else "via1"), (level + 1, "mcon" if level == 0 else "via1")):
            if 0 <= other < len(self.LAYERS):
                steps.append(((self.LAYERS[other], i, t), self.VIA_COST[via], via))
        return [(node_, cost) for node_, cost, _ in steps if self._free(node_, net)]

    def _targets(self, net, terminal):
        """The nodes that reach one terminal: its contact node, or a gate contact on any track that it allows."""
        kind, x = terminal
        if kind == "land":
            return [("m1", i, t) for i in range(len(self.xs)) for t in BAND]
        i = self.index[round(x, 3)]
        if kind == "n":
            return [("li", i, 0)]
        if kind == "p":
            return [("li", i, len(TRACKS) - 1)]
        tracks = list(self.cell.pad_tracks)
        if kind in ("gn", "gp"):
            column = next(c for c in self.cell.columns if abs(c.x - x) < 1e-6)
            other = column.gates[1] if kind == "gn" else column.gates[0]
            placed = self.pads.get((other, round(x, 3)))
            if kind == "gn":
                tracks = [t for t in tracks if t + 2 <= max(self.cell.pad_tracks)
                          and (placed is None or t + 2 <= placed)]
            else:
                tracks = [t for t in tracks if t - 2 >= min(self.cell.pad_tracks)
                          and (placed is None or t - 2 >= placed)]
        return [("li", i, t) for t in tracks]

    def route(self, net, terminals, pin):
        """Grow the net's tree terminal by terminal; False where one cannot be reached."""
        import heapq

        self.owned[net], self.edges[net], self.vias[net] = set(), set(), {"mcon": set(), "via1": set()}
        cost = dict(self.COST)
        if pin:
            # a port prefers metal 1, where the router can land on it from above
            cost["m1"] = 0.9 * self.COST["li"]
        remaining = list(terminals)
        if pin:
            # a port ends on a metal 1 landing, where the router can reach it from above
            remaining.append(("land", None))
        first = remaining.pop(0)
        sources = [node for node in self._targets(net, first) if self._free(node, net)]
        if not sources:
            return False
        if not remaining:
            self._claim(net, [sources[0]], first)
            return True
        tree = None
        while remaining:
            if remaining == [("land", None)] and tree is not None and any(node[0] == "m1" for node in tree):
                break
            goals = {}
            for terminal in remaining:
                for node in self._targets(net, terminal):
                    if self._free(node, net):
                        goals[node] = terminal
            starts = tree if tree is not None else {node: first for node in sources}
            queue = [(0.0, node) for node in starts]
            heapq.heapify(queue)
            best, back = {node: 0.0 for node in starts}, {}
            found = None
            while queue:
                distance, node = heapq.heappop(queue)
                if distance > best.get(node, float("inf")) + 1e-12:
                    continue
                if node in goals:
                    found = node
                    break
                for step, weight in self._neighbours(node, net):
                    if step[0] != node[0] and step[1:] == node[1:]:
                        weight = weight
                    elif pin and step[0] == "m1":
                        weight = weight / self.COST["m1"] * cost["m1"]
                    total = distance + weight
                    if total < best.get(step, float("inf")) - 1e-12:
                        best[step], back[step] = total, node
                        heapq.heappush(queue, (total, step))
            if found is None:
                return False
            path = [found]
            while path[-1] in back:
                path.append(back[path[-1]])
            terminal = goals[found]
            if tree is None:
                self._claim(net, [path[-1]], first)
                tree = {}
            self._claim(net, path, terminal)
            for node in self.owned[net]:
                tree[node] = True
            remaining.remove(terminal)
        return True

    def _claim(self, net, path, terminal):
        for node in path:
            self.owner[node] = net
            self.owned[net].add(node)
        for a, b in zip(path, path[1:]):
            if a[0] == b[0]:
                self.edges[net].add((a[0], a[1:], b[1:]) if a[1:] < b[1:] else (a[0], b[1:], a[1:]))
            else:
                low = min(self.LAYERS.index(a[0]), self.LAYERS.index(b[0]))
                self.vias[net]["mcon" if low == 0 else "via1"].add(a[1:])
        kind, x = terminal
        if kind in ("g", "gn", "gp"):
            end = path[0] if path[0][1] == self.index[round(x, 3)] and path[0][0] == "li" else path[-1]
            if (net, round(x, 3)) not in self.pads:
                self.pads[(net, round(x, 3))] = end[2]



# the regulator's cell set: PMOS lengths from the sizing study in the logic cell datasheet
SIZES = {
    "lvt_inverter_1": {},
    "lvt_inverter_2": {},
    "lvt_nand2": {},
    "lvt_nor2": {},
    "lvt_mux2": {},
    "lvt_flop": {},
    "lvt_clock_gate": {},
    "lvt_isolate_low": {},
    "lvt_isolate_high": {},
    "lvt_footer": {"wn": 0.65, "fingers": 4},
}

# token rows of each cell, NMOS row first
ROWS = {
    "lvt_inverter_1": ("VGND A Y", "VPWR A Y"),
    "lvt_inverter_2": ("VGND A Y A VGND", "VPWR A Y A VPWR"),
    "lvt_nand2": ("VGND A ~ B Y", "VPWR A Y B VPWR"),
    "lvt_nor2": ("VGND A Y B VGND", "VPWR A* ~ B* Y"),
    "lvt_mux2": ("SB S VGND SB ~ A0 M A1 ~ S VGND M Y",
                 "SB S VPWR SB* PB|PA A0* M A1* PB|PA S* VPWR M Y"),
    # Clocked inverters in, NAND-shaped clocked feedback with the reset, in
    # the master and the slave. The clock devices of the input and the
    # feedback of each latch share columns, so no column splits its gate.
    "lvt_flop": ("CKB CLK VGND CKB ~ D X Y ~ RESET_B ~ CLK VGND X Y|VGND CLK ~ Y Z Q ~ RESET_B ~ CKB VGND Z Q",
                 "CKB CLK VPWR|PM2 CKB* X D* PM1|VPWR Y* PM2 RESET_B* VPWR CLK* PM1|VPWR X Y|PS2 CLK* Z Y* PS1|VPWR "
                 "Q* PS2 RESET_B* VPWR CKB* PS1|VPWR Z Q"),
    "lvt_clock_gate": ("CKB CLK VGND CKB ~ EN LB L ~ CLK VGND LB L|GN L ~ CLK VGND GN GCLK",
                       "CKB CLK VPWR CKB* PA|PB EN* LB L* PA|PB CLK* VPWR LB L|VPWR L GN CLK VPWR GN GCLK"),
    "lvt_isolate_low": ("X A ~ EN VGND X Y", "VPWR A X EN VPWR X Y"),
    "lvt_isolate_high": ("ENB EN VGND ENB Z A VGND Z Y", "ENB EN VPWR ENB* ~ A* Z|VPWR Z Y"),
}

PINS = {
    "lvt_inverter_1": (("A",), ("Y",)),
    "lvt_inverter_2": (("A",), ("Y",)),
    "lvt_nand2": (("A", "B"), ("Y",)),
    "lvt_nor2": (("A", "B"), ("Y",)),
    "lvt_mux2": (("A0", "A1", "S"), ("Y",)),
    "lvt_flop": (("CLK", "D", "RESET_B"), ("Q",)),
    "lvt_clock_gate": (("CLK", "EN"), ("GCLK",)),
    "lvt_isolate_low": (("A", "EN"), ("Y",)),
    "lvt_isolate_high": (("A", "EN"), ("Y",)),
    "lvt_footer": (("ON",), ()),
}

# Liberty-style functions; the flop and the clock gate are described by their groups
FUNCTIONS = {
    "lvt_inverter_1": {"Y": "!A"},
    "lvt_inverter_2": {"Y": "!A"},
    "lvt_nand2": {"Y": "!(A&B)"},
    "lvt_nor2": {"Y": "!(A|B)"},
    "lvt_mux2": {"Y": "(A0&!S)|(A1&S)"},
    "lvt_flop": {"Q": "IQ"},
    "lvt_clock_gate": {"GCLK": "CLK&IQ"},
    "lvt_isolate_low": {"Y": "A&EN"},
    "lvt_isolate_high": {"Y": "A|!EN"},
    "lvt_footer": {},
}

TAP = "lvt_tap"
NAMES = list(ROWS) + ["lvt_footer", TAP]


def footer_rows(fingers):
    """The footer's NMOS fingers between the virtual ground rail and VSS; the PMOS row stays empty."""
    if not isinstance(fingers, int) or fingers < 1:
        raise RuleError("lvt_footer.fingers", fingers, "finger count", "a whole number of fingers, 1 or more")
    n = ["VGND"]
    for finger in range(fingers):
        n += ["ON", "VSS" if finger % 2 == 0 else "VGND"]
    return " ".join(n), " ".join(["."] * len(n))


def build(name, sizes=None):
    """One cell of the set, with the sizes of SIZES unless others are given."""
    if name == TAP:
        return TapCell()
    if name not in SIZES:
        raise KeyError(f"{name} is no cell of yanlay.logic; the set is {', '.join(NAMES)}")
    size = dict(SIZES[name], **(sizes or {}))
    inputs, outputs = PINS[name]
    if name == "lvt_footer":
        rows = footer_rows(size.pop("fingers"))
        return LogicCell(name, rows, inputs, outputs, FUNCTIONS[name], extra_ports=("VSS",), **size)
    return LogicCell(name, ROWS[name], inputs, outputs, FUNCTIONS[name], **size)


@dataclass
class TapCell(Drawn):
    """Well tap to VPWR and substrate tap to VSS on a strap of its own, away from the ground rail.

    The engine's rows carry a virtual ground on their lower rail, so the
    substrate contact must not touch that rail.
    """

    name: str = TAP
    width: float = 2 * SITE
    layout: Layout = None
    devices: list = field(default_factory=list)
    net_shapes: dict = field(default_factory=dict)
    inputs: tuple = ()
    outputs: tuple = ()
    function: dict = field(default_factory=dict)

    @property
    def ports(self):
        return ["VSS", "VGND", "VPWR"]

    def __post_init__(self):
        self.layout = lay = Layout(self.name)
        w, x = self.width, self.width / 2
        self._frame()
        # substrate tap and its strap
        lay.paint("psd", Rect(x - 0.21, 0.32, x + 0.21, 0.85))
        lay.paint("psc", Rect(x - HALF, 0.42, x + HALF, 0.77))
        self._paint("VSS", "li", Rect(x - LI_HALF, 0.34, x + LI_HALF, 0.96))
        for y in (0.5, 0.86):
            lay.paint("mcon", Rect(x - HALF, y - HALF, x + HALF, y + HALF))
        strap = self._paint("VSS", "m1", Rect(0.1, 0.385, w - 0.1, 0.975))
        # well tap to the upper rail
        lay.paint("nsd", Rect(x - 0.21, 1.52, x + 0.21, 2.405))
        lay.paint("nsc", Rect(x - HALF, 1.6, x + HALF, 2.325))
        self._paint("VPWR", "li", Rect(x - LI_HALF, 1.52, x + LI_HALF, HEIGHT))
        # implants as in the kit's tap, banded so that the rows' own bands run on through the cell
        lay.hint("NSDM", Rect(0, -WELL_OVERHANG, w, 0.19))
        lay.hint("NSDM", Rect(0, 1.395, w, 2.53))
        lay.hint("PSDM", Rect(0, 0.19, w, 0.975))
        lay.hint("PSDM", Rect(0, 2.53, w, HEIGHT + WELL_OVERHANG))
        lay.label("VSS", "m1", strap, 1)
        lay.label("VGND", "m1", Rect(SITE / 2 - HALF, -HALF, SITE / 2 + HALF, HALF), 2)
        lay.label("VPWR", "m1", Rect(SITE / 2 - HALF, HEIGHT - HALF, SITE / 2 + HALF, HEIGHT + HALF), 3)



def abstract(cell):
    """The LEF abstract of a cell: its outline on the unithd site, each port's conductors, the rest as obstructions."""
    ports = cell.ports
    lines = [f"# {cell.name}: generated by yanlay.logic from the cell's layout; edit the generator, not this file",
             "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', f"MACRO {cell.name}",
             "  CLASS CORE WELLTAP ;" if cell.name == TAP else "  CLASS CORE ;",
             f"  FOREIGN {cell.name} ;", "  ORIGIN 0 0 ;", f"  SIZE {cell.width:.3f} BY {HEIGHT:.3f} ;",
             "  SYMMETRY X Y R90 ;", "  SITE unithd ;"]
    layer_names = {"li": "li1", "m1": "met1", "m2": "met2"}
    inputs, outputs = set(cell.inputs), set(cell.outputs)
    for port in ports:
        if port in ("VPB", "VNB"):
            well = "nwell" if port == "VPB" else "pwell"
            shapes = [(well, rect) for layer, rect in cell.layout.shapes if layer == well]
        else:
            shapes = [(layer_names[layer], rect) for layer, rect in cell.net_shapes.get(port, []) if layer in layer_names]
        if not shapes:
            raise ValueError(f"{cell.name}: port {port} has no shape for the abstract")
        direction = "INPUT" if port in inputs else "OUTPUT" if port in outputs else "INOUT"
        use = {"VPWR": "POWER", "VPB": "POWER", "VGND": "GROUND", "VNB": "GROUND", "VSS": "GROUND"}.get(port, "SIGNAL")
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        lines += _rects(shapes)
        lines += ["    END", f"  END {port}"]
    owned = {(layer, rect) for port in ports for layer, rect in cell.net_shapes.get(port, [])}
    obstructions = [(layer_names[layer], rect) for layer, rect in cell.layout.shapes
                    if layer in layer_names and (layer, rect) not in owned]
    if obstructions:
        lines += ["  OBS"] + _rects(obstructions) + ["  END"]
    lines += [f"END {cell.name}", "END LIBRARY", ""]
    return "\n".join(lines)


def _rects(shapes):
    lines, current = [], None
    for layer, rect in sorted(shapes, key=lambda item: (item[0], item[1].y0, item[1].x0)):
        if layer != current:
            lines.append(f"      LAYER {layer} ;")
            current = layer
        lines.append(f"        RECT {rect.x0:.3f} {rect.y0:.3f} {rect.x1:.3f} {rect.y1:.3f} ;")
    return lines


def write(folder, names=None, sizes=None):
    """Each cell's Magic Tcl, schematic and abstract under folder, with one library of all the schematics."""
    from pathlib import Path
    import shutil

    from .netlist import subcircuit

    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    (folder / "lef").mkdir(parents=True)
    cells = []
    for name in names or NAMES:
        cell = build(name, (sizes or {}).get(name))
        part = folder / name
        part.mkdir()
        (part / f"{name}.tcl").write_text(cell.layout.tcl())
        text = subcircuit(name, cell.ports, cell.devices, "yanlay.logic")
        (part / f"{name}.spice").write_text(text)
        (folder / "lef" / f"{name}.lef").write_text(abstract(cell))
        cells.append((cell, text))
    library = "* every cell of yanlay.logic: generated by yanlay.logic; edit the generator, not this file\n"
    library += "\n".join(text.split("\n", 1)[1] for _, text in cells)
    (folder / "lvt_cells.spice").write_text(library)
    return [cell for cell, _ in cells]


def main(argv=None):
    import argparse

    from .build import run_magic

    parser = argparse.ArgumentParser(prog="python -m yanlay.logic")
    parser.add_argument("folder")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    for cell in write(args.folder, args.cells or None):
        run_magic(cell.name, f"{args.folder}/{cell.name}")
        print(f"{cell.name}: {cell.width:.2f} um wide, {len(cell.devices)} devices")


if __name__ == "__main__":
    main()
