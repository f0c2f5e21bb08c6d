* swing: closed-loop DC sweep, gain against output and the swing where it stays above half its peak
.include $ROOT/spice/astartrim_analog.spice
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Iref vdd iref {iref}

* SENSE SOURCE, SWEPT PAST BOTH ENDS OF THE OUTPUT
Isense iin vref dc 0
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

* 10 Gohm from every node: the bias cell's timer node has no DC path but a 30 nA source, and
* without a shunt the sweep stops at ff_cold
.options rshunt=1e11
* the power-on clear started at rest: the op of the top with the level-detecting clear
.include $ROOT/benches/poweron_rest.inc

.save v(out) v(vref) v(xa.amp_n)
.include $ROOT/build/saves/datasheet/swing.inc
.control
set num_threads=1

* The input difference moves by microvolts a step: tight tolerances keep its derivative clean.
* Set here, after the operating-point prints, whose op fails under them.
option reltol=1e-6 vntol=1e-9 abstol=1e-14
* -7.95 to 24.05 uA in 0.1 uA steps (fold_back_ua below counts on them). At finer steps the
* input difference moves by about 2 uV a step and the solver's point-to-point scatter shows in
* the derivative at ss_hot.
dc isense -7.95u 24.05u 0.1u

* gain = d out / d (inp - inn), the inverting input being the OTA's own pin
let vo = v(out)
let vd = v(vref) - v(xa.amp_n)
let g = deriv(vo) / deriv(vd)
let gdb = db(abs(g))
let n = length(vo)

* Past the top of the swing the sense current pulls iin, and with it the inverting input, below
* ground and the output folds back down: only the branch up to the highest output counts.
let vmax = vecmax(vo)
let top = 0
let k = 0
while k < n
  if vo[k] ge vmax
    let top = k
    break
  end
  let k = k + 1
end
* branch is 1 up to the top, 0 beyond; a slice would leave wrdata reading past its end
let branch = vector(n) le top
wrdata swing.dat vo gdb branch

* PEAK GAIN AND SWING
* The output range where the gain stays above half its peak.
let gpk = vecmax(abs(g) * branch)
let above = abs(g) ge (gpk / 2)
let olo = 10
let ohi = -10
let k = 1
while k < top
  if above[k] > 0.5
    if vo[k] < olo
      let olo = vo[k]
    end
    if vo[k] > ohi
      let ohi = vo[k]
    end
  end
  let k = k + 1
end

* LEAST GAIN OVER 0.35 TO 0.75 V
let gmin = 1e30
let k = 1
while k < top
  if vo[k] ge 0.35
    if vo[k] le 0.75
      if abs(g[k]) < gmin
        let gmin = abs(g[k])
      end
    end
  end
  let k = k + 1
end

if gmin > 1e29
  echo "swing: the output never crossed 0.35 to 0.75 V before its top"
  quit 1
end
let gain_peak_db = db(gpk)
let gain_range_min_db = db(gmin)
let swing_low_v = olo
let swing_high_v = ohi
let swing_v = ohi - olo
let fold_ua = -7.95 + top * 0.1
echo "gain_peak_db = $&gain_peak_db"
echo "gain_range_min_db = $&gain_range_min_db"
echo "swing_low_v = $&swing_low_v"
echo "swing_high_v = $&swing_high_v"
echo "swing_v = $&swing_v"
echo "fold_back_ua = $&fold_ua"
.endc
.end
