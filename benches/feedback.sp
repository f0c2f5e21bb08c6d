* feedback: each range's resistance from out to the summing node, its switch included
Vdd vdd 0 {vdd}
Vref vref 0 {vref}

* OUT 0.4 V ABOVE THE SUMMING NODE
* A 0 V source holds the summing node at vref.
Vout out 0 dc {vref + 0.4}

* RANGE 0
Vsum0 iin0 vref 0
xfb0 vdd 0 out iin0 0 feedback

* RANGE 1
Vsum1 iin1 vref 0
xfb1 vdd 0 out iin1 vdd feedback

.save v(out) v(iin0) v(iin1) i(vsum0) i(vsum1)

.control
set num_threads=1
op
let rf0_kohm = 0.4 / i(vsum0) / 1e3
let rf1_kohm = 0.4 / i(vsum1) / 1e3
echo "feedback: range 0 $&rf0_kohm kohm, range 1 $&rf1_kohm kohm"
let rf_error_pct = abs(rf0_kohm / 80 - 1) * 100
print rf_error_pct
let rf_error_pct = abs(rf1_kohm / 400 - 1) * 100
print rf_error_pct
.endc
.end
