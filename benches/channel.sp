* channel: output error at zero input after trim
.include $ROOT/spice/astartrim_analog.spice
.include $ROOT/benches/whole_channel.cir

* ENABLE 1 US AFTER THE RAMP
Ven en 0 pwl(0 0 1.05u 0 1.052u {vdd})

* RANGE
.param rng=0
Vrng rng 0 pwl(0 0 50n {rng * vdd})

* SENSE CURRENT, ZERO
Isense iin vref dc 0

.save v(vdd) v(vref) v(en) v(ready) v(out) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)

.control
set num_threads=1
* XSPICE cuts trtol to 1 for the whole circuit. At 7, the default, a channel run with other
* mismatch seeds stopped at ss_hot on "timestep too small". At 3 it ran through with the same
* code and error within 1 uV, in about 15 % more time than at 7 and less than at 1.
set xtrtol=3
* Steps up to 200 ns: between clock edges the limit, not the error, set the step at 50 ns.
tran 10n 99u 0 200n
let vh = v(vdd)[length(v(vdd)) - 1] / 2
meas tran t_en when v(en) = $&vh rise = 1
meas tran t_ready when v(ready) = $&vh rise = 1

* ERROR OVER 10 US FROM 10 US AFTER READY
let ta = t_ready + 10u
let tb = t_ready + 20u
let aerr = abs(v(out) - v(vref))
meas tran err avg aerr from = $&ta to = $&tb

* TRIM CODE
meas tran c5 find v(t5) at = $&tb
meas tran c4 find v(t4) at = $&tb
meas tran c3 find v(t3) at = $&tb
meas tran c2 find v(t2) at = $&tb
meas tran c1 find v(t1) at = $&tb
meas tran c0 find v(t0) at = $&tb
let code = 32*(c5 gt vh) + 16*(c4 gt vh) + 8*(c3 gt vh) + 4*(c2 gt vh) + 2*(c1 gt vh) + (c0 gt vh)
echo "trim code $&code, ready at $&t_ready s"

let error_mv = err * 1e3
print error_mv
.endc

* OPERATING POINT AT THE END OF THE RUN
* make saves, -at-end
.include $ROOT/build/saves/channel.inc
.end
