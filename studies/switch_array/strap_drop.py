"""Drop across the VIN and VOUT straps of the extracted switch array at 1.5 mA.

Run from the project's root with python3 studies/switch_array/strap_drop.py after
`signoff extract signoff/ldo.toml switch_array`, which extracts the array with wiring resistance.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LOAD_MA = 1.5
# process, temperature, VIN
CORNERS = {"sf_cold": ("sf", 0, 0.665), "tt": ("tt", 27, 0.7)}
VOLTAGE = re.compile(r"^\s*([\w.#]+)\s*=\s*(\S+)\s*$")


class DropError(RuntimeError):
    pass


def deck(netlist, ports, load_ma, corner="sf_cold"):
    process, temp, vin = CORNERS[corner]
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise DropError("PDK_ROOT is not set")
    nodes = " ".join(port if port in ("VIN", "VOUT") else "0" for port in ports)
    return "\n".join([
        f"* switch array strap drop, every gate at 0 V, {load_ma} mA drawn from VOUT",
        f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {process}",
        f".include {netlist}",
        f".temp {temp}",
        f"Xdut {nodes} switch_array",
        f"Vsupply VIN 0 {vin}",
        f"Iload VOUT 0 {load_ma}m",
        ".control", "op", "print all", ".endc", ".end", ""])


def fingers(text):
    """Source and drain nodes of every finger whose gate is a port, not a tied-off dummy.

    Magic writes either diffusion first, so we tell them apart by the net's name.
    """
    found = []
    for line in text.splitlines():
        if not (line.startswith("X") and "pfet_01v8_lvt" in line):
            continue
        fields = line.split()
        if len(fields) < 6:
            raise DropError(f"cannot read the finger line {line!r}")
        first, gate, second = fields[1:4]
        if not gate.startswith("G_"):
            continue
        source, drain = sorted((first, second), key=lambda node: not node.startswith("VIN"))
        if not (source.startswith("VIN") and drain.startswith("VOUT")):
            raise DropError(f"a finger between {first} and {second} is not on VIN and VOUT")
        found.append((source.lower(), drain.lower()))
    if not found:
        raise DropError("the netlist holds no switch fingers")
    return found


def voltages(text):
    found = {}
    for line in text.splitlines():
        match = VOLTAGE.match(line)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise DropError(f"cannot read the voltage line {line!r}")
    return found


def drops(volts, nodes):
    """Each finger's drop in mV on its VIN side and on its VOUT side, against the two pins."""
    try:
        vin, vout = volts["vin"], volts["vout"]
        return [((vin - volts[f"xdut.{source}"]) * 1e3, (volts[f"xdut.{drain}"] - vout) * 1e3)
                for source, drain in nodes]
    except KeyError as missing:
        raise DropError(f"no voltage for node {missing}")


def report(found):
    worst = max(found, key=sum)
    return [f"worst finger: {sum(worst):.3f} mV ({worst[0]:.3f} mV on VIN, {worst[1]:.3f} mV on VOUT)",
            f"largest on VIN {max(one[0] for one in found):.3f} mV, "
            f"largest on VOUT {max(one[1] for one in found):.3f} mV",
            f"mean over the {len(found)} fingers {sum(map(sum, found)) / len(found):.3f} mV"]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", default=str(ROOT / "build/extracted/switch_array.spice"))
    parser.add_argument("--out", default=str(ROOT / "build/studies/switch_array/strap_drop"))
    parser.add_argument("--corner", choices=sorted(CORNERS), default="sf_cold")
    parser.add_argument("--load-ma", type=float, default=LOAD_MA)
    args = parser.parse_args(argv)
    netlist = Path(args.netlist).resolve()
    if not netlist.is_file():
        raise DropError(f"{netlist} is missing")
    text = netlist.read_text()
    header = next((line for line in text.splitlines() if line.lower().startswith(".subckt")), None)
    if header is None:
        raise DropError(f"{netlist} has no .subckt line")
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (folder / "deck.spice").write_text(deck(netlist, header.split()[2:], args.load_ma, args.corner))
    run = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True, timeout=600)
    log = run.stdout + run.stderr
    (folder / "run.txt").write_text(log)
    if run.returncode or re.search(r"^\s*error|fatal", log, re.I | re.M):
        raise DropError(f"ngspice failed in {folder}")
    volts = voltages(run.stdout)
    print(f"VOUT pin at {volts.get('vout', float('nan')):.4f} V with {args.load_ma} mA drawn, {args.corner}")
    print("\n".join(report(drops(volts, fingers(text)))))


if __name__ == "__main__":
    try:
        main()
    except DropError as error:
        sys.exit(f"strap_drop: {error}")
