#!/usr/bin/env bash
# Trim sweep: the whole channel from a ramped start against forced input offsets.
#
# A signoff command bench: SIGNOFF_HEADER (models, temperature, .param vdd vref iref),
# SIGNOFF_NETLIST (the listed cells) and SIGNOFF_DIR (its work folder).
# Boundaries: the core as a follower at cal = 1, one op a code, gives Vos(c); the search keeps
# trial code c when the forced offset plus Vos(c) is above zero, so c's boundary is at -Vos(c).
# Cases: each boundary of CODES -+0.2 mV, and +-7 mV (FIXED_MV). Codes 48 and 16 are decided
# right after the mid code's residual of about 8 mV of the other sign, 24 after +-4 mV, 37 is
# the review's +2.7 mV case.
# The forced offset is a source in series with the core's inp in a copy of the analog top made
# here (trimsweep_top); the product's top holds no source.
# Prints one line a case, then lsb_mv, worst_residual_mv and fails (cases whose residual is
# outside +-(LSB/2 + 0.15 mV)). Exits non-zero when a run fails.
set -euo pipefail
root=$(pwd)
dir=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
CODES="48 16 24 37"
FIXED_MV="7 -7"
JOBS=${TRIMSWEEP_JOBS:-4}
mkdir -p "$dir"
test -f build/rtl/astartrim_sar.vvp || { echo "trimsweep: build/rtl/astartrim_sar.vvp missing (make rtl)" >&2; exit 1; }

# BOUNDARIES
{
  echo "* trimsweep: offset of the core against code, cal = 1"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  cat <<'DECK'
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Iref vdd iref {iref}
xbias vdd 0 iref vbp vbd bias
xota vdd 0 vref out out vbp vbd cal t5 t4 t3 t2 t1 t0 ota_core
xfb vdd 0 out fbn 0 feedback
Vfbn fbn vref 0
Vcal cal 0 {vdd}
Vt5 t5 0 0
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
.control
set num_threads=1
op
let vdd_v = v(vdd)
set vhi_1 = "$&vdd_v"
set vhi_0 = 0
DECK
  for c in 0 63 $CODES; do
    for b in 5 4 3 2 1 0; do
      echo "alter vt$b dc = \$vhi_$(( (c>>b)&1 ))"
    done
    echo "op"
    echo "let vos = (v(out) - v(vref)) * 1e3"
    echo "echo \"boundary_code $c vos_mv \$&vos\""
    echo "destroy all"
  done
  echo ".endc"
  echo ".end"
} > "$dir/bounds.sp"
( cd "$dir" && ngspice -b bounds.sp > bounds.log 2>&1 ) || { echo "trimsweep: boundary run failed" >&2; tail -20 "$dir/bounds.log" >&2; exit 1; }
vos_of() { awk -v c="$1" '$1=="boundary_code" && $2==c {print $4}' "$dir/bounds.log" | tail -1; }
v0=$(vos_of 0); v63=$(vos_of 63)
[ -n "$v0" ] && [ -n "$v63" ] || { echo "trimsweep: no offsets in the boundary run" >&2; exit 1; }
lsb=$(awk -v a="$v0" -v b="$v63" 'BEGIN{printf "%.6f", (a-b)/63}')
lim=$(awk -v l="$lsb" 'BEGIN{printf "%.6f", l/2 + 0.15}')
echo "trimsweep: Vos(0) $v0 mV, Vos(63) $v63 mV, limit +-$lim mV"

