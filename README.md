# meanzero-flash

meanzero-flash is a 5-bit, 250 MS/s flash ADC for SKY130 at 1.8 V (1.62 to 1.98 V,
-40 to 85 C). Its 31 comparators have no preamplifier: each is chopped at random at its
input and trimmed in the background by its own accumulate-and-reset loop, so that its
offset is driven toward zero while the converter runs. The design carries the 65 nm,
6-bit, 2 GS/s converter of "Digitally-Calibrated Comparator and Its Application in Flash
Analog-to-Digital Converters" (C.-C. Huang, doctoral dissertation, National Chiao Tung
University, 2010) to SKY130, with fewer bits and a lower rate because SKY130 latches
regenerate more slowly, a res_high_po ladder in place of P-diffusion, and nfet_01v8
MOS-capacitor trim.

The input is 0.8 V peak-to-peak differential at 1.0 V common mode, so 1 LSB is 25 mV.
References are 1.2 V and 0.8 V from a source of at most 0.3% of the 688 ohm ladder.
CLK is a 250 MHz clock of 50% duty cycle with 100 ps edges from 50 ohm, and VINP and
VINN are each driven from 50 ohm. The figures below hold under these conditions. With
CLK high for 45% of the period the decision row fails at ss, 1.62 V, 85 C, because the
first latch uses most of the 2 ns high phase.

```
VINP,VINN --> flash_th --VHP,VHN--+--> flash_slice x31 --DOUT[31:1]--> flash_logic --> CODE[4:0]
VREFP,VREFN --> flash_ladder --R[j],R[32-j]   ^   ^                   (clocked by CLKL)
CLK --> flash_clock --TRK, PHA/PHB, CLKL------+   +--Q[31:1], TRIM[31:1][16:0]--+
flash_bias --VBN--> slices
```

Comparator j compares VHP with R[j] in one source-coupled pair and VHN with R[32-j] in
another, with crossed drains, so each pair is balanced at its own threshold,
(j - 16) LSB.

## Results

Figures per corner, with the trims at mid-code. In the "drawn" columns the comparator
slice is the extraction (capacitance only) of its layout and the other blocks are their
schematics, as in CI; in the "schematic" columns every block is its schematic. The corners
are those of the specification (tt_1v80_27, ss_1v62_m40 with high res and cap, ff_1v98_85
with low res and cap). Each figure names its run, listed below the table.

| figure | limit | tt schematic | tt drawn | ss schematic | ss drawn | ff schematic | ff drawn | runs |
|---|---|---|---|---|---|---|---|---|
| ramp: missing codes, 128 samples | 0 | 0 | 0 | 0 | 0 | 0 | 0 | R1, R4 |
| ramp: worst code error | 1 LSB | 1 | 1 | 1 | 1 | 1 | 1 | R1, R4 |
| power (analog, clock, references) | 10 mW at tt | 6.90 | 13.19 | 5.43 | 10.50 | 8.91 | 16.60 | R1, R4 |
| held input at comparator 31's threshold (375 mV) | | | 373.0 to 373.5 | | 357.5 to 360.2 | | 376.0 | R4 |
| held input less the input at the strobe, five DC levels | 3.125 mV | | 3.35 | | 23.8 | | 1.24 | R4 |
| change of the held input in 0.5 ns after the strobe | 3.125 mV | | 1.20 | | 1.50 | | 0.65 | R4 |
| decision time from the CLK edge, worst of j = 1, 16, 31 at -40 / 85 C | 2.0 ns | 1.48 / 1.82 | 1.49 / 1.72 | 1.69 / 1.95 | 1.71 / 1.86 | 1.38 / 1.80 | 1.37 / 1.60 | T1, E5 |
| wrong decisions at -40 / 85 C | 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | T1, E5 |
| trim step, smallest | 6 mV | 7.59 | 7.47 | 6.34 | 6.03 | 8.16 | 8.22 | T1, E5 |
| trim step, largest | 9 mV | 7.97 | 7.91 | 7.03 | 6.72 | 8.59 | 8.78 | T1, E5 |
| trim range above / below mid-code | 45 mV | 61.8 / 61.8 | 60.6 / 60.6 | 51.4 / 51.4 | 49.0 / 49.1 | 66.2 / 66.1 | 66.7 / 66.7 | T1, E5 |
| mid-code trip point, j = 1 / 16 / 31 (budget 1 mV) | | -0.14 / -0.14 / -0.14 | +0.37 / +0.10 / -0.25 | +0.02 / +0.02 / +0.02 | -0.14 / +0.06 / +0.21 | -0.37 / -0.37 / -0.37 | +0.45 / +0.37 / +0.21 | T1, E5 |
| track-and-hold settling error | 3.125 mV | 1.04 | | 1.53 | | 0.84 | | H1 |
| track-and-hold pedestal | 3.125 mV | 0.65 | | 1.26 | | 1.26 | | H1 |
| hold before the strobe | 30 ps | 127 | | 221 | | 87 | | H1 |
| CLKL after PHB (launch margin) | 50 ps | 160 | | 311 | | 87 | | H1 |
| ladder recovery after kickback | 1.5 mV | 0.0023 | | 0.028 | | 0.00005 | | S1 |
| ladder tap error | 0.1 LSB | 0.087 | | 0.078 | | 0.098 | | S1 |
| bias start-up | 1 us | 0.035 | | 0 | | 0.072 | | S1 |
| bias settling (ring) | 0.1 mV | 0.00013 | | 0.00012 | | 0.00013 | | S1 |

