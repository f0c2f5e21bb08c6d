* whole_channel_gates

* supplies and reference, ramped from 0 in 50 ns
Vdd vdd 0 pwl(0 0 50n {vdd})
Vref vref 0 pwl(0 0 50n {vref})
Iref vdd iref pwl(0 0 50n {iref})

* sense source impedance, 10 Mohm // 2 pF
* The deck that includes this file drives enable into en_source and the sense current into iin.
Rs iin vref 10Meg
Cs iin vref 2p

* 1 MHz clock, first rising edge at 0.5 us, 5 ns edges
* Clock and enable come from other blocks' drivers: 1 kohm stands for their output and wire.
Vclk clk_source 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
Rclk clk_source clk 1k
Ren en_source en 1k

* channel
xa vdd 0 iref vref iin out cal fol rst lclk t5 t4 t3 t2 t1 t0 q astartrim_analog

* trim search, the routed netlist as the kit's standard cells
xsar vdd 0 clk en q cal fol rst lclk t5 t4 t3 t2 t1 t0 ready astartrim_sar_gates
.include $ROOT/flow/astartrim_sar_gates.spice
* trtol = 1 keeps the steps short through the cells' edges: ngspice still stopped at 44.5 us.
.options method=gear reltol=1e-4 trtol=1
