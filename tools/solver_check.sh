#!/usr/bin/env bash
# Short converter record under the ramp's solver settings and under tighter ones, codes compared.
set -euo pipefail

root=$PWD
samples=${SOLVER_SAMPLES:-32}
read_args="--period 4e-9 --first-edge 2e-9 --read-delay 12e-9 --vddd $SIGNOFF_VDDD --lsb 0.025 --skip 8 --samples $samples"

# DECKS
# The ramp deck as CI runs it, shortened to $samples samples, and the same deck with
# ngspice's default reltol, trtol left at 1 under XSPICE, and a 10 ps largest step.
deck() {
  mkdir -p "$SIGNOFF_DIR/$1"
  {
    echo "* solver check"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    sed -e "s#\$ROOT#$root#g" -e "s/^\.param ncyc=128$/.param ncyc=$samples/" -e '1d' benches/ramp.sp
  } > "$SIGNOFF_DIR/$1/run.sp"
}
deck ci
deck tight
grep -q "^\.param ncyc=$samples$" "$SIGNOFF_DIR/ci/run.sp"
sed -i -e 's/^\.option reltol=3e-3 klu rshunt=1e12$/.option reltol=1e-3 klu rshunt=1e12/' \
       -e '/^set xtrtol=7$/d' \
       -e 's/^\.tran 50p {tstop}$/.tran 50p {tstop} 0 10p/' "$SIGNOFF_DIR/tight/run.sp"
[ "$(diff "$SIGNOFF_DIR/ci/run.sp" "$SIGNOFF_DIR/tight/run.sp" | grep -c "^<")" = 3 ]

# RUNS
for variant in ci tight; do
  (cd "$SIGNOFF_DIR/$variant" && ngspice -b run.sp > run.log 2>&1) &
done
wait

# FIGURES
for variant in ci tight; do
  log=$SIGNOFF_DIR/$variant/run.log
  if grep -q -E '^(Error|ERROR)|simulation\(s\) aborted|Timestep too small' "$log"; then
    echo "solver_check: the $variant run failed, see $log" >&2
    exit 1
  fi
  for figure in power_mw kick_mv kick_03_mv; do
    value=$(grep -E "^$figure = " "$log" | tail -n 1 | awk '{print $3}')
    [ -n "$value" ] || { echo "solver_check: the $variant run printed no $figure" >&2; exit 1; }
    echo "${figure}_$variant = $value"
  done
  grep '^ramp: kick' "$log" | sed "s/^ramp:/solver_check $variant:/"
done
${PYTHON:-python3} tools/ramp_analysis.py $read_args "$SIGNOFF_DIR/ci/ramp.txt" --against "$SIGNOFF_DIR/tight/ramp.txt"
