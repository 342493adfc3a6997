# Tail bias at ff, 1.98 V, 85 C with high resistors

slice_decide on the drawn slice at the crossing ff_1v98_85_rchigh of
`signoff/flash_cross.toml` counted 11 wrong decisions (run X3 of the README, 2026-12-21):
no first latch's output came within 10% of ground within the half period, while the
second and third latches, which take rail levels, decided within 0.36 and 0.42 ns of
their strobes. The first latch's outputs parted by only 1.08 to 1.67 V of the 1.98 V
supply. The same bench met every row at the other eight crossings (decision time at
most 1.85 ns at ss_1v98_m40, no wrong decision) and at the three locked corners.

## Cause

flash_bias sets the tail current as Vgs(M1)/R1 - (VDD - Vgs(M1))/R2, whose supply term
narrows the trim step's spread over the corners. Both terms scale as 1/R, and at fast,
hot transistors Vgs(M1) is smallest while the supply term is largest. bias_startup at
that crossing gives 29.9 uA in the replica tail, against 69.3 uA at ff_1v98_m40 and
97.9 uA at ss_1v62_m40_rclow (run on 2026-12-21), so each pair of the slice carries
about 60 uA.

The first latch's outputs regenerate down to X and Y, not to ground. The late discharge
then pulled the node on the other side of the falling output to ground, and the node
under the falling output was left to the pair current, which at 60 uA does not take X
or Y (about 40 fF each with the trim units) to ground within the half period.

## Not taken: more tail current

A floor under the tail current, or a supply term that does not scale with the resistor
corner, would raise the current here, but it also raises the trim step at ff, 1.98 V,
where the largest steps lie (8.78 mV at ff_1v98_85 against the 9 mV limit).

## First attempt: pull-downs on the outputs

Two more minimum devices pulled OUTN (OUTP) to ground through the strobe device of its
side once DONEY (DONEX) had risen, on a new column of the latch. At ff_1v98_85_rchigh
they cleared the wrong decisions (0, 1.93 ns, run X4), but they added 0.7 fF to OUTP
and OUTN, and at ss_1v62_m40, 85 C one decision of slice 31 came late (run E4): its first
latch was valid 1.91 ns after CLK, and its second latch did not bring its falling output
under 10% of the supply within the half period. Not kept.

The fix below, tried first in a scratch run on the extraction of the slice before
either change (its DONEX and DONEY still 10.8 fF), missed the same decision at
ss_1v62_m40, 85 C, its first latch valid 1.87 ns after CLK. Its waveforms show the
mechanism: H1P, the held copy of DONEY, had reached only 1.36 V of 1.62 V when PHA fell
and the first hold switch closed; it sagged to 1.0 V as the second latch fired and to
0.7 V by the end of the phase, and the second latch's falling output stalled near 0.2 V. On the slice as drawn with the fix, whose DONEX and
DONEY carry 6.7 fF, the same decision is in time (run E5).

## Fix: the late discharge on its own side

The late discharge now pulls the node under the output that has fallen: xdx takes X to
ground when DONEY rises, xdy takes Y when DONEX rises. The falling output, which
regenerates down to that node, follows it to ground whatever the tail current. The
other node then takes the whole tail current, because the input devices on the fallen
side have no drain voltage left, and falls within the phase too: at ss_1v62_m40, 85 C
and at ff_1v98_85_rchigh both nodes of slice 31 were under 0.12 V at the strobe's fall
after its +3 mV decision (scratch runs of slice_decide's decision record with its trip
points fixed, on the earlier extraction with the two gates swapped, 2026-12-21).

No device was added. Each buffer's output now goes only to its own half's late
discharge and hold switch, so DONEX and DONEY no longer cross the latch's axis: their
wiring fell from 10.8 to 6.7 fF, PHA's from 44.7 to 43.2 fF, and the slice from 109.0 to
106.0 um. X and Y are unchanged (8.96 and 8.95 fF), so the trim step is too.

On the extracted slice (runs E5 and X5 of the README): no wrong decision at the three
corners and at the nine crossings, decision times 1.49 / 1.72, 1.71 / 1.86 and
1.37 / 1.60 ns at -40 / 85 C at tt, ss and ff, and 1.96 ns at ff_1v98_85_rchigh. The
trim steps are those of run E3 (6.03 to 8.78 mV at the corners, 9.22 mV at ff_1v62_85).
The whole converter (run R4): no missing code, worst error 1 LSB, 13.19 mW at tt (13.33
before), kick 1.20, 1.50 and 0.65 mV at tt, ss and ff (1.20, 1.36 and 0.65 before).

The decision at ss, 85 C stays the nearest to its half period: 1.86 ns. In the first
attempt above the first latch took 1.91 ns there, and that was enough for a decision to
pass the hold switch before it had reached its rail.
