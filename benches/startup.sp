* startup: ready time, supply current and transfer
.include $ROOT/spice/astartrim_analog.spice
.include $ROOT/benches/whole_channel.cir

* ENABLE 1 US AFTER THE RAMP
Ven en 0 pwl(0 0 1.05u 0 1.052u {vdd})

* RANGE
* rng = 1 selects 400 kohm: full scale is 1 uA there, 5 uA in range 0.
.param rng=0
.param ifs={rng == 1 ? 1u : 5u}
Vrng rng 0 pwl(0 0 50n {rng * vdd})

* SENSE CURRENT
* Zero through the idle window, half scale from 99 us, full scale from 115 us, 100 ns edges.
Isense iin vref pwl(0 0 99u 0 99.1u {ifs / 2} 115u {ifs / 2} 115.1u {ifs})

.save v(vdd) v(vref) v(en) v(ready) v(out) v(iin) i(vdd)

.control
set num_threads=1
* XSPICE cuts trtol to 1 for the whole circuit. At 7, the default, a channel run with other
* mismatch seeds stopped at ss_hot on "timestep too small". At 3 it ran through with the same
* code and error within 1 uV, in about 15 % more time than at 7 and less than at 1.
set xtrtol=3
* Steps up to 200 ns: between clock edges the limit, not the error, set the step at 50 ns.
tran 10n 130u 0 200n
let vh = v(vdd)[length(v(vdd)) - 1] / 2
meas tran t_en when v(en) = $&vh rise = 1
meas tran t_ready when v(ready) = $&vh rise = 1

* MEAN SUPPLY CURRENT OVER 10 US FROM 10 US AFTER READY
let ta = t_ready + 10u
let tb = t_ready + 20u
meas tran idd avg i(vdd) from = $&ta to = $&tb

* TRANSFER
* Each 10 to 15 us after its step: at ss_cold the summing node still moves by 40 uV from 5 to
* 8 us after the step to 10 to 15 us.
let aerr = abs(v(iin) - v(vref))
meas tran err_mid avg aerr from = 109u to = 114u
meas tran out_fs avg v(out) from = 125u to = 130u

let ready_us = (t_ready - t_en) * 1e6
let idd_ua = -idd * 1e6
let mid_error_mv = err_mid * 1e3
let fs_out_v = out_fs

* A late ready would put the idle window over the first step: the transfer then fails.
if tb > 99u
  echo "startup: ready at $&t_ready s, the idle window runs past the half-scale step"
  let mid_error_mv = 999
  let fs_out_v = 999
end

print ready_us
print idd_ua
print mid_error_mv
print fs_out_v
.endc

* OPERATING POINT AT THE END OF THE RUN
* make saves, -at-end
.include $ROOT/build/saves/startup.inc
.end
