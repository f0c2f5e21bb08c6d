* tz: transimpedance response at 0, 2.5 and 5 uA
.include $ROOT/spice/astartrim_analog.spice
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Iref vdd iref {iref}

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

xa vdd 0 iref vref iin out cal fol rst lclk t5 t4 t3 t2 t1 t0 q 0 clear astartrim_analog

* SOLVER
* 10 Gohm from every node to ground, and the power-on clear started at rest, as the sign-off's
* AC decks: the op of the top with the level-detecting clear failed without them.
.options rshunt=1e11
.include $ROOT/benches/poweron_rest.inc

.include $ROOT/build/saves/datasheet/tz.inc
.control
set num_threads=1
* State lives in the const plot, since each pass ends with destroy all.
setplot const
let k = 0
while k < 3
  let is = k * 2.5e-6
  set is_s = "$&is"
  alter isense dc = $is_s
  if k = 0
    set tag = at0
    set data = tz_at0.dat
  end
  if k = 1
    set tag = at2p5
    set data = tz_at2p5.dat
  end
  if k = 2
    set tag = at5
    set data = tz_at5.dat
  end
  ac dec 20 10 100meg
  let zdb = db(v(out))
  let zph = 180 / pi * cph(v(out))
  let zref = zdb[0] - 3
  let z_kohm = mag(v(out)[0]) / 1e3
  meas ac f3db when zdb = zref fall = 1
  let bw_khz = f3db / 1e3
  meas ac zpk max zdb
  let peak_db = zpk - zdb[0]
  echo "tz_kohm_$tag = $&z_kohm"
  echo "bw_khz_$tag = $&bw_khz"
  echo "peaking_db_$tag = $&peak_db"
  wrdata $data zdb zph
  destroy all
  let k = k + 1
end
.endc
.end
