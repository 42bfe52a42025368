"""Wiring capacitance on the nets of a Magic-extracted SPICE netlist."""

import argparse
import re
import sys
from decimal import Decimal, InvalidOperation
from pathlib import Path

# SPICE scale factors, in fF per unit of the number they follow
SCALE_FF = {"": Decimal("1e15"), "t": Decimal("1e27"), "g": Decimal("1e24"), "meg": Decimal("1e21"),
            "k": Decimal("1e18"), "m": Decimal("1e12"), "u": Decimal("1e9"), "n": Decimal("1e6"),
            "p": Decimal("1e3"), "f": Decimal("1"), "a": Decimal("1e-3")}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([A-Za-z]*)")


class NetlistError(ValueError):
    pass


def femtofarads(text):
    """A SPICE capacitance such as 4.07146f or 1.18807e-15, in fF."""
    found = VALUE.fullmatch(text)
    if not found:
        raise NetlistError(f"{text!r} is not a number")
    number, suffix = found.groups()
    if suffix.lower() not in SCALE_FF:
        raise NetlistError(f"{text!r} has the unknown suffix {suffix!r}")
    try:
        return Decimal(number) * SCALE_FF[suffix.lower()]
    except InvalidOperation:
        raise NetlistError(f"{text!r} is not a number") from None


def net_caps(text, source="netlist"):
    """Total capacitance in fF on each net, keyed by the net's name in lower case.

    Every capacitor counts in full on both of its nets, so a coupling capacitor adds to each side. The sums
    are Decimal, so that a net exactly at a bound compares as equal to it.
    """
    totals = {}
    capacitors = 0
    cells = 0
    last_was_capacitor = False
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        where = f"{source}:{number}"
        if fields[0].startswith("+"):
            if last_was_capacitor:
                raise NetlistError(f"{where}: a capacitor line goes on over a continuation line")
            continue
        last_was_capacitor = fields[0][0] in "Cc"
        if fields[0].lower() == ".subckt":
            cells += 1
            if cells > 1:
                raise NetlistError(f"{where}: a second subcircuit; netcaps reads the netlist of one flat cell")
        if not last_was_capacitor:
            continue
        if len(fields) != 4:
            raise NetlistError(f"{where}: a capacitor line needs a name, two nets and a value, and has "
                               f"{len(fields)} fields")
        try:
            value = femtofarads(fields[3])
        except NetlistError as error:
            raise NetlistError(f"{where}: {error}") from None
        for net in {fields[1].lower(), fields[2].lower()}:
            totals[net] = totals.get(net, Decimal(0)) + value
        capacitors += 1
    if not capacitors:
        raise NetlistError(f"{source} has no capacitor line")
    return totals


def bound(text):
    try:
        value = Decimal(text)
    except InvalidOperation:
        value = None
    if value is None or not value.is_finite():
        raise argparse.ArgumentTypeError(f"{text!r} is not a number of fF")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m yanlay.netcaps",
                                     description="Total wiring capacitance on nets of an extracted netlist.")
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+", metavar="net")
    parser.add_argument("--max", type=bound, metavar="FF", help="fail any net above this many fF")
    args = parser.parse_args(argv)
    try:
        totals = net_caps(Path(args.netlist).read_text(), args.netlist)
    except (OSError, UnicodeDecodeError, NetlistError) as error:
        print(f"netcaps: {error}", file=sys.stderr)
        return 2
    missing = [net for net in args.nets if net.lower() not in totals]
    if missing:
        print(f"netcaps: no capacitor in {args.netlist} touches {', '.join(missing)}", file=sys.stderr)
        return 2

    for net in args.nets:
        value = totals[net.lower()]
        verdict = "" if args.max is None else " FAIL" if value > args.max else " PASS"
        print(f"{net} {value:.2f} fF{verdict}")
    if args.max is None:
        return 0
    worst = max(args.nets, key=lambda net: totals[net.lower()])
    over = totals[worst.lower()] > args.max
    print(f"{'FAIL' if over else 'PASS'} worst net {worst} {totals[worst.lower()]:.2f} fF, bound {args.max} fF")
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())
