* step: settling to 0.1 % of a full-scale step, both edges
.include $ROOT/spice/astartrim_analog.spice
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Iref vdd iref {iref}

* RANGE
* rng = 1 selects 400 kohm: full scale is 1 uA there, 5 uA in range 0.
.param rng=0
.param ifs={rng == 1 ? 1u : 5u}
Vrng rng 0 {rng * vdd}

* SENSE SOURCE, FULL SCALE AT 5 US, ZERO AT 27 US
Isense iin vref pwl(0 0 5u 0 5.01u {ifs} 27u {ifs} 27.01u 0)
Rs iin vref 10Meg
Cs iin vref 2p

* CLOSED LOOP, MID CODE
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

* CHANNEL
xa vdd 0 iref vref iin out cal fol rst lclk t5 t4 t3 t2 t1 t0 q rng clear astartrim_analog

* SOLVER
* 10 Gohm from every node to ground, and the power-on clear started at rest. With the level-
* detecting clear in the top, source stepping failed at some inputs, and ngspice's transient op,
* which stood in, sometimes failed too. With 1 Tohm shunts gmin stepping still failed at ss_hot;
* with 10 Gohm it ran at every corner. The shunts move the DC gain by about 0.01 dB.
.options rshunt=1e11
.include $ROOT/benches/poweron_rest.inc

.save v(out)
.include $ROOT/build/saves/step.inc
.control
set num_threads=1
tran 10n 49u 0 20n
let t1 = 5u
let t2 = 27u

* FINAL VALUES, THE MEANS OVER THE LAST 2 US OF EACH WINDOW
* Each edge gets 22 us: out must be inside the band from 20 us after the edge on.
meas tran vlo0 avg v(out) from = 3u to = 5u
meas tran vhi avg v(out) from = 25u to = 27u
meas tran vlo avg v(out) from = 47u to = 49u
let tol = 1e-3 * abs(vhi - vlo0)

* RISING EDGE
* the last time in (5, 27) us that v(out) lies outside the band
let outr = (abs(v(out) - vhi) gt tol) * (time gt t1) * (time lt t2)
let lastr = vecmax(time * outr)
let settle_us = (lastr - t1) * 1e6
echo "rising step: out from $&vlo0 V to $&vhi V, band $&tol V"
print settle_us

* FALLING EDGE
let outf = (abs(v(out) - vlo) gt tol) * (time gt t2) * (time lt 49u)
let lastf = vecmax(time * outf)
let settle_us = (lastf - t2) * 1e6
echo "falling step: out to $&vlo V"
print settle_us
.endc
.end