The schematic columns of the slice rows are from the slice before it was drawn (run T1:
tails equal to the bias replica, trim units 0.525 to 0.560 by 0.40 um). The drawn slice
has tails twice as wide and trim units re-centred on its wiring (0.565 to 0.600 by
0.54 um); its schematic has not been run at the corners. The track-and-hold, clock,
ladder and bias are not drawn, so their rows have one column.

Runs:

- R1: `signoff sim signoff/flash.toml ramp --corner NAME` at the three corners on
  2026-12-20, every block a schematic, with the former native-switch track-and-hold, the
  former clock and the slice before it was drawn.
- R2: `signoff sim signoff/flash.toml ramp --corner tt_1v80_27,ss_1v62_m40,ff_1v98_85` on
  2026-12-21 with the slice as drawn before its chopper had
  drivers of its own: 1 and 11 missing codes at tt and ss, worst errors 2 and 10 LSB,
  12.26 mW at tt; the held input reached only 346 mV at tt and 230 to 256 mV at ss for
  375 mV (see the note on the held input with the drawn slice).
- R3: `signoff sim signoff/flash.toml ramp --corner tt_1v80_27,ss_1v62_m40,ff_1v98_85 -j 3`
  on 2026-12-21 with the slice as drawn before its late discharge took its own side, the
  transmission-gate track-and-hold and the present clock; 95 minutes with slice_decide
  and slice_trim running beside it. The held input less the input is printed for the
  second and third samples of each DC level, one and two samples after a step of 0.175
  to 0.2 V. Its figures: 0 missing
  codes and worst error 1 LSB at each corner, 13.33 / 10.61 / 16.78 mW, held input at
  375 mV 373.0 to 373.5 / 357.7 to 360.3 / 376.0 mV, held_error 3.38 / 23.7 / 1.24 mV,
  kick 1.20 / 1.36 / 0.65 mV at tt / ss / ff.
- R4: the same command as R3 on 2026-12-21 with the slice as drawn now, its late
  discharge on its own side, with the slice benches of runs E5 and X5 running beside
  it; 91 minutes.
- T1: `signoff sim signoff/flash.toml slice_trim --corner NAME` and `slice_decide` at the
  three corners on 2026-12-20, schematic, before the slice was drawn; slice_trim also ran
  at the crossings listed in the note on the trim step over corners.
- E2: `signoff sim signoff/flash.toml slice_decide --corner NAME -j 1` and `slice_trim`
  at the three corners on 2026-12-21 with the drawn slice whose chopper was driven by one
  double inverter for Q and another behind it for QB.
