* channel: output error at zero input after trim (specification, How each row is measured:
* trimmed_error). The whole channel (transistor-level analog blocks, the search's RTL in
* co-simulation), zero input; error_mv = mean of abs(v(out) - vref) over 10 us that start 10 us
* after ready. signoff runs it with 20 fixed mismatch seeds at each corner.
.param vos_forced=0 isense_dc=0
.include $ROOT/spice/astartrim_analog.spice
.include $ROOT/benches/whole_channel.cir
.control
set num_threads=1
tran 10n 96u 0 50n
let vh = v(vdd)[0] / 2
meas tran t_en when v(en) = $&vh rise = 1
meas tran t_ready when v(ready) = $&vh rise = 1
let ta = t_ready + 10u
let tb = t_ready + 20u
let aerr = abs(v(out) - v(vref))
meas tran err avg aerr from = $&ta to = $&tb
meas tran vo_mean avg v(out) from = $&ta to = $&tb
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
* operating point of every MOS at the end of the run (after ready: trimmed, loop closed),
* from the margin tool's save lines (make saves, -at-end: the co-simulation runs one analysis)
.include $ROOT/benches/saves/channel.inc
.end
