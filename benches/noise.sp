* noise: input-referred current noise at 10 kHz, at 0 and 5 uA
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
.include $ROOT/build/saves/noise.inc
.control
set num_threads=1
* State lives in the const plot, since each pass ends with destroy all.
setplot const
let k = 0
while k < 2
  let is = k * 5e-6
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
