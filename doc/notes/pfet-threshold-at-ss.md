# Long pfet_01v8 mirrors stall at ss

The first tail bias used a pfet_01v8 mirror with 1 um channels. At ss, 1.62 V and
-40 C the bias found a state with its sense node at the rail and no control: a
W/L = 10/1 pfet_01v8 carried only 4.7 uA at 1.22 V source-gate voltage, because the
long-channel threshold of that device is near 1.1 V there (0.54 V at L = 0.15 um).

Fix: the bias mirror uses pfet_01v8_lvt (0.64 V at ss for L = 1 um), and other pfets
that must conduct at ss with little headroom are short or lvt.
