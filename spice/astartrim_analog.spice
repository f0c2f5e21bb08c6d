* astartrim_analog: the analog top of the astartrim channel (architecture, Blocks and ports).
* Benches .include it; it is not a listed cell. The logic (the trim search) drives cal, fol, rst,
* lclk and t5..t0 and reads q.
*   non-inverting input: vref (0.35 V); inverting input: amp_n, joined to the summing node iin
*   by S1 while cal = 0; feedback Rf // Cf from out to iin; the latch compares out with vref,
*   q = 1 when out > vref.
* Two bench access points, both 0 V in the product (their parameters default to 0):
*   vos   a forced input offset in series with the non-inverting input (trim sweep bench,
*         design review R1);
*   vinj  the AC voltage injected in series with the OTA output, the one wire of the loop
*         (loop bench, two-injection method); out is the load side of the break.
.subckt astartrim_analog vdd vss iref vref iin out cal fol rst lclk t5 t4 t3 t2 t1 t0 q vos=0 vinj=0
xbias vdd vss iref vbp vbd bias
Vos inp vref dc {vos}
xota vdd vss inp amp_n ota_o vbp vbd cal t5 t4 t3 t2 t1 t0 ota_core
Vinj ota_o out dc 0 ac {vinj}
xsw vdd vss iin amp_n vref out cal fol rst calsw
xfb out iin vss feedback
xlat vdd vss out vref lclk q latch
.ends astartrim_analog
