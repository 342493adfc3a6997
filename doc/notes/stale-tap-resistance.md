# Slice benches fed their taps through stale resistances

slice_decide and slice_trim feed the taps of slices 1, 16 and 31 from ideal levels
through a resistance that stands for the ladder. The two decks carried their own copies of
17, 133 and 42 ohm, left from an earlier ladder and not symmetric: tap 1 and tap 31 sit at
mirrored places on the ladder and must see the same resistance. With the present ladder
(21.5 ohm segments, 2 ohm sources) the Thevenin resistance at tap k is
(2 + 21.5 k)(2 + 21.5 (32 - k)) / 692 ohm, 22.7 ohm at taps 1 and 31 and 173 ohm at tap 16.

The unequal resistances showed as a spread of the mid-code trip points that the slices
do not have. At ss the trips of j = 1, 16 and 31 read +0.25, +0.02 and -0.25 mV with the
stale values and -0.02, +0.02 and +0.02 mV with the right ones; at ff -0.21, -0.37 and
-0.57 mV became -0.37 mV at all three. The trim steps and ranges did not move by more
than the search's resolution (runs S1 and L1 of the README's results table).

Fix: the loads that both decks share (clock loads, taps, DOUT loads) are one include,
benches/slice_loads.inc, with the tap resistances worked out from the ladder beside them.

The same decks loaded every tap with 60 fF, a figure with no reason beside it. The taps now
carry the wire capacitance of the converter's top (124 fF at taps 1 and 31, 4 fF at tap
16). slice_decide at the three corners and slice_trim at ss gave the same figures to the
printed digit.
