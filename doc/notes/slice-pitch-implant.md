# Slice one implant margin taller than its pitch

The first drawn slice measured 20.06 um high against its 20 um pitch. The VSS rails lie
on the slice's top and bottom edges, shared with the next slice, and the row of substrate
taps under each rail sat 0.18 um from the edge. Magic grows the p+ implant 0.125 um
around a tap when it writes GDS, so the implant stood 0.03 um past both edges.

Fix: the tap rows sit 0.21 um from the edges, so the implant ends on them. The implants
of two stacked slices then abut, and the drawn height is 20.00 um.
