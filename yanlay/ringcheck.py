"""Guard-ring check of built layouts, read from the GDS with KLayout.

A ptap ring is P+ tap on VSS around NMOS devices, outside every n-well. An
ntap ring is N+ tap on VIN inside the n-well that holds its PMOS devices. A
ring counts when its tap, its licon cuts, its li, its mcon cuts and its metal 1
each close into one loop around the group, with no device of another group
inside, and its tap keeps the kit's diffusion spacing from every device.

Run it with an interpreter that has the klayout module ($PYTHON_EXE here).
It needs nothing else from the project, so it runs as a plain script.
"""

import argparse
import sys
import tomllib
from pathlib import Path

import klayout.db as db

# GDS layers of the SkyWater SKY130 PDK documentation, section GDS Layers Information
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44),
    "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44),
    "m4": (71, 20), "via4": (71, 44), "m5": (72, 20),
}
STACK = ["tap", "licon", "li", "mcon", "m1", "via", "m2", "via2", "m3", "via3", "m4", "via4", "m5"]
# an n-well joins only the N+ tap in it
JOINS = [("nwell", "ntap"), ("ntap", "tap")] + list(zip(STACK, STACK[1:]))
LABELLED = ["li", "m1", "m2", "m3", "m4", "m5"]
TEXT_PURPOSES = (5, 16, 20)

RINGS = {
    "ptap": {"implant": "psdm", "in_well": False, "devices": "nmos"},
    "ntap": {"implant": "nsdm", "in_well": True, "devices": "pmos"},
}

# difftap.3 of the SkyWater SKY130 PDK documentation, section Periphery Rules
SPACING_UM = 0.27
# Cuts may sit at most this far apart along the ring. Magic's cut arrays leave up
# to 0.366 um where two sides of a ring meet (studies/ring_check/cut_gaps.py), and one
# missing licon cut leaves 0.51 um.
CUT_GAP_UM = 0.5


class RuleFileError(Exception):
    pass


def um(value, dbu):
    return f"{value * dbu:.3f}"


def place(box, dbu):
    if box.width() == 0 and box.height() == 0:
        return f"({um(box.left, dbu)}, {um(box.bottom, dbu)}) um"
    return f"({um(box.left, dbu)}, {um(box.bottom, dbu)}) to ({um(box.right, dbu)}, {um(box.top, dbu)}) um"


# rule file
def read_rules(path):
    try:
        rules = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise RuleFileError(f"{path} is missing")
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise RuleFileError(f"{path} cannot be read: {error}")
    unknown = set(rules) - {"cell"}
    if unknown:
        raise RuleFileError(f"{path}: unknown key {sorted(unknown)[0]}")
    cells = rules.get("cell")
    if not isinstance(cells, list) or not cells:
        raise RuleFileError(f"{path} lists no [[cell]]")
    for cell in cells:
        need(path, cell, {"name": str, "gds": str, "group": list}, "cell")
        if not cell["group"]:
            raise RuleFileError(f"{path}: cell {cell['name']} lists no [[cell.group]]")
        for group in cell["group"]:
            need(path, group, {"name": str, "ring": str, "net": str, "window": list}, f"cell {cell['name']} group")
            window = group["window"]
            if len(window) != 4 or not all(isinstance(value, (int, float)) for value in window) \
                    or window[0] >= window[2] or window[1] >= window[3]:
                raise RuleFileError(f"{path}: group {group['name']} of {cell['name']} needs window = [x0, y0, x1, y1] "
                                    "in um with x0 < x1 and y0 < y1")
        names = [group["name"] for group in cell["group"]]
        if len(set(names)) != len(names):
            raise RuleFileError(f"{path}: cell {cell['name']} names a group twice")
    return cells


def need(path, table, keys, what):
    if not isinstance(table, dict):
        raise RuleFileError(f"{path}: a {what} entry is not a table")
    for key, kind in keys.items():
        if not isinstance(table.get(key), kind):
            raise RuleFileError(f"{path}: {what} {table.get('name', '?')} needs {key} as a {kind.__name__}")
    unknown = set(table) - set(keys)
    if unknown:
        raise RuleFileError(f"{path}: {what} {table.get('name', '?')} has unknown key {sorted(unknown)[0]}")


