# Late first-latch decisions at ff, 1.98 V, 85 C

A tail bias with R1 at 66 kohm, R2 at 2.9 times R1 and a 19:1 output mirror narrowed the
trim step's spread over the corners to 1.33, because its current falls further from
-40 to 85 C. The same term made it fall with the supply: at ff, 1.98 V, 85 C the replica
carried 26 uA instead of 41 uA, and the middle slice's input devices 10 uA each.
X and Y then fell at about 1.1 V/ns, the first latch's outputs had not reached their
rails 2 ns after the CLK edge, and slice_decide counted all 12 first-latch decisions at
85 C as late. At tt, 85 C the first latch's time from the CLK edge went from 1.83 to
1.92 ns.

Fix: the bias went back to R1 of 57 kohm, R2 of 3.3 times R1 and a 12:1 mirror. Any
current that leans harder against temperature through the supply term takes current
from the 1.98 V corners at 85 C, where the first latch has no time to spare.
