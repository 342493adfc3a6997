# Slice configuration with its pitch as its only row

signoff/flash_slice.toml first held one row, the drawn height against the 20 um pitch.
signoff refuses such an analog configuration ("no binding row is measured by a bench"):
a size row does not count as a measurement of the circuit.

Fix: a second row on the slice alone, measured by a bench that costs no simulation.
tools/slice_symmetry.py reads the extracted netlist and prints the difference between
the wiring capacitance on X and on Y, couplings included; the row holds it under 0.1 fF,
about 0.4 mV of offset by the slice's 0.23 fF a millivolt. The planted layout fault
(tests/faults/x_trim_stub.patch) adds 1.48 fF to X and fails this row.