# layout
class Layers:
    def __init__(self, layout, top):
        self.dbu = layout.dbu
        self.regions, self.texts = {}, {}
        for name, (layer, datatype) in LAYERS.items():
            index = layout.find_layer(layer, datatype)
            region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
            self.regions[name] = region.merged()
        for name in LABELLED:
            layer = LAYERS[name][0]
            texts = []
            for purpose in TEXT_PURPOSES:
                index = layout.find_layer(layer, purpose)
                if index is None:
                    continue
                shapes = top.begin_shapes_rec(index)
                while not shapes.at_end():
                    if shapes.shape().is_text():
                        text = shapes.shape().text.transformed(shapes.trans())
                        texts.append((text.string, text.trans.disp))
                    shapes.next()
            self.texts[name] = texts

    def __getitem__(self, name):
        return self.regions[name]

    def tap(self, ring):
        kind = RINGS[ring]
        tap = self["tap"] & self[kind["implant"]]
        return (tap & self["nwell"]) if kind["in_well"] else (tap - self["nwell"])

    def net_names(self, seed):
        """Label texts on every conductor joined to the tap polygon seed."""
        conductors = dict(self.regions, ntap=self["tap"] & self["nsdm"])
        net = {name: db.Region() for name in conductors}
        net["tap"] = db.Region(seed)
        changed = True
        while changed:
            changed = False
            for first, second in JOINS:
                for this, other in ((first, second), (second, first)):
                    reached = conductors[this].interacting(net[other])
                    if not (reached - net[this]).is_empty():
                        net[this] = (net[this] + reached).merged()
                        changed = True
        names = set()
        for name in LABELLED:
            for string, point in self.texts[name]:
                if not net[name].interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty():
                    names.add(string)
        return sorted(names)


def holes(polygon):
    return [db.Region(db.Polygon(list(polygon.each_point_hole(index)))) for index in range(polygon.holes())]


def loops_around(region, inside):
    """Polygons of region with a hole that holds all of inside, innermost hole first."""
    found = []
    for polygon in region.each_merged():
        for hole in holes(polygon):
            if (inside - hole).is_empty():
                found.append((hole.area(), polygon, hole))
    return [(polygon, hole) for _, polygon, hole in sorted(found, key=lambda one: one[0])]


def width(region):
    """Twice the deepest erosion that leaves something: the width of a band."""
    low, high = 0, 1
    while not region.sized(-high).is_empty():
        low, high = high, high * 2
    while high - low > 1:
        middle = (low + high) // 2
        if region.sized(-middle).is_empty():
            high = middle
        else:
            low = middle
    return 2 * high


def gap_place(pieces, dbu, grown=0, ring=None):
    """Where a rectangular ring drawn by these pieces is open, as the largest missing part.

    Cuts are joined by growing them, so their gap is grown back by the same amount
    and clipped to the ring, which gives the stretch of ring between two cuts.
    """
    box = pieces.bbox()
    band = width(pieces)
    if box.width() <= 2 * band or box.height() <= 2 * band:
        return place(box, dbu)
    outline = db.Region(box) - db.Region(box.enlarged(-band, -band))
    missing = list((outline - pieces).each_merged())
    if not missing:
        return place(box, dbu)
    gap = max(missing, key=lambda one: one.area()).bbox().enlarged(grown, grown)
    clipped = db.Region(gap) & db.Region(ring) if ring is not None else db.Region()
    return place(gap if clipped.is_empty() else clipped.bbox(), dbu)


class Group:
    def __init__(self, rule, dbu):
        self.name, self.ring, self.net = rule["name"], rule["ring"], rule["net"]
        x0, y0, x1, y1 = rule["window"]
        self.window = db.Box(round(x0 / dbu), round(y0 / dbu), round(x1 / dbu), round(y1 / dbu))
        self.gates = db.Region()


def check_cell(rule):
    """Lines for one cell of the rule file, and whether all of them passed."""
    name = rule["name"]
    gds = Path(rule["gds"])
    if not gds.is_file():
        return [f"{name}: FAIL GDS {gds} is missing"], False
    if gds.stat().st_size == 0:
        return [f"{name}: FAIL GDS {gds} is empty"], False
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        return [f"{name}: FAIL GDS {gds} cannot be read: {str(error).splitlines()[0]}"], False
    top = layout.cell(name)
    if top is None:
        return [f"{name}: FAIL cell {name} is not in {gds}"], False
    for group in rule["group"]:
        if group["ring"] not in RINGS:
            return [f"{name} {group['name']}: FAIL unknown ring layer {group['ring']} (ptap or ntap)"], False
    layers = Layers(layout, top)
    dbu = layers.dbu
    groups = [Group(group, dbu) for group in rule["group"]]
    gates = layers["diff"] & layers["poly"]
    if gates.is_empty():
        return [f"{name}: FAIL no device in {gds}"], False

    # every device in one group
    lines, passed = [], True
    for gate in gates.each():
        centre = gate.bbox().center()
        holders = [group for group in groups if group.window.contains(centre)]
        if len(holders) == 1:
            holders[0].gates.insert(gate)
        elif not holders:
            lines.append(f"{name}: FAIL device at {place(gate.bbox(), dbu)} is in no listed group")
            passed = False
        else:
            lines.append(f"{name}: FAIL device at {place(gate.bbox(), dbu)} lies in the windows of "
                         + " and ".join(group.name for group in holders))
            passed = False

    for group in groups:
        line = check_group(layers, group, gates - group.gates)
        passed &= line.startswith("PASS ")
        lines.append(f"{name} {group.name}: {line}")
    return lines, passed


