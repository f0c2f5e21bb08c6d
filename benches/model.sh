#!/usr/bin/env bash
# Channel model against the transistor channel at one corner. Block runs set the model's
# parameters, then both trim at enable and take the same 0 to 5 uA step after ready.
# Prints the parameters and step_error_mv, and exits non-zero when a run fails.
set -euo pipefail
root=$(pwd)
dir=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
mkdir -p "$dir"
test -f build/rtl/astartrim_sar.vvp || { echo "model: build/rtl/astartrim_sar.vvp missing (make rtl)" >&2; exit 1; }

# step timing (us), shared by the transistor deck and the model's bench
T_STEP=86
T_ZERO=81
T_SETTLED=101
T_END=106

run_deck() {
  ( cd "$dir" && ngspice -b "$1.sp" > "$1.log" 2>&1 ) || { echo "model: $1 run failed" >&2; tail -20 "$dir/$1.log" >&2; exit 1; }
  if grep -Eiq '^(error|.*fatal)' "$dir/$1.log"; then
    echo "model: $1 run reported an error" >&2; grep -Ei '^(error|.*fatal)' "$dir/$1.log" >&2; exit 1
  fi
}

# values printed as "block NAME VALUE", one numeric value a name
num='^-?[0-9]+([.][0-9]*)?([eE][-+]?[0-9]+)?$'
block() {
  local v n
  n=$(awk -v k="$2" '$1 == "block" && $2 == k' "$dir/$1.log" | wc -l)
  [ "$n" = 1 ] || { echo "model: $1 printed $2 $n times, not once" >&2; exit 1; }
  v=$(awk -v k="$2" '$1 == "block" && $2 == k {print $3}' "$dir/$1.log")
  [[ "$v" =~ $num ]] || { echo "model: $1 gave no number for $2 ($v)" >&2; exit 1; }
  echo "$v"
}

# header and cells, first in every deck
head_lines() {
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
}

# closed channel at mid code, and the feedback cell alone
{
  echo "* model block run: closed channel at mid code, feedback cell"
  head_lines
  echo ".include $root/spice/astartrim_analog.spice"
  cat <<'DECK'
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Iref vdd iref {iref}

* sense source
Isense iin vref dc 0 ac 1
Rs iin vref 10Meg
Cs iin vref 2p

* closed loop, mid code
Vcal cal 0 0
Vfol fol 0 0
Vrst rst 0 0
Vlclk lclk 0 0
Vt5 t5 0 {vdd}
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
xa vdd 0 iref vref iin out cal fol rst lclk t5 t4 t3 t2 t1 t0 q astartrim_analog

* feedback cell with 5 uA through it, its iin held at vref through Vfbi
* Vfbi's current leaves out the plates' capacitance to the substrate.
xfbr outr fbi 0 feedback
Vfbi fbi vref 0
Ir vref outr dc 5u ac 1

.control
set num_threads=1
* each analysis makes a new plot: results are echoed as they come
setplot const
let k = 0
while k < 2
  let is = k * 5e-6
  let ia = k * 5
  set tag = "$&ia"
  set is_s = "$&is"
  alter isense dc = $is_s
  op
  let vo = v(out)
  echo "block out_v_$tag $&vo"
  if k = 0
    let vr = v(vref)
    let rf = (v(outr) - v(vref)) / 5e-6 / 1e3
    echo "block vref_v $&vr"
    echo "block rf_kohm $&rf"
  end
  ac lin 1 1 1
  let gdb = db(mag(v(out) / (v(vref) - v(xa.amp_n))))
  echo "block a0_db_$tag $&gdb"
  ac dec 50 10 100meg
  let zdb = db(v(out))
  let zref = zdb[0] - 3
  meas ac f3db when zdb = zref fall = 1
  let fk = f3db / 1e3
  echo "block tz_pole_khz_$tag $&fk"
  if k = 0
    let cfv = imag(i(vfbi) / v(outr)) / (2 * pi * real(frequency)) * 1e12
    meas ac cf find cfv at = 100e3
    echo "block cf_pf $&cf"
  end
  * the spectrum's plot is the current one after noise
  noise v(out) isense lin 1 10k 10k
  let inp = inoise_spectrum * 1e12
  echo "block in_pa_$tag $&inp"
  destroy all
  let k = k + 1
end
.endc
.end
DECK
} > "$dir/closed.sp"

