* model block run: loop gain of the closed channel at zero input, range 0

* CHANNEL BROKEN AT THE OTA OUTPUT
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

* SUPPLIES
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vhi hi 0 {vdd}

* COPY 1, VOLTAGE INJECTION
Iref1 vdd iref1 {iref}
Rs1 iin1 vref 10Meg
Cs1 iin1 vref 2p
xa1 vdd 0 iref1 vref iin1 out1 0 0 0 hi 0 0 0 0 0 loop_top vinj=1

* COPY 2, CURRENT INJECTION
Iref2 vdd iref2 {iref}
Rs2 iin2 vref 10Meg
Cs2 iin2 vref 2p
xa2 vdd 0 iref2 vref iin2 out2 0 0 0 hi 0 0 0 0 0 loop_top
Iinj2 0 out2 dc 0 ac 1

* The latches' NOR pairs are bistable at DC: a nodeset picks one state.
.nodeset v(xa1.xlat.qi)=0 v(xa1.xlat.qbi)={vdd} v(xa2.xlat.qi)=0 v(xa2.xlat.qbi)={vdd}

.control
set num_threads=1
ac dec 50 1 1g

* Middlebrook: T = (Tv Ti - 1)/(Tv + Ti + 2)
let tv = -v(xa1.ota_o) / v(out1)
let ti = -i(v.xa2.vinj) / (1 + i(v.xa2.vinj))
let tl = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(tl)
let tph = 180 / pi * cph(tl)

let tlow = tdb[0]
let t3 = tdb[0] - 3
meas ac fp when tdb = t3 fall = 1
meas ac t10k find tdb at = 10e3
meas ac fc when tdb = 0 fall = 1
meas ac ph_fc find tph at = fc
let pm = 180 + ph_fc
echo "block loop_low_db $&tlow"
echo "block loop_pole_hz $&fp"
echo "block loop_10k_db $&t10k"
echo "block fc_hz $&fc"
echo "block pm_deg $&pm"
.endc
.end
