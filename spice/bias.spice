* bias

.subckt bias vdd vss iref vbp vbd

* input mirror, self-cascoded
* bottom w 2 / l 8: strong inversion, matching of the copies
XNB0 n0 iref vss vss sg13_lv_nmos w=2u l=8u ng=1
* top w 64 / l 1: deep weak inversion, holds n0 just above the bottom's Vdsat
XNT0 iref iref n0 vss sg13_lv_nmos w=64u l=1u ng=4

* vbp branch, 0.5 uA
XNB1 n1 iref vss vss sg13_lv_nmos w=2u l=8u ng=1
XNT1 vbp iref n1 vss sg13_lv_nmos w=64u l=1u ng=4
* w 4 / l 2: the density of the tail and the second-stage load; w 2 ran the tail 11 % low at ss_hot
XPVP vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1

* vbd branch, 0.14 uA
* l 16: half the current of the input bottom at the same width
XNB2 n2 iref vss vss sg13_lv_nmos w=1u l=16u ng=1
* w 48 / l 1: keeps the bottom at Vdsat + 28 mV at ss_cold
XNT2 vbd iref n2 vss sg13_lv_nmos w=48u l=1u ng=6
* 12.6 DAC units wide at the units' l 40: a unit carries 14.2 nA
XPVD vbd vbd vdd vdd sg13_lv_pmos w=6.3u l=40u ng=1

* start-up boost
* The 0.14 uA branch alone slews the DAC's gate from vdd and settles it with tau near 7 us.
* For about 5 us after power-up a second diode at the same density and ten times the current
* holds vbd at its level; then the timer opens both ends of its branch, which then draws leakage.
* w 4.1 / l 8: ten times the vbd branch at vbd's Vds; boosted level within 2.6 mV of the final
XSK vbd iref sb vss sg13_lv_nmos w=4.1u l=8u ng=1
* w 2 / l 0.13: under 1 mV at 1.4 uA
XSN sb tn vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* w 4 / l 0.13: under 1 mV at 1.4 uA
XSP sp tp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
* ten times the vbd diode's W/L at l 5: the same level within 0.6 mV (tt, ss_cold, ff_hot)
XSD vbd vbd sp vdd sg13_lv_pmos w=7.9u l=5u ng=1
* Once off, sp is held at vss and sb at vdd: the switches' leakage then goes to the rails,
* not into vbd (4 nA at ff_hot with sp and sb floating), and XSD and XSK sit reverse-biased.
XSRP sp tp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XSRN sb tn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* timer
* w 1 / l 8: 1/16 of the vbp diode, about 30 nA
XST tm vbp vdd vdd sg13_lv_pmos w=1u l=8u ng=1
* 0.34 pF: tn falls 4.1 to 5.3 us after power-up (ff_hot, ss_cold)
XSC tm vss cap_cmim w=15u l=15u
* l 2: little crossover current on the slow ramp of tm
XSIP1 ta tm vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
XSIN1 ta tm vss vss sg13_lv_nmos w=0.5u l=2u ng=1
* Sharp edges: with a slow tn the sink outlived the opened source and kicked vbd 12 mV low.
XSIP2 tp ta vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XSIN2 tp ta vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XSIP3 tn tp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XSIN3 tn tp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* wire loads, estimates at 0.1 fF/um until drawn
* vbd, 300 um to and across the DAC array
CWVBD vbd vss 30f
* vbp, 150 um to the tail, the second-stage load and the cascode bias
CWVBP vbp vss 15f
* iref, 100 um from the pin to the mirror gates
CWIREF iref vss 10f
* mirror and boost nodes, local
CWN0 n0 vss 1f
CWN1 n1 vss 1f
CWN2 n2 vss 1f
CWSB sb vss 1f
CWSP sp vss 1f
CWTA ta vss 1f
* timer lines, 20 um each
CWTN tn vss 2f
CWTP tp vss 2f

.ends bias
