# Chopper still moving at the strobe at ss

slice_decide on the drawn slice at ss_1v62_m40 found the swapped-state trip points of
the end slices at +4.43 mV (j = 1) and -2.41 mV (j = 31) at 85 C, while the unswapped
ones read -0.49 and -0.82 mV, and counted 7 wrong decisions
(`signoff sim signoff/flash.toml slice_decide --corner ss_1v62_m40`, 2026-12-21). At
-40 C a variant of the search that read the first latch's outputs ran to the edges of
its +-6 mV window in the swapped state. Every wrong decision was a +-3 mV test about a
swapped-state trip point.

## Cause

The search holds QIN at the chopper state from the start, but the flop only takes it at
the first rising edge of PHB, about 4.1 ns in, and the search sampled x[1] at 6 ns.
Each of Q and QB drives the gates of four 8 um nfets and four 8 um pfets (0.35 um long)
and about 40 fF of wiring from a double-size inverter. A deck of the search at ss, -40 C
with the chopper swapped showed QB at 1.28 V at 5.9 ns, 0.86 V at 6.1 ns, 0.44 V at
6.3 ns as PHA rose, and 0.08 V only at 6.6 ns; the gates of the first latch were still
on their way to the swapped inputs when it strobed.

## Fix

In the search the held input stays at full scale for x[0] and x[1], and x[2] is the
sample searched, so the chopper has settled a whole cycle earlier. The tests of the
decision record are unchanged; there the chopper moves in the track phase of x[5], a
full-scale sample that is not judged, one sample before the first swapped test.

## Then

The chopper took about 2 ns to settle after PHB rose at ss, -40 C, as long as the track
phase, and in the converter it shorted VHP to VHN while it moved. Q and QB now come from
the slave's two nodes through drivers of their own, and the slave is four times the
minimum; the note on the held input with the drawn slice has the runs. The search still
takes x[2], which costs nothing.