- E3: `signoff sim signoff/flash.toml slice_decide --corner tt_1v80_27,ss_1v62_m40,ff_1v98_85 -j 3`
  and `slice_trim` likewise, on 2026-12-21 with the slice as drawn before its late
  discharge took its own side (chopper drivers of their own, slave four times the
  minimum). The trim rows came out as in E2 to within 0.05 mV.
- E4: `signoff sim signoff/flash.toml slice_decide` at the three corners on 2026-12-21
  with a first attempt at the outputs' fall at ff_1v98_85_rchigh, pull-downs on OUTP
  and OUTN: one decision late at ss_1v62_m40, 85 C; not kept (see the note on the tail
  bias at ff with high resistors).
- E5: `signoff sim signoff/flash.toml slice_decide` and `slice_trim` at the three corners
  on 2026-12-21 with the slice as drawn now, its late discharge on its own side.
- X2: `signoff sim signoff/flash_cross.toml slice_trim --corner ff_1v62_85` on 2026-12-21
  with the slice as drawn before its chopper drivers (its trim units and X and Y are
  unchanged since): steps 8.72 to 9.22 mV against the 9 mV limit, ranges +70.8 and
  -70.9 mV, mid-code trip points +1.11, -0.02 and -1.46 mV at j = 1, 16 and 31. slice_decide ran at the nine
  crossings in run X3; slice_trim has not run at the other crossings on the drawn slice.
- X3: `signoff sim signoff/flash_cross.toml slice_decide --corner` at the nine crossings
  on 2026-12-21 with the slice as drawn before its late discharge took its own side: no
  wrong decision and at most 1.85 ns (ss_1v98_m40) at eight of them; 11 wrong decisions
  at ff_1v98_85_rchigh, where the first latches' outputs stopped short of ground (see
  the note on the tail bias at ff with high resistors).
- X4: `signoff sim signoff/flash_cross.toml slice_decide --corner ff_1v98_85_rchigh` on
  2026-12-21 with the pull-downs of run E4: no wrong decision, 1.93 ns.
- X5: `signoff sim signoff/flash_cross.toml slice_decide --corner` at the nine crossings,
  and `slice_trim --corner ff_1v62_85`, on 2026-12-21 with the slice as drawn now: no
  wrong decision at any of them, at most 1.96 ns (ff_1v98_85_rchigh, 1.82 ns at
  ss_1v98_m40); at ff_1v62_85 trim steps 8.78 to 9.22 mV against the 9 mV limit, ranges
  +71.25 and -71.25 mV, mid-code trip points +0.49, -0.53 and -2.01 mV at j = 1, 16
  and 31.
- H1: `signoff sim signoff/flash.toml th_settle --corner tt_1v80_27,ss_1v62_m40,ff_1v98_85`
  on 2026-12-21, with the transmission-gate track-and-hold and the phase loads of the
  drawn slice; the same bench at the nine crossings of `signoff/flash_cross.toml` met
  every row (settling at most 2.10 mV at fs_1v62_85, pedestal at most 1.30 mV, hold
  margin at least 87 ps, launch margin at least 87 ps).
- S1: `signoff run signoff/flash.toml` on 2026-12-20, schematic (ladder and bias rows;
  neither block has changed since).

Unmet figures stand in `signoff/pending` with their reasons, as do the rows of the model,
agreement, logic bench and flow, which are not built yet. The trim step's largest over
smallest is 1.53 on the drawn slice over the corners and the crossing ff_1v62_85 (runs E5
and X5) against the plan's budget of 1.35, so its largest step leaves the window there
(see the notes on the trim step over corners and on the drawn slice). With the slice as drawn now
the ramp meets its rows at the three corners (run R4), but the converter takes 13.19 mW at
tt against 10, and at ss the held input comes out 3 to 6% short of the input at the
strobe (23.8 mV at -375 mV), which the project's own row held_error shows and th_settle,
with linear capacitors for the slices, cannot. At the crossing ff_1v98_85_rchigh the
first latch's outputs stopped short of ground (run X3) until its late discharge was
turned to its own side; the slice now decides at all nine crossings (run X5). There, at
ff_1v62_85, the mid-code trip point of slice 31 is -2.01 mV, well inside the trim range;
the plan's 1 mV budget of systematic offset is set for j = 16, -0.53 mV there. Not run on the slice as drawn
now: `make corners` (the 30-sample mismatch run at each corner), `make solver` (finding
17 of the design review) and slice_trim at the crossings other than ff_1v62_85.

