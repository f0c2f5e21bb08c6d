* model block run: offset against code, output limits
* One dc sweep, each point starting from the last, since a second op fails on some samples at
* ss_cold. sw 0 is the mid code, 1 the mid code with the cal unit, 2 code 0 and 3 code 63. The
* open copy sees +30 mV at sw 0 and -30 mV at sw 3, with out loaded by Rf and Cf to vref as S5
* leaves it.

* SUPPLIES
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vhi hi 0 {vdd}

* FOLLOWER COPY
Iref1 vdd iref1 {iref}
Xb1 vdd 0 iref1 vbp1 vbd1 bias
Xf vdd 0 vref outf outf vbp1 vbd1 cal t5 t4 t3 t2 t1 t0 ota_core
Xfb1 vdd 0 outf fbn1 0 feedback
Vfbn1 fbn1 vref 0

* OPEN COPY, CALIBRATION STATE, FORCED INPUT
Iref2 vdd iref2 {iref}
Xb2 vdd 0 iref2 vbp2 vbd2 bias
Xo vdd 0 inpo vref outo vbp2 vbd2 hi vdd 0 0 0 0 0 ota_core
Xfb2 vdd 0 outo fbn2 0 feedback
Vfbn2 fbn2 vref 0
Bo inpo 0 v = v(vref) + 0.02 * (1.5 - v(sw))

* CODE SWEEP
Vsw sw 0 0
Bcal cal 0 v = v(vdd) * max(0, 1 - abs(v(sw) - 1))
Bt5 t5 0 v = v(vdd) * min(1, abs(v(sw) - 2))
Bt4 t4 0 v = v(vdd) * max(0, min(1, v(sw) - 2))
Bt3 t3 0 v = v(vdd) * max(0, min(1, v(sw) - 2))
Bt2 t2 0 v = v(vdd) * max(0, min(1, v(sw) - 2))
Bt1 t1 0 v = v(vdd) * max(0, min(1, v(sw) - 2))
Bt0 t0 0 v = v(vdd) * max(0, min(1, v(sw) - 2))

* The bias cell's timer node has no DC path but a 30 nA source (as in the offset bench).
.options rshunt=1e12
.save v(outf) v(outo) v(vref) v(vdd)

.control
set num_threads=1
dc vsw 0 3 0.05
if length(v(outf)) = 61
  let vos = 1e3 * (v(outf) - v(vref))
  let vmid = vos[0]
  let vcal = vos[20]
  let v0 = vos[40]
  let v63 = vos[60]
  let lsb = (v0 - v63) / 63
  let shift = (vcal - vmid) / lsb
  let vmax = v(outo)[0]
  let vmin = v(outo)[60]
  echo "block vos_mv $&vmid"
  echo "block vos_code0_mv $&v0"
  echo "block vos_code63_mv $&v63"
  echo "block lsb_mv $&lsb"
  echo "block cal_shift_lsb $&shift"
  echo "block vout_max_v $&vmax"
  echo "block vout_min_v $&vmin"
else
  echo "model: the offset sweep stopped short"
  quit 1
end
.endc
.end
