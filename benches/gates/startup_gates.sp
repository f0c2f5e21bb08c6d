* startup_gates: ready time, supply current and transfer with the search as kit cells
.include $ROOT/spice/astartrim_analog.spice
.include $ROOT/benches/gates/whole_channel_gates.cir

* ENABLE
* 1 us after the ramp
Ven en_source 0 pwl(0 0 1.05u 0 1.052u {vdd})

* SENSE CURRENT
* zero through the idle window, then 2.5 and 5 uA with 100 ns edges
Isense iin vref pwl(0 0 101u 0 101.1u 2.5u 117u 2.5u 117.1u 5u)

.control
set num_threads=1
save vdd vdd#branch en ready iin vref out
tran 10n 132u 0 10n

* READY
let vh = v(vdd)[length(v(vdd)) - 1] / 2
meas tran t_en when v(en) = $&vh rise = 1
meas tran t_ready when v(ready) = $&vh rise = 1

* SUPPLY CURRENT
* mean over 10 us from 10 us after ready, the logic on transistors
* cshunt's 1 fF a node adds C V f at each toggling node.
let ta = t_ready + 10u
let tb = t_ready + 20u
meas tran idd avg i(vdd) from = $&ta to = $&tb

* TRANSFER
* summing node at 2.5 uA and output at 5 uA, each 10 us after its step
let aerr = abs(v(iin) - v(vref))
meas tran err_mid avg aerr from = 111u to = 116u
meas tran out_fs avg v(out) from = 127u to = 132u

* FIGURES
let ready_us = (t_ready - t_en) * 1e6
let idd_ua = -idd * 1e6
let mid_error_mv = err_mid * 1e3
let fs_out_v = out_fs

* A late ready would put the idle window over the first step: the transfer then fails.
if tb > 101u
  echo "startup: ready at $&t_ready s, the idle window runs past the 2.5 uA step"
  let mid_error_mv = 999
  let fs_out_v = 999
end

print ready_us
print idd_ua
print mid_error_mv
print fs_out_v
.endc

.end
