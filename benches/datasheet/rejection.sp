* rejection: CMRR and PSRR to both rails of the OTA in the closed channel, at 0 and 5 uA
* closed channel, mid code, with a source in series with each OTA input
* Control inputs sit on the block's own rails, as the search's gates would drive them.
.subckt rejection_top vdd vss iref vref iin out acm=0
xbias vdd vss iref vbp vbd bias
Vcp inp vref dc 0 ac {acm}
Vcn inn amp_n dc 0 ac {acm}
xota vdd vss inp inn out vbp vbd vss vdd vss vss vss vss vss ota_core
xsw vdd vss iin amp_n vref out vss vss vss calsw
xfb vdd vss out iin vss feedback
xlat vdd vss out vref vss q latch
.ends rejection_top

Vref vref 0 {vref}

* COPY 1, DIFFERENTIAL, THE SENSE CURRENT
Vdd1 vdd1 0 {vdd}
Iref1 vdd1 iref1 {iref}
Isense1 iin1 vref dc 0 ac 1
Rs1 iin1 vref 10Meg
Cs1 iin1 vref 2p
xa1 vdd1 0 iref1 vref iin1 out1 rejection_top

* COPY 2, COMMON MODE, BOTH OTA INPUTS TOGETHER
Vdd2 vdd2 0 {vdd}
Iref2 vdd2 iref2 {iref}
Isense2 iin2 vref dc 0
Rs2 iin2 vref 10Meg
Cs2 iin2 vref 2p
xa2 vdd2 0 iref2 vref iin2 out2 rejection_top acm=1

* COPY 3, VDD
Vdd3 vdd3 0 dc {vdd} ac 1
Iref3 vdd3 iref3 {iref}
Isense3 iin3 vref dc 0
Rs3 iin3 vref 10Meg
Cs3 iin3 vref 2p
xa3 vdd3 0 iref3 vref iin3 out3 rejection_top

* COPY 4, VSS, THE SOURCES AND VREF HELD TO GROUND
Vdd4 vdd4 0 {vdd}
Vss4 vss4 0 dc 0 ac 1
Iref4 vdd4 iref4 {iref}
Isense4 iin4 vref dc 0
Rs4 iin4 vref 10Meg
Cs4 iin4 vref 2p
xa4 vdd4 vss4 iref4 vref iin4 out4 rejection_top

* The latches' NOR pairs are bistable at DC: a nodeset picks one state.
.nodeset v(xa1.xlat.qi)=0 v(xa1.xlat.qbi)={vdd} v(xa2.xlat.qi)=0 v(xa2.xlat.qbi)={vdd}
.nodeset v(xa3.xlat.qi)=0 v(xa3.xlat.qbi)={vdd} v(xa4.xlat.qi)=0 v(xa4.xlat.qbi)={vdd}

.include $ROOT/build/saves/datasheet/rejection.inc
.control
set num_threads=1
* In each copy the OTA sees vd = -v(amp_n) (AC), and out = Ad vd + Ax vx for its excitation x.
* Copy 1 gives Ad; each other copy gives Ax = v(out) + Ad v(amp_n). Figures at 1 Hz, in dB.
* State lives in the const plot, since each pass ends with destroy all.
setplot const
let k = 0
while k < 2
  let is = k * 5e-6
  set is_s = "$&is"
  alter isense1 dc = $is_s
  alter isense2 dc = $is_s
  alter isense3 dc = $is_s
  alter isense4 dc = $is_s
  ac dec 10 1 10meg
  let ad = -v(out1) / v(xa1.amp_n)
  let acm = v(out2) + ad * v(xa2.amp_n)
  let avdd = v(out3) + ad * v(xa3.amp_n)
  let avss = v(out4) + ad * v(xa4.amp_n)
  let cmrr = db(ad) - db(acm)
  let psrr_vdd = db(ad) - db(avdd)
  let psrr_vss = db(ad) - db(avss)
  let outvdd = db(v(out3))
  let outvss = db(v(out4))
  let ad0 = db(ad[0])
  let cm0 = cmrr[0]
  let pd0 = psrr_vdd[0]
  let ps0 = psrr_vss[0]
  let od0 = outvdd[0]
  let os0 = outvss[0]
  if k = 0
    set tag = at0
    wrdata rejection.dat cmrr psrr_vdd psrr_vss
  else
    set tag = at5
  end
  echo "diff_gain_db_$tag = $&ad0"
  echo "cmrr_db_$tag = $&cm0"
  echo "psrr_vdd_db_$tag = $&pd0"
  echo "psrr_vss_db_$tag = $&ps0"
  echo "out_per_vdd_db_$tag = $&od0"
  echo "out_per_vss_db_$tag = $&os0"
  destroy all
  let k = k + 1
end
.endc
.end
