* astartrim_analog

.subckt astartrim_analog vdd vss iref vref iin out cal fol rst lclk t5 t4 t3 t2 t1 t0 q

* bias
xbias vdd vss iref vbp vbd bias

* amplifier, inp on vref
xota vdd vss vref amp_n out vbp vbd cal t5 t4 t3 t2 t1 t0 ota_core

* calibration switches
xsw vdd vss iin amp_n vref out cal fol rst calsw

* feedback Rf and Cf
xfb out iin vss feedback

* output comparator
xlat vdd vss out vref lclk q latch

.ends astartrim_analog
