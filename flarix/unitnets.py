"""Wiring capacitance of the six sampling-unit nets, read from the extracted core."""

import argparse
import os
import re
import sys
from pathlib import Path

UNITS = [f"unit{index}" for index in range(6)]
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", re.IGNORECASE)


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise NetlistError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


def subcircuit(text, name):
    """The lines of one subcircuit, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(rf"(?ims)^\.subckt\s+{name}\b[^\n]*\n(.*?)^\.ends\b", joined)
    if not found:
        raise NetlistError(f"no subcircuit {name} in the netlist")
    return [line.split() for line in found[1].splitlines() if line.strip() and not line.startswith("*")]


def wiring(text, cell="flarix_core", nets=UNITS):
    """Total capacitance in farads of the plain capacitors on each net, to ground and to other nets."""
    totals = dict.fromkeys(nets, 0.0)
    for words in subcircuit(text, cell):
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise NetlistError(f"the capacitor line {' '.join(words)!r} has no value")
        farads = value(words[3].removeprefix("c=").removeprefix("C="))
        for net in {*words[1:3]}:
            if net in totals:
                totals[net] += farads
    devices = {net: sum(net in words[1:-1] for words in subcircuit(text, cell) if words[0].lower().startswith("x")) for net in nets}
    if missing := [net for net, count in devices.items() if count == 0]:
        raise NetlistError(f"no device reaches {', '.join(missing)}, so the netlist is not the core's")
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m flarix.unitnets")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    arguments = parser.parse_args(argv)
    try:
        if not arguments.netlist:
            raise NetlistError("no netlist given and SIGNOFF_NETLIST not set")
        path = Path(arguments.netlist)
        if not path.is_file():
            raise NetlistError(f"{path}: no such netlist")
        totals = wiring(path.read_text())
    except NetlistError as error:
        print(f"Error: unitnets: {error}", file=sys.stderr)
        return 1
    for net, farads in totals.items():
        print(f"{net}_ff = {farads * 1e15:.3f}")
    print(f"unit_wiring_max_ff = {max(totals.values()) * 1e15:.3f}")
    print(f"unit_wiring_spread_ff = {(max(totals.values()) - min(totals.values())) * 1e15:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
