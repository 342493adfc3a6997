# Slice phases both low

The slice's hold latches are transmission gates on PHA and PHB together: the first is
open in phase A and the second in phase B, and each must close before the latch in front
of it precharges. If PHA and PHB are both low for a moment, the gate on the latch that is
precharging still conducts through its pfet. At CLK's fall that corrupts the first latch's
held decision as the second latch strobes on it; at CLK's rise it corrupts the second
latch's as the third strobes.

The first cut of the faster clock took PHB through two stages behind PHA's first stage.
At CLK's fall PHB rose 80 to 105 ps after PHA fell (from PHA below the nfet's threshold
to PHB above VDD less the pfet's), against 3 ps in the former clock. No slice bench was
run with it.

Fix: PHB is a NAND of PHA and CLK. It falls only once PHA is high and rises as soon as CLK
falls, before PHA does, so the phases overlap high at both edges: by 32 to 85 ps at CLK's
rise and 99 to 193 ps at its fall over the corners. The NAND's series nfets are wide
(120 units) because PHB's fall closes the second hold latch.
