* idle_gates: supply current of the routed search after ready, kit cells at transistor level

* SEARCH CLOCK
* 10 MHz through the search, then 1 MHz from tslow on. The routed logic takes under 2 ns at the
* slow corner; at 20 MHz ngspice stopped after ready.
.param fsearch=10e6
.param tfast={1/fsearch}
.param tedge=2n
.param tstart=1.5u
.param nfast=84
.param tslow={tstart + nfast*tfast + 0.5u}
.param tend={tslow + 13u}
.csparam tend={tend}
.csparam tfast={tfast}
.csparam tslow={tslow}

* SUPPLY
Vdd vdd 0 pwl(0 0 50n {vdd})

* CLOCK
* nfast cycles at fsearch, then 1 MHz: two pulse sources in series, the first stops after nfast.
* 1 kohm stands for the clock driver's output and wire.
Vfast clk_fast 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tfast/2 - tedge} {tfast} {nfast})
Vslow clk_source clk_fast pulse(0 {vdd} {tslow} {tedge} {tedge} {0.5u - tedge} 1u)
Rclk clk_source clk 1k

* ENABLE
* en rises after the power-on clear has released (0.1 to 0.9 us after the ramp) and before the
* first clock edge.
Ven en_source 0 pwl(0 0 1.25u 0 {1.25u + tedge} {vdd})
Ren en_source en 1k

* COMPARATOR
* high over the strobes of bits 5, 3 and 1, low over 4, 2 and 0 (code 101010), then low for good
Vcmp cmp_source 0 pulse(0 {vdd} {tstart + 5.25*tfast} {tedge} {tedge} {11*tfast - tedge} {22*tfast} 3)
Rcmp cmp_source cmp 1k

* POWER-ON CLEAR
* The block as in the analog top, on a supply of its own so that vdd#branch is the search's alone.
Vpor vdd_por 0 pwl(0 0 50n {vdd})
Xpor vdd_por 0 clear poweron
Cclear clear 0 10f

* SEARCH
xsar vdd 0 clk en cmp clear cal fol rst lclk t5 t4 t3 t2 t1 t0 ready astartrim_sar_gates
.include $ROOT/flow/astartrim_sar_gates.spice

* OUTPUT LOADS
* 10 fF each, the flow's port load
Ccal cal 0 10f
Cfol fol 0 10f
Crst rst 0 10f
Clclk lclk 0 10f
Ct5 t5 0 10f
Ct4 t4 0 10f
Ct3 t3 0 10f
Ct2 t2 0 10f
Ct1 t1 0 10f
Ct0 t0 0 10f
Cready ready 0 10f

* SOLVER
* The kit cells stop ngspice with "timestep too small" at clock and enable edges under the
* channel decks' options. Gear with trtol 1 and 1 fF from every node to ground ran the search.
* The step limit is 5 ns: at 10 ns the present netlist stopped at a falling clock edge at
* 6.65 us, and reltol 1e-4, 2e-4 or no KLU at 10 ns had not finished within 60 minutes on a
* machine loaded about twice over. With an earlier netlist and the level-detecting clear,
* reltol 1e-3 stopped in the supply ramp, and a looser trtol or chgtol stopped it there too.
* cshunt adds C V f to the supply current at every toggling node: after ready about 1 nA a node
* that the clock still moves.
.options method=gear reltol=3e-4 trtol=1 cshunt=1e-15 klu

.control
set num_threads=1
save vdd vdd#branch en clear ready t5 t4 t3 t2 t1 t0
tran 5n $&tend

* READY
let vh = v(vdd)[length(v(vdd)) - 1] / 2
meas tran t_en when v(en) = $&vh rise = 1
meas tran t_ready when v(ready) = $&vh rise = 1

* SEARCH CURRENT
* from 5 search cycles after en through the six bit slots
let sa = t_en + 5 * tfast
let sb = t_en + 65 * tfast
meas tran isearch avg i(vdd) from = $&sa to = $&sb

* CURRENT AFTER READY
* ten 1 MHz cycles from three cycles after the clock falls to 1 MHz
let ia = tslow + 3u
let ib = tslow + 13u
meas tran iready avg i(vdd) from = $&ia to = $&ib

* CODE
meas tran code_t5 find v(t5) at = $&ia
meas tran code_t4 find v(t4) at = $&ia
meas tran code_t3 find v(t3) at = $&ia
meas tran code_t2 find v(t2) at = $&ia
meas tran code_t1 find v(t1) at = $&ia
meas tran code_t0 find v(t0) at = $&ia
let code = 32*(code_t5 gt vh) + 16*(code_t4 gt vh) + 8*(code_t3 gt vh) + 4*(code_t2 gt vh) + 2*(code_t1 gt vh) + (code_t0 gt vh)

* FIGURES
let ready_us = (t_ready - t_en) * 1e6
let search_mhz = 1e-6 / tfast
let idd_search_ua = -isearch * 1e6
let idd_ready_ua = -iready * 1e6

* A ready later than the clock's change to 1 MHz, or a code other than the comparator's 101010,
* voids the window after ready.
if t_ready > tslow
  echo "idle_gates: ready at $&t_ready s, after the clock fell to 1 MHz at $&tslow s"
  let idd_ready_ua = 999
end
if code ne 42
  echo "idle_gates: code $&code, where the comparator line sets 42"
  let idd_ready_ua = 999
end

print ready_us
print search_mhz
print code
print idd_search_ua
print idd_ready_ua
.endc

.end
