* gain: open-loop DC gain of the closed channel over the input and output range
.include $ROOT/spice/astartrim_analog.spice
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Iref vdd iref {iref}

* RANGE
* rng = 1 selects 400 kohm: the input span is 1 uA there, 5 uA in range 0.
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

.include $ROOT/build/saves/gain.inc
.control
set num_threads=1
* State lives in the const plot and in control variables, since each pass ends with
* destroy all. The last point is the current that takes out to 0.75 V where Rf is low.
setplot const
let span = ifs
set span_s = "$&span"

set g_worst = 1e30
set vo0 = 0
set vofs = 0
set iextra = 0

* TEN STEPS OF A TENTH OF THE SPAN, THEN THE POINT AT 0.75 V
let k = 0
while k < 12
  if k < 11
    let is = k * $span_s / 10
  else
    let is = $span_s * (0.75 - $vo0) / ($vofs - $vo0)
    if is le $span_s
      break
    end
    set iextra = "$&is"
  end
  set is_s = "$&is"
  alter isense dc = $is_s
  op
  let vo = v(out)
  set vo_s = "$&vo"
  if k = 0
    set vo0 = "$vo_s"
  end
  if k = 10
    set vofs = "$vo_s"
  end
  ac lin 1 1 1
  let gdb = db(mag(v(out) / (v(vref) - v(xa.amp_n))))
  set g_s = "$&gdb"
  echo "gain point: in $is_s A, out $vo_s V, gain $g_s dB"
  if $g_s < $g_worst
    set g_worst = "$g_s"
  end
  destroy all
  let k = k + 1
end
echo "the last point is at $iextra A (0: the span already takes out to 0.75 V)"
echo "dc_gain_db = $g_worst"
.endc
.end
