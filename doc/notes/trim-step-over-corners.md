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
- The tail cascodes run in triode in the slices, with their drains at 0.25 to 0.35 V at
  the middle slice. The pair currents therefore follow the bias only in part: 24, 20
  and 22 uA a device at ss, 1.62 V, -40 C, at tt and at ff, 1.62 V, 85 C, against 72, 58
  and 61 uA in the bias's replica. Scaling the bias by 0.67 and 1.33 at ff, 1.62 V,
  85 C moved the step by -10% and +8%, about the 0.27 power of the bias current.
- Normalised to a like bias current, the step grows 1.31 times from -40 to 85 C (ff,
  1.98 V). The fast pfet raises it too: at -40 C sf ran 16% above fs.
- To hold the step at one value by the tail current alone, the bias would have to fall
  3.5 to 4.4 times from -40 to 85 C. At ss, 1.62 V, 85 C, where the first latch decides
  slowest, that would leave about a third of the present current.
- The bias current goes as 1/R of res_high_po, which moves 14% either way. The locked
  corners pair ss with high resistance and ff with low, which pushes each of them
  toward its own edge of the window (72 uA at ss, 1.62 V, -40 C with high resistance
  against 98 uA with low).
- The position spread at ss, 1.62 V, -40 C came from the chopper switches, see the note
  on the middle slice's trim step at ss.

## Attempts (slice_trim, schematic)

| attempt | change | ss | tt | ff |
|---|---|---|---|---|
| 1 | tail bias about 35 uA a pair, 0.5 x 0.4 um units | 6.2 mV at j = 16 (first latch alone) | 7.7 | 8.8 |
| 2 | tail bias about 60 uA a pair (for decision time), 0.42 x 0.4 um units | 3.9 to 5.8 mV | 6.3 to 7.6 | 7.3 to 8.0 |
| 3 | attempt 2 with lvt trim capacitors | 4.0 to 5.4 mV (codes -1 to +1) | 6.0 to 6.9 | 6.8 to 7.0 |
| 4 | attempt 2 with chopper switches four times wider | 4.4 to 5.0 mV (codes -1 to +1) | 6.2 to 6.5 | not run |
| 5 | wide chopper switches, quarter-width neutralisation, precharge 1.5 um, tail current 72/58/41 uA at ss/tt/ff, 0.5 um units | 5.9 to 7.2 mV | 7.6 to 8.2 | 8.2 to 9.0 |
| 6 | attempt 5 with units graded from 0.500 to 0.535 um | 6.1 to 7.2 mV | 7.8 to 8.2 | 8.5 to 8.9 |
| 7 | attempt 6 with lvt units and 8 um chopper switches (exploratory deck) | 6.4 to 6.8 mV | 7.6 to 7.7 | 8.1 to 8.2 |
| 8 | attempt 7 with R1 of the bias at 66 kohm, a 19:1 output mirror and units from 0.485 to 0.520 um | 6.28 to 7.03 mV | 7.28 to 7.59 | 7.16 to 7.53 |
| 9 | attempt 7 with units from 0.525 to 0.560 um, bias as in attempt 6 | 6.34 to 7.03 mV | 7.59 to 7.97 | 8.16 to 8.59 |

Attempt 1 met the step window but the first latch then took 1.7 to 1.9 ns to decide
+-3 mV, against the 1.4 ns budget, and at ss its decisions came too late for the
search to read them. Three things moved the steps at ss:

- The 1 um chopper switches let the input gates follow X and Y during integration, and
  so took a share of the trim step, most at the middle slice where all four gates sit
  at 1.0 V and the switches are weakest.
- The half-width neutralising devices load X and Y once they turn on.
- With equal units the outer steps were about 8% larger than the middle ones, because a
  unit that switches on the lighter node moves the offset more.

## Attempts 7 to 9

Attempts 7 and 8 were chosen with an exploratory deck that holds one copy of the
slice_trim setting per code in a single run and reads the first latch's outputs early in
regeneration, taking the trip point from a linear fit against a second input. It needs
two transients a code instead of eight to twelve. Its mean steps over codes came up to
6% above slice_trim's smallest step at ss, 1.62 V, -40 C and within 2% of its largest at
ff, 1.62 V, 85 C, so it served only to compare designs. Its mean steps over the three
locked corners and the nine crossings were:

