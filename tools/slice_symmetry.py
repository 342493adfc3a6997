#!/usr/bin/env python3
"""Wiring capacitance of the first latch's internal nodes in an extracted slice.

Reads a flat SPICE netlist with parasitic capacitors (SIGNOFF_NETLIST, or the file
given), adds up every capacitor on X and on Y, couplings included, and prints
  xy_mismatch_ff = |C(X) - C(Y)| in fF
with the two totals on a line of their own. Exits 1 when either node is missing.
"""
import os
import sys

NAMES = {"x": "x", "y": "y", "xl1_x": "x", "xl1_y": "y"}


def totals(path):
    found = {"x": 0.0, "y": 0.0}
    seen = set()
    for line in open(path):
        words = line.split()
        if len(words) < 4 or not words[0].lower().startswith("c"):
            continue
        try:
            farads = float(words[3])
        except ValueError:
            continue
        for net in words[1:3]:
            node = NAMES.get(net.lower())
            if node:
                found[node] += farads
                seen.add(node)
    return found, seen


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_NETLIST", "")
    if not path or not os.path.exists(path):
        sys.exit("slice_symmetry: no netlist (give a file or set SIGNOFF_NETLIST)")
    found, seen = totals(path)
    if seen != {"x", "y"}:
        sys.exit(f"slice_symmetry: no capacitance on {' and '.join(sorted({'x', 'y'} - seen))} in {path}")
    x, y = found["x"] * 1e15, found["y"] * 1e15
    print(f"slice_symmetry: X {x:.3f} fF, Y {y:.3f} fF of wiring")
    print(f"xy_mismatch_ff = {abs(x - y):.4f}")


if __name__ == "__main__":
    main()
