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
about 60 uA. At that current X and Y (about 40 fF each with the trim units) are not
discharged within the half period, and the outputs, which regenerate down to X and Y,
stop short of ground.

## Not mended yet

A floor under the tail current, or a supply term that does not scale with the resistor
corner, would raise the current here, but it also raises the trim step at ff, 1.98 V,
where the largest steps lie (8.78 mV at ff_1v98_85 against the 9 mV limit). The row
stands in `signoff/flash_cross.toml` at this crossing and on `signoff/pending` with the
figure.