| design | smallest mean step | largest mean step | ratio |
|---|---|---|---|
| attempt 6 | 6.44 mV (ss, 1.62 V, -40 C, j = 16) | 9.16 mV (ff, 1.62 V, 85 C) | 1.42 |
| attempt 7 | 6.39 mV (same) | 8.48 mV (same) | 1.33 |
| attempt 8 | 6.68 mV (same) | 8.45 mV (same) | 1.27 |

- The lvt units took about 6% off the step at most corners and 3% at ss, 1.62 V, -40 C.
  Longer and narrower lvt units (0.42 by 0.5 um) raised the step 3% everywhere and did
  not narrow the spread. Neutralising devices of half the input width cut the step 11 to
  12% at both ends of the spread, so they stay at a quarter.
- The bias of attempt 8 came from a sweep of R1 and R2 at every condition, with the step
  taken as the 0.27 power of the bias current and the current at ss, 1.62 V, 85 C held
  at 52.6 uA or above. The two ends of the spread share the 1.62 V supply and are set
  apart by temperature and the resistor corner, so the supply term does not separate
  them; the gain came from the larger temperature slope of a current that is the
  difference of two nearly equal terms.

Attempt 8 brought the ratio to 1.33 over the seven conditions that slice_trim ran
(ss_1v62_m40, tt_1v80_27, ff_1v98_85, ss_1v98_m40, ff_1v62_85, sf_1v62_85,
fs_1v98_m40). Its bias fell to 26 uA at ff, 1.98 V, 85 C, and there slice_decide found
12 decisions late, see the note on late decisions at ff, 1.98 V, 85 C. Its current also
rose at ss, 1.62 V, -40 C (72 to 83 uA), which lifted the input pair's overdrive there
from 73 to 83 mV, and with it the charge the first latch draws from the held input. Attempt 9 keeps the slice of
attempt 8 with units 8% larger and returns to the bias of attempt 6.

Smallest to largest step from slice_trim, mV, over all 16 steps of j = 1, 16 and 31:

| condition | attempt 8 | attempt 9 |
|---|---|---|
| ss_1v62_m40 | 6.28 to 7.03 | 6.34 to 7.03 |
| tt_1v80_27 | 7.28 to 7.59 | 7.59 to 7.97 |
| ff_1v98_85 | 7.16 to 7.53 | 8.16 to 8.59 |
| ss_1v98_m40 | 6.47 to 6.78 | 6.78 to 7.09 |
| ff_1v62_85 | 8.03 to 8.34 | 8.41 to 8.78 |
| sf_1v62_85 | 7.72 to 8.09 | 8.28 to 8.72 |
| fs_1v98_m40 | 6.47 to 6.78 | 6.66 to 6.97 |
| ss_1v62_m40_rclow | not run | 6.97 to 7.78 |
| ff_1v98_85_rchigh | not run | 7.66 to 8.09 |
| sf_1v98_m40 | not run | 7.16 to 7.59 |
| ff_1v98_m40, fs_1v62_85 | not run | not run |

## Status

Attempt 9 is the design. Its steps lie between 6.34 mV (ss, 1.62 V, -40 C, middle
slice) and 8.78 mV (ff, 1.62 V, 85 C), a largest over smallest step of 1.38 over the
conditions above against the plan's budget of 1.35. Two crossings (ff_1v98_m40 and fs_1v62_85) were not run with
slice_trim for attempt 9. In the exploratory deck their mean steps with attempt 7 were
7.1 to 7.7 mV, well inside both ends. Its decision times from
the CLK edge at 85 C are 1.95, 1.82 and 1.80 ns at ss, tt and ff, against 1.96 and
1.83 ns before at ss and tt, and the input pair's overdrive during integration is
unchanged (Vgs - Vth of 73, 86 and 90 mV at the middle slice).

What is left of the spread:

- Temperature. At a like tail current the step grows about 1.3 times from -40 to 85 C.
  A current that falls further with temperature through the supply term (attempt 8)
  takes current from the 1.98 V corners at 85 C, where the first latch has no time to
  spare. A temperature slope that does not come through the supply would keep attempt
  8's ratio without that.
- The resistor corner. The bias current goes as 1/R, and the locked corners pair high
  resistance with ss and low with ff, which moves each end of the spread about 4%
  outward. A bias referred to something other than res_high_po would remove that share.
- The middle slice at ss, 1.62 V, -40 C is still 6% under the end slices. 16 um chopper
  pfets would halve that, at twice the switch load on the track-and-hold.
- The code spreads the step by 4% in each slice, the outer steps being the largest; the
  unit grading of attempt 6 was set for nfet_01v8 units and could be set again for lvt.