# loop broken at the OTA output, two injections
{
  echo "* model block run: loop gain of the closed channel at zero input"
  head_lines
  echo ".include $root/spice/feedback.spice"
  cat <<'DECK'
.subckt loop_top vdd vss iref vref iin out cal fol rst t5 t4 t3 t2 t1 t0 vinj=0
xbias vdd vss iref vbp vbd bias
xota vdd vss vref amp_n ota_o vbp vbd cal t5 t4 t3 t2 t1 t0 ota_core
Vinj ota_o out dc 0 ac {vinj}
xsw vdd vss iin amp_n vref out cal fol rst calsw
xfb out iin vss feedback
xlat vdd vss out vref 0 q latch
.ends loop_top

Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vhi hi 0 {vdd}

* copy 1, voltage injection
Iref1 vdd iref1 {iref}
Rs1 iin1 vref 10Meg
Cs1 iin1 vref 2p
xa1 vdd 0 iref1 vref iin1 out1 0 0 0 hi 0 0 0 0 0 loop_top vinj=1

* copy 2, current injection
Iref2 vdd iref2 {iref}
Rs2 iin2 vref 10Meg
Cs2 iin2 vref 2p
xa2 vdd 0 iref2 vref iin2 out2 0 0 0 hi 0 0 0 0 0 loop_top
Iinj2 0 out2 dc 0 ac 1

* The latches' NOR pairs are bistable at DC: a nodeset picks one state.
.nodeset v(xa1.xlat.qi)=0 v(xa1.xlat.qbi)={vdd} v(xa2.xlat.qi)=0 v(xa2.xlat.qbi)={vdd}

.control
set num_threads=1
ac dec 50 1 1g
* Middlebrook: T = (Tv Ti - 1)/(Tv + Ti + 2)
let tv = -v(xa1.ota_o) / v(out1)
let ti = -i(v.xa2.vinj) / (1 + i(v.xa2.vinj))
let tl = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(tl)
let tph = 180 / pi * cph(tl)
let tlow = tdb[0]
let t3 = tdb[0] - 3
meas ac fp when tdb = t3 fall = 1
meas ac t10k find tdb at = 10e3
meas ac fc when tdb = 0 fall = 1
meas ac ph_fc find tph at = fc
let pm = 180 + ph_fc
echo "block loop_low_db $&tlow"
echo "block loop_pole_hz $&fp"
echo "block loop_10k_db $&t10k"
echo "block fc_hz $&fc"
echo "block pm_deg $&pm"
.endc
.end
DECK
} > "$dir/loop.sp"

