* channelcases: input held through calibration, enable with vdd, enable glitch, range changes, overload, en tied high
.include $ROOT/spice/astartrim_analog.spice
.include $ROOT/benches/whole_channel.cir

* CASES, BY CHCASE
*   1, 2, 3: 5, 10 and -2 uA sunk through calibration, zero from ready
*   4: en rises with vdd
*   5: en at 1.05 us, low for 0.5 us from 30 us (bit 3's slot)
*   6: rng 0 to 1 at 65 us (bit 0's integration); after ready 0.5 uA in, rng 1 to 0 at 108 us
*      and 0 to 1 at 130 us
*   7: range 1 throughout, 1 uA sunk through calibration; after ready 0.5 uA, 5 uA from 107 us,
*      0.5 uA again from 115 us
*   8, 9: en tied to vdd, vdd, vref and iref ramped from 0 in 10 and 50 us
*   10: en tied to vdd; after ready vdd dips to 0.5 V from 110 us (1 us down, 5 us there, 1 us back)
.param chcase=1
.param ical={chcase == 1 ? 5u : chcase == 2 ? 10u : chcase == 3 ? -2u : chcase == 7 ? 1u : 0}
.param ten={chcase == 4 ? 0 : 1.05u}
.param tglitch={chcase == 5 ? 30u : 400u}
.param tied={chcase >= 8 ? 1 : 0}
.param untied={1 - tied}
.param tramp={chcase == 8 ? 10u : chcase == 9 ? 50u : 50n}
.param tdip={chcase == 10 ? 110u : 1}
.param vdip={chcase == 10 ? 0.5 : vdd}
.param tstop={chcase == 4 ? 103u : chcase == 5 ? 129u : chcase == 6 ? 152u : chcase == 7 ? 137u
+ : chcase == 8 ? 111u : chcase == 9 ? 150u : chcase == 10 ? 219u : 99u}
.csparam chcase={chcase}
.csparam tdip={tdip}

* ENABLE
* Tied to vdd in cases 8 to 10, from a source with an edge of its own in the others.
Ven en_source 0 pwl(0 0 {ten} 0 {ten + 50n} {vdd} {tglitch} {vdd} {tglitch + 2n} 0 {tglitch + 0.5u} 0 {tglitch + 0.502u} {vdd})
Ben en 0 v = {tied} * v(vdd) + {untied} * v(en_source)

* RANGE
* rng_a to rng_d hold over the four intervals split at 65, 108 and 130 us.
.param rng=0
.param rng_a={chcase == 6 ? 0 : chcase == 7 ? 1 : rng}
.param rng_b={chcase == 6 ? 1 : rng_a}
.param rng_c={chcase == 6 ? 0 : rng_a}
.param rng_d={chcase == 6 ? 1 : rng_a}
Vrng rng 0 pwl(0 0 50n {rng_a * vdd} 65u {rng_a * vdd} 65.002u {rng_b * vdd}
+ 108u {rng_b * vdd} 108.002u {rng_c * vdd} 130u {rng_c * vdd} 130.002u {rng_d * vdd})

* SENSE CURRENT THROUGH CALIBRATION, SWITCHED OFF BY READY (2 NS EDGE)
* It rises with vdd. At the unpowered t = 0 point only Rs and the junctions could carry it, and
* that op at ss_cold came from ngspice's transient fallback.
Bsense iin vref i = {ical} * v(vdd) / {vdd} * (1 - v(ready) / {vdd})

* SENSE CURRENT AFTER READY, 100 NS EDGES
.param iafter={chcase == 6 || chcase == 7 ? 0.5u : 0}
.param ioverload={chcase == 7 ? 5u : iafter}
Iafter iin vref pwl(0 0 99u 0 99.1u {iafter} 107u {iafter} 107.1u {ioverload} 115u {ioverload} 115.1u {iafter})

.save v(vdd) v(vref) v(en) v(ready) v(out) v(iin) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) @bsense[i] i(vrefpin)
.save v(clear) v(lclk)
.tran 10n {tstop} 0 50n

.control
set num_threads=1
* XSPICE cuts trtol to 1 for the whole circuit. At 7, the default, a channel run with other
* mismatch seeds stopped at ss_hot on "timestep too small". At 3 it ran through with the same
* code and error within 1 uV, in about 15 % more time than at 7 and less than at 1.
set xtrtol=3
* The dip's return stopped at ff_hot with "timestep too small" at xtrtol 3.
if chcase eq 10
  set xtrtol=1
end
run
let vh = v(vdd)[length(v(vdd)) - 1] / 2
let tend = time[length(time) - 1]

* LAST RISE OF EN, AND THE FIRST READY AFTER IT
* With en high as the clear falls (case 4, en with vdd, and the tied cases) the search starts from
* the clear's last fall: ready is timed from that fall. A clear that fell before en's last rise
* started nothing, and the search then runs from en.
meas tran t_en when v(en) = $&vh rise = last
let t_start = t_en
let tiedstart = (chcase eq 4) + (chcase ge 8)
if tiedstart > 0
  meas tran t_clear when v(clear) = $&vh fall = last
  if t_clear > t_en
    let t_start = t_clear
  end
end
meas tran t_ready when v(ready) = $&vh rise = 1 td = $&t_start

* ERROR OVER 10 US FROM 10 US AFTER READY, AS THE CHANNEL BENCH
let ta = t_ready + 10u
let tb = t_ready + 20u
let aerr = abs(v(out) - v(vref))
meas tran err avg aerr from = $&ta to = $&tb

* TRIM CODE AT THE END OF THE ERROR WINDOW
meas tran c5 find v(t5) at = $&tb
meas tran c4 find v(t4) at = $&tb
meas tran c3 find v(t3) at = $&tb
meas tran c2 find v(t2) at = $&tb
meas tran c1 find v(t1) at = $&tb
meas tran c0 find v(t0) at = $&tb
let code = 32*(c5 gt vh) + 16*(c4 gt vh) + 8*(c3 gt vh) + 4*(c2 gt vh) + 2*(c1 gt vh) + (c0 gt vh)
echo "channelcases: trim code $&code, ready at $&t_ready s"

* SENSE CURRENT THROUGH THE FIRST FOUR BIT SLOTS
meas tran iheld avg @bsense[i] from = 5u to = 45u

let error_mv = err * 1e3
let ready_us = (t_ready - t_en) * 1e6
let held_ua = abs(iheld) * 1e6
print error_mv
print ready_us
print held_ua

* READY AGAINST THE SUPPLY, EN HIGH AS THE CLEAR FALLS
* From the last time vdd rose through 1.08 V, or just under its final value where that is 1.08 V:
* the ramp's, or the return from the dip.
if tiedstart > 0
  let ready_clear_us = (t_ready - t_clear) * 1e6
  print ready_clear_us
  let vfinal = v(vdd)[length(v(vdd)) - 1]
  let vgood = 1.08
  if vgood > 0.999 * vfinal
    let vgood = 0.999 * vfinal
  end
  meas tran t_good when v(vdd) = $&vgood rise = last
  let ready_good_us = (t_ready - t_good) * 1e6
  print ready_good_us
end

* FIRST DECISION AGAINST THE SUPPLY, EN TIED HIGH ON A RAMP
if (chcase eq 8) + (chcase eq 9) > 0
  meas tran t_strobe when v(lclk) = $&vh rise = 1 td = $&t_clear
  let decision_margin_us = (t_strobe - t_good) * 1e6
  let strobe_clear_us = (t_strobe - t_clear) * 1e6
  echo "first strobe at $&t_strobe s, vdd at $&vgood V at $&t_good s"
  print decision_margin_us
  print strobe_clear_us
end

* DIP
* ready still low 1 us after vdd is back: the search was cleared, and the ready above is the new
* search's. ready falls with vdd during the dip whatever the search does, so that alone proves
* nothing.
if chcase eq 10
  let td0 = tdip
  let td1 = tdip + 7u
  let td2 = tdip + 8u
  meas tran ready_back find v(ready) at = $&td2
  meas tran clear_dip max v(clear) from = $&td0 to = $&td1
  let dip_cleared = ready_back lt vh
  echo "dip: ready at $&ready_back V 1 us after vdd is back, clear up to $&clear_dip V"
  print dip_cleared
end

* SETTLING AFTER A RANGE CHANGE OR THE OVERLOAD
* Each window runs 22 us from its edge: out must lie within 0.1 % of its final value (the mean
* over the window's last 2 us) from 20 us after the edge on.
if (chcase eq 6) + (chcase eq 7) > 0
  let edges = vector(2)
  if chcase = 6
    let edges[0] = 108u
    let edges[1] = 130u
    let nedges = 2
  else
    let edges[0] = 115u
    let nedges = 1
  end
  let n = 0
  while n < nedges
    let te = edges[n]
    let tf = te + 20u
    let tg = te + 22u
    let tp = te - 2u
    meas tran vfinal avg v(out) from = $&tf to = $&tg
    meas tran vbefore avg v(out) from = $&tp to = $&te
    let band = 1e-3 * vfinal
    let outside = (abs(v(out) - vfinal) gt band) * (time gt te) * (time lt tg)
    let settle_us = (vecmax(time * outside) - te) * 1e6
    if settle_us < 0
      let settle_us = 0
    end
    let stepband = 1e-3 * abs(vfinal - vbefore)
    let outstep = (abs(v(out) - vfinal) gt stepband) * (time gt te) * (time lt tg)
    let settle_step_us = (vecmax(time * outstep) - te) * 1e6
    echo "edge at $&te s: out from $&vbefore V to $&vfinal V, band $&band V; within 0.1 % of the step after $&settle_step_us us"
    print settle_us
    let n = n + 1
  end

  * trim code at the end against the code at the end of the error window
  let tc = tend - 0.5u
  meas tran e5 find v(t5) at = $&tc
  meas tran e4 find v(t4) at = $&tc
  meas tran e3 find v(t3) at = $&tc
  meas tran e2 find v(t2) at = $&tc
  meas tran e1 find v(t1) at = $&tc
  meas tran e0 find v(t0) at = $&tc
  let code_end = 32*(e5 gt vh) + 16*(e4 gt vh) + 8*(e3 gt vh) + 4*(e2 gt vh) + 2*(e1 gt vh) + (e0 gt vh)
  let code_changed = abs(code_end - code) gt 0
  echo "trim code at the end $&code_end"
  print code_changed
end

* OVERLOAD FIGURES, NO ROW
* The summing node's lowest point and the peak current that the channel draws from vref, from the
* 5 uA edge to the end, and that current's mean over the overload. Positive is current out of
* vref into the channel's pin.
if chcase = 7
  meas tran iin_min min v(iin) from = 107u to = $&tend
  meas tran ivref_max max i(vrefpin) from = 107u to = $&tend
  meas tran ivref_min min i(vrefpin) from = 107u to = $&tend
  meas tran ivref_mean avg i(vrefpin) from = 107u to = 115.1u
  let iin_min_v = iin_min
  let vref_peak_ua = ivref_max * 1e6
  if abs(ivref_min) > abs(ivref_max)
    let vref_peak_ua = ivref_min * 1e6
  end
  let vref_mean_ua = ivref_mean * 1e6
  print iin_min_v
  print vref_peak_ua
  print vref_mean_ua
end
.endc

* OPERATING POINT AT THE END OF THE RUN
* make saves, -at-end
.include $ROOT/build/saves/channelcases.inc
.end
