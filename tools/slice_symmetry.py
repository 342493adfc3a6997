#!/usr/bin/env python3
"""Wiring capacitance of the first latch's internal nodes in an extracted slice.

Reads a flat SPICE netlist with parasitic capacitors (SIGNOFF_NETLIST, or the file
given), adds up every capacitor on X and on Y, couplings included, and prints
  xy_mismatch_ff = |C(X) - C(Y)| in fF
with the two totals on a line of their own. Exits 1 when either node is missing or
a capacitor's value cannot be read.
"""
import os
import re
import sys

NAMES = {"x": "x", "y": "y", "xl1_x": "x", "xl1_y": "y"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18, "": 1.0}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)")


class NetlistError(Exception):
    pass


def farads(word, line_number):
    match = VALUE.fullmatch(word)
    suffix = match and match.group(2).lower()
    if not match or (suffix and suffix[0] not in SCALE) or suffix.startswith("meg"):
        raise NetlistError(f"line {line_number}: cannot read the capacitance {word!r}")
    return float(match.group(1)) * SCALE[suffix[:1]]


def totals(path):
    found = {"x": 0.0, "y": 0.0}
    seen = set()
    with open(path) as netlist:
        for number, line in enumerate(netlist, 1):
            words = line.split()
            if not words or not words[0].lower().startswith("c"):
                continue
            if len(words) < 4:
                raise NetlistError(f"line {number}: a capacitor needs two nodes and a value")
            nodes = [NAMES.get(net.lower()) for net in words[1:3]]
            if not any(nodes):
                continue
            value = farads(words[3], number)
            for node in nodes:
                if node:
                    found[node] += value
                    seen.add(node)
    return found, seen


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_NETLIST", "")
    if not path or not os.path.exists(path):
        sys.exit("slice_symmetry: no netlist (give a file or set SIGNOFF_NETLIST)")
    try:
        found, seen = totals(path)
    except NetlistError as error:
        sys.exit(f"slice_symmetry: {path}: {error}")
    if seen != {"x", "y"}:
        sys.exit(f"slice_symmetry: no capacitance on {' and '.join(sorted({'x', 'y'} - seen))} in {path}")
    x, y = found["x"] * 1e15, found["y"] * 1e15
    print(f"slice_symmetry: X {x:.3f} fF, Y {y:.3f} fF of wiring")
    print(f"xy_mismatch_ff = {abs(x - y):.4f}")


if __name__ == "__main__":
    main()
