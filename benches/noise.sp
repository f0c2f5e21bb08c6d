* noise: input-referred current noise at 10 kHz, at zero and full-scale input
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

.include $ROOT/build/saves/noise.inc
.control
set num_threads=1
* State lives in the const plot, since each pass ends with destroy all.
setplot const
let span = ifs
set span_s = "$&span"

* ZERO AND FULL-SCALE INPUT
let k = 0
while k < 2
  let is = k * $span_s
  set is_s = "$&is"
  alter isense dc = $is_s
  noise v(out) isense lin 1 10k 10k
  setplot noise1
  let in_pa = inoise_spectrum * 1e12
  let on_nv = onoise_spectrum * 1e9
  echo "noise at $is_s A, 10 kHz: output $&on_nv nV/rtHz"
  print in_pa
  destroy all
  let k = k + 1
end
.endc
.end
