# Implant gap over the widest trim units

The trim units were widened to at most 0.600 um for the drawn slice. Each capacitor's
n+ implant ends 0.125 um above its diffusion, so over a 0.6 um unit it came within
0.35 um of the implant of the driver nfet above it, under the 0.38 um spacing of the
KLayout deck (nsdm.1, with nsdm.2 on the notches it left). Magic does not check the
implants there.

Fix: the drivers' nfets start at 3.1 um instead of 3.0 um. Their sources still reach
the VSS track at 3.21 um.
