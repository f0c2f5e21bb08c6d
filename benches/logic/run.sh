#!/usr/bin/env bash
# Command bench `logic`: the trim search's RTL around the channel model in Icarus, one run per
# offset over the whole DAC range and beyond both ends. Prints checks = N and failures = N.
# Works in $SIGNOFF_DIR (build/logic by hand).
set -euo pipefail
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
iverilog -g2012 -Wall -o "$out/tb.vvp" rtl/astartrim_sar.sv model/astartrim_model.sv benches/logic/tb_logic.sv

# offsets in DAC steps: on a code, 0.3 step either side, the ends and beyond; each run also starts
# from one of nine odd power-up states in turn (tb_logic.sv, deposit)
# The model steps 2 ns: 250 steps a period of its crossover, half the run time.
steps=(-44 -34 -32.3 -32 -31.7 -25.3 -16 -8.3 -3 -1.3 0 0.3 1 4.7 9 15.3 24 30.7 31 31.3 32 40)
lsb=0.5
checks=0
failures=0
seed=1
for n in "${steps[@]}"; do
  vos=$(awk -v n="$n" -v l="$lsb" 'BEGIN { printf "%.4f", n * l }')
  log=$out/vos_$vos.log
  vvp -n "$out/tb.vvp" +vos_mv="$vos" +lsb_mv=$lsb +cal_shift_lsb=0.5 +vref_v=0.35 +noise_seed=$seed +dt_ns=2 \
    +odd_case=$(( (seed - 1) % 9 )) > "$log" 2>&1 \
    || { cat "$log"; echo "logic: the run at $vos mV ended in an error"; exit 1; }
  c=$(sed -n 's/^checks = \([0-9][0-9]*\)$/\1/p' "$log")
  f=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$log")
  if [ -z "$c" ] || [ -z "$f" ]; then cat "$log"; echo "logic: the run at $vos mV printed no totals"; exit 1; fi
  grep '^FAIL' "$log" || true
  grep '^offset ' "$log"
  checks=$((checks + c))
  failures=$((failures + f))
  seed=$((seed + 1))
done
echo "runs = ${#steps[@]}"
echo "checks = $checks"
echo "failures = $failures"
