* astartrim_analog

.subckt astartrim_analog vdd vss iref vref iin out cal fol rst lclk t5 t4 t3 t2 t1 t0 q rng clear

* BIAS
xbias vdd vss iref vbp vbd bias

* AMPLIFIER, INP ON VREF
xota vdd vss vref amp_n out vbp vbd cal t5 t4 t3 t2 t1 t0 ota_core

* CALIBRATION SWITCHES
xsw vdd vss iin amp_n vref out cal fol rst calsw

* FEEDBACK, TWO RANGES
xfb vdd vss out iin rng feedback

* OUTPUT COMPARATOR
xlat vdd vss out vref lclk q latch

* POWER-ON CLEAR OF THE SEARCH
xpor vdd vss clear poweron

.ends astartrim_analog
