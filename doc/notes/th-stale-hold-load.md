# Stale hold-node load in th_settle

th_settle loaded each held node with 0.35 pF and 128 fF of wire, an estimate made before
the slice had its present chopper and first latch. A schematic slice at track phase
loads VHP with 69 fF at tt (54 to 70 fF over the input range and the three corners), and
the drawn slice adds about 27 fF of wiring, so 31 slices and the wire along the array
come to 3.10 pF a side. An AC deck that leaves the slice's Q flop to the DC solution
reads 40 to 47 fF instead, because the flop then sits near 0.76 V and half opens both
chopper gates.

Under the measured load the 2 pF native track-and-hold failed th_settling at every one
of the twelve conditions, with 4.0 mV at ff, 1.98 V, -40 C up to 20.9 mV at fs, 1.62 V,
85 C, against 3.125 mV (th_settle run with ngspice on 2026-12-21). Its 5.1 pF could not
settle from the 50 ohm source in the 1.8 ns track phase.

Fix: th_settle carries 31 x (69 + 27) fF + 128 fF, and flash_th holds on a 0.25 pF MIM
with a wider gate of a native nfet and a pfet. The note on the track-and-hold capacitance
gives the settling against capacitance and the slice load measurement.