def check_group(layers, group, others):
    dbu = layers.dbu
    kind = RINGS[group.ring]
    if group.gates.is_empty():
        return f"FAIL no device in the window {place(group.window, dbu)}"
    nmos = group.gates & layers["nsdm"]
    pmos = group.gates & layers["psdm"]
    wrong = (group.gates - nmos) if kind["devices"] == "nmos" else (group.gates - pmos)
    if not wrong.is_empty():
        return (f"FAIL device at {place(wrong.bbox(), dbu)} is not {kind['devices'].upper()}, "
                f"which a {group.ring} ring guards")
    count = group.gates.count()
    diffusion = layers["diff"].interacting(group.gates)
    span = place(diffusion.bbox(), dbu)

    # tap loop
    tap = layers.tap(group.ring)
    loops = loops_around(tap, diffusion)
    if not loops:
        other = "ntap" if group.ring == "ptap" else "ptap"
        if loops_around(layers.tap(other), diffusion):
            return f"FAIL the ring around the {count} devices at {span} is {other}, the rule asks for {group.ring}"
        # closed loops that hold none of the group are other groups' rings
        near = tap.interacting(db.Region(group.window))
        pieces = db.Region()
        for polygon in near.each_merged():
            if not polygon.holes():
                pieces.insert(polygon)
                continue
            for hole in holes(polygon):
                held = diffusion & hole
                if not held.is_empty():
                    outside = diffusion - hole
                    return f"FAIL the device at {place(outside.bbox(), dbu)} lies outside the {group.ring} ring"
        if not pieces.is_empty():
            return f"FAIL {group.ring} ring around the {count} devices at {span} is open at {gap_place(pieces, dbu)}"
        return f"FAIL no {group.ring} ring around the {count} devices at {span}"
    ring, hole = loops[0]
    ring_region = db.Region(ring)
    ring_place = place(ring.bbox(), dbu)

    # one group a ring
    stranger = others & hole
    if not stranger.is_empty():
        return f"FAIL the {group.ring} ring at {ring_place} also holds the device at {place(stranger.bbox(), dbu)}"
    if kind["in_well"]:
        well = layers["nwell"].interacting(ring_region)
        if not (diffusion - well).is_empty():
            return f"FAIL the devices at {span} are not in the n-well of the ntap ring at {ring_place}"

    # spacing to the devices
    touching = diffusion.interacting(ring_region)
    if not touching.is_empty():
        return f"FAIL the device at {place(touching.bbox(), dbu)} touches the {group.ring} ring"
    limit = round(SPACING_UM / dbu)
    near = list(ring_region.separation_check(diffusion, limit).each())
    if near:
        worst = min(near, key=lambda pair: pair.distance())
        return (f"FAIL the {group.ring} ring is {um(worst.distance(), dbu)} um from the device at "
                f"{place(worst.second.bbox(), dbu)}, under {SPACING_UM:.3f} um")

    # contacts and metal on the ring
    half_gap = round(CUT_GAP_UM / dbu / 2)
    li = layers["li"].interacting(ring_region)
    m1 = layers["m1"].interacting(li)
    licon = (layers["licon"] & ring_region).sized(half_gap).merged()
    mcon = (layers["mcon"] & li & m1).sized(half_gap).merged()
    for what, region, grown in (("licon", licon, half_gap), ("li", li, 0), ("metal 1", m1, 0), ("mcon", mcon, half_gap)):
        if not loops_around(region, group.gates):
            if region.is_empty():
                return f"FAIL the {group.ring} ring at {ring_place} has no {what}"
            gap = gap_place(region, dbu, grown, ring)
            return f"FAIL the {what} of the {group.ring} ring at {ring_place} is open at {gap}"

    # net
    names = layers.net_names(ring)
    if not names:
        return f"FAIL the {group.ring} ring at {ring_place} reaches no label, the rule asks for {group.net}"
    if names != [group.net]:
        return f"FAIL the {group.ring} ring at {ring_place} is on {' and '.join(names)}, the rule asks for {group.net}"
    return f"PASS {group.ring} ring on {group.net} at {ring_place} around {count} devices"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the guard rings of built layouts against a rule file.")
    parser.add_argument("rules", help="TOML rule file; GDS paths in it are relative to the current folder")
    args = parser.parse_args(argv)
    try:
        cells = read_rules(args.rules)
    except RuleFileError as error:
        print(f"rings: FAIL {error}")
        return 2
    passed = True
    for cell in cells:
        lines, ok = check_cell(cell)
        print("\n".join(lines))
        passed &= ok
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
