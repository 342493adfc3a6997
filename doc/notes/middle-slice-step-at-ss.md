# Middle slice's trim step short at ss, 1.62 V

At ss, 1.62 V, -40 C the trim steps of the middle slice (j = 16) were 6.1 to 6.6 mV and
those of the end slices 7.0 to 7.2 mV, so the position alone spread the step by 1.19 at
that corner. The code spread the step by about 4% in any one slice. At every other
corner and crossing the three slices lay within 4% of each other.

The cause is the chopper switches. The input gates follow X and Y through the switch
resistance during integration and give back part of the trim step. The middle slice's
four gates sit at 1.0 V, where the lvt nfet has 0.62 V of gate drive at 1.62 V and both
devices of the switch are weakest, so the loss is largest there. With 1 ohm resistors in
place of the switches the three slices came to within 1% of each other (6.8 mV at that
corner, exploratory deck). The end slice's pair at 0.81 V carries less current than its
pair at 1.19 V (18 against 27 uA at that corner, the tail cascode being in triode), but
with ideal switches that made no difference to the step.

Fix: the chopper switches went from 4 to 8 um for both devices, which brought the
middle slice to within 6 to 7% of the end slices at that corner. 16 um pfets would
bring it to 3%, at twice the switch diffusion on the track-and-hold's outputs. The
wider switches double the diffusion that each slice hangs on VHP and VHN (16 um of
nfet and 16 um of pfet a side instead of 8 and 8).
