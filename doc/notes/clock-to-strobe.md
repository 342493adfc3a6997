# Clock-to-strobe delay

decide_time is measured from the CLK edge at flash_clock's input. The former
flash_clock reached PHA through eight inversions and TRK through five, so the first latch
strobed about 0.7 ns after CLK at ss, 1.62 V, -40 C, and decide_time read 1.96 ns at ss,
85 C against its 2.0 ns limit (the plan's budget for the extracted slice is 1.8 ns). The
chains began with minimum stages, to keep load off the 50 ohm clock source, and PHA had
a delay chain of its own so that it followed the hold.

Fix: TRK is driven off CLK in one stage and TRKB in two; PHA is two stages off CLK; PHB is
a NAND of PHA and CLK. CLK sees about 0.3 pF, which puts its half-supply crossing 10 to
13 ps behind a 50 ohm source. CLK to PHA is now 0.14 to 0.24 ns over the corners with the
slices' own loads.

## Strobe against hold

The first latch must strobe only once the switches are off for every input (TRK below
the native switch's threshold at 0.8 V) and TRKB, which turns the dummies on, is at 90%
of VDD. The first cut, with a 20/40 first stage for PHA and a 10/20, 40/80 TRKB path,
strobed 29 ps before that point at ff, 1.98 V, 85 C and 15 ps after it at ss, 1.62 V,
-40 C.

The two paths move against each other over the corners. The strobe nfet's threshold
(100 nA a square) is 28% of the supply at ff, 1.98 V, 85 C and 44% at ss, 1.62 V, -40 C,
so PHA strobes early in its edge at ff and late at ss, while the hold needs TRKB near the
top of its edge everywhere. A stronger TRKB path (32/64 and 100/300 units) and a weaker
first PHA stage (12/24 units, driving 100/240) gave at least 41 ps at every corner.

That PHA driver slowed the phase edges: PHA rose in 180 ps (10 to 90%, tt) against 154 ps
in the former clock, and PHB, from a NAND with 80-unit pfets, in 204 ps against 70 ps.
slice_trim's largest step at ff, 1.98 V, 85 C moved from 8.91 to 8.97 mV against its
9 mV limit. The final sizes (14/28 driving 120/300 for PHA, 120-unit NAND pfets) bring
PHA's rise back to 152 ps and PHB's to 142 ps, the largest step back to 8.91 mV, and
leave at least 39 ps before the strobe. At ss, 1.62 V, -40 C they leave 93 ps, time that
the decision pays for there. With either sizing the mid-code trip points at ff moved from
-0.37 to +0.29 mV, inside their 1 mV budget.

| corner | CLK to PHA (ns) | hold before strobe (ps) |
|---|---|---|
| tt, 1.80 V, 27 C | 0.187 | 62 |
| ss, 1.62 V, -40 C | 0.242 | 97 |
| ff, 1.98 V, 85 C | 0.157 | 43 |

These are from `signoff sim signoff/flash.toml th_settle --corner
tt_1v80_27,ss_1v62_m40,ff_1v98_85` on 2026-12-21, with the transmission-gate
track-and-hold and the TRKB driver of the note on the hold margin with pfet switches
(59, 93 and 39 ps before them).

th_settle prints both figures at every corner as clk_to_pha_ns and hold_margin_ps, with
31 slices at their own charge per edge (26 fF on PHA at ff). A lighter PHA strobes
earlier, so the slice benches' heavier 35 fF a slice would overstate the margin.
