* CLOCK LOADS
* 28 slices not simulated here and the phase wires at 0.2 fF/um over 640 um. The drawn
* slice takes 94 fF on PHA and 43 fF on PHB at ff, 1.98 V, 85 C, as charge per edge over
* VDD with its extracted wiring (the schematic slice 37 and 8.1 fF).
cpha pha 0 2.76p
cphb phb 0 1.33p
* Track-and-hold switch and dummy gates as charge per edge over VDD, 0.32 pF on TRK and
* 0.40 pF on TRKB at ff, and 50 um of wire each
ctrk trk 0 0.33p
ctrkb trkb 0 0.41p
* Logic clock input and 100 um of wire
cclkl clkl 0 30f

* REFERENCES
* Ideal tap levels through the ladder's Thevenin resistance at each tap: 21.5 ohm
* segments and 2 ohm sources give (2 + 21.5 k)(2 + 21.5 (32 - k)) / 692 ohm at tap k
vr1 r1s 0 0.8125
vr31 r31s 0 1.1875
vr16 r16s 0 1.0
rr1 r1s r1 22.7
rr31 r31s r31 22.7
rr16 r16s r16 173
* Tap wires as in the converter's top: tap j runs 20 um to its own slice and on to
* slice 32 - j, |32 - 2j| pitches of 20 um away, at 0.2 fF/um
cr1 r1 0 124f
cr31 r31 0 124f
cr16 r16 0 4f

* DOUT LOADS
* Logic input and 200 um of wire
cd1 dout1 0 45f
cd16 dout16 0 45f
cd31 dout31 0 45f