# core as a follower (offset, DAC step, cal shift), and open in calibration (output limits)
# One dc sweep, each point starting from the last, since a second op fails on some samples at
# ss_cold (the offset bench found it). sw 0 is the mid code, 1 the mid code with the cal unit,
# 2 code 0 and 3 code 63. The open copy sees +30 mV at sw 0 and -30 mV at sw 3, with out loaded
# by Rf and Cf to vref as S5 leaves it.
{
  echo "* model block run: offset against code, output limits"
  head_lines
  cat <<'DECK'
Vdd vdd 0 {vdd}
Vref vref 0 {vref}

* follower copy
Iref1 vdd iref1 {iref}
Xb1 vdd 0 iref1 vbp1 vbd1 bias
Xf vdd 0 vref outf outf vbp1 vbd1 cal t5 t4 t3 t2 t1 t0 ota_core
Xfb1 outf fbn1 0 feedback
Vfbn1 fbn1 vref 0

* open copy, calibration state, forced input
Iref2 vdd iref2 {iref}
Xb2 vdd 0 iref2 vbp2 vbd2 bias
Xo vdd 0 inpo vref outo vbp2 vbd2 hi vdd 0 0 0 0 0 ota_core
Xfb2 outo fbn2 0 feedback
Vfbn2 fbn2 vref 0
Bo inpo 0 v = v(vref) + 0.02 * (1.5 - v(sw))
Vhi hi 0 {vdd}

* sweep
Vsw sw 0 0
Bcal cal 0 v = v(vdd) * max(0, 1 - abs(v(sw) - 1))
Bt5 t5 0 v = v(vdd) * min(1, abs(v(sw) - 2))
Bt4 t4 0 v = v(vdd) * max(0, min(1, v(sw) - 2))
Bt3 t3 0 v = v(vdd) * max(0, min(1, v(sw) - 2))
Bt2 t2 0 v = v(vdd) * max(0, min(1, v(sw) - 2))
Bt1 t1 0 v = v(vdd) * max(0, min(1, v(sw) - 2))
Bt0 t0 0 v = v(vdd) * max(0, min(1, v(sw) - 2))
* the bias cell's timer node has no DC path but a 30 nA source (as in the offset bench)
.options rshunt=1e12
.save v(outf) v(outo) v(vref) v(vdd)

.control
set num_threads=1
dc vsw 0 3 0.05
if length(v(outf)) = 61
  let vos = 1e3 * (v(outf) - v(vref))
  let vmid = vos[0]
  let vcal = vos[20]
  let v0 = vos[40]
  let v63 = vos[60]
  let lsb = (v0 - v63) / 63
  let shift = (vcal - vmid) / lsb
  let vmax = v(outo)[0]
  let vmin = v(outo)[60]
  echo "block vos_mv $&vmid"
  echo "block vos_code0_mv $&v0"
  echo "block vos_code63_mv $&v63"
  echo "block lsb_mv $&lsb"
  echo "block cal_shift_lsb $&shift"
  echo "block vout_max_v $&vmax"
  echo "block vout_min_v $&vmin"
else
  echo "model: the offset sweep stopped short"
  quit 1
end
.endc
.end
DECK
} > "$dir/dacsweep.sp"

run_deck closed
run_deck loop
run_deck dacsweep

# parameters
vref_v=$(block closed vref_v)
a0_db=$(block closed a0_db_5)
rf_kohm=$(block closed rf_kohm)
cf_pf=$(block closed cf_pf)
in_pa=$(block closed in_pa_0)
t10k_db=$(block loop loop_10k_db)
fc_hz=$(block loop fc_hz)
pm_deg=$(block loop pm_deg)
vos_mv=$(block dacsweep vos_mv)
lsb_mv=$(block dacsweep lsb_mv)
cal_shift_lsb=$(block dacsweep cal_shift_lsb)
vout_min_v=$(block dacsweep vout_min_v)
vout_max_v=$(block dacsweep vout_max_v)

# OTA unity-gain frequency from the loop gain at 10 kHz, where the OTA falls at 20 dB a
# decade, over the feedback factor there, beta = 1 / (1 + Zf / Zs)
ft_hz=$(awk -v t="$t10k_db" -v rf="$rf_kohm" -v cf="$cf_pf" 'BEGIN {
  w = 2 * 3.14159265358979 * 1e4; rs = 10e6; cs = 2e-12; rf *= 1e3; cf *= 1e-12
  x = w * rs * cs; y = w * rf * cf
  re = 1 + (rf / rs) * (1 + x * y) / (1 + y * y); im = (rf / rs) * (x - y) / (1 + y * y)
  printf "%.6g", 10 ^ (t / 20) * 1e4 * sqrt(re * re + im * im) }')
{
  echo "# channel model parameters at corner ${SIGNOFF_CORNER:?}, generated by benches/model.sh (bench model) from its block runs"
  echo "vref_v $vref_v"
  echo "a0_db $a0_db"
  echo "ft_hz $ft_hz"
  echo "fc_hz $fc_hz"
  echo "pm_deg $pm_deg"
  echo "rf_kohm $rf_kohm"
  echo "cf_pf $cf_pf"
  echo "rs_mohm 10"
  echo "cs_pf 2"
  echo "vos_mv $vos_mv"
  echo "lsb_mv $lsb_mv"
  echo "cal_shift_lsb $cal_shift_lsb"
  echo "vout_min_v $vout_min_v"
  echo "vout_max_v $vout_max_v"
  echo "in_pa $in_pa"
  echo "latch_vos_mv 0"
  echo "noise_seed 1"
  echo "dt_ns 1"
} > "$dir/model_params.txt"

