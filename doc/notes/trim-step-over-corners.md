# Trim step over corners

The trim step must lie between 6 and 9 mV at every corner, and the plan's budget for
its largest over smallest value, over codes, corners and positions, is 1.35. It is met
at tt and ff and missed at ss, 1.62 V, -40 C.

## What was found

- At a fixed tail current the step of the first latch grows with temperature: with
  ideal capacitors in place of the MOS units it went 8.2, 9.5 and 10.6 mV at -40, 27
  and 85 C (tt, 30 uA a pair), so the MOS capacitors are not the cause. The step
  depends weakly on the tail current, roughly as its 0.2 power, so a current that
  leans against temperature buys little.
- The step is set in the integration phase of the first latch, and shrinks at ss
  where the internal nodes have the least room before regeneration starts.

## Attempts (slice_trim, schematic)

| attempt | change | ss | tt | ff |
|---|---|---|---|---|
| 1 | tail bias about 35 uA a pair, 0.5 x 0.4 um units | 6.2 mV at j = 16 (first latch alone) | 7.7 | 8.8 |
| 2 | tail bias about 60 uA a pair (for decision time), 0.42 x 0.4 um units | 3.9 to 5.8 mV | 6.3 to 7.6 | 7.3 to 8.0 |
| 3 | attempt 2 with lvt trim capacitors | 4.0 to 5.4 mV (codes -1 to +1) | 6.0 to 6.9 | 6.8 to 7.0 |
| 4 | attempt 2 with chopper switches four times wider | 4.4 to 5.0 mV (codes -1 to +1) | 6.2 to 6.5 | not run |

Attempt 1 met the step window but the first latch then took 1.7 to 1.9 ns to decide
+-3 mV, against the 1.4 ns budget, and at ss its decisions came too late for the
search to read them. Attempt 2 is the design as it stands. At ss the middle slice
(both pairs at 1.0 V) has the smallest steps, about 4.0 mV, while the end slices are at
about 5.3 mV; at tt the middle slice has the largest.

## Status

trim_step_min and trim_range_pos/neg are unmet at ss_1v62_m40 and stand in
signoff/pending with their best figures. The next step is to find what shrinks the
middle slice's step at ss (the two pairs at the same tap, R[16], and the tail
cascodes' headroom at 1.62 V are the suspects) before the bias is changed again.
