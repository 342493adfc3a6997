# Tail bias with a zero-current state

The tail bias subtracts a supply term (a resistor from VDD into the sense node) so that
its current rises at the slow, cold, low-supply corner. With the resistor to VDD at
2.5 or 3 times the sense resistor, the bias stayed at zero current at ff: the
resistive divider alone holds the sense device near its threshold, it pulls its drain
low, and the follower that should carry the current never turns on. An inverter-driven
start-up pulled the mirror hard enough but stayed partly on at ff.

Fix: the supply resistor is four times the sense resistor, which still gives a current
ratio of 1.34 from ss to ff, and a weak always-on pfet (about 0.1 uA) pulls the sense
node's drain up at power-on. bias_startup shows the start-up from a 1 us supply ramp
and the settling after a 50 mV supply step at every corner.
