* poweron

.subckt poweron vdd vss clear

* LEVEL DETECTOR
* A PMOS diode loaded by a long NMOS whose gate is the supply, and its 3:2 mirror against a copy
* of that NMOS 0.6 um shorter. Each branch is eight copies in parallel: the level moves about 12
* times the NMOS's threshold mismatch, and one copy left a rising level above 1.08 V in one
* sample of four at ss_cold. Both branches run in strong inversion, so the mirror wins above a
* supply level that moves little with process and mostly with temperature: 0.81 to 1.0 V over
* the corners. It draws a few uA, so it is powered only while clear is high or the fall trigger
* has fired.
XMD1 mirror mirror vdd vdd sg13_lv_pmos w=0.72u l=8u ng=1 $ diode units; sixteen for matching
XMD2 mirror mirror vdd vdd sg13_lv_pmos w=0.72u l=8u ng=1 $ copy of XMD1
XMD3 mirror mirror vdd vdd sg13_lv_pmos w=0.72u l=8u ng=1 $ copy of XMD1
XMD4 mirror mirror vdd vdd sg13_lv_pmos w=0.72u l=8u ng=1 $ copy of XMD1
XMD5 mirror mirror vdd vdd sg13_lv_pmos w=0.72u l=8u ng=1 $ copy of XMD1
XMD6 mirror mirror vdd vdd sg13_lv_pmos w=0.72u l=8u ng=1 $ copy of XMD1
XMD7 mirror mirror vdd vdd sg13_lv_pmos w=0.72u l=8u ng=1 $ copy of XMD1
XMD8 mirror mirror vdd vdd sg13_lv_pmos w=0.72u l=8u ng=1 $ copy of XMD1
XMD9 mirror mirror vdd vdd sg13_lv_pmos w=0.72u l=8u ng=1 $ copy of XMD1
XMD10 mirror mirror vdd vdd sg13_lv_pmos w=0.72u l=8u ng=1 $ copy of XMD1
XMD11 mirror mirror vdd vdd sg13_lv_pmos w=0.72u l=8u ng=1 $ copy of XMD1
XMD12 mirror mirror vdd vdd sg13_lv_pmos w=0.72u l=8u ng=1 $ copy of XMD1
XMD13 mirror mirror vdd vdd sg13_lv_pmos w=0.72u l=8u ng=1 $ copy of XMD1
XMD14 mirror mirror vdd vdd sg13_lv_pmos w=0.72u l=8u ng=1 $ copy of XMD1
XMD15 mirror mirror vdd vdd sg13_lv_pmos w=0.72u l=8u ng=1 $ copy of XMD1
XMD16 mirror mirror vdd vdd sg13_lv_pmos w=0.72u l=8u ng=1 $ copy of XMD1
XMO1 sense mirror vdd vdd sg13_lv_pmos w=0.72u l=8u ng=1 $ mirror units, 24:16 sets the level
XMO2 sense mirror vdd vdd sg13_lv_pmos w=0.72u l=8u ng=1 $ copy of XMO1
XMO3 sense mirror vdd vdd sg13_lv_pmos w=0.72u l=8u ng=1 $ copy of XMO1
XMO4 sense mirror vdd vdd sg13_lv_pmos w=0.72u l=8u ng=1 $ copy of XMO1
XMO5 sense mirror vdd vdd sg13_lv_pmos w=0.72u l=8u ng=1 $ copy of XMO1
XMO6 sense mirror vdd vdd sg13_lv_pmos w=0.72u l=8u ng=1 $ copy of XMO1
XMO7 sense mirror vdd vdd sg13_lv_pmos w=0.72u l=8u ng=1 $ copy of XMO1
XMO8 sense mirror vdd vdd sg13_lv_pmos w=0.72u l=8u ng=1 $ copy of XMO1
XMO9 sense mirror vdd vdd sg13_lv_pmos w=0.72u l=8u ng=1 $ copy of XMO1
XMO10 sense mirror vdd vdd sg13_lv_pmos w=0.72u l=8u ng=1 $ copy of XMO1
XMO11 sense mirror vdd vdd sg13_lv_pmos w=0.72u l=8u ng=1 $ copy of XMO1
XMO12 sense mirror vdd vdd sg13_lv_pmos w=0.72u l=8u ng=1 $ copy of XMO1
XMO13 sense mirror vdd vdd sg13_lv_pmos w=0.72u l=8u ng=1 $ copy of XMO1
XMO14 sense mirror vdd vdd sg13_lv_pmos w=0.72u l=8u ng=1 $ copy of XMO1
XMO15 sense mirror vdd vdd sg13_lv_pmos w=0.72u l=8u ng=1 $ copy of XMO1
XMO16 sense mirror vdd vdd sg13_lv_pmos w=0.72u l=8u ng=1 $ copy of XMO1
XMO17 sense mirror vdd vdd sg13_lv_pmos w=0.72u l=8u ng=1 $ copy of XMO1
XMO18 sense mirror vdd vdd sg13_lv_pmos w=0.72u l=8u ng=1 $ copy of XMO1
XMO19 sense mirror vdd vdd sg13_lv_pmos w=0.72u l=8u ng=1 $ copy of XMO1
XMO20 sense mirror vdd vdd sg13_lv_pmos w=0.72u l=8u ng=1 $ copy of XMO1
XMO21 sense mirror vdd vdd sg13_lv_pmos w=0.72u l=8u ng=1 $ copy of XMO1
XMO22 sense mirror vdd vdd sg13_lv_pmos w=0.72u l=8u ng=1 $ copy of XMO1
XMO23 sense mirror vdd vdd sg13_lv_pmos w=0.72u l=8u ng=1 $ copy of XMO1
XMO24 sense mirror vdd vdd sg13_lv_pmos w=0.72u l=8u ng=1 $ copy of XMO1
XSD1 mirror enable sink vss sg13_lv_nmos w=0.15u l=10u ng=1 $ narrow and long: square law near 1 V; eight for matching
XSD2 mirror enable sink vss sg13_lv_nmos w=0.15u l=10u ng=1 $ copy of XSD1
XSD3 mirror enable sink vss sg13_lv_nmos w=0.15u l=10u ng=1 $ copy of XSD1
XSD4 mirror enable sink vss sg13_lv_nmos w=0.15u l=10u ng=1 $ copy of XSD1
XSD5 mirror enable sink vss sg13_lv_nmos w=0.15u l=10u ng=1 $ copy of XSD1
XSD6 mirror enable sink vss sg13_lv_nmos w=0.15u l=10u ng=1 $ copy of XSD1
XSD7 mirror enable sink vss sg13_lv_nmos w=0.15u l=10u ng=1 $ copy of XSD1
XSD8 mirror enable sink vss sg13_lv_nmos w=0.15u l=10u ng=1 $ copy of XSD1
XSW sink enable vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2 $ stacks XSD's leak once disabled; wide for eight sinks
XSO1 sense enable vss vss sg13_lv_nmos w=0.15u l=9.4u ng=1 $ 0.6 um shorter than XSD: centres the level
XSO2 sense enable vss vss sg13_lv_nmos w=0.15u l=9.4u ng=1 $ copy of XSO1
XSO3 sense enable vss vss sg13_lv_nmos w=0.15u l=9.4u ng=1 $ copy of XSO1
XSO4 sense enable vss vss sg13_lv_nmos w=0.15u l=9.4u ng=1 $ copy of XSO1
XSO5 sense enable vss vss sg13_lv_nmos w=0.15u l=9.4u ng=1 $ copy of XSO1
XSO6 sense enable vss vss sg13_lv_nmos w=0.15u l=9.4u ng=1 $ copy of XSO1
XSO7 sense enable vss vss sg13_lv_nmos w=0.15u l=9.4u ng=1 $ copy of XSO1
XSO8 sense enable vss vss sg13_lv_nmos w=0.15u l=9.4u ng=1 $ copy of XSO1
XHF1 hyst mirror vdd vdd sg13_lv_pmos w=0.15u l=15u ng=1 $ lower the level 60 to 270 mV once released
XHF2 hyst mirror vdd vdd sg13_lv_pmos w=0.15u l=15u ng=1 $ copy of XHF1
XHF3 hyst mirror vdd vdd sg13_lv_pmos w=0.15u l=15u ng=1 $ copy of XHF1
XHF4 hyst mirror vdd vdd sg13_lv_pmos w=0.15u l=15u ng=1 $ copy of XHF1
XHF5 hyst mirror vdd vdd sg13_lv_pmos w=0.15u l=15u ng=1 $ copy of XHF1
XHF6 hyst mirror vdd vdd sg13_lv_pmos w=0.15u l=15u ng=1 $ copy of XHF1
XHF7 hyst mirror vdd vdd sg13_lv_pmos w=0.15u l=15u ng=1 $ copy of XHF1
XHF8 hyst mirror vdd vdd sg13_lv_pmos w=0.15u l=15u ng=1 $ copy of XHF1
XHS sense state hyst vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 $ on once released; wide for eight XHF
XCH mirror enable vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ diode off while disabled
XCL sense disable vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ sense reads low until enabled

