* step: slew and settling of a 0 to 5 uA and a 5 to 0 uA step
.include $ROOT/spice/astartrim_analog.spice
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Iref vdd iref {iref}

* SENSE SOURCE, 10 NS EDGES
Isense iin vref pwl(0 0 20u 0 20.01u 5u 60u 5u 60.01u 0)
Rs iin vref 10Meg
Cs iin vref 2p

* CLOSED LOOP, MID CODE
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

xa vdd 0 iref vref iin out cal fol rst lclk t5 t4 t3 t2 t1 t0 q 0 clear astartrim_analog

* SOLVER
* 10 Gohm from every node to ground, and the power-on clear started at rest, as the sign-off's
* AC decks: the op of the top with the level-detecting clear failed without them.
.options rshunt=1e11
.include $ROOT/benches/poweron_rest.inc

.save v(out)
.include $ROOT/build/saves/datasheet/step.inc
.control
set num_threads=1
tran 5n 100u 0 5n

* FINAL VALUES
* The means over the last 2 us of each window.
meas tran vlo0 avg v(out) from = 18u to = 20u
meas tran vhi avg v(out) from = 58u to = 60u
meas tran vlo avg v(out) from = 98u to = 100u
let dv = vhi - vlo0
let tol = 1e-3 * abs(dv)

* SLEW
* The steepest slope of out on each edge, and the 10 to 90 % time.
let dvdt = deriv(v(out)) / 1e6
meas tran slew_rise max dvdt from = 20u to = 30u
meas tran slew_fall min dvdt from = 60u to = 70u
let v10 = vlo0 + 0.1 * dv
let v90 = vlo0 + 0.9 * dv
meas tran tr10 when v(out) = $&v10 rise = 1 from = 20u
meas tran tr90 when v(out) = $&v90 rise = 1 from = 20u
meas tran tf90 when v(out) = $&v90 fall = 1 from = 60u
meas tran tf10 when v(out) = $&v10 fall = 1 from = 60u

* OVERSHOOT PAST THE FINAL VALUE, IN % OF THE STEP
meas tran vpk max v(out) from = 20u to = 58u
meas tran vmn min v(out) from = 60u to = 98u

* SETTLING
* The last time v(out) lies outside 0.1 % of the step around its final value.
let outr = (abs(v(out) - vhi) gt tol) * (time gt 20u) * (time lt 58u)
let outf = (abs(v(out) - vlo) gt tol) * (time gt 60u) * (time lt 98u)
let settle_rise_us = (vecmax(time * outr) - 20u) * 1e6
let settle_fall_us = (vecmax(time * outf) - 60u) * 1e6

let slew_rise_v_us = slew_rise
let slew_fall_v_us = -1 * slew_fall
let rise_10_90_us = (tr90 - tr10) * 1e6
let fall_90_10_us = (tf10 - tf90) * 1e6
let overshoot_rise_pct = 100 * (vpk - vhi) / dv
let overshoot_fall_pct = 100 * (vlo - vmn) / dv
let step_v = dv
echo "step_v = $&step_v"
echo "slew_rise_v_us = $&slew_rise_v_us"
echo "slew_fall_v_us = $&slew_fall_v_us"
echo "rise_10_90_us = $&rise_10_90_us"
echo "fall_90_10_us = $&fall_90_10_us"
echo "overshoot_rise_pct = $&overshoot_rise_pct"
echo "overshoot_fall_pct = $&overshoot_fall_pct"
echo "settle_rise_us = $&settle_rise_us"
echo "settle_fall_us = $&settle_fall_us"
.endc
.end
