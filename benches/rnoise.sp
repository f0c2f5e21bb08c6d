* rnoise: does the kit's rhigh make both thermal and 1/f noise in ngspice? (design review R8)
* The feedback block (Rf 80 kohm rhigh 2 um wide, Cf 8 pF) with out held 0.4 V above the summing
* node, which sits at vref: 5 uA through Rf at tt, as at full scale. The noise current that Rf
* sends into the summing node is read through a 0 V source and a 1 V/A transresistance.
*   rf_kohm             Rf from the operating point
*   thermal_ratio       noise at 1 MHz over sqrt(4kT/R): 1 when the thermal noise is there (Cf
*                       shorts nothing here: both ends of the block are held)
*   flicker_pa_10k      sqrt(noise^2 - 4kT/R) at 10 kHz, in pA/rtHz: Rf's 1/f part at 10 kHz
*                       (architecture, Budgets, noise: about 0.18 pA/rtHz at 2 um wide)
*   flicker_ratio_10hz  noise at 10 Hz over sqrt(4kT/R): above 1 when the 1/f noise is there
Vref vref 0 {vref}
Vout out 0 dc {vref + 0.4} ac 1
xfb out iin 0 feedback
Vm iin vref 0
Hm no 0 Vm 1
* absolute temperature of the run, for 4kT/R
Btk tk 0 v = temper + 273.15
Rtk tk 0 1meg
.control
set num_threads=1
op
let rf = (v(out) - v(iin)) / i(vm)
let tkv = v(tk)
set rf_s = "$&rf"
set tk_s = "$&tkv"
let rf_kohm = rf / 1e3
print rf_kohm
noise v(no) vout dec 10 10 1meg
setplot noise1
let ith = sqrt(4 * 1.380649e-23 * $tk_s / $rf_s)
let ns = onoise_spectrum
let nf = length(ns)
let thermal_ratio = ns[nf - 1] / ith
print thermal_ratio
* dec 10 from 10 Hz: point 30 is 10 kHz
let f30 = frequency[30]
echo "point 30 at $&f30 Hz"
let n10k = ns[30]
let flicker_pa_10k = sqrt(n10k^2 - ith^2) * 1e12
print flicker_pa_10k
let flicker_ratio_10hz = ns[0] / ith
print flicker_ratio_10hz
.endc
.end
