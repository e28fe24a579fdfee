#!/usr/bin/env python3
"""Wiring capacitance of nets in an extracted netlist, and the tank capacitance that a frequency
shift implies."""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from fumelo.netlist import spice_number  # noqa: E402


def farads(text):
    try:
        return spice_number(text)
    except ValueError:
        raise ValueError(f"{text!r} is not a capacitance") from None


def capacitors(text):
    """(net, net, farads) of every capacitor card, continuation lines joined."""
    cards = []
    for line in text.splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    found = []
    for card in cards:
        fields = card.split()
        if not fields or not fields[0].lower().startswith("c"):
            continue
        if len(fields) < 4:
            raise ValueError(f"unreadable capacitor: {card}")
        found.append((fields[1], fields[2], farads(fields[3])))
    return found


def net_totals(text):
    """Each net's sum of wiring capacitance to every other net, in farads."""
    totals = {}
    for first, second, value in capacitors(text):
        for net in {first, second}:
            totals[net] = totals.get(net, 0.0) + value
    return totals


def coupling(text, net):
    """Capacitance from net to each other net, in farads."""
    to = {}
    for first, second, value in capacitors(text):
        if net in (first, second) and first != second:
            other = second if first == net else first
            to[other] = to.get(other, 0.0) + value
    return to


def tank_shift(f_before, f_after, inductance):
    """Capacitance added to a tank of the given inductance when its frequency moves from f_before
    to f_after, in farads; negative when the frequency rises."""
    if min(f_before, f_after, inductance) <= 0:
        raise ValueError("frequencies and inductance must be positive")
    return (1 / (2 * math.pi * f_after) ** 2 - 1 / (2 * math.pi * f_before) ** 2) / inductance


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+")
    parser.add_argument("--coupling", action="store_true", help="also each net's capacitance to every other net")
    args = parser.parse_args(argv)
    path = Path(args.netlist)
    if not path.is_file():
        raise SystemExit(f"net_capacitance: no netlist {path}")
    text = path.read_text(errors="replace")
    totals = net_totals(text)
    if not totals:
        raise SystemExit(f"net_capacitance: {path} holds no capacitor")
    print(f"wiring_ff = {sum(value for _, _, value in capacitors(text)) * 1e15:.2f}")
    for net in args.nets:
        if net not in totals:
            raise SystemExit(f"net_capacitance: {path} has no capacitance on {net}")
        print(f"{net}_ff = {totals[net] * 1e15:.2f}")
        if args.coupling:
            for other, value in sorted(coupling(text, net).items(), key=lambda item: -item[1]):
                if value >= 0.5e-15:
                    print(f"  {other} {value * 1e15:.2f}")


if __name__ == "__main__":
    sys.exit(main())
