#!/usr/bin/env bash
# trimsweep: the trim search against forced input offsets that straddle code boundaries, each
# decided right after a large residual of the opposite sign (design review R1). A signoff command
# bench: it runs at a corner with SIGNOFF_HEADER (models, temperature, .param vdd vref iref),
# SIGNOFF_NETLIST (the listed cells) and SIGNOFF_DIR (its work folder).
#
# 1. Boundaries. The OTA core in a follower with the bias cell, cal = 1 (as during the search),
#    one op a code: the offset referred to inp, Vos(c). The search keeps trial code c when the
#    forced offset plus Vos(c) is above zero, so code c's boundary is at vos_b(c) = -Vos(c).
#    LSB = mean step of Vos over the codes 0..63 (sampled at 0 and 63).
# 2. Cases. For each code of CODES (48 and 16: decided right after the mid code's residual of
#    about 8 mV of the other sign; 24: after +-4 mV residuals; 37: the review's +2.7 mV case),
#    two whole-channel runs with the forced offset at vos_b(c) - 0.2 mV and vos_b(c) + 0.2 mV
#    (RTL search in co-simulation, zero input). The residual is v(out) - vref averaged over 10 us
#    that start 10 us after ready.
# Prints one line a case, then the figures lsb_mv, worst_residual_mv and fails, the number of
# cases whose residual lies outside +-(LSB/2 + 0.15 mV). Exits non-zero when a run fails.
set -euo pipefail
root=$(pwd)
dir=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
CODES="48 16 24 37"
mkdir -p "$dir"
test -f build/rtl/astartrim_sar.vvp || { echo "trimsweep: build/rtl/astartrim_sar.vvp missing (make rtl)" >&2; exit 1; }

# 1. boundaries
{
  echo "* trimsweep: offset of the OTA core against code, cal = 1"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  cat <<'DECK'
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Iref vdd iref {iref}
xbias vdd 0 iref vbp vbd bias
xota vdd 0 vref out out vbp vbd cal t5 t4 t3 t2 t1 t0 ota_core
xfb out fbn 0 feedback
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

# 2. cases
# ngspice lower-cases the netlist, d_cosim's sim_args too: the search's vvp is copied into the
# run folder and named by a relative, lower-case path (the runs start in the run folder).
cp build/rtl/astartrim_sar.vvp "$dir/astartrim_sar.vvp"
sed -e 's#\$ROOT/build/rtl/astartrim_sar.vvp#./astartrim_sar.vvp#' -e "s#\\\$ROOT#$root#g" \
  benches/whole_channel.cir > "$dir/whole_channel.cir"
grep -q 'sim_args=\["./astartrim_sar.vvp"\]' "$dir/whole_channel.cir" || { echo "trimsweep: the vvp path was not rewritten" >&2; exit 1; }
fails=0; worst=0; n=0
for c in $CODES; do
  vc=$(vos_of "$c"); [ -n "$vc" ] || { echo "trimsweep: no offset for code $c" >&2; exit 1; }
  for d in -0.2 0.2; do
    vf=$(awk -v a="$vc" -v d="$d" 'BEGIN{printf "%.6f", -a + d}')
    name="case_${c}_${d}"
    {
      echo "* trimsweep case: boundary of code $c, forced offset $vf mV"
      echo ".include $SIGNOFF_HEADER"
      echo ".include $SIGNOFF_NETLIST"
      echo ".param vos_forced=${vf}e-3 isense_dc=0"
      echo ".include $root/spice/astartrim_analog.spice"
      echo ".include $dir/whole_channel.cir"
      cat <<'DECK'
.control
set num_threads=1
tran 10n 96u 0 50n
let vh = v(vdd)[0] / 2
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
    ( cd "$dir" && ngspice -b "$name.sp" > "$name.log" 2>&1 ) || { echo "trimsweep: $name failed" >&2; tail -20 "$dir/$name.log" >&2; exit 1; }
    line=$(grep '^case_result' "$dir/$name.log" | tail -1)
    [ -n "$line" ] || { echo "trimsweep: $name printed no result" >&2; tail -20 "$dir/$name.log" >&2; exit 1; }
    code=$(echo "$line" | awk '{print $3}'); res=$(echo "$line" | awk '{print $5}')
    num='^-?[0-9]+([.][0-9]*)?([eE][-+]?[0-9]+)?$'
    [[ "$code" =~ $num && "$res" =~ $num ]] || { echo "trimsweep: $name gave no code or residual ($line)" >&2; tail -20 "$dir/$name.log" >&2; exit 1; }
    bad=$(awk -v r="$res" -v l="$lim" 'BEGIN{print ((r < -l || r > l) ? 1 : 0)}')
    fails=$((fails + bad)); n=$((n + 1))
    worst=$(awk -v r="$res" -v w="$worst" 'BEGIN{a = (r < 0 ? -r : r); print (a > w ? a : w)}')
    echo "trimsweep case: boundary of code $c, forced $vf mV: code $code, residual $res mV$( [ "$bad" = 1 ] && echo ', OUTSIDE the limit')"
  done
done
echo "trimsweep: $n cases"
echo "lsb_mv = $lsb"
echo "worst_residual_mv = $worst"
echo "fails = $fails"
