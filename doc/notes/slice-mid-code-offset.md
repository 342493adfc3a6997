# Mid-code offset of the drawn slice

On the extracted slice the trip points at mid-code read -2.5 to -3.2 mV, where the
schematic reads within 0.4 mV. The X and Y wiring agreed within 0.01 fF, so the
xy_wiring row passed.

## Cause

slice_decide's search finds the end slices' trip points for both chopper states. On the
first extraction at the present sizes (tt, 85 C) they were -2.41 and +2.65 mV at j = 1
and -2.98 and +2.13 mV at j = 31. The offset changes sign with the chopper, so it lies
behind it, in the latch. OUTP and OUTN were the nets that differed: PHA coupled 0.72 fF
into OUTP and 0.55 fF into OUTN. PHA rises by the full supply at the strobe and lifts
both precharged outputs, and the difference left OUTP about 15 mV above OUTN when X and
Y began to turn the regeneration nfets on.

Everything on OUTP and OUTN is a mirror image except their two climbs across the axis,
which stand side by side 0.64 um apart. Magic counts side-wall coupling out to 8 um, and
the nearer climb shields the farther one from a line beside the pair. The strobe climbed
to the latch columns 2 um from OUTP's climb. With the strobe's climb moved to 4.7 um the
difference fell from 0.25 to 0.115 fF, and with the latch columns, the pairs and the
tails cut out of a copy of the layout the 0.1 fF stayed, between that climb and OUTP.

The read instant of the searches is not the cause. With the tails doubled (see the note
on wiring and decision time) the first latch decides about 1.5 ns after the CLK edge at
tt, 85 C, well before the searches read the hold latch, and the offset stayed.

## Fix

- PHA climbs to the axis over the trim units, 9.5 um from the output climbs, and reaches
  the latch columns on their own strobe track.
- SB's climb moved from 7.7 to 8.3 um from OUTN's, since it too coupled into one output
  only (0.07 fF).

PHA now couples 0.45 fF into OUTP and 0.44 fF into OUTN. In an exploratory deck of the
same search at tt, 27 C, the part of the trip point that changes sign with the chopper
went from -2.5 and -3.4 mV (j = 1 and 31) to -0.2 mV. slice_trim on the present slice
(`signoff sim signoff/flash.toml slice_trim --corner C`, 2026-12-21) reads the mid-code
trip points at j = 1, 16 and 31 as:

| corner | j = 1 | j = 16 | j = 31 |
|---|---|---|---|
| ss_1v62_m40 | -0.41 mV | -0.21 mV | -0.10 mV |
| tt_1v80_27 | -0.02 mV | -0.29 mV | -0.64 mV |
| ff_1v98_85 | -0.02 mV | -0.06 mV | -0.21 mV |

What is left at the end slices is mostly the part that keeps its sign with the chopper,
which the chopper removes in operation. It comes from the tails: X couples 0.69 fF to SA
and 0.64 fF to SB, Y the reverse, and at the end slices the two pairs sit at 0.81 and
1.19 V common mode, so SA and SB do not move alike at the strobe.
