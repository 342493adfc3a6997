# Drawn slice too slow for the decision bench

The first layout of the slice passed DRC and LVS, but on its extraction slice_decide at tt
gave 48 wrong decisions of 48: every stage-1 decision was later than 2 ns. An extraction
of the drawn slice with its wiring capacitors taken out decided in 1.49 ns at 85 C (the
schematic in 1.33 ns). The wiring on the first latch's nodes was the cause:

| node | first layout | present layout |
|---|---|---|
| X, Y | 14.3 fF | 8.0 fF |
| OUTP, OUTN (O1P, O1N) | 8.7 fF, 2.65 fF of it between the two | 5.1 fF, 1.4 fF between |
| SA, SB | 8.2 fF | 9.3 to 9.5 fF |

Removing the capacitors of one node pair at a time from an extraction of an intermediate
layout (X 8.7 fF, OUTP and OUTN 7.3 fF) placed about 0.04 ns on each fF of X or Y and on
each fF of OUTP or OUTN at tt, 85 C.

What took the wiring down:

- The trim units are single columns (capacitor, then its driver's nfet, then the driver's
  pfet) at 1.25 um instead of pairs of columns at 2.3 um, with X under the capacitors on
  their own gate pads. The trim row went from 20.7 to 10 um of X.
- The neutralisation sits over the input pairs, joined straight to their X contacts.
- The regeneration, late-discharge and buffer nfets end at 5.3 um, next to their pfets,
  which cut the OUTN strip of the regeneration column from 6.3 to 3.8 um.
- OUTN and OUTP climb over the regeneration column's own strip and pin, and never run side
  by side; PHA and DONEY cross the latch on the tracks over the pfets.
- Nothing that X does not need lies between the input pairs and the last trim unit, and X
  has no track beside it.

The present extraction decides every sample right at tt, -40 C, in 1.86 ns, but at tt,
85 C stage 1 is still about 0.1 ns short of its phase: 30 of 48 decisions are late
(build/sim_decide_tt). The same wiring dilutes the trim units: at tt the smallest and
largest steps are 5.22 and 5.59 mV (schematic 7.84 and 8.22 mV) and the trim range is
+42.9 and -42.8 mV (schematic +-63.3 mV), and the mid-code trip points read -2.5, -2.8 and
-3.2 mV at j = 1, 16 and 31 (schematic -0.14 mV).

Open: the slice's sizes leave the drawn latch less than 0.7 ns over the schematic's 1.33
ns at 85 C, and the trim units were sized for a node with no wiring. Both are now for
the first latch's and the trim unit's sizes, which layout/flash_slice.tcl takes as
variables at its top.
