* tz: transimpedance bandwidth at 0, 2.5 and 5 uA
.include $ROOT/spice/astartrim_analog.spice
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Iref vdd iref {iref}

* sense source
Isense iin vref dc 0 ac 1
Rs iin vref 10Meg
Cs iin vref 2p

* closed loop, mid code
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

xa vdd 0 iref vref iin out cal fol rst lclk t5 t4 t3 t2 t1 t0 q astartrim_analog
.include $ROOT/build/saves/tz.inc
.control
set num_threads=1
* State lives in the const plot, since each pass ends with destroy all.
setplot const
let k = 0
while k < 3
  let is = k * 2.5e-6
  set is_s = "$&is"
  alter isense dc = $is_s
  ac dec 100 10 100meg
  let zdb = db(v(out))
  let zref = zdb[0] - 3
  let z10_kohm = mag(v(out)[0]) / 1e3
  meas ac f3db when zdb = zref fall = 1
  let bw_khz = f3db / 1e3
  echo "tz at $is_s A: $&z10_kohm kohm at 10 Hz"
  print bw_khz
  destroy all
  let k = k + 1
end
.endc
.end
