* model block run: closed channel at mid code in both ranges, the feedback cell in both ranges
.include $ROOT/spice/astartrim_analog.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vlo lo 0 0
Vhi hi 0 {vdd}

* CLOSED CHANNEL, RANGE 0, MID CODE
Iref0 vdd iref0 {iref}
Isense0 iin0 vref dc 0 ac 1
Rs0 iin0 vref 10Meg
Cs0 iin0 vref 2p
xa0 vdd 0 iref0 vref iin0 out0 lo lo lo lo hi lo lo lo lo lo q0 lo clear0 astartrim_analog

* CLOSED CHANNEL, RANGE 1, MID CODE
Iref1 vdd iref1 {iref}
Isense1 iin1 vref dc 0 ac 1
Rs1 iin1 vref 10Meg
Cs1 iin1 vref 2p
xa1 vdd 0 iref1 vref iin1 out1 lo lo lo lo hi lo lo lo lo lo q1 hi clear1 astartrim_analog

* FEEDBACK CELL ALONE
* Each far end is held at vref through a 0 V source, whose current leaves out the plates'
* capacitance to the substrate. Range 0 carries 5 uA, range 1 1 uA.
xfbr0 vdd 0 outr0 fbi0 lo feedback
Vfbi0 fbi0 vref 0
Ir0 vref outr0 dc 5u ac 1
xfbr1 vdd 0 outr1 fbi1 hi feedback
Vfbi1 fbi1 vref 0
Ir1 vref outr1 dc 1u ac 1

* SOLVER
* 10 Gohm from every node to ground, and the power-on clear started at rest, as the channel's AC
* decks. With 1 Tohm and no gmin stepping the op at ss_cold and ss_hot fell back to a transient op
* that ran into the bench's time-out.
.options rshunt=1e11
.include $ROOT/benches/model/poweron_rest.inc

.control
set num_threads=1
* Each analysis makes a new plot: results are echoed as they come.
setplot const
let k = 0
while k < 2
  let is0 = k * 5e-6
  let is1 = k * 1e-6
  let ia = k * 5
  let ib = k
  set tag0 = "$&ia"
  set tag1 = "$&ib"
  set is0_s = "$&is0"
  set is1_s = "$&is1"
  alter isense0 dc = $is0_s
  alter isense1 dc = $is1_s

  * operating point, feedback resistance
  op
  let vo = v(out0)
  echo "block out_v_$tag0 $&vo"
  let vo = v(out1)
  echo "block out_r1_v_$tag1 $&vo"
  if k = 0
    let vr = v(vref)
    let rf = (v(outr0) - v(vref)) / 5e-6 / 1e3
    let rf1 = (v(outr1) - v(vref)) / 1e-6 / 1e3
    echo "block vref_v $&vr"
    echo "block rf_kohm $&rf"
    echo "block rf1_kohm $&rf1"
  end

  * OTA gain at 1 Hz
  ac lin 1 1 1
  let gdb = db(mag(v(out0) / (v(vref) - v(xa0.amp_n))))
  echo "block a0_db_$tag0 $&gdb"
  let gdb = db(mag(v(out1) / (v(vref) - v(xa1.amp_n))))
  echo "block a0_r1_db_$tag1 $&gdb"

  * transimpedance pole, feedback capacitance
  ac dec 50 10 100meg
  let zdb = db(v(out0))
  let zref = zdb[0] - 3
  meas ac f3db when zdb = zref fall = 1
  let fk = f3db / 1e3
  echo "block tz_pole_khz_$tag0 $&fk"
  let zdb = db(v(out1))
  let zref = zdb[0] - 3
  meas ac f3db1 when zdb = zref fall = 1
  let fk = f3db1 / 1e3
  echo "block tz_pole_r1_khz_$tag1 $&fk"
  if k = 0
    let cfv = imag(i(vfbi0) / v(outr0)) / (2 * pi * real(frequency)) * 1e12
    meas ac cf find cfv at = 100e3
    echo "block cf_pf $&cf"
    let cfv = imag(i(vfbi1) / v(outr1)) / (2 * pi * real(frequency)) * 1e12
    meas ac cf1 find cfv at = 100e3
    echo "block cf1_pf $&cf1"
  end

  * input noise at 10 kHz, the spectrum's plot current after each run
  noise v(out0) isense0 lin 1 10k 10k
  let inp = inoise_spectrum * 1e12
  echo "block in_pa_$tag0 $&inp"
  noise v(out1) isense1 lin 1 10k 10k
  let inp = inoise_spectrum * 1e12
  echo "block in_r1_pa_$tag1 $&inp"
  destroy all
  let k = k + 1
end
.endc
.end
