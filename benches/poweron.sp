* poweron: release of the power-on clear from a supply ramp, and its current once released

* SUPPLY, RAMPED FROM 0 IN 50 NS
Vdd vdd 0 pwl(0 0 5n {0.1 * vdd} 10n {0.2 * vdd} 15n {0.3 * vdd} 20n {0.4 * vdd} 25n {0.5 * vdd}
+ 30n {0.6 * vdd} 35n {0.7 * vdd} 40n {0.8 * vdd} 45n {0.9 * vdd} 50n {vdd})

Xp vdd 0 clear poweron

* LOAD
* The top's clear line and the search's input.
Cl clear 0 30f

.csparam vsupply={vdd}
.save v(vdd) v(clear) vdd#branch
.options method=gear reltol=1e-4 trtol=1 chgtol=1e-16

.control
set num_threads=1
tran 1n 10u 0 5n

* RELEASE
* clear's fall through half the supply, after it rose with vdd
let vh = vsupply / 2
meas tran t_release when v(clear) = $&vh fall = 1
let t_edge = t_release - 10n
meas tran clear_min min v(clear) from = 60n to = $&t_edge
let release_us = t_release * 1e6

* EDGE
* 90 % to 10 % of the supply
let v90 = 0.9 * vsupply
let v10 = 0.1 * vsupply
meas tran t90 when v(clear) = $&v90 fall = 1
meas tran t10 when v(clear) = $&v10 fall = 1
let fall_ns = (t10 - t90) * 1e9

* CURRENT ONCE RELEASED
meas tran iidle avg i(vdd) from = 9u to = 10u
let idle_na = -iidle * 1e9

* clear under 90 % of the supply between the ramp's end and the release voids the release
if clear_min lt 0.9 * vsupply
  echo "poweron: clear fell to $&clear_min V before its release"
  let release_us = 0
end

print release_us
print fall_ns
print idle_na
.endc
.end
