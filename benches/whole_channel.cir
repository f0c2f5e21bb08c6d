* whole_channel: the astartrim channel with its trim search, for the channel, startup and trim
* sweep benches. The analog top at transistor level; the search's RTL (rtl/astartrim_sar.sv,
* compiled by `make rtl` into build/rtl/astartrim_sar.vvp) runs in Icarus through d_cosim behind
* one input vector [clk en q] and one output vector [cal fol rst lclk t5..t0 ready].
* vdd, vref, iref and the 1 MHz clock are steady from the start; en rises at 1 us (specification,
* How each row is measured: ready_time). The deck that includes this sets .param vos_forced
* (a forced input offset, 0 but in the trim sweep) and isense_dc (the sense current).
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Iref vdd iref {iref}
* sense source: ideal current sunk from the summing node, 10 Mohm // 2 pF to the reference
Isense iin vref dc {isense_dc}
Rs iin vref 10Meg
Cs iin vref 2p
* 1 MHz clock, first rising edge at 0.5 us; en rises at 1 us
Vclk clk 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
Ven en 0 pwl(0 0 1u 0 1.002u {vdd})
xa vdd 0 iref vref iin out cal fol rst lclk t5 t4 t3 t2 t1 t0 q astartrim_analog vos={vos_forced}
* logic: thresholds at mid supply, outputs full swing with 2 ns edges
aadc [clk en q] [dclk den dq] sar_in
.model sar_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
asar [dclk den dq] [dcal dfol drst dlclk dt5 dt4 dt3 dt2 dt1 dt0 drdy] sar_rtl
.model sar_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/astartrim_sar.vvp"]
adac [dcal dfol drst dlclk dt5 dt4 dt3 dt2 dt1 dt0 drdy] [cal fol rst lclk t5 t4 t3 t2 t1 t0 ready] sar_out
.model sar_out dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
.options method=gear reltol=1e-4
