astartrim calsw: on-resistance of S1 and S3, S3 holding out against 10 uA, S4/S2 break before make
* Five copies of the switch block, each in its own fixture, in one transient (the logic inputs
* are static except in fixture C, so every figure is read once the edges have settled).
*   A  cal = 0, rst = 1: iin at vref + 1 mV, amp_n at vref (S1 carries 1 mV); out driven by
*      +10 uA (the second stage's PMOS load pushing into S3), S3 to vref.
*   B  as A, out driven by -10 uA (the second stage's NMOS pulling).
*   C  cal = 1, rst = 0; fol 1 -> 0 at 100 ns and 0 -> 1 at 300 ns; out at 0.85 V, amp_n at
*      0.60 V, iin and vref at 0.35 V: 0.25 V across S4 (current from out) and across S2
*      (current into vref). A switch counts as conducting above 10 uS (below 100 kohm: 1 ns
*      of overlap there would pass under 3 fC); the gates' own coupling spikes (a few uA) stay
*      under that, and where they do not they only widen the window, so the gap is
*      conservative.
*   D  cal = 0, fol = 0, rst = 0 (closed loop): out at 0.93 V (full scale at ss_cold), amp_n
*      and iin at vref: leakage into amp_n from the off S2 and S4.
*   E  cal = 1, fol = 0, rst 1 -> 0 at 400 ns, 11 pF on out: S3's injection.
* Figures:
*   ron_s1_kohm      S1 at 0.35 V (limit 5 kohm: architecture, Budgets: noise)
*   ron_s3_ohm       S3 at 0.35 V, from fixture A (limit about 500 ohm)
*   s3_hold_mv       worst |out - vref| with +-10 uA into S3 (limit 5 mV)
*   gap_ns           fol falling: S4 below 10 uS until S2 above 10 uS (> 0: break before make)
*   gap_rise_ns      fol rising: S2 below 10 uS until S4 above 10 uS
*   leak_amp_n_pa    current the off switches put into amp_n, closed loop, out at 0.93 V
*   inj_s3_mv        step on out when S3 opens (fixture E, 11 pF); referred to the input it
*                    is divided by the integration gain of about 100 (architecture, Budgets:
*                    trim error, switches <= 0.05 mV, that is <= 5 mV here)

vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 {vref}
vhi hi 0 {vdd}
vlo lo 0 0

* fixtures A and B
via ia 0 {vref+1m}
vana ana 0 {vref}
ioa vref oa 10u
xa vdd vss ia ana vref oa lo lo hi calsw
vib ib 0 {vref+1m}
vanb anb 0 {vref}
iob ob vref 10u
xb vdd vss ib anb vref ob lo lo hi calsw

* fixture C: own reference source so that its current is S2's alone
vrc rc 0 {vref}
vic ic 0 {vref}
vanc anc 0 0.60
voc oc 0 0.85
* fol with 0.1 ns edges, as from a kit flip-flop
vfol fol 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 300n 0 300.1n {vdd})
xc vdd vss ic anc rc oc hi fol lo calsw

* fixture D
vid id 0 {vref}
vand and 0 {vref}
vod od 0 0.93
xd vdd vss id and vref od lo lo lo calsw

* fixture E: the calibration's reset release. cal = 1, fol = 0 (S2 holds amp_n at vref), rst
* falls at 400 ns; out carries 11 pF (Cc 3 pF plus Cf 8 pF, whose other plate iin sits at vref
* through S5), as in the integration that follows.
vie ie 0 {vref}
vane ane 0 {vref}
vrst rste 0 pwl(0 {vdd} 400n {vdd} 400.1n 0)
ce oe 0 11p
xe vdd vss ie ane vref oe hi lo rste calsw

* gear: SG13G2 transients stop with "timestep too small" at fast edges otherwise
.options method=gear reltol=1e-4

.control
set num_threads=1
save v(vref) v(oe) v(oa) v(ob) i(via) i(voc) i(vrc) i(vand)
tran 10p 500n 0 0.1n
* static figures at 250 ns, long after power-up
linearize v(vref) v(oe) v(oa) v(ob) i(via) i(voc) i(vrc) i(vand)
let dt = 10e-12
let is = floor(250e-9 / dt)
let vr = v(vref)[is]
let ron_s1_kohm = 1e-3 / abs(i(via)[is]) / 1e3
let ron_s3_ohm = (v(oa)[is] - vr) / 10e-6
let ha = abs(v(oa)[is] - vr)
let hb = abs(v(ob)[is] - vr)
let s3_hold_mv = 1e3 * (ha + hb + abs(ha - hb)) / 2
let leak_amp_n_pa = i(vand)[is] * 1e12
let inj_s3_mv = (v(oe)[floor(480e-9 / dt)] - v(oe)[floor(390e-9 / dt)]) * 1e3
* conductances of S4 and S2 (0.25 V across each) in fixture C
let g4 = abs(i(voc)) / 0.25
let g2 = abs(i(vrc)) / 0.25
let gth = 10e-6
* fol falling at 100 ns: last time S4 conducts, first time S2 conducts, in 100..200 ns
let i0 = floor(100e-9 / dt)
let i1 = floor(200e-9 / dt)
let a4 = g4[i0, i1] gt gth
let a2 = g2[i0, i1] gt gth
let n = length(a4)
let pos = vector(n)
let last4 = vecmax(a4 * pos)
let first2 = vecmin(a2 * pos + (1 - a2) * 1e9)
let gap_ns = (first2 - last4) * dt * 1e9
* fol rising at 300 ns: last time S2 conducts, first time S4 conducts, in 300..400 ns
let i0 = floor(300e-9 / dt)
let i1 = floor(400e-9 / dt)
let b4 = g4[i0, i1] gt gth
let b2 = g2[i0, i1] gt gth
let last2 = vecmax(b2 * pos)
let first4 = vecmin(b4 * pos + (1 - b4) * 1e9)
let gap_rise_ns = (first4 - last2) * dt * 1e9
print ron_s1_kohm
print ron_s3_ohm
print s3_hold_mv
print gap_ns
print gap_rise_ns
print leak_amp_n_pa
print inj_s3_mv
.endc
.end
