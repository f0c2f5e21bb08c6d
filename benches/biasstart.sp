* biasstart: DAC unit current from a power-up ramp

* SUPPLIES AND REFERENCE, RAMPED FROM 0 IN 50 NS
Vdd vdd 0 pwl(0 0 50n {vdd})
Vref vref 0 pwl(0 0 50n {vref})
Iref vdd iref pwl(0 0 50n {iref})

* BIAS AND CORE, FOLLOWER AT THE BIT-4 TRIAL CODE 110000
Xb vdd 0 iref vbp vbd bias
Xota vdd 0 vref out out vbp vbd cal t5 t4 t3 t2 t1 t0 ota_core
Xfb vdd 0 out out 0 feedback
Vcal cal 0 pwl(0 0 50n {vdd})
Vt5 t5 0 pwl(0 0 50n {vdd})
Vt4 t4 0 pwl(0 0 50n {vdd})
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0

* A UNIT'S COPY ON VBD
* Its drain sits at the cascode sources' level.
* The core is simulated from its extraction, whose devices carry no schematic names.
XUR ur vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
Vur ur 0 0.2

.save v(vbd) v(vdd) i(vur)
.options method=gear reltol=1e-4

.control
set num_threads=1
tran 20n 120u 0 100n

* UNIT AGAINST ITS SETTLED CURRENT
let iu = abs(i(vur))
meas tran iu_end avg iu from = 110u to = 120u
meas tran iu_late avg iu from = 90u to = 100u
let e = abs(iu / iu_end - 1) * 100

* STROBES OF BITS 5, 4 AND 3
* en at 1.05 us: two synchroniser edges, the first slot from 3.5 us
meas tran e5 find e at = 13.5u
meas tran e4 find e at = 24.5u
meas tran e3 find e at = 35.5u

let unit_na = iu_end * 1e9
let unit_drift_pct = abs(iu_late / iu_end - 1) * 100
let unit_error_bit5_pct = e5
let unit_error_bit4_pct = e4
let unit_error_bit3_pct = e3
print unit_na
print unit_drift_pct
print unit_error_bit5_pct
print unit_error_bit4_pct
print unit_error_bit3_pct
.endc

* OPERATING POINT AT THE END OF THE RUN
* make saves, -at-end
.include $ROOT/build/saves/biasstart.inc

* START-UP CIRCUIT'S CURRENT FROM VDD ONCE SETTLED
* make saves finds the extracted bias's start-up devices by their schematic names.
.include $ROOT/build/saves/biasstart_boost.inc
.end
