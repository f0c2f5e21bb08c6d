* s3: current from vref into the calibration switches through the trim search, ready and idle supply
.include $ROOT/spice/astartrim_analog.spice

* ANALOG TOP WITH AN AMMETER ON THE SWITCHES' VREF PIN
.subckt s3_top vdd vss iref vref iin out cal fol rst lclk t5 t4 t3 t2 t1 t0 q
xbias vdd vss iref vbp vbd bias
xota vdd vss vref amp_n out vbp vbd cal t5 t4 t3 t2 t1 t0 ota_core
Vs3 vref vref_sw 0
xsw vdd vss iin amp_n vref_sw out cal fol rst calsw
xfb vdd vss out iin vss feedback
xlat vdd vss out vref lclk q latch
xpor vdd vss clear poweron
.ends s3_top

* SUPPLIES AND REFERENCE, RAMPED FROM 0 IN 50 NS
Vdd vdd 0 pwl(0 0 50n {vdd})
Vref vref 0 pwl(0 0 50n {vref})
Iref vdd iref pwl(0 0 50n {iref})

* SENSE SOURCE IMPEDANCE, ZERO INPUT
Rs iin vref 10Meg
Cs iin vref 2p
Isense iin vref dc 0

* 1 MHz clock, first rising edge at 0.5 us; enable 1 us after the ramp
Vclk clk 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
Ven en 0 pwl(0 0 1.05u 0 1.052u {vdd})

* CHANNEL
xa vdd 0 iref vref iin out cal fol rst lclk t5 t4 t3 t2 t1 t0 q s3_top

* TRIM SEARCH
* RTL in Icarus behind one input and one output vector.
aadc [clk en q clear] [dclk den dq dclear] sar_in
.model sar_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
asar [dclk den dq dclear] [dcal dfol drst dlclk dt5 dt4 dt3 dt2 dt1 dt0 drdy] sar_rtl
.model sar_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/astartrim_sar.vvp"]
adac [dcal dfol drst dlclk dt5 dt4 dt3 dt2 dt1 dt0 drdy] [cal fol rst lclk t5 t4 t3 t2 t1 t0 ready] sar_out
.model sar_out dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
.options method=gear reltol=1e-4

.control
set num_threads=1
tran 10n 100u 0 50n
let vh = v(vdd)[length(v(vdd)) - 1] / 2
meas tran t_en when v(en) = $&vh rise = 1
meas tran t_ready when v(ready) = $&vh rise = 1

* Positive is current out of vref: into the switches' pin (S2, S3, S5), or into the whole channel.
* While rst is high the pin's current is mostly S3's: S2 closes at the same edge and then carries
* amp_n's charge only, and S5 that of iin.
let isw = i(v.xa.vs3)
let iall = -i(vref)
let absw = abs(isw)
meas tran sw_max max isw from = $&t_en to = $&t_ready
meas tran sw_min min isw from = $&t_en to = $&t_ready
meas tran sw_mean avg isw from = $&t_en to = $&t_ready
meas tran sw_absmean avg absw from = $&t_en to = $&t_ready
meas tran all_max max iall from = $&t_en to = $&t_ready
meas tran all_min min iall from = $&t_en to = $&t_ready
meas tran all_mean avg iall from = $&t_en to = $&t_ready

* MEAN WHILE RST IS HIGH
* the reset cycles of the search
let inrst = (v(rst) gt vh) * (time ge t_en) * (time le t_ready)
let qrst = integ(isw * inrst)
let trst = integ(inrst)
let s3_reset_mean_ua = qrst[length(qrst) - 1] / trst[length(trst) - 1] * 1e6
let s3_reset_peak_source_ua = vecmax(isw * inrst) * 1e6
let s3_reset_peak_sink_ua = -1 * vecmin(isw * inrst) * 1e6

let s3_peak_source_ua = sw_max * 1e6
let s3_peak_sink_ua = -1 * sw_min * 1e6
let s3_mean_ua = sw_mean * 1e6
let s3_abs_mean_ua = sw_absmean * 1e6
let vref_peak_source_ua = all_max * 1e6
let vref_peak_sink_ua = -1 * all_min * 1e6
let vref_mean_ua = all_mean * 1e6
let cal_us = (t_ready - t_en) * 1e6
echo "cal_us = $&cal_us"

* SUPPLY CURRENT
* Mean over 10 us from 10 us after ready, iref included, as the startup bench.
let ta = t_ready + 10u
let tb = t_ready + 20u
meas tran idd avg i(vdd) from = $&ta to = $&tb
let idd_ua = -1 * idd * 1e6
echo "idd_ua = $&idd_ua"
echo "s3_peak_source_ua = $&s3_peak_source_ua"
echo "s3_peak_sink_ua = $&s3_peak_sink_ua"
echo "s3_mean_ua = $&s3_mean_ua"
echo "s3_abs_mean_ua = $&s3_abs_mean_ua"
echo "s3_reset_mean_ua = $&s3_reset_mean_ua"
echo "s3_reset_peak_source_ua = $&s3_reset_peak_source_ua"
echo "s3_reset_peak_sink_ua = $&s3_reset_peak_sink_ua"
echo "vref_peak_source_ua = $&vref_peak_source_ua"
echo "vref_peak_sink_ua = $&vref_peak_sink_ua"
echo "vref_mean_ua = $&vref_mean_ua"
let isw_ua = isw * 1e6
let vrst = v(rst)
wrdata s3.dat isw_ua vrst
.endc

* OPERATING POINT AT THE END OF THE RUN
* make saves, -at-end
.include $ROOT/build/saves/datasheet/s3.inc
.end
