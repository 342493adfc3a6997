#!/usr/bin/env bash
# Usage: bash tests/rtl/run_cosim_demo.sh [OUTDIR]
set -eu
HERE=$(cd "$(dirname "$0")" && pwd)
REPO=$(cd "$HERE/../.." && pwd)
OUT=$(mkdir -p "${1:-$(mktemp -d)}" && cd "${1:-.}" && pwd)
ROOT="$OUT/root"
mkdir -p "$ROOT/build/logic" "$ROOT/benches"

cd "$REPO"
iverilog -g2012 -s flash_logic_cosim -o "$ROOT/build/logic/flash_logic.vvp" \
  rtl/flash_logic_pkg.sv rtl/flash_logic_seeds_pkg.sv rtl/flash_logic_lfsr.sv \
  rtl/flash_logic_encoder.sv rtl/flash_logic_cal_cell.sv rtl/flash_logic_window.sv \
  rtl/flash_logic_reset_sync.sv rtl/flash_logic_sync.sv rtl/flash_logic.sv \
  rtl/flash_logic_cosim.sv
for f in logic_cosim_demo.sp flash_logic_bridge.inc; do
  sed "s#\\\$ROOT#$ROOT#g" "benches/$f" > "$ROOT/benches/$f"
done

cd "$OUT"
printf 'set num_threads=1\n' > .spiceinit
ngspice -b "$ROOT/benches/logic_cosim_demo.sp" > demo.log 2>&1 || true
# Read delay (CODE_LATENCY + 2) * 4 ns = 12 ns; samples 10..91 as in the deck.
"${PYTHON:-python3}" "$REPO/tools/ramp_analysis.py" --period 4e-9 --first-edge 1.025e-9 \
  --read-delay 12e-9 --vddd 1.8 --lsb 0.025 --skip 10 --samples 82 demo_ramp.txt \
  > ramp.log 2>&1 || true
grep -E "^demo\.[a-z0-9_]+ = " demo.log || true
cat ramp.log

# Checks of the printed figures.
"${PYTHON:-python3}" - demo.log ramp.log <<'PY'
import re, sys
vals = {}
for path in sys.argv[1:]:
    for line in open(path):
        m = re.fullmatch(r"((?:demo\.)?\w+) = (\S+)", line.strip())
        if m:
            try:
                vals[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
checks = [
    ("Q launched 150..260 ps after the CLKL edge", lambda v: 150 <= v["demo.q_launch_ps"] <= 260),
    ("CODE 2.5..2.6 periods after the sampling edge", lambda v: 2.5 <= v["demo.code_delay_periods"] <= 2.6),
    ("82 samples read at 12 ns, none wrong", lambda v: v["demo.read_samples"] == 82 and v["demo.read_mismatches"] == 0),
    ("no CODE bit undecided at a read instant", lambda v: v["demo.read_undecided"] == 0),
    ("all 32 codes read", lambda v: v["demo.codes_seen"] == 32),
    ("trims of comparator 16 mid-code after reset", lambda v: v["demo.trim16_midcode"] == 1),
    ("ramp analysis of the demo: 0 missing codes, 0 error", lambda v: v["missing_codes"] == 0 and v["worst_error_lsb"] == 0),
]
p = f = 0
for name, fn in checks:
    try:
        ok = fn(vals)
    except KeyError as e:
        ok = False
        name += " (figure %s missing)" % e
    print("  %s: %s" % ("pass" if ok else "FAIL", name))
    p += ok
    f += not ok
print("cosim_demo: %d passed, %d failed" % (p, f))
sys.exit(1 if f else 0)
PY