# transistor channel: trim, then the step
# ngspice lower-cases the netlist and d_cosim's sim_args with it, so the search's vvp is copied
# into the run folder and named by a relative, lower-case path.
cp build/rtl/astartrim_sar.vvp "$dir/astartrim_sar.vvp"
sed -e 's#\$ROOT/build/rtl/astartrim_sar.vvp#./astartrim_sar.vvp#' -e "s#\\\$ROOT#$root#g" \
  benches/whole_channel.cir > "$dir/whole_channel.cir"
grep -q 'sim_args=\["./astartrim_sar.vvp"\]' "$dir/whole_channel.cir" || { echo "model: the vvp path was not rewritten" >&2; exit 1; }
{
  echo "* model: the transistor channel through the step"
  head_lines
  echo ".include $root/spice/astartrim_analog.spice"
  echo ".include $dir/whole_channel.cir"
  echo "Ven en 0 pwl(0 0 1.05u 0 1.052u {vdd})"
  echo "Isense iin vref pwl(0 0 ${T_STEP}u 0 $(awk -v t="$T_STEP" 'BEGIN{print t + 0.1}')u 5u)"
  echo ".save v(out) v(vdd) v(en) v(ready) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)"
  cat <<DECK
.control
set num_threads=1
tran 10n ${T_END}u 0 50n
let vh = v(vdd)[length(v(vdd)) - 1] / 2
meas tran t_en when v(en) = \$&vh rise = 1
meas tran t_ready when v(ready) = \$&vh rise = 1
meas tran out_zero avg v(out) from = ${T_ZERO}u to = $(( T_ZERO + 5 ))u
meas tran out_step avg v(out) from = ${T_SETTLED}u to = ${T_END}u
meas tran c5 find v(t5) at = $(( T_END - 1 ))u
meas tran c4 find v(t4) at = $(( T_END - 1 ))u
meas tran c3 find v(t3) at = $(( T_END - 1 ))u
meas tran c2 find v(t2) at = $(( T_END - 1 ))u
meas tran c1 find v(t1) at = $(( T_END - 1 ))u
meas tran c0 find v(t0) at = $(( T_END - 1 ))u
let code = 32*(c5 gt vh) + 16*(c4 gt vh) + 8*(c3 gt vh) + 4*(c2 gt vh) + 2*(c1 gt vh) + (c0 gt vh)
let ready_us = (t_ready - t_en) * 1e6
let tr_us = t_ready * 1e6
echo "block ready_us \$&ready_us"
echo "block ready_at_us \$&tr_us"
echo "block code \$&code"
echo "block out_zero_v \$&out_zero"
echo "block out_step_v \$&out_step"
.endc
.end
DECK
} > "$dir/channel.sp"
run_deck channel
ch_ready=$(block channel ready_us)
ch_ready_at=$(block channel ready_at_us)
ch_code=$(block channel code)
ch_zero=$(block channel out_zero_v)
ch_step=$(block channel out_step_v)
awk -v r="$ch_ready_at" -v z="$T_ZERO" 'BEGIN{exit !(r < z)}' || { echo "model: the channel's ready at $ch_ready_at us comes after the zero window ($T_ZERO us)" >&2; exit 1; }

# model through the same step
iverilog -g2012 -o "$dir/model.vvp" model/astartrim_model.sv rtl/astartrim_sar.sv benches/model/tb_step.sv
( cd "$dir" && vvp -n model.vvp +model_params=model_params.txt +t_step_us=$T_STEP +t_zero_us=$T_ZERO \
    +t_settled_us=$T_SETTLED +t_end_us=$T_END > model.log 2>&1 ) || { echo "model: the model run failed" >&2; tail -20 "$dir/model.log" >&2; exit 1; }
