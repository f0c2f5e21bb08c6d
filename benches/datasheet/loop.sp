* loop: loop gain and phase of the closed channel at 0 and 5 uA
.include $ROOT/spice/feedback.spice

* CHANNEL BROKEN AT THE OTA OUTPUT
* Vinj sits between the OTA output (ota_o) and out, the one wire of the loop.
.subckt loop_top vdd vss iref vref iin out cal fol rst t5 t4 t3 t2 t1 t0 vinj=0
xbias vdd vss iref vbp vbd bias
xota vdd vss vref amp_n ota_o vbp vbd cal t5 t4 t3 t2 t1 t0 ota_core
Vinj ota_o out dc 0 ac {vinj}
xsw vdd vss iin amp_n vref out cal fol rst calsw
xfb vdd vss out iin vss feedback
xlat vdd vss out vref 0 q latch
* wire loads between blocks, as in the analog top
CWOUT out vss 20f
CWIIN iin vss 10f
CWAMP_N amp_n vss 10f
CWVREF vref vss 20f
CWVBP vbp vss 10f
CWVBD vbd vss 10f
CWIREF iref vss 5f
.ends loop_top

Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vhi hi 0 {vdd}

* COPY 1, VOLTAGE INJECTION, CLOSED, CODE 100000
Iref1 vdd iref1 {iref}
Isense1 iin1 vref dc 0
Rs1 iin1 vref 10Meg
Cs1 iin1 vref 2p
xa1 vdd 0 iref1 vref iin1 out1 0 0 0 hi 0 0 0 0 0 loop_top vinj=1

* COPY 2, CURRENT INJECTION, CLOSED, CODE 100000
Iref2 vdd iref2 {iref}
Isense2 iin2 vref dc 0
Rs2 iin2 vref 10Meg
Cs2 iin2 vref 2p
xa2 vdd 0 iref2 vref iin2 out2 0 0 0 hi 0 0 0 0 0 loop_top
Iinj2 0 out2 dc 0 ac 1

* The latches' NOR pairs are bistable at DC: a nodeset picks one state.
.nodeset v(xa1.xlat.qi)=0 v(xa1.xlat.qbi)={vdd} v(xa2.xlat.qi)=0 v(xa2.xlat.qbi)={vdd}

.include $ROOT/build/saves/datasheet/loop.inc
.control
set num_threads=1
* Two injections (Middlebrook): Tv = -v(ota_o)/v(out), Ti = -i(Vinj)/(1 + i(Vinj)),
* T = (Tv Ti - 1)/(Tv + Ti + 2).
* State lives in the const plot, since each pass ends with destroy all.
setplot const
let k = 0
while k < 2
  let is = k * 5e-6
  set is_s = "$&is"
  alter isense1 dc = $is_s
  alter isense2 dc = $is_s
  if k = 0
    set tag = at0
    set data = loop_at0.dat
  else
    set tag = at5
    set data = loop_at5.dat
  end
  ac dec 20 10 1g
  let tv = -v(xa1.ota_o) / v(out1)
  let ti = -i(v.xa2.vinj) / (1 + i(v.xa2.vinj))
  let tl = (tv * ti - 1) / (tv + ti + 2)
  let tdb = db(tl)
  let tph = 180 / pi * cph(tl)
  meas ac ugf when tdb = 0 fall = 1
  meas ac ph_ugf find tph at = ugf
  let pm_deg = 180 + ph_ugf
  let fc_mhz = ugf / 1e6
  let t0 = tdb[0]
  echo "loop_gain_10hz_db_$tag = $&t0"
  echo "crossover_mhz_$tag = $&fc_mhz"
  echo "pm_deg_$tag = $&pm_deg"
  wrdata $data tdb tph
  destroy all
  let k = k + 1
end
.endc
.end
