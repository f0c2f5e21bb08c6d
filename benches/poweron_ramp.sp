* poweron_ramp: clear held at a logic level through a supply ramp of 10 us

* SUPPLY
Vdd vdd 0 pwl(0 0 10u {vdd} 15u {vdd})

Xp vdd 0 clear poweron

* LOAD
* The top's clear line and the search's input.
Cl clear 0 30f

.csparam vsupply={vdd}
.save v(vdd) v(clear)
.options method=gear reltol=1e-4 trtol=1 chgtol=1e-16

.control
set num_threads=1
tran 5n 15u 0 5n

* HOLD
* worst shortfall of clear below vdd while vdd climbs from 0.2 to 0.7 V
let gap = abs(v(vdd) - v(clear)) / (v(vdd) + 1e-3)
let t02 = 0.2 / vsupply * 10u
let t07 = 0.7 / vsupply * 10u
meas tran hold_max max gap from = $&t02 to = $&t07
let hold_pct = hold_max * 100

* RELEASE
* clear must still fall once vdd is up
let half = v(clear) - v(vdd) / 2
let t03 = 0.3 / vsupply * 10u
meas tran t_rise when half = 0 fall = 1 from = $&t03
meas tran rise_v find v(vdd) at = t_rise

print hold_pct
print rise_v
.endc
.end