## Status of the blocks

| block | schematic | drawn | DRC | LVS | extracted |
|---|---|---|---|---|---|
| flash_slice | spice/flash_slice.spice | layout/flash_slice.tcl, 106.0 x 20.0 um | clean in Magic and in the kit's KLayout deck | netgen match | capacitance only; every slice and converter bench uses it |
| flash_th | spice/flash_th.spice | not drawn | | | |
| flash_clock | spice/flash_clock.spice | not drawn | | | |
| flash_ladder | spice/flash_ladder.spice | not drawn | | | |
| flash_bias | spice/flash_bias.spice | not drawn | | | |
| flash_logic | rtl/, co-simulated in the converter's decks | not through the flow | | | |

The slice's DRC, LVS and extraction are those of `signoff run signoff/flash_slice.toml`
(`make slice`), which CI runs with the other configurations; in runs C1 and C2 it passed every
check (DRC clean in Magic and KLayout, LVS match, extraction, pitch, xy_wiring and the
planted stub caught by xy_wiring).

- C1: `.ci/run` on a clean clone on 2026-12-21, 95 minutes. Its converter rows gave the figures of run R2 and its slice
  rows passed at every corner; its one failure, trim_step_max at ff_1v62_85 in
  `signoff/flash_cross.toml` (9.22 mV, as in run X2), was put on `signoff/pending`
  after it.
- C2: `.ci/run` on a clean clone of 5cfac56 on 2026-12-21, 92 minutes, with the slice as
  drawn now: `flash_slice` SIGNOFF PASS; `flash_cross` and `flash` SIGNOFF OPEN, every
  failure on `signoff/pending`. Its converter rows repeated the figures of run R3, the
  planted stub was caught by decide_errors (9 to 10 wrong decisions at every corner),
  and at ff_1v62_85 the largest trim step was 9.22 mV, as in run X2.
- C3: `.ci/run` on a clean clone of 10f00ce on 2026-12-21, 112 minutes (the converter's
  rows 89 minutes, then its two planted faults 21 minutes), with the slice as drawn now:
  `flash_slice` SIGNOFF PASS; `flash_cross` and `flash` SIGNOFF OPEN, every failure on
  `signoff/pending` (trim_step_max 9.22 mV at ff_1v62_85; power 13.19 mW, held_error,
  the rows of the parts not built yet, and uncrossed_pair_b). Its converter rows
  repeated the figures of run R4, decide_errors met at ff_1v98_85_rchigh, and the
  planted stub was caught by decide_errors (10 wrong decisions at every corner).

## Comparator slice layout

`layout/flash_slice.tcl` draws the slice in Magic from the kit's device generators
(`make slice`). It is 106.0 um wide and 20.0 um high (2120 um2), and 20 um is its pitch
in the stack of 31 along the ladder. The slice is mirrored about its middle, the first
latch's axis: the X side of the first latch, its trim units and the A halves of the
chopper lie in the lower half, their mirror images in the upper half. The input pairs
are interdigitated a b b a between dummies, with the neutralisation over them, inside a
ring of substrate and well taps. The ladder taps enter on the left; the logic is on the
right.

![flash_slice layout](doc/flash_slice_layout.png)

Nets that run through the stack are at the same place in every slice:

| net | drawn as | x (um) |
|---|---|---|
| VSS | met1 rails on both edges (abutting), met3 straps | 0.35 and 104.95 |
| VDD | met1 rail on the axis, met3 straps | 1.05 and 105.65 |
| VHP, VHN | met3 lines, full height | 19.35, 20.05 |
| VBN | met3 line, full height | 41.9 |
| PHA, PHB | met3 lines, full height | 75.18, 76.58 |
| RJ, RK | met2 from the left edge, at y = 4.4 and 15.6 um | 0 |

