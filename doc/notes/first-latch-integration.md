# First latch too slow at 35 uA a pair

With a tail current of about 35 uA a pair the first latch's internal nodes fell at
about 1 V/ns, and regeneration only began once they were a threshold below VDD. A
+-3 mV input was valid 1.7 to 1.9 ns after the strobe at tt, over the 1.4 ns budget.

Fix: the bias output mirror went from five to ten times the core current (about
60 uA a pair at tt), which brought the decision to 1.1 to 1.25 ns at all three
corners. It also moved the trim step, see the note on the trim step over corners.
