* rnoise: thermal and 1/f noise of the rhigh feedback resistor, 5 uA through it
Vdd vdd 0 {vdd}
Vref vref 0 {vref}

* RANGE 0 PATH, 0.4 V ACROSS IT
Vout out 0 dc {vref + 0.4} ac 1
xfb vdd 0 out iin 0 feedback
Vm iin vref 0
Hm no 0 Vm 1

* ABSOLUTE TEMPERATURE OF THE RUN, FOR 4KT/R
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
