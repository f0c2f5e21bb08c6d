* whole_channel

* SUPPLIES AND REFERENCE, RAMPED FROM 0 IN TRAMP
* vdd's ramp carries a breakpoint every tenth of it: at trtol 7 a step grown across the whole
* 50 ns ramp stopped two of 109 channel runs in it ("timestep too small" at 26 and 35 ns).
* A deck may dip vdd to vdip from tdip: 1 us down, 5 us there, 1 us back. vref and iref come up
* with vdd and hold through the dip.
.param tramp=50n
.param tdip=1
.param vdip={vdd}
Vdd vdd 0 pwl(0 0 {0.1 * tramp} {0.1 * vdd} {0.2 * tramp} {0.2 * vdd} {0.3 * tramp} {0.3 * vdd}
+ {0.4 * tramp} {0.4 * vdd} {0.5 * tramp} {0.5 * vdd} {0.6 * tramp} {0.6 * vdd} {0.7 * tramp} {0.7 * vdd}
+ {0.8 * tramp} {0.8 * vdd} {0.9 * tramp} {0.9 * vdd} {tramp} {vdd}
+ {tdip} {vdd} {tdip + 1u} {vdip} {tdip + 6u} {vdip} {tdip + 7u} {vdd})
Vref vref 0 pwl(0 0 {tramp} {vref})
Iref vdd iref pwl(0 0 {tramp} {iref})

* SENSE SOURCE IMPEDANCE, 10 MOHM // 2 PF
* The deck that includes this file drives en, rng and the sense current into iin.
Rs iin vref 10Meg
Cs iin vref 2p

* 1 MHZ CLOCK, FIRST RISING EDGE AT 0.5 US
Vclk clk 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)

* CHANNEL
* Vrefpin measures the current that the channel draws from the reference (i(vrefpin)).
Vrefpin vref vref_pin 0
xa vdd 0 iref vref_pin iin out cal fol rst lclk t5 t4 t3 t2 t1 t0 q rng clear astartrim_analog

* TRIM SEARCH
* RTL in Icarus behind one input and one output vector. The last input is the analog top's
* power-on clear.
aadc [clk en q clear] [dclk den dq dclear] sar_in
.model sar_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
asar [dclk den dq dclear] [dcal dfol drst dlclk dt5 dt4 dt3 dt2 dt1 dt0 drdy] sar_rtl
.model sar_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/astartrim_sar.vvp"]
adac [dcal dfol drst dlclk dt5 dt4 dt3 dt2 dt1 dt0 drdy] [cal fol rst lclk t5 t4 t3 t2 t1 t0 ready] sar_out
.model sar_out dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
* Default solver: with KLU a startup run stopped on a singular matrix inside an rhigh of Rf1.
* reltol 3e-4: at 1e-4 the latch strobes and code edges took most of the steps, for no change in
* the figures.
.options method=gear reltol=3e-4
