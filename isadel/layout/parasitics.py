"""Net capacitance of an extracted netlist"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

SCALE = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6}


def femtofarads(value):
    match = re.fullmatch(r"([-+0-9.eE]+)([afpn]?)[fF]?", value)
    if not match:
        raise ValueError(f"capacitor value {value!r} is not a number")
    number, prefix = match.groups()
    return float(number) * SCALE[prefix.lower()] if prefix else float(number) * 1e15


def net_of(node):
    """The net of an extracted node: Magic names the pieces of a net NET__suffix"""
    return node.split("__")[0].lower()


def capacitances(text):
    """Capacitance of every net to every other net, in fF, from the C lines of a netlist"""
    found = defaultdict(lambda: defaultdict(float))
    for line in text.splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].upper().startswith("C"):
            continue
        first, second = net_of(words[1]), net_of(words[2])
        if first == second:
            continue
        value = femtofarads(words[3])
        found[first][second] += value
        found[second][first] += value
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m isadel.layout.parasitics",
                                     description="total and largest parts of the capacitance of nets")
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+")
    args = parser.parse_args(argv)

    found = capacitances(Path(args.netlist).read_text())
    missing = [net for net in args.nets if net.lower() not in found]
    if missing:
        print(f"parasitics: no capacitor on {', '.join(missing)} in {args.netlist}", file=sys.stderr)
        return 2
    for net in args.nets:
        parts = sorted(found[net.lower()].items(), key=lambda item: -item[1])
        total = sum(value for _, value in parts)
        largest = ", ".join(f"{other} {value:.2f}" for other, value in parts[:4])
        print(f"{net}: {total:.2f} fF ({largest})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
