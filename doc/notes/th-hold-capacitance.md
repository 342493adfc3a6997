# Track-and-hold capacitance

The first latches of 31 slices draw channel charge from VHP and VHN when they strobe, and
with 1 pF a side the held difference shrank by 4.6 to 6.3 mV within 0.3 ns, against 1/8
LSB. flash_th now holds on 2 pF a side, which halves that kick.

The 50 ohm source is the larger part of the settling resistance, so the hold capacitance
meets a wall that a wider switch cannot move far. th_settle at the twelve corners, native
switch and dummy scaled together, worst case at fs, 1.62 V, 85 C:

| switch/dummy (um) | hold capacitance | settling error | pedestal |
|---|---|---|---|
| 80/66 | 2.0 pF | 1.36 mV | 0.8 mV |
| 80/66 | 2.5 pF | 3.58 mV, fails | |
| 80/66 | 3.0 pF | 7.3 mV, fails | |
| 100/82 | 2.0 pF | 0.73 mV | 1.2 mV |
| 100/82 | 2.5 pF | 2.17 mV | 1.5 mV |
| 100/82 | 2.75 pF | 3.28 mV, fails | |
| 120/99 | 3.0 pF | 3.38 mV, fails | |

We took 100/82 um at 2 pF, which uses a quarter of the settling budget and would still
hold th_settling, th_tracking and the pedestal row at 2.5 pF. The switch and dummy
add about 0.07 mW to the clock's power at tt over 80/66 um.

## Kick in the converter's top

th_settle loads the held nodes with capacitors. We ran the analog top at tt with its 31
slices, static Q and mid-code trims, +0.3 V at the input, and read the held difference
against the input's:

| | at the strobe | 0.3 ns after | 0.5 ns after |
|---|---|---|---|
| former track-and-hold and clock | -4.3 mV | -7.9 mV | -10.3 mV |
| 2 pF native track-and-hold, present clock | +1.7 mV | -3.7 mV | -5.9 mV |
| the same at 4 pF, once | +1.4 mV | -1.7 mV | -3.1 mV |

The strobe is PHA's 0.6 V crossing. The kick falls with the held nodes' whole capacitance
(1.6, 2.6 and 4.6 pF), and it keeps growing for about 1 ns as the first latches'
internal nodes fall, so the hold capacitance that settling allows does not bring it
inside 1/8 LSB alone. With the slices' nonlinear input capacitance on the held nodes,
the differential transient of the switches turning off and the dummies turning on is
also not over at the strobe: it read +1.7 mV there and +0.8 mV 40 ps later, where
th_settle, with capacitors, shows 0.2 mV.
