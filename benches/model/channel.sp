* model: the transistor channel through a step in each range
.include $ROOT/spice/astartrim_analog.spice
.include $ROOT/benches/whole_channel.cir

* STEP TIMES, US
* The model's bench reads its times from this line.
.param t_zero0=81 t_step0=86 t_settled0=101 t_back=106 t_range=107 t_zero1=116 t_step1=121 t_settled1=136 t_end=141
.param t_window=5 t_edge=0.1

* ENABLE, 1 US AFTER THE RAMP
Ven en 0 pwl(0 0 1.05u 0 1.052u {vdd})

* RANGE 1 AFTER THE FIRST STEP
Vrng rng 0 pwl(0 0 {t_range * 1u} 0 {t_range * 1u + 2n} {vdd})

* SENSE CURRENT
* 5 uA in range 0, back to zero, then 1 uA in range 1.
Isense iin vref pwl(0 0 {t_step0 * 1u} 0 {(t_step0 + t_edge) * 1u} 5u
+ {t_back * 1u} 5u {(t_back + t_edge) * 1u} 0 {t_step1 * 1u} 0 {(t_step1 + t_edge) * 1u} 1u)

* Batch mode runs the .tran after the control section.
.save v(out) v(vdd) v(en) v(ready) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
.tran 10n {t_end * 1u} 0 50n

* MEASURES
.meas tran t_en when v(en) = {vdd / 2} rise = 1
.meas tran t_ready when v(ready) = {vdd / 2} rise = 1
.meas tran out_zero0 avg v(out) from = {t_zero0 * 1u} to = {(t_zero0 + t_window) * 1u}
.meas tran out_step0 avg v(out) from = {t_settled0 * 1u} to = {(t_settled0 + t_window) * 1u}
.meas tran out_zero1 avg v(out) from = {t_zero1 * 1u} to = {(t_zero1 + t_window) * 1u}
.meas tran out_step1 avg v(out) from = {t_settled1 * 1u} to = {(t_settled1 + t_window) * 1u}

* trim code at the first window and at the end
.meas tran ready5 find v(t5) at = {t_zero0 * 1u}
.meas tran ready4 find v(t4) at = {t_zero0 * 1u}
.meas tran ready3 find v(t3) at = {t_zero0 * 1u}
.meas tran ready2 find v(t2) at = {t_zero0 * 1u}
.meas tran ready1 find v(t1) at = {t_zero0 * 1u}
.meas tran ready0 find v(t0) at = {t_zero0 * 1u}
.meas tran end5 find v(t5) at = {(t_end - 1) * 1u}
.meas tran end4 find v(t4) at = {(t_end - 1) * 1u}
.meas tran end3 find v(t3) at = {(t_end - 1) * 1u}
.meas tran end2 find v(t2) at = {(t_end - 1) * 1u}
.meas tran end1 find v(t1) at = {(t_end - 1) * 1u}
.meas tran end0 find v(t0) at = {(t_end - 1) * 1u}

.control
set num_threads=1
* XSPICE cuts trtol to 1 for the whole circuit: 7 is the default it replaces.
set xtrtol=7
.endc
.end
