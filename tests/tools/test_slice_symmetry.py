#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "..", "tools", "slice_symmetry.py")
TMP = tempfile.mkdtemp(prefix="symmetry_tests_")


def run(text):
    path = os.path.join(TMP, "slice.spice")
    with open(path, "w") as netlist:
        netlist.write(text)
    done = subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)
    found = re.search(r"^xy_mismatch_ff = (\S+)$", done.stdout, re.M)
    return done.returncode, float(found.group(1)) if found else None, done.stderr


def test_known_mismatch_both_orders():
    """3 fF on X against 2 fF on Y reads 1 fF, and so does the mirror."""
    assert run("* x\nC1 X VSS 3e-15\nC2 Y VSS 2e-15\n")[:2] == (0, 1.0)
    assert run("* x\nC1 X VSS 2e-15\nC2 Y VSS 3e-15\n")[:2] == (0, 1.0)


def test_couplings_and_suffixes():
    """A coupling counts on both of its nodes; 1.5f and 0.5e-15 are read alike."""
    rc, value, _ = run("C1 X Y 4f\nC2 X OUTP 1.5f\nC3 Y VDD 0.5e-15\nC4 OUTP OUTN 9f\n")
    assert (rc, value) == (0, 1.0), value


def test_missing_node_fails():
    rc, value, error = run("C1 X VSS 1e-15\nC2 OUTP VSS 1e-15\n")
    assert rc != 0 and value is None and "no capacitance on y" in error, error


def test_garbled_value_fails():
    rc, value, error = run("C1 X VSS 1e-15\nC2 Y VSS one\n")
    assert rc != 0 and value is None and "cannot read" in error, error
    rc, value, error = run("C1 X VSS 1e-15\nC2 Y VSS\n")
    assert rc != 0 and value is None, error


def main():
    failed = 0
    for name, test in sorted(globals().items()):
        if name.startswith("test_") and callable(test):
            try:
                test()
                print(f"  pass: {name}")
            except AssertionError as error:
                failed += 1
                print(f"  FAIL: {name}: {error}")
    print(f"slice_symmetry: {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
