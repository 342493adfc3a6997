# Held input with the drawn slice

With every slice taken from the extraction of its layout, the converter's ramp missed
codes at tt and ss (run R2 of the README, 2026-12-21). The slice benches met all their
rows on the same extraction, and the track-and-hold met its rows in th_settle, so the
fault lay between them, in the held input of the whole converter.

## What was seen

The ramp's last five DC levels print the held difference VHP - VHN at the strobe. At
comparator 31's threshold, 375 mV at the input:

| corner | held at the strobe | change 0.5 ns after it | missing codes | worst error |
|---|---|---|---|---|
| tt_1v80_27 | 344 to 346 mV | 1.8 mV | 1 | 2 LSB |
| ss_1v62_m40 | 230 to 256 mV | 58 to 62 mV | 11 | 10 LSB |
| ff_1v98_85 | 370 mV | 1.3 mV | 0 | 1 LSB |

## Cause

The chopper, not the first latches' reset as first supposed. Runs K1 to K7 below are
scratch decks of the whole top (extracted slice, logic in co-simulation, DC input of
375 mV held from the start, 16 samples, the last eight judged after the logic's reset),
made from the ramp's deck on 2026-12-21 and not kept.

- With the chopper held still (every Q tied low, run K2) the held input reached 369.5 mV
  at ss, 1.62 V, -40 C at every sample; with the logic chopping at random (run K1) it
  reached only 157 to 253 mV. So the loss comes with the chopper's swaps.
- In the flop, QB was an inverter behind Q, each a double inverter driving about 0.2 pF
  of chopper gates and wiring. At ss each edge took about 2 ns and QB followed Q by most
  of that, so for about 1 ns after each swap both switches of a pair conducted (both
  nfets with Q and QB high, both pfets with both low) and shorted VHP to VHN, and the
  last of the swaps fell at the end of the track phase.
- Even a clean swap moves charge: each swapped slice connects the gate node that held
  VHP to VHN and the other way round, about 40 to 60 fF each with the chopper's own
  junctions. With half the slices swapping, VHP - VHN dips by 60 to 90 mV and the 50 ohm
  source restores it with a time constant near 0.4 ns at ss. The swap must therefore be
  over early in the 2 ns track phase.

## Fix

| run | slice and clock at ss_1v62_m40 | chopper settled after CLK falls | held at the strobe |
|---|---|---|---|
| K1 | as drawn for R2 | more than 2 ns, still moving at the strobe | 157 to 253 mV |
| K2 | as K1, chopper held still | | 369.5 mV |
| K3 | Q and QB from S1 and S2, 4/8 um drivers | 1.4 to 1.6 ns | 322 to 350 mV |
| K4 | as K3, slave and predrivers doubled | 1.1 to 1.25 ns | 353 to 361 mV |
| K5 | drawn as K4, PHA's fall and PHB's rise sped up | 1.0 to 1.15 ns | 355 to 362 mV |
| K5a | as K5, predrivers alone doubled | 0.9 to 1.1 ns | 356 to 363 mV |
| K6 | as K5, slave path and predrivers four times the minimum | 0.8 to 0.9 ns | 362 to 365 mV |

K3, K4, K5a and K6 changed the extracted netlist of the drawn slice by hand; K5 is an
extraction of the layout. What was built (spice/flash_slice.spice and
layout/flash_slice.tcl):

- QB follows S1 and Q follows S2 of the flop's slave through two stages each, two then
  five double inverters, so they move within about 0.1 ns of each other.
- The slave's switch and inverter, and the inverter that drives it, are four times the
  minimum.

The clock was left as it was. Speeding up PHA's fall and PHB's rise (K5, K6) moved the
swap 0.15 ns earlier, but it broke the order that the first hold latch needs at ss,
1.62 V, -40 C, where the end slices' first latches decide 1.7 ns after CLK rises:

- PHB's pfets 2.5 times wider and PHA's falling path 2.5 to 5 times: 14 wrong decisions
  at -40 C and 6 at 85 C in slice_decide (run on 2026-12-21, not kept), all at the end
  slices' second latches. PHB's rise closes the first hold latch before the decision has
  passed it.
- PHB as it was, PHA's falling path still wide: 4 and 1 wrong decisions. PHA now fell
  before PHB rose, so the first latch's reset reached the hold latch through its pfet.
  It also left CLKL 47 ps after the master closed at ff, 1.98 V, 85 C, against 50.

A smaller chopper switch (4 um) was tried in the same way: the swap's charge and the held
nodes' capacitance fell, but the track-and-hold's pedestal grew with the smaller load,
and the held input at the strobe came out 10 mV lower; the switch stays at 8 um.

The ramp at the three corners with the slice as built is run R5 of the README. With the
chopper still (run K2), the hold and the strobe already take about 5.5 mV off at ss: the
track-and-hold's pedestal with the slices' nonlinear load and the first latches' early
kick, both of which follow the input. th_settle, with linear capacitors, shows 1.3 mV of
pedestal; the ramp now prints the held input less the input at the strobe as
held_error_mv, a row of the project's own.

## Open

- At ss the swaps still end late in the track phase. PHA and PHB cannot move (their
  order serves the first hold latch), so an earlier swap needs a clock of the flops' own,
  for example a lightly loaded copy of PHB, which the slice does not have yet.
- The pedestal on the slices' load is not what th_settle shows with linear capacitors;
  the dummy was sized there. A track-and-hold bench loaded with the extracted slices
  would size it on the real load.
- The drivers' five columns were not trimmed for power: K4 and a run with six columns
  held the input alike, and fewer were not tried.
