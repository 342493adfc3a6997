# The 128-cycle ramp outgrew its time-out

The ramp bench was set to 120 minutes from an 8-cycle timing run of an earlier slice
(470 s at tt, with the KLU solver). After the first latch was reworked, and with KLU
dropped because it ran slower and failed to converge at ss and ff, the 8-cycle ramp took
27.5 minutes at tt and at ss (run R8 of the results table). ngspice's own account
(`rusage all`, tt, 8 cycles) splits it into 15.6 minutes of netlist parsing and
subcircuit expansion and 16 minutes of transient for 82 ns, 11.7 s a nanosecond. The
128-cycle ramp simulates 562 ns, so about 125 minutes a corner, past the 120-minute
time-out. A local run of CI's commands was stopped after 43 minutes of ramp once this
estimate was made.

Two faster settings were tried on the same 8-cycle deck and dropped: the Gear method
with a 200 ps largest step and looser absolute tolerances ran 10% slower (1473 rejected
time points against 817), and the run with Gear alone was lost to memory when six
ramps ran at once (each ramp holds about 5 GB).

Fix: the ramp's time-out is 240 minutes and the slice_trim search's 60 (it took 32);
the README's table of bench times gives the measured times. A local run of CI's
commands on a clean clone had run the three 128-cycle ramps for 134 minutes without
finishing when this note was written, past the 125-minute estimate.
