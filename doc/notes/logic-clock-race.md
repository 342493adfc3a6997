# Logic clock against the slice flops

The logic launches a new Q on CLKL's rising edge, and each slice's Q retiming flop takes
it while its master is open. CLKL rose 9 to 30 ps before PHB closed the masters at ff and
at the sf and fs crossings, so a new Q could race into the flops. CLKL ran through eleven
minimum stages and PHB through nine tapered ones, and the two chains move differently
over the corners.

Fix: CLKL is taken from PHA through three small stages, and PHB rises with CLK's fall,
ahead of PHA (see the note on the slice phase gap). PHA's fall is then the last edge that
closes a master, and CLKL follows it by construction. th_settle prints the time from the
later of PHA below the nfet's threshold and PHB above VDD less the pfet's until CLKL
crosses half supply as launch_margin_ps: 108 ps at ff, 1.98 V, 85 C and more elsewhere,
before the logic's own clock-to-Q.
