# Drawn slice too slow for the decision bench

The first layout of the slice passed DRC and LVS, but on its extraction slice_decide at tt
gave 48 wrong decisions of 48: every stage-1 decision was later than 2 ns. An extraction
of the drawn slice with its wiring capacitors taken out decided in 1.49 ns at 85 C (the
schematic in 1.33 ns). The wiring on the first latch's nodes was the cause:

| node | first layout | second layout |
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

The second layout decided every sample right at tt, -40 C, in 1.86 ns, but at tt, 85 C
stage 1 was still about 0.1 ns short of its phase: 30 of 48 decisions were late. The
same wiring diluted the trim units: at tt the smallest and largest steps were 5.22 and
5.59 mV (schematic 7.84 and 8.22 mV) and the trim range +42.9 and -42.8 mV.

## At the present sizes

The schematic then took 8 um chopper switches, 2.5 um neutralisers and lvt trim units of
0.525 to 0.560 um. Drawn at those sizes, the slice had not decided 2 ns after the CLK
edge at tt at either temperature: slice_decide counted 48 of 48 decisions late at -40 and
at 85 C (2026-12-21). X and Y fell at about 1.1 V/ns after the strobe, and a -3 mV input
left OUTP and OUTN still apart by less than half the supply 2 ns after the edge. The same
deck on the schematic decided in 1.75 ns.

Fix: the tail cascodes and switches went from 4 to 8 um (four fingers each), twice the
bias replica, so each pair carries about twice the replica's current. In an exploratory
deck of one decision record at tt, 85 C, 1.5 times the width decided in 1.86 ns and twice
the width in 1.52 ns. At ss, 1.62 V, 85 C, switches of 4 um under 8 um cascodes left
1.77 ns against 1.60 ns with 8 um switches, so both are 8 um. The larger current raises
the trim step, about as its 0.27 power, and leaves the slice's supply power nearly where
it was, since X and Y are discharged fully at every strobe whatever the current.

The wiring then cut on the clocked nets:

- Q and QB run from the flop to the chopper on met4, 4.8 um apart, instead of met2 on
  either side of the VDD rail; their coupling went from 21.8 to 14.6 fF.
- PHA reaches the first latch on one met2 track on the axis from one climb at the tails
  and one over the trim units, instead of one track in each half.
- The phase and chopper tracks are 0.14 um wide, and PHA's met3 line stands 1.4 um from
  PHB's instead of 0.7 um: their coupling went from 11.7 to 8.7 fF.

Extracted wiring of the present slice against the second layout at the new sizes (each
net's total, couplings included):

| net | second layout at the new sizes | present |
|---|---|---|
| X, Y | 8.30 fF | 8.95 fF |
| OUTP, OUTN | 5.17, 5.06 fF | 5.16, 5.08 fF |
| PHA | 46.3 fF | 44.1 fF |
| PHB | 28.4 fF | 23.0 fF |
| Q, QB | 53.4, 50.6 fF | 40.2, 38.8 fF |
| GA1, GA2, GB1, GB2 | 24.1 to 25.9 fF | 26.0 to 27.6 fF |

X and Y grew with the longer trim units (see the note on the trim step of the drawn
slice). The slice was then 102.0 um long; it was 109.0 um once the chopper got drivers of its own, and is 106.0 um since DONEX and DONEY no longer cross the axis (see the note on the tail bias at ff with high resistors).

## Figures of the present slice

slice_decide and slice_trim on the drawn slice, one corner a run, 2026-12-21:

| figure | limit | tt_1v80_27 | ss_1v62_m40 | ff_1v98_85 |
|---|---|---|---|---|
| decision time at -40 / 85 C | 2.0 ns | 1.49 / 1.75 | 1.71 / 1.82 | 1.40 / 1.65 |
| wrong or late decisions at -40 / 85 C | 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| trim step, smallest / largest | 6 / 9 mV | 7.47 / 7.91 | 6.03 / 6.72 | 8.22 / 8.78 |
| trim range above / below mid-code | 45 mV | 60.7 / 60.7 | 49.1 / 49.1 | 66.8 / 66.8 |
| mid-code trip point, j = 1 / 16 / 31 | | -0.02 / -0.29 / -0.64 | -0.41 / -0.21 / -0.10 | -0.02 / -0.06 / -0.21 |

The commands were `signoff sim signoff/flash.toml slice_decide --corner C -j 1` and
`signoff sim signoff/flash.toml slice_trim --corner C -j 1`. Stage 1 sets every decision
time; stages 2 and 3 take at most 0.8 ns. The smallest step at ss clears its limit by
0.03 mV and the largest at ff by 0.22 mV, so the units leave no room for a change of the
wiring on X and Y.

A slice_decide run takes about 6.5 min of one core on this machine with two other
workers' runs beside it, and a slice_trim run about 50 min.

## Power

A deck of three drawn slices driven through flash_clock, on a supply of their own, with
the decision record of slice_decide at tt, 27 C (the phase currents metered separately):

| per slice | schematic | drawn |
|---|---|---|
| slice supply | 122 uW | 191 uW |
| PHA, charge per edge over VDD | 35.5 fF | 90.0 fF |
| PHB, charge per edge over VDD | 7.6 fF | 40.7 fF |
| with the phases at 250 MHz and 1.8 V | 157 uW | 297 uW |

The drawn slices therefore add about 140 uW each, 4.3 mW for 31, to the converter's
power, against an aim of 0.6 mW for all 31. About half of it (71 uW) is the phases:
PHA's 44 fF and PHB's 23 fF of wiring, with 8.7 fF between them, which switch against
each other. The rest (69 uW) is the internal nodes that switch at every sample (X, Y,
DONEX and DONEY at 9 to 11 fF each, and the second and third latches). At ff, 1.98 V, 85 C a slice takes 94 fF on PHA and
43 fF on PHB, which the slice benches now load the phases with for the 28 slices they do
not simulate.

## Open

- Power: the drawn slice is about 140 uW over the schematic. Bringing it near the budget
  needs PHA and PHB off met2 beside each other in the logic, shorter phase runs (the
  logic sits 40 um from the first latch), and fewer fF on DONEX and DONEY (6.7 fF each
  since they stay in their own halves).
- The trim step at ss has 0.5% of margin.
- The chopper settles in about 2 ns at ss, -40 C (see the note on the chopper at ss).
