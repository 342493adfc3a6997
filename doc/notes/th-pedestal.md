# Track-and-hold pedestal

A plain transmission gate left 63 to 86 mV on the held value at full scale, a 16 to
21% gain error: the wide lvt pfet that the switch needs at ss dumps its channel
charge on the hold capacitor, and the nfet and pfet charges both push the held value
away from mid-scale, so the differential path does not cancel them.

Fix: dummy switches on the hold side. Half-size dummies still left 8 to 11 mV because
with fast edges the hold side takes more than half of the channel charge, so the
dummies are 0.6 of the switches. Switches of 40/80 and 40/160 um failed settling at ss
(10.6 and 3.4 mV against 3.1 mV) because the nfet stops conducting above 0.85 V there;
they are 100/200 um.
