* channelcases: input held through calibration, enable with vdd, enable glitch
.include $ROOT/spice/astartrim_analog.spice
.include $ROOT/benches/whole_channel.cir

* cases, by chcase
*   1, 2, 3: 5, 10 and -2 uA sunk through calibration, zero from ready
*   4: en rises with vdd
*   5: en at 1.05 us, low for 0.5 us from 30 us (bit 3's slot)
.param chcase=1
.param ical={chcase == 1 ? 5u : chcase == 2 ? 10u : chcase == 3 ? -2u : 0}
.param ten={chcase == 4 ? 0 : 1.05u}
.param tglitch={chcase == 5 ? 30u : 200u}
.param tstop={chcase == 5 ? 132u : 102u}

* enable
Ven en 0 pwl(0 0 {ten} 0 {ten + 50n} {vdd} {tglitch} {vdd} {tglitch + 2n} 0 {tglitch + 0.5u} 0 {tglitch + 0.502u} {vdd})

* sense current, switched off by ready (2 ns edge)
Bsense iin vref i = {ical} * (1 - v(ready) / {vdd})

.save v(vdd) v(vref) v(en) v(ready) v(out) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) @bsense[i]
.tran 10n {tstop} 0 50n

.control
set num_threads=1
run
let vh = v(vdd)[length(v(vdd)) - 1] / 2

* last rise of en, and the first ready after it
meas tran t_en when v(en) = $&vh rise = last
meas tran t_ready when v(ready) = $&vh rise = 1 td = $&t_en

* error over 10 us from 10 us after ready, as the channel bench
let ta = t_ready + 10u
let tb = t_ready + 20u
let aerr = abs(v(out) - v(vref))
meas tran err avg aerr from = $&ta to = $&tb

* trim code
meas tran c5 find v(t5) at = $&tb
meas tran c4 find v(t4) at = $&tb
meas tran c3 find v(t3) at = $&tb
meas tran c2 find v(t2) at = $&tb
meas tran c1 find v(t1) at = $&tb
meas tran c0 find v(t0) at = $&tb
let code = 32*(c5 gt vh) + 16*(c4 gt vh) + 8*(c3 gt vh) + 4*(c2 gt vh) + 2*(c1 gt vh) + (c0 gt vh)
echo "channelcases: trim code $&code, ready at $&t_ready s"

* sense current through the first four bit slots
meas tran iheld avg @bsense[i] from = 5u to = 45u

let error_mv = err * 1e3
let ready_us = (t_ready - t_en) * 1e6
let held_ua = abs(iheld) * 1e6
print error_mv
print ready_us
print held_ua
.endc

* operating point at the end of the run (make saves, -at-end)
.include $ROOT/build/saves/channelcases.inc
.end
