# Track-and-hold pedestal

## Transmission gate, ideal clocks

A plain transmission gate left 63 to 86 mV on the held value at full scale, a 16 to
21% gain error: the wide lvt pfet that the switch needs at ss dumps its channel
charge on the hold capacitor, and the nfet and pfet charges both push the held value
away from mid-scale, so the differential path does not cancel them.

Fix at the time: dummy switches on the hold side. Half-size dummies still left 8 to 11 mV
because with fast edges the hold side takes more than half of the channel charge, so the
dummies were 0.6 of the switches. Switches of 40/80 and 40/160 um failed settling at ss
(10.6 and 3.4 mV against 3.1 mV) because the nfet stops conducting above 0.85 V there;
they were 100/200 um.

## Transmission gate, driven by flash_clock

th_settle drove the gates from ideal complementary pulses. With flash_clock's own TRK and
TRKB, where TRKB rose 20 to 50 ps before TRK fell, the full-scale pedestal reached
-11.3 mV at ff, 1.62 V, 85 C and +8.8 mV at ff, 1.98 V, -40 C, and the held swing ratio
was 0.972 and 1.022, outside th_tracking. With the bench driving flash_th from
flash_clock, the worst pedestal over the twelve corners ranged from 0.3 to 13.8 mV
(sf, 1.98 V, -40 C) and the swing ratio from 0.975 to 1.034.

Each edge moves a large charge, and only the sum of the two edges cancels. TRK's fall
releases the nfet switch's channel charge and draws the pfet dummy's, both pulling the
held value down; TRKB's rise releases the pfet switch's charge and draws the nfet
dummy's, both pushing it up. Each moves the held value by about 100 mV at 1 pF. If one
edge comes while the other device still conducts, the source replaces part of that
charge. We drove one side of the gate from ideal 60 ps ramps and moved TRKB against TRK:

| TRKB against TRK | worst differential pedestal over ten corners |
|---|---|
| 35 ps early | 12.4 mV |
| aligned | 6.3 mV |
| 20 ps late | 9.5 mV |
| 40 ps late | 18.7 mV |

No clock holds its two edges within a few picoseconds over the corners, and even aligned
edges missed 1/8 LSB. Dummies driven only after both switches had turned off removed the
dependence on skew, but a minimax fit of both dummy widths still left 3.8 mV at 1 pF. The
charge is large because the lvt pfet must be 0.35 um long and 200 um wide to conduct at
ss, 1.62 V, -40 C, where the lvt nfet stops near 0.9 V.

## Native nfet switch

Fix: each side is one native thick-oxide nfet (nfet_03v3_nvt, 100/0.5 um) with a native
dummy on the hold node. Its threshold is near zero, so with its gate at VDD it conducts
over the whole input range at every corner (2.8 to 5.2 mS per 10 um from 1.2 to 0.8 V at
ss, 1.62 V, -40 C, against 0.002 mS for the lvt nfet at 1.0 V). It has 0.15 pF of gate
oxide against 0.71 pF for the 100/200 um gate, and with one device type the switch's
charge and the dummy's follow the input in the same way, so the dummy cancels the slope
of the pedestal and not only its mean.

The slope cancels with a dummy near 0.8 of the switch, not half:

| dummy over switch | where | worst differential pedestal |
|---|---|---|
| 0.5 | ideal ramps, 2 pF, twelve corners | 9.1 mV |
| 0.65 | same | 6.5 mV |
| 0.95 | same | 1.3 mV |
| 0.95 (80/76 um) | th_settle with flash_clock | 2.4 mV, swing ratio 0.994 |
| 0.82 (100/82 um) | th_settle with flash_clock | 1.2 mV, swing ratio 0.9985 to 1.003 |

The mean of the charge is left as a common-mode pedestal of 11 to 19 mV on both held
nodes. It does not reach the decisions: each slice crosses the drains of a pair on VHP
and a pair on VHN.

TRKB must rise after TRK has fallen. A dummy that turns on while its switch still
conducts takes its charge from the source and cancels nothing: with ideal ramps, TRKB
30 ps early left 7.0 mV, and 0 to 100 ps late left 1.3 to 2.4 mV. flash_clock drives TRK
from CLK in one stage and TRKB in two.