# SWEEP TOP
# The analog top with a forced offset on the core's inp.
awk '
  $1 == ".subckt" && $2 == "astartrim_analog" { $2 = "trimsweep_top"; n_sub++ }
  $1 == ".ends" { $2 = "trimsweep_top" }
  tolower($1) == "xota" {
    if ($4 != "vref") { print "trimsweep: the core'"'"'s inp is not on vref: " $0 > "/dev/stderr"; exit 1 }
    print "Vos inpf vref dc {vos_forced}"; $4 = "inpf"; n_ota++
  }
  { print }
  END { if (n_sub != 1 || n_ota != 1) { print "trimsweep: the analog top has " n_sub + 0 " subckt and " n_ota + 0 " core lines, not one each" > "/dev/stderr"; exit 1 } }
' spice/astartrim_analog.spice > "$dir/trimsweep_top.spice"

# WHOLE CHANNEL AROUND IT
# ngspice lower-cases the netlist, d_cosim's sim_args too: the search's vvp is copied into the
# run folder and named by a relative, lower-case path (the runs start in the run folder).
cp build/rtl/astartrim_sar.vvp "$dir/astartrim_sar.vvp"
sed -e 's#\$ROOT/build/rtl/astartrim_sar.vvp#./astartrim_sar.vvp#' -e "s#\\\$ROOT#$root#g" \
  -e 's/ astartrim_analog$/ trimsweep_top/' benches/whole_channel.cir > "$dir/whole_channel.cir"
grep -q 'sim_args=\["./astartrim_sar.vvp"\]' "$dir/whole_channel.cir" || { echo "trimsweep: the vvp path was not rewritten" >&2; exit 1; }
grep -q ' trimsweep_top$' "$dir/whole_channel.cir" || { echo "trimsweep: the channel was not moved onto the sweep top" >&2; exit 1; }

# CASES
# name, forced offset in mV, what it is
cases=()
for c in $CODES; do
  vc=$(vos_of "$c"); [ -n "$vc" ] || { echo "trimsweep: no offset for code $c" >&2; exit 1; }
  for d in -0.2 0.2; do
    cases+=("case_${c}_${d} $(awk -v a="$vc" -v d="$d" 'BEGIN{printf "%.6f", -a + d}') boundary of code $c")
  done
done
for f in $FIXED_MV; do
  cases+=("case_fixed_${f} $f fixed offset")
done

run_case() {
  local name=$1 vf=$2
  {
    echo "* trimsweep case: forced offset $vf mV"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".param vos_forced=${vf}e-3"
    echo ".include $dir/trimsweep_top.spice"
    echo ".include $dir/whole_channel.cir"
    cat <<'DECK'
Ven en 0 pwl(0 0 1.05u 0 1.052u {vdd})
Vrng rng 0 0
Isense iin vref dc 0
.save v(vdd) v(vref) v(ready) v(out) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
.control
set num_threads=1
* XSPICE cuts trtol to 1 for the whole circuit: back to the default of 7, as the channel bench
set xtrtol=7
tran 10n 99u 0 50n
let vh = v(vdd)[length(v(vdd)) - 1] / 2
meas tran t_ready when v(ready) = $&vh rise = 1
let ta = t_ready + 10u
let tb = t_ready + 20u
meas tran vo avg v(out) from = $&ta to = $&tb
meas tran vr avg v(vref) from = $&ta to = $&tb
meas tran c5 find v(t5) at = $&tb
meas tran c4 find v(t4) at = $&tb
meas tran c3 find v(t3) at = $&tb
meas tran c2 find v(t2) at = $&tb
meas tran c1 find v(t1) at = $&tb
meas tran c0 find v(t0) at = $&tb
let code = 32*(c5 gt vh) + 16*(c4 gt vh) + 8*(c3 gt vh) + 4*(c2 gt vh) + 2*(c1 gt vh) + (c0 gt vh)
let res = (vo - vr) * 1e3
echo "case_result code $&code residual_mv $&res"
.endc
.end
DECK
  } > "$dir/$name.sp"
  ( cd "$dir" && ngspice -b "$name.sp" > "$name.log" 2>&1 ) || { echo "trimsweep: $name failed" > "$dir/$name.failed"; }
}

# RUNS, JOBS AT ONCE
for entry in "${cases[@]}"; do
  read -r name vf _ <<< "$entry"
  while [ "$(jobs -rp | wc -l)" -ge "$JOBS" ]; do wait -n || true; done
  run_case "$name" "$vf" &
done
wait

# RESULTS
fails=0; worst=0; n=0
num='^-?[0-9]+([.][0-9]*)?([eE][-+]?[0-9]+)?$'
for entry in "${cases[@]}"; do
  read -r name vf what <<< "$entry"
  [ ! -f "$dir/$name.failed" ] || { echo "trimsweep: $name failed" >&2; tail -20 "$dir/$name.log" >&2; exit 1; }
  line=$(grep '^case_result' "$dir/$name.log" | tail -1 || true)
  [ -n "$line" ] || { echo "trimsweep: $name printed no result" >&2; tail -20 "$dir/$name.log" >&2; exit 1; }
  code=$(echo "$line" | awk '{print $3}'); res=$(echo "$line" | awk '{print $5}')
  [[ "$code" =~ $num && "$res" =~ $num ]] || { echo "trimsweep: $name gave no code or residual ($line)" >&2; tail -20 "$dir/$name.log" >&2; exit 1; }
  bad=$(awk -v r="$res" -v l="$lim" 'BEGIN{print ((r < -l || r > l) ? 1 : 0)}')
  fails=$((fails + bad)); n=$((n + 1))
  worst=$(awk -v r="$res" -v w="$worst" 'BEGIN{a = (r < 0 ? -r : r); print (a > w ? a : w)}')
  echo "trimsweep case: $what, forced $vf mV: code $code, residual $res mV$( [ "$bad" = 1 ] && echo ', OUTSIDE the limit')"
done
echo "trimsweep: $n cases"
echo "lsb_mv = $lsb"
echo "worst_residual_mv = $worst"
echo "fails = $fails"
