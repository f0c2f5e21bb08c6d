* bias: a DAC unit's current at the bit-4 strobe from a power-up ramp, the bias block alone

* SUPPLY AND REFERENCE, RAMPED FROM 0 IN 50 NS
Vdd vdd 0 pwl(0 0 50n {vdd})
Iref vdd iref pwl(0 0 50n {iref})

Xb vdd 0 iref vbp vbd bias

* DAC LOAD ON VBD
* The 63 other unit gates of the 8 x 8 array and the core's extracted vbd wiring, which lies
* mostly over vdd. Their drains sit at the cascode sources' level.
XUL ul vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1 m=63
Vul ul 0 0.2
Cvbdp vbd vdd 731f
Cvbdn vbd 0 85f

* A UNIT'S COPY ON VBD
XUR ur vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
Vur ur 0 0.2

* VBP LOAD
* The tail, second-stage load and cascode bias gates of the core.
XPL pl vbp vdd vdd sg13_lv_pmos w=127u l=2u ng=19
Vpl pl 0 0.6

.save v(vbd) i(vur)
.options method=gear reltol=1e-4

.control
set num_threads=1
tran 20n 120u 0 100n uic

* UNIT AGAINST ITS SETTLED CURRENT
let iu = abs(i(vur))
meas tran iu_end avg iu from = 110u to = 120u
let e = abs(iu / iu_end - 1) * 100

* BIT-4 STROBE
* en at 1.05 us: two synchroniser edges, the first slot from 3.5 us
meas tran e4 find e at = 24.5u

let unit_na = iu_end * 1e9
let unit_error_pct = e4
print unit_na
print unit_error_pct
.endc
.end
