* loop: loop gain and phase margin of the closed channel and of the follower preset

* CHANNEL BROKEN AT THE OTA OUTPUT
* Vinj sits between the OTA output (ota_o) and out, the one wire of the loop.
.subckt loop_top vdd vss iref vref iin out cal fol rst t5 t4 t3 t2 t1 t0 rng vinj=0
xbias vdd vss iref vbp vbd bias
xota vdd vss vref amp_n ota_o vbp vbd cal t5 t4 t3 t2 t1 t0 ota_core
Vinj ota_o out dc 0 ac {vinj}
xsw vdd vss iin amp_n vref out cal fol rst calsw
xfb vdd vss out iin rng feedback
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

* RANGE
* rng = 1 selects 400 kohm: full scale is 1 uA there, 5 uA in range 0.
.param rng=0
.param ifs={rng == 1 ? 1u : 5u}
.csparam ifs={ifs}
Vrng rng 0 {rng * vdd}

* COPY 1, VOLTAGE INJECTION, CLOSED, CODE 100000
Iref1 vdd iref1 {iref}
Isense1 iin1 vref dc 0
Rs1 iin1 vref 10Meg
Cs1 iin1 vref 2p
xa1 vdd 0 iref1 vref iin1 out1 0 0 0 hi 0 0 0 0 0 rng loop_top vinj=1

* COPY 2, CURRENT INJECTION, CLOSED, CODE 100000
Iref2 vdd iref2 {iref}
Isense2 iin2 vref dc 0
Rs2 iin2 vref 10Meg
Cs2 iin2 vref 2p
xa2 vdd 0 iref2 vref iin2 out2 0 0 0 hi 0 0 0 0 0 rng loop_top
Iinj2 0 out2 dc 0 ac 1

* COPIES 3 AND 4, FOLLOWER PRESET (CAL = FOL = 1), ZERO INPUT
* The selected range's path loads out.
Iref3 vdd iref3 {iref}
Rs3 iin3 vref 10Meg
Cs3 iin3 vref 2p
xa3 vdd 0 iref3 vref iin3 out3 hi hi 0 hi 0 0 0 0 0 rng loop_top vinj=1
Iref4 vdd iref4 {iref}
Rs4 iin4 vref 10Meg
Cs4 iin4 vref 2p
xa4 vdd 0 iref4 vref iin4 out4 hi hi 0 hi 0 0 0 0 0 rng loop_top
Iinj4 0 out4 dc 0 ac 1

* The latches' NOR pairs are bistable at DC: a nodeset picks one state.
.nodeset v(xa1.xlat.qi)=0 v(xa1.xlat.qbi)={vdd} v(xa2.xlat.qi)=0 v(xa2.xlat.qbi)={vdd}
.nodeset v(xa3.xlat.qi)=0 v(xa3.xlat.qbi)={vdd} v(xa4.xlat.qi)=0 v(xa4.xlat.qbi)={vdd}

* SOLVER
* 1 Tohm from every node to ground, and source stepping without gmin stepping first. Without
* them the op at ss_cold failed at some inputs and fell back to a transient op, which left out
* up to 40 uV off its settled value. The shunts move out by 12 uV and no figure.
.options rshunt=1e12 gminsteps=0

.include $ROOT/build/saves/loop.inc
.control
set num_threads=1
* Two injections (Middlebrook): Tv = -v(ota_o)/v(out), Ti = -i(Vinj)/(1 + i(Vinj)),
* T = (Tv Ti - 1)/(Tv + Ti + 2).
* State lives in the const plot, since each pass ends with destroy all.
setplot const
let span = ifs
set span_s = "$&span"

* ZERO AND FULL-SCALE INPUT
let k = 0
while k < 2
  let is = k * $span_s
  set is_s = "$&is"
  alter isense1 dc = $is_s
  alter isense2 dc = $is_s
  ac dec 50 1k 1g
  let tv = -v(xa1.ota_o) / v(out1)
  let ti = -i(v.xa2.vinj) / (1 + i(v.xa2.vinj))
  let tl = (tv * ti - 1) / (tv + ti + 2)
  let tdb = db(tl)
  let tph = 180 / pi * cph(tl)
  meas ac ugf when tdb = 0 fall = 1
  meas ac ph_ugf find tph at = ugf
  let pm_deg = 180 + ph_ugf
  let fc_mhz = ugf / 1e6
  let a0 = tdb[0]
  echo "loop at $is_s A: loop gain at 1 kHz $&a0 dB, crossover $&fc_mhz MHz"
  print pm_deg

  * FOLLOWER PRESET, ZERO INPUT ONLY
  if k = 0
    let tv = -v(xa3.ota_o) / v(out3)
    let ti = -i(v.xa4.vinj) / (1 + i(v.xa4.vinj))
    let tl = (tv * ti - 1) / (tv + ti + 2)
    let tdb = db(tl)
    let tph = 180 / pi * cph(tl)
    meas ac ugf_fol when tdb = 0 fall = 1
    meas ac ph_fol find tph at = ugf_fol
    let pm_follower_deg = 180 + ph_fol
    let fcf_mhz = ugf_fol / 1e6
    echo "follower preset: crossover $&fcf_mhz MHz"
    print pm_follower_deg
  end
  destroy all
  let k = k + 1
end
.endc
.end
