astartrim ota_ol: OTA core in the closed channel loop, DC gain, loop gain and headroom
* The channel as in the architecture: Rf 80k // Cf 8p (feedback cell) from out to inn, the
* sense source 10 Mohm // 2 pF to vref at inn, inp at vref, trim code 100000, cal 0.
* The loop is broken at the OTA output (oa, the core's out pin) for a Middlebrook double
* injection: Vinj in series (out - oa), Iinj into out; T = (Tv Ti - 1)/(Tv + Ti + 2).
* Per input current (0 and 5 uA): loop crossover and phase margin. Over the output range:
* DC gain v(out)/(v(inp) - v(inn)) at 1 Hz, least value, for out 0.35..0.75 V or input <= 5 uA.
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Iref vdd iref {iref}
Xb vdd 0 iref vbp vbd bias
Xdut vdd 0 vref inn oa vbp vbd cal t5 t4 t3 t2 t1 t0 ota_core
Vinj out oa dc 0 ac 0
Iinj 0 out dc 0 ac 0
Xfb out inn 0 feedback
Iin inn 0 dc 0 ac 0
Rs inn vref 10meg
Cs inn vref 2p
Vcal cal 0 0
Vt5 t5 0 {vdd}
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
.save v(out) v(oa) v(inn) i(vinj) i(vdd)
.control
set num_threads=1
* ---- operating point at zero input: supply by branch, headroom ----
op
let tv = -i(vdd)*1e6
echo "idd_ua = $&tv"
let tv = @n.xdut.xmt.nsg13_lv_pmos[ids]*1e6
echo "i_tail_ua = $&tv"
let tv = @n.xdut.xm7.nsg13_lv_pmos[ids]*1e6
echo "i_stage2_ua = $&tv"
* 63 units on (cal = 0 here: the cal unit is off)
let tv = 63*@n.xdut.xu0.nsg13_lv_pmos[ids]*1e6
echo "i_dac_ua = $&tv"
let tv = (@n.xb.xpvp.nsg13_lv_pmos[ids] + @n.xb.xpvd.nsg13_lv_pmos[ids])*1e6
echo "i_bias_ua = $&tv"
let tv = @n.xdut.xm1.nsg13_lv_pmos[gm]*1e6
echo "gm1_us = $&tv"
let tv = (@n.xdut.xmt.nsg13_lv_pmos[vds] - @n.xdut.xmt.nsg13_lv_pmos[vdss])*1e3
echo "tail_sat_margin_mv = $&tv"
* ---- loop gain at 0 and 5 uA ----
foreach iin 0 5e-6
  alter iin dc = $iin
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 20 1k 100meg
  set pv = $curplot
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 20 1k 100meg
  let tvv = -{$pv}.v(oa)/{$pv}.v(out)
  let tii = i(vinj)/(1 - i(vinj))
  let tl = (tvv*tii - 1)/(tvv + tii + 2)
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  * crossover: first point where |T| falls through 0 dB, log-linear interpolation
  let f = frequency
  let n = length(f)
  let k = 1
  let fc = 0
  let phc = 0
  while k < n
    if (tdb[k-1] >= 0) & (tdb[k] < 0) & (fc = 0)
      let a = tdb[k-1]/(tdb[k-1] - tdb[k])
      let fc = exp(ln(real(f[k-1])) + a*(ln(real(f[k])) - ln(real(f[k-1]))))
      let phc = tph[k-1] + a*(tph[k] - tph[k-1])
    end
    let k = k + 1
  end
  let tv = fc/1e6
  let pm = 180 + phc
  let id = $iin*1e6
  echo "* input current $&id uA"
  echo "fc_mhz = $&tv"
  echo "pm_deg = $&pm"
end
* ---- DC gain over the output range, AC at 1 Hz from the input current ----
alter @vinj[acmag] = 0
alter @iinj[acmag] = 0
alter @iin[acmag] = 1
setplot const
let gmin = 1e9
let omax = 0
let iset = 0
while iset < 9.1e-6
  alter iin dc = $&iset
  op
  let vo = v(out)
  set so = "$&vo"
  ac lin 1 1 1
  let m7 = 1e3*(@n.xdut.xm7.nsg13_lv_pmos[vds] - @n.xdut.xm7.nsg13_lv_pmos[vdss])
  let m6 = 1e3*(@n.xdut.xm6.nsg13_lv_nmos[vds] - @n.xdut.xm6.nsg13_lv_nmos[vdss])
  set s7 = "$&m7"
  set s6 = "$&m6"
  let g = mag(v(out)/(-v(inn)))
  set sg = "$&g"
  setplot const
  let g = $sg
  let vo = $so
  let m7 = $s7
  let m6 = $s6
  let gdb = db(g)
  echo "* iin $&iset out $&vo gain_db $&gdb m6 margin $&m6 m7 margin $&m7 mV"
  if (iset <= 5.01e-6) | (vo <= 0.75)
    if g < gmin
      let gmin = g
      let omax = vo
    end
  end
  let iset = iset + 0.5e-6
end
let tv = db(gmin)
echo "dc_gain_db = $&tv"
echo "dc_gain_worst_at_out_v = $&omax"
.endc
.end
