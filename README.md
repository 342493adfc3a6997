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

All figures below are from the schematic (no layout yet), trims at mid-code. The run
that made each is named; the corners are those of the specification (tt_1v80_27,
ss_1v62_m40 with high res and cap, ff_1v98_85 with low res and cap).

| figure | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| ramp: missing codes, 128 samples | 0 | in CI | in CI | in CI | C |
| ramp: worst code error | 1 LSB | in CI | in CI | in CI | C |
| ramp: worst code error, 8-cycle ramp | 1 LSB | 0 | 1 | not run | R8 |
| power (analog, clock, references) | 10 mW at tt | 6.84 (8-cycle ramp) | 5.37 | not run | R8 |
| decision time, worst of j = 1, 16, 31 at -40 / 85 C | 2.0 ns | 1.01 / 1.33 | 1.00 / 1.26 | 1.03 / 1.43 | S1 |
| wrong decisions | 0 | 0 | 0 | 0 | S1 |
| trim step, smallest | 6 mV | 7.78 | 6.09 | 8.47 | S1 |
| trim step, largest | 9 mV | 8.22 | 7.22 | 8.91 | S1 |
| trim range above mid-code | 45 mV | 63.3 | 49.4 | 68.6 | S1 |
| trim range below mid-code | 45 mV | 63.3 | 49.5 | 68.6 | S1 |
| mid-code trip point, j = 1 / 16 / 31 (budget 1 mV) | | +0.10 / -0.14 / -0.37 | +0.25 / +0.02 / -0.25 | -0.21 / -0.37 / -0.57 | S1 |
| track-and-hold settling error | 3.125 mV | 0.023 | 0.92 | 0.011 | S1 |
| ladder recovery after kickback | 1.5 mV | 0.0023 | 0.028 | 0.00005 | S1 |
| ladder tap error | 0.1 LSB | 0.087 | 0.078 | 0.098 | S1 |
| bias start-up | 1 us | 0.035 | 0 | 0.072 | S1 |
| bias settling (ring) | 0.1 mV | 0.00013 | 0.00012 | 0.00013 | S1 |

Runs:

- S1: `signoff run signoff/flash.toml` on 2026-12-20, schematic; every row but the ramp's.
  The decision time is the latest of the three slices and of the three latch stages; the
  three slices lie within 0.06 ns of each other at every corner and temperature.
- R8: `signoff sim signoff/flash.toml ramp --corner NAME` with `ncyc` set to 8 in a copy of
  the deck, on 2026-12-20, schematic: the 8-cycle timing run (8 samples, 4 LSB apart).
  ff was not run at 8 cycles.
- C: the 128-cycle ramp of CI's `signoff run`; its figures are printed by CI and were not
  yet recorded here when this table was written. An earlier slice (before the present
  first latch) gave 0 missing codes and a worst error of 0 LSB at tt on the 128-cycle ramp.

The trim steps meet their limits at every corner, but their largest over smallest ratio
over the corners is 1.46 against the plan's budget of 1.35; it stands in
`signoff/pending` (see the note on the trim step over corners).

Rows of the model, agreement, logic bench and flow are not built yet; they stand in
`signoff/pending` with every unmet row.

## Set-up

The project needs, on the machine or installed by `.ci/run`:

- ngspice 45 with XSPICE d_cosim and its Icarus library (ivlng), Icarus Verilog 13,
  Python 3 with NumPy, GNU make.
- The SKY130 PDK (sky130A) under `$PDK_ROOT`.
- `signoff`, the sign-off tool this project is judged by. Its last line is the verdict,
  and only `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that everything that
  failed is on the pending list.

## Commands

| command | what it does |
|---|---|
| `make typ` | the whole converter on transistors at the typical corner: 128-cycle ramp and the 100-sample sine |
| `make test` | the test command: the project's own tests, then `signoff run` on each configuration in `signoff/` |
| `make logic` | compiles the logic for ngspice's d_cosim (`build/logic/flash_logic.vvp`) |
| `make corners`, `make slice`, `make model`, `make cal`, `make flow`, `make datasheet` | not built yet; they say so and exit non-zero |

`signoff sim signoff/flash.toml BENCH --corner NAME` runs one bench at one corner.

## Bench times in CI

Wall times on an 8-core machine, one thread a run, all corners of a bench in parallel
(runs S1 and R8 above; CI runs the same commands):

| bench | runs | time of one run | minutes set |
|---|---|---|---|
| ramp, 128 cycles | 3 corners | over 134 min (a local run of `.ci/run` on a clean clone had not finished at 134 min when this was written) | 240 |
| ramp, 8 cycles (timing only) | tt, ss | 27.5 min at each | |
| slice_trim | 3 corners | 32 min | 60 |
| slice_decide | 3 corners x 2 temperatures | 2.5 min | 10 |
| th_settle, ladder_taps, bias_startup | 3 corners each | under 5 s | 10, 10, 5 |
| project's own tests (`make unit`) | | 10 min | |

Of the 27.5 min of the 8-cycle ramp, 15.6 min is ngspice reading and expanding the
netlist (the kit's device subcircuits, about 5 GB of memory a run) and 16 min is the
transient of 82 ns, about 11.7 s a nanosecond. The 128-cycle ramp simulates 562 ns, so
about 125 min a corner was expected from that rate; the local run took longer, so the
later part of the ramp costs more a nanosecond than the 8-cycle run. Three corners at
once need about 12 to 15 GB.

## Documents

- `doc/design_review.rst`: the review of the plan, each finding with its fix and the test
  or run that covers it.
- `doc/notes/`: design failures met so far, each with its cause and fix.
