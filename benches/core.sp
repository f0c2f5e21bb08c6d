* core: open-loop DC gain of ota_core alone, loaded by the feedback network, over the output range
.include $ROOT/spice/bias.spice
.include $ROOT/spice/feedback.spice
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Iref vdd iref {iref}

* BIAS AND LOAD, RANGE 0 PATH
xb vdd 0 iref vbp vbd bias
xf vdd 0 out inn 0 feedback

* SENSE SOURCE AT THE INVERTING INPUT
Isense inn vref dc 0 ac 1
Rs inn vref 10Meg
Cs inn vref 2p

* CLOSED LOOP, MID CODE
Vcal cal 0 0
Vt5 t5 0 {vdd}
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0

xdut vdd 0 vref inn out vbp vbd cal t5 t4 t3 t2 t1 t0 ota_core
.save v(out) v(inn) v(vref)
.control
set num_threads=1
* State lives in the const plot and in control variables, since each pass ends with
* destroy all. The last point is the current that takes out to 0.75 V where Rf is low.
setplot const

set g_worst = 1e30
set vo0 = 0
set vo5 = 0
set iextra = 0

let k = 0
while k < 12
  if k < 11
    let is = k * 0.5e-6
  else
    let is = 5e-6 * (0.75 - $vo0) / ($vo5 - $vo0)
    if is le 5e-6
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
    set vo5 = "$vo_s"
  end
  ac lin 1 1 1
  let gdb = db(mag(v(out) / (v(vref) - v(inn))))
  set g_s = "$&gdb"
  echo "gain point: in $is_s A, out $vo_s V, gain $g_s dB"
  if $g_s < $g_worst
    set g_worst = "$g_s"
  end
  destroy all
  let k = k + 1
end
echo "the last point is at $iextra A (0: 5 uA already takes out to 0.75 V)"
echo "dc_gain_db = $g_worst"
.endc
.end