line=$(grep '^model ready_us' "$dir/model.log" | tail -1 || true)
[ -n "$line" ] || { echo "model: the model printed no result" >&2; tail -20 "$dir/model.log" >&2; exit 1; }
read -r _ _ m_ready _ m_code _ m_zero _ m_step <<< "$line"
for v in "$m_ready" "$m_code" "$m_zero" "$m_step"; do
  [[ "$v" =~ $num ]] || { echo "model: unparsed model result ($line)" >&2; exit 1; }
done

# figures
# Every value is taken into a variable first, so that a failed read stops the bench.
fp_hz=$(awk -v f="$ft_hz" -v a="$a0_db" 'BEGIN{printf "%.6g", f / 10 ^ (a / 20)}')
fc_model_hz=$(awk -v ft="$ft_hz" -v a0db="$a0_db" -v rf="$rf_kohm" -v cf="$cf_pf" -v fc="$fc_hz" -v pm="$pm_deg" 'BEGIN {
  # the model loop gain, A0 / (1 + s/wp) / (1 + s/wp2) times beta, where it falls through 1
  pi = 3.14159265358979; rs = 10e6; cs = 2e-12; rf *= 1e3; cf *= 1e-12; a0 = 10 ^ (a0db / 20)
  x = 2 * pi * fc * rs * cs; y = 2 * pi * fc * rf * cf
  re = 1 + (rf / rs) * (1 + x * y) / (1 + y * y); im = (rf / rs) * (x - y) / (1 + y * y)
  lag = 90 - pm - 180 / pi * atan2(im, re)
  f2 = (lag > 0.5) ? fc / (sin(lag * pi / 180) / cos(lag * pi / 180)) : 1e30
  for (f = 1e4; f < 1e9; f *= 1.001) {
    x = 2 * pi * f * rs * cs; y = 2 * pi * f * rf * cf
    re = 1 + (rf / rs) * (1 + x * y) / (1 + y * y); im = (rf / rs) * (x - y) / (1 + y * y)
    t = a0 / sqrt(1 + (f * a0 / ft) ^ 2) / sqrt(1 + (f / f2) ^ 2) / sqrt(re * re + im * im)
    if (t < 1) { printf "%.6g", f; exit }
  }
  exit 1 }')
loop_low_db=$(block loop loop_low_db)
loop_pole_hz=$(block loop loop_pole_hz)
tz_pole_khz=$(block closed tz_pole_khz_0)
rfcf_pole_khz=$(awk -v r="$rf_kohm" -v c="$cf_pf" 'BEGIN{printf "%.4f", 1e6 / (2 * 3.14159265 * r * c)}')
in_pa_5ua=$(block closed in_pa_5)
a0_db_0ua=$(block closed a0_db_0)
zero_error_mv=$(awk -v a="$m_zero" -v b="$ch_zero" 'BEGIN{d = 1e3 * (a - b); printf "%.4f", d < 0 ? -d : d}')
step_error_mv=$(awk -v a="$m_step" -v b="$ch_step" 'BEGIN{d = 1e3 * (a - b); printf "%.4f", d < 0 ? -d : d}')

echo "model: transistor channel ready $ch_ready us, code $ch_code, out $ch_zero V at 0 and $ch_step V at 5 uA"
echo "model: channel model ready $m_ready us, code $m_code, out $m_zero V at 0 and $m_step V at 5 uA"
while read -r name value; do
  [[ "$name" == \#* ]] || echo "$name = $value"
done < "$dir/model_params.txt"
echo "fp_hz = $fp_hz"
echo "fc_model_hz = $fc_model_hz"
echo "loop_low_db = $loop_low_db"
echo "loop_pole_hz = $loop_pole_hz"
echo "tz_pole_khz = $tz_pole_khz"
echo "rfcf_pole_khz = $rfcf_pole_khz"
echo "in_pa_5ua = $in_pa_5ua"
echo "a0_db_0ua = $a0_db_0ua"
echo "code_channel = $ch_code"
echo "code_model = $m_code"
echo "zero_error_mv = $zero_error_mv"
echo "step_error_mv = $step_error_mv"
