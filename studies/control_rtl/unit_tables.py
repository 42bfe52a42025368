"""Current of one unit switch of the PMOS array against VOUT at each corner, for the behavioural model of
the control RTL.

Run from the project's root with python3 studies/control_rtl/unit_tables.py. It works in
build/studies/control_rtl/unit_current and writes tests/cases/control/unit_currents.vh and
studies/control_rtl/unit_currents.md.
"""

import argparse
import re
import string
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from yanlay import decks  # noqa: E402

HERE = Path(__file__).resolve().parent
DECK = HERE / "unit_current.sp"
WORK = ROOT / "build/studies/control_rtl/unit_current"
LIMITS = ROOT / "signoff/ldo.limits.toml"
INCLUDE = ROOT / "tests/cases/control/unit_currents.vh"
TABLE = HERE / "unit_currents.md"

CORNERS = ("tt", "ss", "ff_hot", "sf_cold", "fs_hot")
TABLES = ("on_per_um", "off_per_um")
POINTS = 149
STEP_V = 0.005

# array sizing
LENGTH_UM = 0.5
ARRAY_WQ = 4 * 64 + 4 * 16 + 4 * 4 + 7.75
SIZING_CORNER = "sf_cold"
SIZING_VOUT = 0.582
SIZING_CURRENT = 1.125e-3

# ngspice output
HEADER = re.compile(r"Index\s+v-sweep\s+(\S+)\s*")
RULE = re.compile(r"-{20,}\s*")
NUMBER = r"[-+]?\d\.\d+e[-+]\d+"
ROW = re.compile(rf"(\d+)\s+({NUMBER})\s+({NUMBER})\s*")


class SweepError(RuntimeError):
    """A sweep whose corners or output do not give the tables the model needs."""


def corners(limits=LIMITS):
    entries = tomllib.loads(Path(limits).read_text())["corner"]
    names = tuple(entry["name"] for entry in entries)
    if names != CORNERS:
        raise SweepError(f"{limits} lists the corners {', '.join(names)}, where the model takes {', '.join(CORNERS)}")
    return {entry["name"]: {"section": entry["process"], "temp": entry["temp"], "vin": entry["vdd"]}
            for entry in entries}


def deck(name, corner, library=None):
    return string.Template(DECK.read_text()).substitute(
        corner=name, library=library or decks.kit_library(), section=corner["section"],
        temp=f"{corner['temp']:g}", vin=f"{corner['vin']:g}")


def tables(text, names=TABLES, points=POINTS, source="the ngspice output"):
    """Each named table of a DC sweep print, as its values at 0, STEP_V, 2 STEP_V and on."""
    lines = text.splitlines()
    found = {}
    for number, line in enumerate(lines):
        header = HEADER.fullmatch(line)
        if not header:
            continue
        name = header.group(1)
        if name not in names:
            raise SweepError(f"{source} prints a table {name}, which is none of {', '.join(names)}")
        if name in found:
            raise SweepError(f"{source} prints the table {name} twice")
        found[name] = rows(lines[number + 1:], name, points, source)
    missing = [name for name in names if name not in found]
    if missing:
        raise SweepError(f"{source} has no table {', '.join(missing)}")
    return found


def rows(lines, name, points, source):
    if not lines or not RULE.fullmatch(lines[0]):
        raise SweepError(f"{source}: the header of {name} has no rule under it")
    values = []
    for index in range(points):
        if index + 1 >= len(lines):
            raise SweepError(f"{source}: the output ends before point {index} of {name}")
        line = lines[index + 1]
        row = ROW.fullmatch(line)
        if not row or int(row.group(1)) != index or abs(float(row.group(2)) - index * STEP_V) > 1e-9:
            raise SweepError(f"{source}: point {index} of {name} at {index * STEP_V:.3f} V reads {line!r}")
        values.append(float(row.group(3)))
    # Page breaks are off in the deck, so the table must end after its last point.
    after = lines[points + 1] if points + 1 < len(lines) else ""
    if after[:1].isdigit():
        raise SweepError(f"{source}: {name} goes on past its {points} points with {after!r}")
    return values


def at(values, vout):
    """Linear interpolation between the sweep points."""
    position = vout / STEP_V
    if not -1e-9 <= position <= len(values) - 1 + 1e-9:
        raise ValueError(f"{vout} V lies outside the sweep of 0 to {(len(values) - 1) * STEP_V:.3f} V")
    index = min(int(position), len(values) - 2)
    fraction = position - index
    return values[index] + fraction * (values[index + 1] - values[index])


def unit_width(sweeps):
    """Wq in um, to 0.01 um, that makes the whole array carry SIZING_CURRENT at the sizing corner."""
    per_um = at(sweeps[SIZING_CORNER]["on_per_um"], SIZING_VOUT)
    if per_um <= 0:
        raise SweepError(f"the switch at {SIZING_CORNER} carries {per_um:.3e} A/um at {SIZING_VOUT} V")
    return round(SIZING_CURRENT / (ARRAY_WQ * per_um), 2)


def sweep(work=WORK, limits=LIMITS):
    found = corners(limits)
    library = decks.kit_library()
    if not library.is_file():
        raise SweepError(f"there is no kit library at {library}, so PDK_ROOT is not set to the kit")

    def one(name):
        folder = Path(work) / name
        return tables(decks.ngspice(folder, deck(name, found[name], library)), source=folder / "run.log")

    with ThreadPoolExecutor(len(CORNERS)) as pool:
        return found, dict(zip(CORNERS, pool.map(one, CORNERS)))


