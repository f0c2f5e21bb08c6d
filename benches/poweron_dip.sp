* poweron_dip: a supply dip to 0.5 V clears the search, and clear falls again once vdd is back

* SUPPLY
* Up in 50 ns; from 20 us down to 0.5 V in 1 us, 5 us there, back in 1 us.
Vdd vdd 0 pwl(0 0 50n {vdd} 20u {vdd} 21u 0.5 26u 0.5 27u {vdd})

Xp vdd 0 clear poweron

* LOAD
* The top's clear line and the search's input.
Cl clear 0 30f

.csparam vsupply={vdd}
.save v(vdd) v(clear)
.options method=gear reltol=1e-4 trtol=1 chgtol=1e-16

.control
set num_threads=1
tran 2n 40u 0 10n

* BEFORE
* released before the dip
meas tran before max v(clear) from = 15u to = 20u

* DURING
* clear at the end of the 5 us at 0.5 V, as a shortfall below vdd
meas tran during find v(clear) at = 26u
let dip_pct = abs(0.5 - during) / 0.5 * 100

* AFTER
* clear falls through half of vdd after the return starts at 26 us
let half = v(clear) - v(vdd) / 2
meas tran t_back when half = 0 fall = 1 from = 26u
let back_us = (t_back - 26u) * 1e6

* a dip that never released before it voids the figures
if before gt 0.1 * vsupply
  echo "poweron_dip: clear was $&before V before the dip"
  let dip_pct = 100
end

print dip_pct
print back_us
.endc
.end
