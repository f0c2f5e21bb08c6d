* whole_channel_gates

* SUPPLIES
* vdd, vref and iref ramped from 0 in 50 ns
Vdd vdd 0 pwl(0 0 50n {vdd})
Vref vref 0 pwl(0 0 50n {vref})
Iref vdd iref pwl(0 0 50n {iref})

* SENSE SOURCE
* 10 Mohm // 2 pF. The deck that includes this file drives enable into en_source and the sense
* current into iin.
Rs iin vref 10Meg
Cs iin vref 2p

* CLOCK AND ENABLE
* 1 MHz clock, first rising edge at 0.5 us, 2 ns edges
* Clock and enable come from other blocks' drivers: 1 kohm stands for their output and wire.
Vclk clk_source 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
Rclk clk_source clk 1k
Ren en_source en 1k

* CHANNEL
* range 0 (rng grounded)
xa vdd 0 iref vref iin out cal fol rst lclk t5 t4 t3 t2 t1 t0 q 0 clear astartrim_analog

* TRIM SEARCH
* the routed netlist as the kit's standard cells
* clear from the analog top
xsar vdd 0 clk en q clear cal fol rst lclk t5 t4 t3 t2 t1 t0 ready astartrim_sar_gates
.include $ROOT/flow/astartrim_sar_gates.spice

* SOLVER
* The kit cells stop ngspice with "timestep too small" at clock and enable edges under the
* channel decks' options. Gear with trtol 1 and 1 fF from every node to ground ran the search
* alone to the end. This deck stopped at 34.5 and 39.0 us with reltol 1e-4, and at 10.5 us with
* 5 ns clock edges. Reltol 1e-3, 2 ns edges and a 10 ns step limit ran it whole until the wait
* state and the level-detecting clear, and then stopped at 44.5 us. Reltol 3e-4 runs it whole.
* cshunt adds C V f to the supply current at every toggling node.
.options method=gear reltol=3e-4 trtol=1 cshunt=1e-15 klu
