* top: bandwidth of the drawn analog top alone, in each range, at zero input
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Iref vdd iref {iref}
Vrng rng 0 0

* SENSE SOURCE
Isense iin vref dc 0 ac 1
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

* TOP
xa vdd 0 iref vref iin out cal fol rst lclk t5 t4 t3 t2 t1 t0 q rng clear astartrim_analog

* SOLVER
* 10 Gohm from every node to ground, and the power-on clear started at rest. With the level-
* detecting clear in the top, source stepping failed at some inputs, and ngspice's transient op,
* which stood in, sometimes failed too. With 1 Tohm shunts gmin stepping still failed at ss_hot;
* with 10 Gohm it ran at every corner. The shunts move the DC gain by about 0.01 dB.
.options rshunt=1e11
.include $ROOT/benches/poweron_rest.inc
.control
set num_threads=1

* the supply's value, for rng high
op
let supply = v(vdd)
set supply_s = "$&supply"
destroy all

* RANGE 0, THEN RANGE 1
foreach level 0 $supply_s
  alter vrng dc = $level
  ac dec 100 10 100meg
  let zdb = db(v(out))
  let zref = zdb[0] - 3
  meas ac f3db when zdb = zref fall = 1
  let bw_khz = f3db / 1e3
  let z10_kohm = mag(v(out)[0]) / 1e3
  echo "rng at $level V: $&z10_kohm kohm at 10 Hz"
  print bw_khz
  destroy all
end
.endc
.end
