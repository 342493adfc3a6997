# Hold margin with pfet switches on TRKB

The pfet switches of the transmission gate and the wider native dummies all hang on
TRKB, whose rise to 90% of VDD is what the first latch's strobe waits for. With the
former TRKB driver (32/64 and 100/300 units) and the 120/60 um gate, th_hold_margin read
25 ps at ff, 1.98 V, 85 C against 30 ps (th_settle run with ngspice on 2026-12-21).

Fix: the TRKB path is 48/96 units driving 80/520. The wide pull-up speeds the rise, and
the narrow pull-down raises the last stage's switching point, so the rise starts earlier.
th_hold_margin is now 43 ps at ff, 1.98 V, 85 C (`signoff sim signoff/flash.toml
th_settle --corner ff_1v98_85`, 2026-12-21). The slower fall of TRKB delays the pfet's
turn-on at the start of the track phase, which moved the settling error by under 0.03 mV.

The clock and track-and-hold draw 2.66 mW at tt in th_settle, against 2.35 mW with the
former cell and clock: 0.17 mW for the larger gate and dummies and 0.14 mW for the TRKB
driver. The wider first stage adds about 20 um of gate on CLK, and CLK to PHA moved by
0.4 ps at tt.