T0 to T15, TH, QIN and DOUT are labelled on their met1 pins. The sizes of the first
latch, the trim units and the chopper switches are variables at the top of the script;
the columns, fingers and pitches follow from them.

Wiring that the extraction adds (run E5): X 8.96 fF and Y 8.95 fF, OUTP 5.14 fF and OUTN
5.06 fF, DONEX and DONEY 6.7 fF each, PHA 43.2 fF, PHB 23.1 fF, Q 47.3 fF and QB 46.4 fF,
the input pairs' gates 26.0 to 27.6 fF. Q and QB gained 7 fF when their drivers moved to the right end of the slice. The drawn slice meets its rows, with little margin on the trim step, but adds
about 140 uW a slice to the converter's power; see the note on the slice's wiring and
decision time.

## Set-up

The project needs, on the machine or installed by `.ci/run`:

- ngspice 45 with XSPICE d_cosim and its Icarus library (ivlng), Icarus Verilog 13,
  Python 3 with NumPy, GNU make, and for the slice's layout Magic 8.3, netgen 1.5 and
  KLayout 0.30.
- The SKY130 PDK (sky130A) under `$PDK_ROOT`.
- `signoff`, the sign-off tool this project is judged by. Its last line is the verdict,
  and only `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that everything that
  failed is on the pending list.

## Commands

| command | what it does |
|---|---|
| `make typ` | the whole converter on transistors at the typical corner: 128-cycle ramp and the 100-sample sine |
| `make test` | the test command: the project's own tests and, beside them, `signoff run` on each configuration in `signoff/` |
| `make logic` | compiles the logic for ngspice's d_cosim (`build/logic/flash_logic.vvp`) |
| `make slice` | draws the comparator slice (`layout/flash_slice.tcl` in Magic, into `build/slice/`) and signs it off alone (`signoff/flash_slice.toml`) |
| `make corners`, `make crossings`, `make solver` | the slice benches and a 30-sample mismatch run at the three corners; the shortest benches at the nine crossings; the ramp's solver settings against tighter ones (all outside CI) |
| `make model`, `make cal`, `make flow`, `make datasheet` | not built yet; they say so and exit non-zero |

`signoff sim signoff/flash.toml BENCH --corner NAME` runs one bench at one corner.

## Bench times in CI

Wall times on an 8-core machine, one thread a run, all corners of a bench in parallel
(runs named in the table; CI runs the same benches). `make signoff` runs the crossings'
and the slice's configurations beside the converter's, whose ramps take longest.

| bench | runs | time of one run | minutes set |
|---|---|---|---|
| ramp, 128 cycles | 3 corners | 47 to 49 min with every block a schematic (R1), 75 min with the drawn slice (R2), 95 min with the slice benches beside it (R3) | 140 |
| slice_trim | 3 corners, and ff_1v62_85 in `signoff/flash_cross.toml` | 32 min on the schematic (T1), about 50 min on the drawn slice (E2), about 60 min beside the ramps (E3) | 90 |
| slice_decide | 3 corners x 2 temperatures, again for each planted slice fault, and ff_1v98_85_rchigh in `signoff/flash_cross.toml` | 2.5 min on the schematic (T1), about 6.5 min on the drawn slice (E2) | 15 |
| th_settle, ladder_taps, bias_startup | 3 corners each, th_settle also at 9 crossings | under 5 s | 10, 10, 5 |
| project's own tests (`make unit`), beside the sign-off | | 13 min | |

Each ramp holds about 3.9 GB with every block a schematic and about 5 GB with the drawn
slice, because the kit's binned models are copied into every device instance. The note
on the ramp's run time gives the solver settings that brought the ramp from over 150
minutes to under 50 on the schematic.

## Documents

- `doc/design_review.rst`: the review of the plan, each finding with its fix and the test
  or run that covers it.
- `doc/notes/`: design failures met so far, each with its cause and fix.
