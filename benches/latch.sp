astartrim latch: decisions at 0.35 V common mode, +-1 mV, held through the reset half (design review R2)
* The strobe is lclk as the trim search makes it: 1 MHz, high for the clock's 500 ns high half.
* inn sits at vref (0.35 V); inp is vref + 1 mV or vref - 1 mV, changed in the middle of each low
* half, in the pattern + + - + - - + - - + (both polarities, both kinds of change, repeats).
* Figures:
*   wrong        decisions that are wrong at the end of the high half, or not held at the end of
*                the following low half (q sampled just before the next strobe)
*   wrong_plus   the same, counted over the +1 mV strobes only
*   wrong_minus  the same, counted over the -1 mV strobes only
*   decide_ns    worst time from the strobe's rise to q settled (within 10 % of its rail)
*   idle_na      current from vdd at the end of a low half (clk = 0, decision held)

.param tr0 = 1u
vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 {vref}
* strobe: 0.2 ns edges (a clock-gating cell's output), first rise at 1 us
vclk clk 0 pulse(0 {vdd} 1u 0.2n 0.2n 499.8n 1u)
* inp: vref +-1 mV, each value set 250 ns before its strobe
vinp inp 0 pwl(0 {vref+1m} 2.75u {vref+1m} 2.751u {vref-1m} 3.75u {vref-1m} 3.751u {vref+1m}
+ 4.75u {vref+1m} 4.751u {vref-1m} 6.75u {vref-1m} 6.751u {vref+1m}
+ 7.75u {vref+1m} 7.751u {vref-1m} 9.75u {vref-1m} 9.751u {vref+1m})
xdut vdd vss inp vref clk q latch
* the load of a logic input: a kit inverter's gate, about 5 fF
cq q 0 5f
* gear: SG13G2 transients stop with "timestep too small" at the strobe edges otherwise
.options method=gear reltol=1e-4

.control
set num_threads=1
save v(q) v(vdd) i(vdd)
tran 0.1n 11.1u 0 1n
linearize v(q) v(vdd) i(vdd)
compose pat values 1 1 0 1 0 0 1 0 0 1
let nstrobe = 10
let dt = 0.1e-9
let vq = v(q)
let rail = v(vdd)[0]
let nwrong = 0
let nwp = 0
let nwm = 0
let worst = 0
let k = 0
while k < nstrobe
  let e = pat[k]
  let i0 = floor((1e-6 + k * 1e-6) / dt + 0.5)
  let i1 = i0 + 4950
  let i2 = i0 + 9950
  let qs = vq[i0, i1]
  * wrong side of the settled band at each point of the high half
  let bad = e * (qs lt 0.9 * rail) + (1 - e) * (qs gt 0.1 * rail)
  let n = length(qs)
  let pos = vector(n) + 1
  let last = vecmax(bad * pos)
  if last gt worst
    let worst = last
  end
  let hi = vq[i1] gt 0.5 * rail
  let lo = vq[i2] gt 0.5 * rail
  let w = (hi ne e) + (lo ne e) gt 0
  let nwrong = nwrong + w
  let nwp = nwp + w * e
  let nwm = nwm + w * (1 - e)
  let k = k + 1
end
let idle_na = -mean(i(vdd)[109000, 109900]) * 1e9
let decide_ns = worst * dt * 1e9
let wrong = nwrong
let wrong_plus = nwp
let wrong_minus = nwm
print wrong
print wrong_plus
print wrong_minus
print decide_ns
print idle_na
.endc
.end
