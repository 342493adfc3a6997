# Track-and-hold capacitance

Each held node carries the 31 slices, their wiring and a 0.25 pF MIM capacitor of
flash_th. The slices are most of it, and settling from the 50 ohm source in the 1.8 ns
track phase sets how much more we can add.

## Load of the slices

VHP reaches each slice through an 8 um lvt chopper transmission gate into a 4/0.35 um
input gate of the first latch, with a second, open chopper gate beside it. We drove VHP
of three schematic slices (j = 1, 16, 31) at track phase (PHA low, PHB high, trims at
mid-code) with an AC source at 100 MHz, and with a 0.8 to 1.2 V ramp in 1 ns for the
charge. The three slices agree within 0.5 fF.

| corner | AC at 0.8 V | AC at 1.0 V | AC at 1.2 V | charge over 0.8 to 1.2 V |
|---|---|---|---|---|
| tt, 1.80 V, 27 C | 66.5 fF | 70.0 fF | 69.2 fF | 69.4 fF |
| ss, 1.62 V, -40 C | 53.7 fF | 66.9 fF | 67.8 fF | 64.7 fF |
| ff, 1.98 V, 85 C | 67.5 fF | 68.7 fF | 68.8 fF | 68.6 fF |

The slice's Q flop must be set to a logic level in such a deck. Left to the DC solution,
its loop sits near 0.76 V, both chopper gates of each input are half on, and VHP reads
40 to 47 fF. The figures above hold either chopper state.

th_settle loads each held node with 31 x (69 + 27) fF + 128 fF = 3.10 pF: 69 fF a slice
from the table, 27 fF of drawn wiring a slice, and 640 um of wire along the array at
0.2 fF/um. The bench it replaced carried 0.48 pF (see the note on the stale hold-node
load).

## Settling against capacitance

The source's 50 ohm is the larger part of the settling resistance, so a wider switch buys
little capacitance. th_settle at the twelve conditions of the specification and its
crossings, worst settling error always at fs, 1.62 V, 85 C:

| native nfet / pfet (um) | MIM | settling error | worst pedestal |
|---|---|---|---|
| 100 / none, former cell | 2.0 pF | 20.9 mV, fails | 1.5 mV |
| 100 / none | none | 2.60 mV | 1.6 mV |
| 100 / 50 | none | 1.75 mV | 1.7 mV |
| 120 / 60 | none | 1.33 mV | 1.6 mV |
| 120 / 60 | 0.25 pF | 2.10 mV | 1.3 mV |
| 120 / 80 | 0.5 pF | 2.80 mV | 1.6 mV |
| 140 / 80 | 0.5 pF | 2.43 mV | 2.3 mV |

We took 120/60 um with 0.25 pF, which leaves a third of the settling budget. The hold
node then carries 3.35 pF per side beside the switches' own junctions. The first latches'
kick falls with that whole capacitance, so it is the larger figure that the settling
allows, not the smallest that meets the rows. These figures are from the th_settle deck
run with ngspice at each condition on 2026-12-21. The chosen row ran with the present
flash_clock and the others with its former or an intermediate TRKB driver, which moves
the settling error by under 0.05 mV and the pedestal by up to 0.4 mV.

With the slice load at the ends of its range, 54 fF and 72 fF a slice, the same cell reads
0.93 and 2.42 mV of settling error and 1.66 and 1.25 mV of pedestal, worst over the
twelve conditions (same deck and date).

## Kick in the converter's top

We ran the analog top at tt with its 31 slices, static Q and mid-code trims, +0.3 V at
the input, and read the held difference against the input's. These runs predate the
present cell and were read at PHA's 0.6 V crossing:

| | at the strobe | 0.3 ns after | 0.5 ns after |
|---|---|---|---|
| former track-and-hold and clock | -4.3 mV | -7.9 mV | -10.3 mV |
| 2 pF native track-and-hold, present clock | +1.7 mV | -3.7 mV | -5.9 mV |
| the same at 4 pF, once | +1.4 mV | -1.7 mV | -3.1 mV |

The kick keeps growing for about 1 ns as the first latches' internal nodes fall, so the
hold capacitance that settling allows does not bring it inside 1/8 LSB alone. The
schematic top has no wire on VHP and VHN, because the drawn slices carry those lines, so
it holds 0.25 pF and 31 slices (2.4 pF) a side with the present cell against 4.1 pF with
the 2 pF cell. Its kick will be larger than in the table until the drawn wiring is
added. The kick has not been rerun with the present cell.

With the slices' nonlinear input capacitance on the held nodes, the differential
transient of the switches turning off and the dummies turning on was also not over at
the strobe in the top run: it read +1.7 mV there and +0.8 mV 40 ps later, where
th_settle, with capacitors, showed 0.2 mV.
