* loop: loop gain and phase margin of the closed channel (specification, How each row is
* measured: phase_margin), at 0 and 5 uA input, with the 2 pF source.
* Two-injection method (Middlebrook) at the one wire of the loop, the OTA output: the analog top
* carries a 0 V source Vinj in series between the OTA's output (driver side, ota_o) and out (load
* side). Copy 1 injects a 1 V AC voltage there; copy 2 injects a 1 A AC current into out. With
*   Tv = -v(ota_o)/v(out)                (copy 1)
*   Ti = -i(Vinj)/(1 + i(Vinj))          (copy 2: current into the driver over current into the load)
* the loop gain is T = (Tv*Ti - 1)/(Tv + Ti + 2). pm_deg = 180 + phase(T) where |T| = 1.
* A third pair of copies runs the follower preset (cal = 1, fol = 1: S4 closes out to amp_n,
* loaded by Cf) at zero input, design review R7: pm_follower_deg.
.include $ROOT/spice/astartrim_analog.spice
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vhi hi 0 {vdd}
* copy 1: voltage injection; copy 2: current injection; both closed, code 100000
Iref1 vdd iref1 {iref}
Isense1 iin1 vref dc 0
Rs1 iin1 vref 10Meg
Cs1 iin1 vref 2p
xa1 vdd 0 iref1 vref iin1 out1 0 0 0 0 hi 0 0 0 0 0 q1 astartrim_analog vinj=1
Iref2 vdd iref2 {iref}
Isense2 iin2 vref dc 0
Rs2 iin2 vref 10Meg
Cs2 iin2 vref 2p
xa2 vdd 0 iref2 vref iin2 out2 0 0 0 0 hi 0 0 0 0 0 q2 astartrim_analog
Iinj2 0 out2 dc 0 ac 1
* copies 3 and 4: the follower preset of calibration (cal = fol = 1), zero input
Iref3 vdd iref3 {iref}
Rs3 iin3 vref 10Meg
Cs3 iin3 vref 2p
xa3 vdd 0 iref3 vref iin3 out3 hi hi 0 0 hi 0 0 0 0 0 q3 astartrim_analog vinj=1
Iref4 vdd iref4 {iref}
Rs4 iin4 vref 10Meg
Cs4 iin4 vref 2p
xa4 vdd 0 iref4 vref iin4 out4 hi hi 0 0 hi 0 0 0 0 0 q4 astartrim_analog
Iinj4 0 out4 dc 0 ac 1
.include $ROOT/benches/saves/loop.inc
.control
set num_threads=1
* the loop's state lives in the const plot: each pass ends with destroy all, which also
* removes the plot of the save lines' op
setplot const
let k = 0
while k < 2
  let is = k * 5e-6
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
