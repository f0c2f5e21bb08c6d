astartrim dac: trim DAC transfer of ota_core (design review R4)
* The core as a follower (out on inn, inp at vref), biased by the bias cell from the 500 nA
* reference and loaded by the feedback cell. offset(code) = v(out) - vref, referred to inp.
* Signs (architecture, Calibration sequence): the offset falls one step per code, and the cal
* unit raises it by half a step.
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Iref vdd iref {iref}
Xb vdd 0 iref vbp vbd bias
Xdut vdd 0 vref out out vbp vbd cal t5 t4 t3 t2 t1 t0 ota_core
Xfb out out 0 feedback
Vcal cal 0 0
Vt5 t5 0 {vdd}
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
.save v(out) v(vref) v(vdd)
.control
set num_threads=1
* skip the failing direct Newton start and go to source stepping: 65 op runs in ~15 s
option noopiter gminsteps=0
* each op makes a new plot: results go through variables into the const plot
op
let tv = v(vdd)
set s1 = "$&tv"
let tv = @n.xdut.xm1.nsg13_lv_pmos[gm]
set s2 = "$&tv"
let tv = @n.xdut.xu0.nsg13_lv_pmos[ids]
set s3 = "$&tv"
let tv = v(out) - v(vref)
set s4 = "$&tv"
setplot const
let vh = $s1
let gm1 = $s2
let iu = $s3
* offset at the mid code, cal = 0 and cal = 1
let off_mid = $s4
alter vcal dc = $&vh
op
let tv = v(out) - v(vref)
set s4 = "$&tv"
setplot const
let off_cal = $s4
alter vcal dc = 0
* all 64 codes
let offs = vector(64)
let c = 0
while c < 64
  let r = c
  let b5 = floor(r/32)
  let r = r - 32*b5
  let b4 = floor(r/16)
  let r = r - 16*b4
  let b3 = floor(r/8)
  let r = r - 8*b3
  let b2 = floor(r/4)
  let r = r - 4*b2
  let b1 = floor(r/2)
  let b0 = r - 2*b1
  let x5 = b5*vh
  let x4 = b4*vh
  let x3 = b3*vh
  let x2 = b2*vh
  let x1 = b1*vh
  let x0 = b0*vh
  alter vt5 dc = $&x5
  alter vt4 dc = $&x4
  alter vt3 dc = $&x3
  alter vt2 dc = $&x2
  alter vt1 dc = $&x1
  alter vt0 dc = $&x0
  op
  let tv = v(out) - v(vref)
  set s4 = "$&tv"
  setplot const
  let offs[c] = $s4
  let c = c + 1
end
let lsb = (offs[0] - offs[63])/63
let lsb_mv = 1e3*lsb
let span_mv = 1e3*(offs[0] - offs[63])
let dnl = 0
let nonmono = 0
let c = 1
while c < 64
  let st = offs[c-1] - offs[c]
  let e = abs(st/lsb - 1)
  if e > dnl
    let dnl = e
  end
  if st <= 0
    let nonmono = nonmono + 1
  end
  let c = c + 1
end
let cal_shift_lsb = (off_cal - off_mid)/lsb
let offset_mid_mv = 1e3*off_mid
let gm1_us = 1e6*gm1
let iu_na = 1e9*abs(iu)
echo "lsb_mv = $&lsb_mv"
echo "span_mv = $&span_mv"
echo "dnl_lsb = $&dnl"
echo "nonmonotonic = $&nonmono"
echo "cal_shift_lsb = $&cal_shift_lsb"
echo "offset_mid_mv = $&offset_mid_mv"
echo "gm1_us = $&gm1_us"
echo "iu_na = $&iu_na"
.endc
.end