* SENSE BUFFER
XBP senseb sense vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum: sense buffer
XBN1 senseb sense b1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ stacked: off at rest
XBN2 b1 sense vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ second of the stack
XOKP ok senseb vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 $ long: off at rest
XOKN ok senseb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum: ok's pull-down

* STATE
* state high is clear. Below the level the reset path charges it, through a copy of the
* detector's current so that a woken detector settles first; a deep fall bypasses that copy.
* Above the level the release path discharges it, the release's timer. The keepers hold it.
XR0 r0 mirror vdd vdd sg13_lv_pmos w=0.15u l=2.5u ng=1 $ copy of the detector current
XR1 r1 ok r0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum switch of the reset path
XR2 state disable r1 vdd sg13_lv_pmos w=0.3u l=1u ng=1 $ long: off at rest
XR3 r3 deepb vdd vdd sg13_lv_pmos w=1u l=1u ng=1 $ long: off at rest; wide for 0.5 V at ss_cold
XR4 state ok r3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ wide for 0.5 V at ss_cold, as XR3
XT0 state ok t0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ stacked: leaks little at power-up
XT1 t0 ok t1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum switch of the release path
XT2 t1 enable t2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum switch of the release path
XT3 t2 enable vss vss sg13_lv_nmos w=0.15u l=8u ng=1 $ timer current, release 0.3 to 0.7 us
XKL1 state released k1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ low keeper, only while disabled
XKL2 k1 disable vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ second of the low keeper's stack
XKH state released vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 $ high keeper, weak: the timer overrides it
XCS state vdd cap_cmim w=12u l=12u $ 216 fF: state rises with vdd at power-up; timer capacitor
XRP released state vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 $ weak: released stays low at power-up
XRN1 released state r2 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ stacked: off at rest; wide for 0.5 V
XRN2 r2 state vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ second of the stack, wide as XRN1
XCR released vss cap_cmim w=8u l=8u $ 96 fF: held low at power-up

