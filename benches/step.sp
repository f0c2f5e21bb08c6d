* step: settling to 0.1 % of a 5 uA step, both edges
.include $ROOT/spice/astartrim_analog.spice
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Iref vdd iref {iref}

* sense source
Isense iin vref pwl(0 0 20u 0 20.01u 5u 60u 5u 60.01u 0)
Rs iin vref 10Meg
Cs iin vref 2p

* closed loop, mid code
Vcal cal 0 0
Vfol fol 0 0
Vrst rst 0 0
Vlclk lclk 0 0
Vt5 t5 0 {vdd}
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0

xa vdd 0 iref vref iin out cal fol rst lclk t5 t4 t3 t2 t1 t0 q astartrim_analog
.include $ROOT/build/saves/step.inc
.control
set num_threads=1
tran 10n 100u 0 20n
let t1 = 20u
let t2 = 60u
let t3 = 100u
* final values: the means over the last 2 us of each window
meas tran vhi avg v(out) from = 58u to = 60u
meas tran vlo avg v(out) from = 98u to = 100u
meas tran vlo0 avg v(out) from = 18u to = 20u
let tol = 1e-3 * abs(vhi - vlo0)
* rising edge: the last time in (20, 58) us that v(out) lies outside the band
let outr = (abs(v(out) - vhi) gt tol) * (time gt t1) * (time lt 58u)
let lastr = vecmax(time * outr)
let settle_us = (lastr - t1) * 1e6
echo "rising step: out from $&vlo0 V to $&vhi V, band $&tol V"
print settle_us
let outf = (abs(v(out) - vlo) gt tol) * (time gt t2) * (time lt 98u)
let lastf = vecmax(time * outf)
let settle_us = (lastf - t2) * 1e6
echo "falling step: out to $&vlo V"
print settle_us
.endc
.end
