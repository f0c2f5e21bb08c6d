* startup: ready time and supply current (specification, How each row is measured: ready_time,
* supply_current). The whole channel with the search's RTL in co-simulation, no mismatch, zero
* input. ready_us: from the enable edge to ready. idd_ua: mean current from vdd (iref included;
* the RTL draws nothing) over 10 us that start 10 us after ready.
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
meas tran idd avg i(vdd) from = $&ta to = $&tb
let ready_us = (t_ready - t_en) * 1e6
let idd_ua = -idd * 1e6
print ready_us
print idd_ua
.endc
* operating point of every MOS at the end of the run (after ready: trimmed, loop closed),
* from the margin tool's save lines (make saves, -at-end: the co-simulation runs one analysis)
.include $ROOT/benches/saves/startup.inc
.end
