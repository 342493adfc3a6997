# Three benches that a dead block would have passed

A review of the block benches found three figures that a broken circuit could fake:

- slice_decide printed the worst decision time over the decisions that were right, so a
  slice that decided most samples wrongly still showed a good time. With pair B
  uncrossed (the planted fault) 24 of 36 decisions were wrong at tt and the time row
  would have passed beside the failing error row. Now the time is printed only when
  every decision is right, and the time row fails with the error row.
- th_settle took the settling error as the held value after a step against the held
  value one cycle later. A switch that never opens holds the same value every cycle:
  with the switch gates tied off, th_settling read 2e-7 mV. The bench now prints the
  held full-scale swing over the source's swing, and the own row th_tracking holds it
  within 0.98 to 1.02 (0.9989 at tt; 6.5e-8 with the gates tied off).
- bias_startup measured the start-up as the last time VBN crossed 1% of its final
  value. A core stuck at zero current has nothing to cross and read as started at once.
  Below 8 uA of tail current (a fifth of the smallest corner's 41 uA) neither the
  start-up time nor the ring is printed now, so both rows fail. With the start-up
  device removed the core stayed at 4e-6 uA and both rows failed as no value.

Each case was run once at tt with a hand-edited copy of the netlist, which is not kept.
