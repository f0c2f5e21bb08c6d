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

* WIRE LOADS BETWEEN BLOCKS, 0.1 FF/UM
* Each block's own wiring comes from its extraction. These stand for the nets between the blocks
* until the top is drawn.
CWOUT out vss 20f $ 200 um, core to switches, feedback and latch
CWIIN iin vss 10f $ 100 um, pin to S1, S5 and the range switches
CWAMP_N amp_n vss 10f $ 100 um, S1 to the core's input
CWVREF vref vss 20f $ 200 um, pin to core, switches and latch
CWVBP vbp vss 10f $ 100 um, bias to core
CWVBD vbd vss 10f $ 100 um, bias to the DAC's edge
CWIREF iref vss 5f $ 50 um, pin to bias
CWCAL cal vss 10f $ search lines, 100 um each from the edge
CWFOL fol vss 10f
CWRST rst vss 10f
CWLCLK lclk vss 10f
CWT5 t5 vss 10f
CWT4 t4 vss 10f
CWT3 t3 vss 10f
CWT2 t2 vss 10f
CWT1 t1 vss 10f
CWT0 t0 vss 10f
CWQ q vss 10f
CWRNG rng vss 10f
CWCLEAR clear vss 10f

.ends astartrim_analog