def include(found, sweeps, width):
    lines = [
        "// Generated by studies/control_rtl/unit_tables.py from ngspice runs of unit_current.sp. Do not edit.",
        f"localparam integer UNIT_CORNERS = {len(CORNERS)};",
        f"localparam integer UNIT_POINTS = {POINTS};",
        f"localparam real UNIT_STEP_V = {STEP_V};",
        f"localparam real UNIT_WQ_UM = {width:.2f};",
        f"localparam real UNIT_L_UM = {LENGTH_UM};",
        "",
        "// one switch of width Wq in uA at VOUT = i * UNIT_STEP_V, corner k at [k * UNIT_POINTS + i]",
        f"real unit_vin [0:{len(CORNERS) - 1}];",
        f"real unit_on [0:{len(CORNERS) * POINTS - 1}];",
        f"real unit_off [0:{len(CORNERS) * POINTS - 1}];",
        "",
        "initial begin",
    ]
    for k, name in enumerate(CORNERS):
        lines.append(f"  // {name}")
        lines.append(f"  unit_vin[{k}] = {found[name]['vin']:g};")
        on, off = sweeps[name]["on_per_um"], sweeps[name]["off_per_um"]
        for i in range(POINTS):
            lines.append(f"  unit_on[{k * POINTS + i}] = {on[i] * 1e6 * width:.6e};"
                         f" unit_off[{k * POINTS + i}] = {off[i] * 1e6 * width:.6e};")
    lines.append("end")
    return "\n".join(lines) + "\n"


def table(found, sweeps, width):
    lines = [
        "<!-- generated by studies/control_rtl/unit_tables.py from ngspice runs of unit_current.sp; do not edit -->",
        "# Unit switch currents",
        "",
        "The behavioural model of the switch array in the control RTL takes its currents from one DC sweep per "
        f"corner of pfet_01v8_lvt with L = {LENGTH_UM} um, W = 10 um and nf = 1, source and body on VIN. VOUT runs "
        f"from 0 to {(POINTS - 1) * STEP_V:.2f} V in {STEP_V * 1e3:.0f} mV steps, and the model interpolates "
        "linearly between the points.",
        "",
        f"We take Wq = {width:.2f} um, so that the {ARRAY_WQ:g} Wq of the whole array carry "
        f"{SIZING_CURRENT * 1e3:.3f} mA at {SIZING_CORNER} with every gate at 0 V and VOUT at {SIZING_VOUT} V. "
        "That is the middle of the sizing range of the plan (section Switch array). The array study has not yet "
        f"picked the final length and Wq, so the model keeps L = {LENGTH_UM} um, as the plan's pre-layout "
        "figures do.",
        "",
        "## One micrometre of switch",
        "",
        "The on current has the gate at 0 V and the leakage has the gate at VIN. The relative slope is "
        "-(dI/dV)/I of the on current, from the points at 0.595 and 0.605 V.",
        "",
        "| Corner | Section | Temperature | VIN | On at 0 V | On at 0.582 V | On at 0.6 V | Relative slope "
        "| Leakage at 0.6 V |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for name in CORNERS:
        corner, on, off = found[name], sweeps[name]["on_per_um"], sweeps[name]["off_per_um"]
        slope = -(at(on, 0.605) - at(on, 0.595)) / 0.010 / at(on, 0.6)
        lines.append(f"| {name} | {corner['section']} | {corner['temp']:g} °C | {corner['vin']:g} V "
                     f"| {at(on, 0) * 1e6:#.3g} uA | {at(on, SIZING_VOUT) * 1e6:#.3g} uA | {at(on, 0.6) * 1e6:#.3g} uA "
                     f"| {slope:.1f} /V | {at(off, 0.6) * 1e9:#.3g} nA |")
    lines += [
        "",
        "## Whole array",
        "",
        f"The array is {ARRAY_WQ:g} Wq = {ARRAY_WQ * width:.0f} um wide. Its current has every gate at 0 V "
        "and its leakage every gate at VIN.",
        "",
        "| Corner | Current at 0.582 V | Leakage at 0.6 V |",
        "|---|---|---|",
    ]
    for name in CORNERS:
        on, off = sweeps[name]["on_per_um"], sweeps[name]["off_per_um"]
        lines.append(f"| {name} | {at(on, SIZING_VOUT) * ARRAY_WQ * width * 1e3:.3f} mA "
                     f"| {at(off, 0.6) * ARRAY_WQ * width * 1e6:#.3g} uA |")
    return "\n".join(lines) + "\n"


def write(include_path, table_path, work=WORK):
    found, sweeps = sweep(work)
    width = unit_width(sweeps)
    for path, text in ((include_path, include(found, sweeps, width)), (table_path, table(found, sweeps, width))):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(text)
    return width


def stale(pairs):
    """The committed files of (committed, fresh) pairs that are missing or differ from their fresh copies."""
    return [committed for committed, fresh in pairs
            if not Path(committed).is_file() or Path(committed).read_text() != Path(fresh).read_text()]


def main():
    parser = argparse.ArgumentParser(description="unit switch currents for the control RTL's array model")
    parser.add_argument("--check", action="store_true",
                        help="generate into a temporary folder and fail if the committed files differ")
    arguments = parser.parse_args()
    if not arguments.check:
        width = write(INCLUDE, TABLE)
        print(f"Wq {width:.2f} um, wrote {INCLUDE.relative_to(ROOT)} and {TABLE.relative_to(ROOT)}")
        return 0
    with tempfile.TemporaryDirectory() as folder:
        fresh = Path(folder)
        write(fresh / INCLUDE.name, fresh / TABLE.name)
        differing = stale([(INCLUDE, fresh / INCLUDE.name), (TABLE, fresh / TABLE.name)])
    for path in differing:
        print(f"{path.relative_to(ROOT)} differs from a fresh generation", file=sys.stderr)
    return 1 if differing else 0


if __name__ == "__main__":
    sys.exit(main())
