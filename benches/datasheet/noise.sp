* noise: input-referred current noise spectrum and each device's share at 1 kHz, at 0 and 5 uA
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

.include $ROOT/build/saves/datasheet/noise.inc
.control
set num_threads=1
* Each pass prints every noise source's output density at 1 kHz (noise_share lines); the post
* step sums them by device group and refers them to the input.
* State lives in the const plot and in control variables, since each pass ends with destroy all.
setplot const
let k = 0
while k < 2
  let is = k * 5e-6
  set is_s = "$&is"
  alter isense dc = $is_s
  if k = 0
    set tag = at0
    set data = noise_at0.dat
  else
    set tag = at5
    set data = noise_at5.dat
  end

  * spectrum, for the plot
  noise v(out) isense dec 10 10 10meg
  setplot noise1
  let in_pa = inoise_spectrum * 1e12
  wrdata $data in_pa
  let n1k = in_pa[20]
  let n10k = in_pa[30]
  let f20 = frequency[20]
  echo "spectrum point 20 at $&f20 Hz"
  echo "in_pa_1k_$tag = $&n1k"
  echo "in_pa_10k_$tag = $&n10k"
  destroy all

  * each device's contribution at 1 kHz
  noise v(out) isense lin 1 1k 1k 1
  setplot noise1
  let gain = onoise_spectrum / inoise_spectrum
  echo "noise_pass $tag"
  echo "noise_zt_ohm = $&gain"
  set nosort
  print all
  echo "noise_pass_end $tag"
  destroy all
  let k = k + 1
end
.endc
.end