* ENABLE
* enable is high while clear is high or while the fall trigger has fired.
XFP fallb fall vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 $ long: off at rest
XFN1 fallb fall f1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ stacked: off at rest
XFN2 f1 fall vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ second of the stack
XEP1 enable released vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 $ stronger than the stack: falls late
XEP2 enable fallb vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 $ as XEP1
XEN1 enable released e1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum: stacked NAND
XEN2 e1 released e2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum: stacked NAND
XEN3 e2 fallb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum: stacked NAND
XDP disable enable vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ fast rise: reset path off at once
XDN1 disable enable d1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ stacked: off while enabled
XDN2 d1 enable vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ second of the stack

* FALL TRIGGER
* peak holds the supply's last value on a MIM. A fall of 0.03 to 0.3 V below peak turns XPS on and
* fall rises, which wakes the detector; a larger, fast fall turns XPD on as well. While the
* detector reports the supply above its level, refresh sets peak to the present supply and clears
* both.
XPK peak peak vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 $ follows a rising supply, leaks little back
XCP peak vss cap_cmim w=16u l=16u $ 384 fF: holds through a 1 ms fall at ff_hot
XPS fall vdd peak peak sg13_lv_pmos w=1u l=1u ng=1 $ wide: fires on a smaller drop when cold
XFK1 fall vss k2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ leak keeper, four stacked
XFK2 k2 vss k3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ leak keeper, second of four
XFK3 k3 vss k4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ leak keeper, third of four
XFK4 k4 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ leak keeper, last of four
XPD deep vdd peak peak sg13_lv_pmos w=0.15u l=3.3u ng=1 $ some 20 times weaker than XPS
XDK deep vss vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 $ leak keeper, single and wide: a higher threshold
XDBP deepb deep vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum: deepb's pull-up
XDBN1 deepb deep db1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ stacked: off at rest
XDBN2 db1 deep vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ second of the stack
XGP1 refreshb enable vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 $ long: off at rest
XGP2 refreshb ok vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 $ long: off at rest
XGN1 refreshb enable g1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum: stacked NAND
XGN2 g1 ok vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum: stacked NAND
XGIP refresh refreshb vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 $ long: off at rest
XGIN refresh refreshb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum: refresh's pull-down
XPP peakgate refresh peak peak sg13_lv_pmos w=0.3u l=0.13u ng=1 $ supplied from peak: XPR off above vdd
XPN1 peakgate refresh p1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ four stacked: little drain on peak
XPN2 p1 refresh p2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ second of four stacked
XPN3 p2 refresh p3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ third of four stacked
XPN4 p3 refresh vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ last of four stacked
XPR vdd peakgate peak peak sg13_lv_pmos w=0.15u l=1u ng=1 $ refresh switch; long to leak little
XFR1 fall refresh f2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ stacked: its leak would hold fall down
XFR2 f2 refresh vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ second of the stack
XDR1 deep refresh dr1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum: clears deep
XDR2 dr1 refresh vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ second of the stack

* OUTPUT
XAP sharp released vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 $ long: off at rest
XAN sharp released vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ short: on at rest, leaks least
XDRP drive sharp vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 $ long: drive leaks low at power-up
XDRN drive sharp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ short and single: drive leaks low at power-up
XCD drive vss cap_cmim w=5u l=5u $ 37 fF: drive starts low, against XOP's gate
XOP clear drive vdd vdd sg13_lv_pmos w=1u l=1u ng=1 $ long: leaks little at rest
XON clear drive vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ the falling edge into 30 fF and XCC
XCC clear vdd cap_cmim w=20u l=20u $ 600 fF: clear follows vdd below 0.4 V, where XOP cannot

.ends poweron
