# The 128-cycle ramp outgrew CI

CI has two hours for the whole of `.ci/run`. With the ramp deck as it was (Sparse 1.3,
reltol 3e-3), the three 128-cycle ramps ran in parallel for over 150 minutes, and a CI run
was stopped at its two hours while they were still running. The ramp is 562 ns of the
whole converter: 31 slices of 160 transistors each, 29 071 equations.

We timed the first 30 ns of the tt ramp with variants of the deck (ngspice's
`rusage all`, 8-core machine, at most four runs at once):

| variant | transient time for 30 ns | s/ns |
|---|---|---|
| Sparse 1.3 (the deck as it was) | 480 s | 16 |
| KLU | 210 s | 7.0 |
| KLU, Gear | 328 s | 10.9 |
| KLU, device bypass | 198 s | 6.6 |
| Sparse 1.3, trtol 7 | 307 s | 10.2 |
| KLU, trtol 7 | 134 s | 4.5 |

Two things were found. ngspice lowers trtol from 7 to 1 for the whole circuit as soon as
an XSPICE device is present (the log says "Reducing trtol to 1 for xspice 'A' devices");
the ramp's XSPICE devices are only the bridges and d_cosim, and the control variable
xtrtol restores the default, which halves the time points (1112 accepted and 243
rejected in 30 ns, against 745 and 18). And KLU, which the earlier slice had run slower,
now solves in half the time, but crawls at ss and -40 C: the 8-cycle ramp reached 13 ns
in 21 minutes, and with trtol 7 the first 12 ns had not passed 1 ns after 7 minutes,
where Sparse 1.3 took 118 s for them. A 1 Tohm shunt on every node (rshunt) cured it
(57 s for the same 12 ns). It draws at most 2 pA, 7 uV in a period on a 1 pF hold
capacitor.

The earlier note put 15.6 minutes of each 8-cycle run into reading the netlist. Alone,
the ramp reads and expands its netlist in 50 s; the long figure came from six runs at
once on 24 GB. Each run holds about 3.9 GB, because the kit's binned models are copied
into every device instance (780 kB each).

Fix: the ramp and sine decks run KLU with rshunt=1e12 and `set xtrtol=7`. The
128-cycle ramp then took 47.5 min at tt, 46.8 at ss and 49.0 at ff, the three in
parallel (run R1 of the README's results table), and its time-out is 100 minutes. The unit
tests now run beside the sign-off instead of before it.

The new settings are not free. On the 8-cycle tt ramp (8 samples, each 3.1 mV above a
threshold) the settings of the deck as it was give a worst error of 0 and 6.845 mW; the
new ones give 1 LSB and 6.839 mW. The one sample that differs is the last (303.1 mV),
read as code 27 in place of 28. So at 1/8 LSB from a threshold the solver settings can
turn a decision, and the 1-LSB errors of the 128-cycle ramp (run R1) are in part the
solver's. Which of the three settings does it has not been run yet; the rows hold under
both.

