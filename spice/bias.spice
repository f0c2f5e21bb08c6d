* bias

.subckt bias vdd vss iref vbp vbd

* INPUT MIRROR, SELF-CASCODED
XNB0A n0 iref vss vss sg13_lv_nmos w=1u l=8u ng=1 $ strong inversion, matching of the copies
XNB0B n0 iref vss vss sg13_lv_nmos w=1u l=8u ng=1 $ halves, drawn interdigitated with XNB1
XNT0 iref iref n0 vss sg13_lv_nmos w=64u l=1u ng=4 $ deep weak inversion, n0 just above Vdsat

* VBP BRANCH, 0.5 UA
XNB1A n1 iref vss vss sg13_lv_nmos w=1u l=8u ng=1
XNB1B n1 iref vss vss sg13_lv_nmos w=1u l=8u ng=1
XNT1 vbp iref n1 vss sg13_lv_nmos w=64u l=1u ng=4
XPVP vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ density of the tail and second-stage load

* VBD BRANCH, 0.14 UA
XNB2 n2 iref vss vss sg13_lv_nmos w=1u l=17.1u ng=1 $ l 17.1, about half a bottom half's current
* XNB2 was l 16 beside whole w 2 bottoms. Halved to 1 um, the bottoms need more Vgs for their
* current (narrow width), which raised the unit by 5 %: l 17.1 brings it back to 14.2 nA.
XNT2 vbd iref n2 vss sg13_lv_nmos w=48u l=1u ng=6 $ bottom at Vdsat + 28 mV at ss_cold
XPVD vbd vbd vdd vdd sg13_lv_pmos w=6.3u l=40u ng=1 $ 12.6 DAC units, a unit carries 14.2 nA

* START-UP BOOST
* For about 5 us after power-up a second diode at the same level and ten times the current holds
* vbd, then the timer opens both ends of its branch. Once off, sp sits at vss and sb at vdd, so
* the switches' leakage goes to the rails and not into vbd.
XSK vbd iref sb vss sg13_lv_nmos w=4.1u l=8u ng=1 $ ten times the vbd branch at vbd's Vds
XSN sb tn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ under 1 mV at 1.4 uA
XSP sp tp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ under 1 mV at 1.4 uA
XSD vbd vbd sp vdd sg13_lv_pmos w=7.9u l=5u ng=1 $ ten times the vbd diode's W/L, same level
XSRP sp tp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum, holds sp while off
XSRN sb tn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum, holds sb while off

* TIMER
* Nothing but the supply's fall discharges tm: a supply that dips and returns within
* microseconds gets a shorter boost or none.
XST tm vbp vdd vdd sg13_lv_pmos w=1u l=8u ng=1 $ 1/16 of the vbp diode, about 30 nA
XSC tm vss cap_cmim w=15u l=15u $ 0.34 pF, tn falls 4.1 to 5.3 us after power-up
XSIP1 ta tm vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 $ l 2, little current on tm's slow ramp
XSIN1 ta tm vss vss sg13_lv_nmos w=0.5u l=2u ng=1
XSIP2 tp ta vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ sharp edges for both switches
XSIN2 tp ta vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XSIP3 tn tp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XSIN3 tn tp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

.ends bias
