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
RESULTS_TABLE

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

BENCH_TIMES

## Documents

- `doc/design_review.rst`: the review of the plan, each finding with its fix and the test
  or run that covers it.
- `doc/notes/`: design failures met so far, each with its cause and fix.
