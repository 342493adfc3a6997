# Track-and-hold pedestal

## Native nfet and pfet transmission gate

Each side of flash_th is a native thick-oxide nfet (nfet_03v3_nvt, 120/0.5 um) on TRK in
parallel with a pfet_01v8 (60/0.15 um) on TRKB, and one native dummy (122/0.5 um) with
source and drain on the hold node, also on TRKB. The native nfet conducts over the whole
input range at every corner. The pfet carries the top of the range, where the native
nfet is weakest, and the gate's on-resistance is 11 to 30 ohm over 0.8 to 1.2 V and the
twelve conditions (30 ohm at 1.2 V at fs, 1.62 V, 85 C, where the nfet alone has 42).

At the sampling edge TRK falls first and releases the native switch's channel charge,
which pulls the held value down, more at a low input. TRKB then rises. The pfet stops
conducting once TRKB passes VIN less its threshold (0.2 to 0.8 V) and releases its
channel charge, which pushes the held value up, more at a high input. The native dummy
turns on only once TRKB passes the held value plus its threshold (0.8 to 1.2 V), after
both switches are off, so it draws its charge from the hold node alone. Both switches'
errors grow with the input, and the dummy's falls with it, so one dummy wider than the
nfet switch takes back both slopes. Only the slope reaches VHP - VHN. The mean is left on
both held nodes as a common-mode pedestal of 23 to 37 mV, which does not reach the
decisions, since each slice crosses the drains of a pair on VHP and a pair on VHN.

The full-scale pedestal moves by about -0.14 mV per um of dummy width. Over the
conditions it follows the supply, negative at 1.62 V and positive at 1.98 V, and the
dummy width centres that spread of 2.5 mV.

| condition | pedestal | at +FS | common mode | swing ratio |
|---|---|---|---|---|
| tt, 1.80 V, 27 C | 0.65 mV | -0.65 mV | 29.4 mV | 0.9984 |
| ss, 1.62 V, -40 C | 1.26 mV | -1.26 mV | 23.0 mV | 0.9969 |
| ff, 1.98 V, 85 C | 1.27 mV | +1.27 mV | 36.7 mV | 1.0032 |
| ss, 1.98 V, -40 C | 0.57 mV | -0.57 mV | 28.1 mV | 0.9986 |
| ff, 1.62 V, 85 C | 0.80 mV | -0.80 mV | 30.3 mV | 0.9980 |
| ff, 1.98 V, -40 C | 0.89 mV | +0.89 mV | 30.9 mV | 1.0022 |
| sf, 1.62 V, 85 C | 1.06 mV | -1.06 mV | 28.2 mV | 0.9973 |
| sf, 1.98 V, -40 C | 0.16 mV | -0.16 mV | 28.9 mV | 0.9996 |
| fs, 1.62 V, 85 C | 1.24 mV | -1.24 mV | 28.5 mV | 0.9969 |
| fs, 1.98 V, -40 C | 0.24 mV | +0.12 mV | 29.8 mV | 1.0003 |
| ss, 1.62 V, -40 C, res and cap low | 1.30 mV | -1.30 mV | 23.4 mV | 0.9968 |
| ff, 1.98 V, 85 C, res and cap high | 1.26 mV | +1.26 mV | 36.0 mV | 1.0031 |

The first three rows are from `signoff sim signoff/flash.toml th_settle --corner
tt_1v80_27,ss_1v62_m40,ff_1v98_85 --out build/th3`, the others from `signoff sim
signoff/flash_cross.toml th_settle` at the nine crossings (`--out build/thx`), both on
2026-12-21 with the hold-node load of the note on the track-and-hold capacitance.

We tried pfet dummies beside the native one, with th_settle run by ngspice at the twelve
conditions on the same date:

- A pfet dummy on TRK turns on late in TRK's fall, while the pfet switch still conducts,
  and takes part of its charge from the source. With 100/50 um switches and a 25 um
  dummy the pedestal spread over -2.2 to +0.6 mV, against -0.05 to +1.7 mV with the
  native dummy alone.
- A pfet dummy on a phase of its own, one inverter behind TRKB, was fully on 40 ps before
  the strobe even at ff, 1.98 V, 85 C. With 15 um beside a 110 um native dummy the
  pedestal spread over -1.8 to +1.0 mV and the common-mode pedestal fell to 17 to 26 mV.
  The pfet dummy's charge follows the pfet's threshold, which moves apart from the
  native devices' over the corners, so it widened the differential spread. We kept one
  dummy and TRKB as the only hold phase.

## Earlier cells

The figures below were taken with th_settle's former hold-node load of 0.35 pF and 128 fF
a side (see the note on the stale hold-node load).

### lvt transmission gate, ideal clocks

A plain transmission gate left 63 to 86 mV on the held value at full scale, a 16 to
21% gain error: the wide lvt pfet that the switch needs at ss dumps its channel
charge on the hold capacitor, and the nfet and pfet charges both push the held value
away from mid-scale, so the differential path does not cancel them.

Fix at the time: dummy switches on the hold side. Half-size dummies still left 8 to 11 mV
because with fast edges the hold side takes more than half of the channel charge, so the
dummies were 0.6 of the switches. Switches of 40/80 and 40/160 um failed settling at ss
(10.6 and 3.4 mV against 3.1 mV) because the nfet stops conducting above 0.85 V there;
they were 100/200 um.

### lvt transmission gate, driven by flash_clock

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

### Native nfet switch alone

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
