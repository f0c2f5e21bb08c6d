* whole_channel

* supplies and reference, ramped from 0 in 50 ns
Vdd vdd 0 pwl(0 0 50n {vdd})
Vref vref 0 pwl(0 0 50n {vref})
Iref vdd iref pwl(0 0 50n {iref})

* sense source impedance, 10 Mohm // 2 pF
* The deck that includes this file drives en, rng and the sense current into iin.
Rs iin vref 10Meg
Cs iin vref 2p

* 1 MHz clock, first rising edge at 0.5 us
Vclk clk 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)

* channel
xa vdd 0 iref vref iin out cal fol rst lclk t5 t4 t3 t2 t1 t0 q rng astartrim_analog

* trim search, RTL in Icarus behind one input and one output vector
aadc [clk en q] [dclk den dq] sar_in
.model sar_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
asar [dclk den dq] [dcal dfol drst dlclk dt5 dt4 dt3 dt2 dt1 dt0 drdy] sar_rtl
.model sar_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/astartrim_sar.vvp"]
adac [dcal dfol drst dlclk dt5 dt4 dt3 dt2 dt1 dt0 drdy] [cal fol rst lclk t5 t4 t3 t2 t1 t0 ready] sar_out
.model sar_out dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
.options method=gear reltol=1e-4
