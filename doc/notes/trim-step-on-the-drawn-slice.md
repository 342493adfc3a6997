# Trim step of the drawn slice

The trim units were sized on the schematic, where X and Y carry no wiring. On the
extraction of the second layout the step fell to 1.84 mV at ss, 1.62 V, -40 C against
the 6 mV limit, and the ranges to 33 mV against 45 mV. Each unit moves the trip point by
its share of the node's capacitance, and about 9 fF of wiring on X and on Y takes a
third of that share away.

The units were re-centred on the drawn node with decks made from slice_trim that search
only codes -1, 0 and +1, so the middle steps, where the middle slice's step is smallest
at ss. Both decks ran on the extraction with the doubled tails (see the note on wiring
and decision time):

| units | ss_1v62_m40, middle steps | ff_1v98_85, middle steps |
|---|---|---|
| 0.525 to 0.560 by 0.40 um (the schematic's) | 4.59 to 4.97 mV | 6.22 to 6.41 mV |
| 0.565 to 0.600 by 0.52 um | 5.97 to 6.47 mV | 8.09 to 8.28 mV |

Both steps scaled by the same 1.30 between the first two rows, so the corners' ratio of
largest to smallest step stays about 1.4 and leaves a narrow window: the smallest step at
ss must clear 6 mV while the largest at ff, on the outer codes, stays under 9 mV. The
width stops at 0.600 um, which the rows of the layout allow; the length makes the rest.
The half units are 0.585 by 0.27 um, half the length of the middle unit at its width.

With the units at 0.565 to 0.600 by 0.54 um, slice_trim over all 17 codes
(`signoff sim signoff/flash.toml slice_trim --corner C`, 2026-12-21) gives:

| corner | smallest step | largest step | range above / below mid-code | mid-code trip, j = 1 / 16 / 31 |
|---|---|---|---|---|
| ss_1v62_m40 | 6.03 mV | 6.72 mV | 49.1 / 49.1 mV | -0.41 / -0.21 / -0.10 mV |
| tt_1v80_27 | 7.47 mV | 7.91 mV | 60.7 / 60.7 mV | -0.02 / -0.29 / -0.64 mV |
| ff_1v98_85 | 8.22 mV | 8.78 mV | 66.8 / 66.8 mV | -0.02 / -0.06 / -0.21 mV |

The smallest step clears its limit by 0.03 mV and the largest by 0.22 mV. The crossings
of `signoff/flash_cross.toml` were not run on the drawn slice. On the schematic the
largest step at ff, 1.62 V, 85 C lay 2% over that at ff, 1.98 V, 85 C, which would put
the drawn slice's at about 8.97 mV.

## At the crossing ff, 1.62 V, 85 C

`signoff sim signoff/flash_cross.toml slice_trim --corner ff_1v62_85` on 2026-12-21 gave
steps of 8.72 to 9.22 mV on the present units, against the 9 mV limit, with ranges of
+70.8 and -70.9 mV. With 6.03 mV at ss, 1.62 V, -40 C the spread over the conditions is
1.53, wider than the 1.50 of the window itself, so the units alone cannot bring both ends
inside it. The largest step there is 5% above the locked ff corner's, where on the schematic
before the slice was drawn it was 2% above. The row stands on the pending list.
