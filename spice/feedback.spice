* feedback

.subckt feedback vdd vss out iin rng

* RANGE 0, 80 KOHM
XRF0 out f0 vss rhigh w=2e-6 l=112.8e-6 $ 80.0 kohm with heads, 2 um wide for low 1/f noise
XCF0A f0 out cap_cmim w=51.6e-6 l=51.6e-6 $ 4.0 pF with fringe, top plate on the summing side
XCF0B f0 out cap_cmim w=51.6e-6 l=51.6e-6 $ 4.0 pF with fringe

* RANGE 1, 400 KOHM
* Five copies of the range-0 resistor in series, so the two ranges track to 5.000.
XRF1A out f1a vss rhigh w=2e-6 l=112.8e-6 $ 80.0 kohm each, as Rf0
XRF1B f1a f1b vss rhigh w=2e-6 l=112.8e-6
XRF1C f1b f1c vss rhigh w=2e-6 l=112.8e-6
XRF1D f1c f1d vss rhigh w=2e-6 l=112.8e-6
XRF1E f1d f1 vss rhigh w=2e-6 l=112.8e-6
XCF1 f1 out cap_cmim w=32.6e-6 l=32.6e-6 $ 1.6 pF, Rf1 Cf1 equal to Rf0 Cf0

* RANGE SWITCHES, AT THE SUMMING NODE
* Both terminals of an on switch sit at vref, so a lone NMOS has Vgs of 0.73 V at 1.08 V.
XSR0 f0 rngb iin vss sg13_lv_nmos w=10u l=0.13u $ about 60 ohm at ss_cold, 0.3 mV at 5 uA
XSR1 f1 rngp iin vss sg13_lv_nmos w=4u l=0.13u $ about 150 ohm at ss_cold, 0.15 mV at 1 uA

* RANGE DRIVER
XIRP rngb rng vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum inverter, PMOS 2 x NMOS
XIRN rngb rng vss vss sg13_lv_nmos w=0.3u l=0.13u
XIBP rngp rngb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XIBN rngp rngb vss vss sg13_lv_nmos w=0.3u l=0.13u

* WIRE LOADS
CWOUT out vss 15f $ 120 um of Metal2 along the resistors and the plates
CWIIN iin vss 10f $ 80 um of Metal2 between the two switches and the pin
CWF0 f0 vss 8f $ Rf0, Cf0 and SR0
CWF1 f1 vss 8f $ Rf1, Cf1 and SR1
CWRNG rngb vss 2f $ gate lines
CWRNGP rngp vss 2f

.ends feedback
