# Tail bias with a zero-current state

The tail bias subtracts a supply term (a resistor from VDD into the sense node) so that
its current rises at the slow, cold, low-supply corner. With the resistor to VDD at
2.5 or 3 times the sense resistor the bias failed at ff: the resistive divider alone
holds the sense device near its threshold, it pulls its drain low, and the follower that
should carry the current never turns on. A start-up made of a skewed inverter on that
drain and a pull-down on the mirror gate freed it, but the bias then rang with a
peak-to-peak of 64 to 124 mV on VBN at tt and ff after a supply step.

Fix: the supply resistor is 3.3 times the sense resistor, which gives a tail current of
72, 58 and 41 uA a pair at ss, tt and ff (1.75 from ss to ff), and a weak always-on pfet
(about 0.1 uA) pulls the sense node's drain up at power-on. bias_startup shows the
start-up from a 1 us supply ramp and the settling after a 50 mV supply step at every
corner.
