# Held input with the drawn slice

With every slice taken from the extraction of its layout, the converter's ramp misses
codes at tt and ss (run R2 of the README, 2026-12-21). The slice benches meet all their
rows on the same extraction, and the track-and-hold meets its rows in th_settle, so the
fault lies between them, in the held input of the whole converter.

## What was seen

The ramp's last five DC levels print the held difference VHP - VHN at the strobe. At
comparator 31's threshold, 375 mV at the input:

| corner | held at the strobe | change 0.5 ns after it | missing codes | worst error |
|---|---|---|---|---|
| tt_1v80_27 | 344 to 346 mV | 1.8 mV | 1 | 2 LSB |
| ss_1v62_m40 | 230 to 256 mV | 58 to 62 mV | 11 | 10 LSB |
| ff_1v98_85 | 370 mV | 1.3 mV | 0 | 1 LSB |

The same top with the schematic slice (tails already doubled, 2.5 um neutralisers) held
373, 358 and 376 mV in a scratch deck made from the ramp's kick measurement (see the note
on the held-input kick). There the held difference dips by about 200 mV some 0.5 ns into
each track phase, after the first latches reset, and the 50 ohm source brings it back
with a time constant near 0.25 ns.

## Cause, as far as it is known

The drawn slice changed two things that act on that dip. Its PHA wiring takes 94 fF a
slice at ff against 37 fF on the schematic, so flash_clock, sized for about 1 pF of PHA,
now drives 2.9 pF and the reset starts later in the track phase. Its tails are twice as
wide, for the decision time, so the charge that the reset returns to the held nodes is
about twice as large. Either leaves less of the track phase for recovery, and at ss
recovery is slowest. In the th_settle deck at ss, 1.62 V, -40 C, PHA falls to 10% of VDD
0.59 ns after CLK falls with the drawn slice's phase loads and 0.40 ns with the
schematic slice's (run on 2026-12-21 with the two loads, clock and track-and-hold alone),
so the reset starts about 0.19 ns later. We have not yet separated the two causes in the
whole top, and no waveform of the extracted top has been read: the table's figures are
the ramp's printed levels only.

## Next

- Size flash_clock's PHA and PHB drivers for the drawn slice's 2.9 pF and 1.3 pF, then
  rerun th_settle for the hold and launch margins and the slice benches for the trim
  step, which moves with the strobe's edge.
- Read VHP and VHN of the extracted top through one track phase at ss to confirm where
  the held input is lost.
- A bench of the whole top that holds the track-and-hold's tracking row with the slices
  as its load, since th_settle with linear capacitors cannot see this.

The rows that fail stand on the pending list with the figures above.
