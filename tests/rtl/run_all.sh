#!/usr/bin/env bash
# Usage: bash tests/rtl/run_all.sh [OUTDIR] [BENCH ...]; nothing is written into the checkout.
set -u
HERE=$(cd "$(dirname "$0")" && pwd)
ROOT=$(cd "$HERE/../.." && pwd)
OUT=${1:-$(mktemp -d)}
[ $# -gt 0 ] && shift
mkdir -p "$OUT"

RTL="$ROOT/rtl/flash_logic_pkg.sv $ROOT/rtl/flash_logic_seeds_pkg.sv \
$ROOT/rtl/flash_logic_lfsr.sv $ROOT/rtl/flash_logic_encoder.sv \
$ROOT/rtl/flash_logic_cal_cell.sv $ROOT/rtl/flash_logic_window.sv \
$ROOT/rtl/flash_logic_reset_sync.sv $ROOT/rtl/flash_logic_sync.sv \
$ROOT/rtl/flash_logic.sv"
HELPERS="$HERE/tb_dout_driver.sv $HERE/tb_slice_model.sv"
ALL="tb_encoder tb_unchop tb_lfsr tb_accumulate tb_cal_en tb_reset tb_overrange tb_idle"
BENCHES=${*:-$ALL}

total_pass=0
total_fail=0
total_listed=0
misses=""

record() {   # name passed failed
  total_pass=$((total_pass + $2))
  total_fail=$((total_fail + $3))
  [ "$3" -ne 0 ] && misses="$misses $1"
}

# Generated files must match their generators.
for gen in gen_lfsr_seeds gen_cosim_bridge; do
  if python3 "$HERE/$gen.py" --check > "$OUT/$gen.log" 2>&1; then
    echo "$gen: 1 passed, 0 failed"; record "$gen" 1 0
  else
    echo "$gen: 0 passed, 1 failed (see $OUT/$gen.log)"; record "$gen" 0 1
  fi
done

# The d_cosim wrapper compiles (the command of benches/flash_logic_bridge.inc).
if iverilog -g2012 -s flash_logic_cosim -o "$OUT/flash_logic.vvp" $RTL \
     "$ROOT/rtl/flash_logic_cosim.sv" > "$OUT/cosim_build.log" 2>&1; then
  echo "cosim_build: 1 passed, 0 failed"; record cosim_build 1 0
else
  echo "cosim_build: 0 passed, 1 failed (see $OUT/cosim_build.log)"; record cosim_build 0 1
fi

for tb in $BENCHES; do
  log="$OUT/$tb.log"
  if ! iverilog -g2012 -I "$HERE" -s "$tb" -o "$OUT/$tb.vvp" $RTL $HELPERS \
       "$HERE/$tb.sv" > "$log" 2>&1; then
    echo "$tb: 0 passed, 1 failed (compile error, see $log)"; record "$tb" 0 1
    continue
  fi
  vvp -n "$OUT/$tb.vvp" >> "$log" 2>&1
  line=$(grep -E "^$tb: [0-9]+ passed, [0-9]+ failed" "$log" | tail -1)
  if [ -z "$line" ]; then
    echo "$tb: 0 passed, 1 failed (no result line, see $log)"; record "$tb" 0 1
    continue
  fi
  p=$(echo "$line" | sed -E 's/.*: ([0-9]+) passed, ([0-9]+) failed.*/\1/')
  f=$(echo "$line" | sed -E 's/.*: ([0-9]+) passed, ([0-9]+) failed.*/\2/')
  echo "$line"
  listed=0
  while IFS= read -r failure; do
    text=${failure#  FAIL: }
    if grep -qxF "$tb: $text" <(sed -n 's/^\([^#].*\)$/\1/p' "$HERE/listed_misses" | while IFS= read -r entry; do
         case "$tb: $text" in "$entry"*) echo "$tb: $text" ;; esac; done); then
      echo "    listed miss: $text"
      listed=$((listed + 1))
      total_listed=$((total_listed + 1))
    else
      echo "    FAIL: $text"
    fi
  done < <(grep -E "^  FAIL:" "$log")
  record "$tb" "$p" "$((f - listed))"
done

[ -n "$misses" ] && echo "misses:$misses"
echo "rtl: $total_pass passed, $total_fail failed, $total_listed listed misses (tests/rtl/listed_misses)"
[ "$total_fail" -eq 0 ]
