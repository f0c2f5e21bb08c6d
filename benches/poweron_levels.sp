* poweron_levels: the levels at which clear falls and rises again on slow supply ramps

* SUPPLY
* Up from 0 in 1 ms, held 0.1 ms, down to 0 in 1 ms.
Vdd vdd 0 pwl(0 0 1m {vdd} 1.1m {vdd} 2.1m 0)

Xp vdd 0 clear poweron

* LOAD
* The top's clear line and the search's input.
Cl clear 0 30f

.csparam vsupply={vdd}
.save v(vdd) v(clear)
.options method=gear reltol=1e-4 trtol=1 chgtol=1e-16

.control
set num_threads=1
tran 1u 2.1m 0 0.5u

* RISING LEVEL
* vdd where clear falls through half of vdd. Below about 0.1 V the output stage is all leakage
* and clear can sit under half of vdd, so the search starts at 0.3 V.
let half = v(clear) - v(vdd) / 2
let t03 = 0.3 / vsupply * 1m
meas tran t_rise when half = 0 fall = 1 from = $&t03
meas tran rise_v find v(vdd) at = t_rise

* FALLING LEVEL
* vdd where clear rises through half of vdd on the way down
meas tran t_fall when half = 0 rise = 1 from = 1.1m
meas tran fall_v find v(vdd) at = t_fall
let hyst_mv = (rise_v - fall_v) * 1e3

* HOLD
* worst shortfall of clear below vdd while vdd climbs from 0.2 to 0.7 V
let gap = abs(v(vdd) - v(clear)) / (v(vdd) + 1e-3)
let t02 = 0.2 / vsupply * 1m
let t07 = 0.7 / vsupply * 1m
meas tran hold_max max gap from = $&t02 to = $&t07
let hold_pct = hold_max * 100

print rise_v
print fall_v
print hyst_mv
print hold_pct
.endc
.end
