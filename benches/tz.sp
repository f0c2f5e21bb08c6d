* tz: transimpedance bandwidth at zero, half and full-scale input
.include $ROOT/spice/astartrim_analog.spice
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Iref vdd iref {iref}

* RANGE
* rng = 1 selects 400 kohm: full scale is 1 uA there, 5 uA in range 0.
.param rng=0
.param ifs={rng == 1 ? 1u : 5u}
.csparam ifs={ifs}
Vrng rng 0 {rng * vdd}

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

* CHANNEL
xa vdd 0 iref vref iin out cal fol rst lclk t5 t4 t3 t2 t1 t0 q rng clear astartrim_analog

* SOLVER
* 10 Gohm from every node to ground, and the power-on clear started at rest. With the level-
* detecting clear in the top, source stepping failed at some inputs, and ngspice's transient op,
* which stood in, sometimes failed too. With 1 Tohm shunts gmin stepping still failed at ss_hot;
* with 10 Gohm it ran at every corner. The shunts move the DC gain by about 0.01 dB.
.options rshunt=1e11
.include $ROOT/benches/poweron_rest.inc

.include $ROOT/build/saves/tz.inc
.control
set num_threads=1
* State lives in the const plot, since each pass ends with destroy all.
setplot const
let span = ifs
set span_s = "$&span"

* ZERO, HALF AND FULL-SCALE INPUT
let k = 0
while k < 3
  let is = k * $span_s / 2
  set is_s = "$&is"
  alter isense dc = $is_s
  ac dec 100 10 100meg
  let zdb = db(v(out))
  let zref = zdb[0] - 3
  let z10_kohm = mag(v(out)[0]) / 1e3
  meas ac f3db when zdb = zref fall = 1
  let bw_khz = f3db / 1e3
  * peaking: the highest point of the response above its 10 Hz value
  let peaking_db = vecmax(zdb) - zdb[0]
  echo "tz at $is_s A: $&z10_kohm kohm at 10 Hz"
  print bw_khz
  print peaking_db
  destroy all
  let k = k + 1
end
.endc
.end
