# Trim step over corners

The trim step must lie between 6 and 9 mV at every corner, and the plan's budget for
its largest over smallest value, over codes, corners and positions, is 1.35. The first
slice design missed the limit at ss, 1.62 V, -40 C, with steps down to 3.9 mV.

## What was found

- At a fixed tail current the step of the first latch grows with temperature: with
  ideal capacitors in place of the MOS units it went 8.2, 9.5 and 10.6 mV at -40, 27
  and 85 C (tt, 30 uA a pair), so the MOS capacitors are not the cause. The step
  depends weakly on the tail current, roughly as its 0.2 power, so a current that
  leans against temperature buys little.

## Attempts (slice_trim, schematic)

| attempt | change | ss | tt | ff |
|---|---|---|---|---|
| 1 | tail bias about 35 uA a pair, 0.5 x 0.4 um units | 6.2 mV at j = 16 (first latch alone) | 7.7 | 8.8 |
| 2 | tail bias about 60 uA a pair (for decision time), 0.42 x 0.4 um units | 3.9 to 5.8 mV | 6.3 to 7.6 | 7.3 to 8.0 |
| 3 | attempt 2 with lvt trim capacitors | 4.0 to 5.4 mV (codes -1 to +1) | 6.0 to 6.9 | 6.8 to 7.0 |
| 4 | attempt 2 with chopper switches four times wider | 4.4 to 5.0 mV (codes -1 to +1) | 6.2 to 6.5 | not run |
| 5 | wide chopper switches, quarter-width neutralisation, precharge 1.5 um, tail current 72/58/41 uA at ss/tt/ff, 0.5 um units | 5.9 to 7.2 mV | 7.6 to 8.2 | 8.2 to 9.0 |
| 6 | attempt 5 with units graded from 0.500 to 0.535 um | 6.1 to 7.2 mV | 7.8 to 8.2 | 8.5 to 8.9 |

Attempt 1 met the step window but the first latch then took 1.7 to 1.9 ns to decide
+-3 mV, against the 1.4 ns budget, and at ss its decisions came too late for the
search to read them. Three things moved the steps at ss:

- The 1 um chopper switches let the input gates follow X and Y during integration, and
  so took a share of the trim step, most at the middle slice where all four gates sit
  at 1.0 V and the switches are weakest.
- The half-width neutralising devices load X and Y once they turn on.
- With equal units the outer steps were about 8% larger than the middle ones, because a
  unit that switches on the lighter node moves the offset more.

## Status

Attempt 6 is the design. The rows are met at all three corners, with about 0.1 mV to
spare at each end (6.09 mV at ss, 8.91 mV at ff). The largest over the smallest step,
over codes, corners and positions, is 1.46 against the plan's budget of 1.35: at a
fixed tail current the step still grows about 1.5 times from ss to ff, and the bias
takes back only part of that.
