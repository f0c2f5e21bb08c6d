* feedback

.subckt feedback vdd vss out iin rng

* RANGE 0, 80 KOHM
* Five equal straight segments, as drawn, each with its two heads (80 ohm at 2 um wide).
* At 22.44 um each range, its switch included, lands within 0.1 % of its value at tt.
* LVS merges them into one rhigh of 112.2 um.
XRF0A out r0a vss rhigh w=2e-6 l=22.44e-6 $ 15.98 kohm with heads, 2 um wide for low 1/f noise
XRF0B r0a r0b vss rhigh w=2e-6 l=22.44e-6
XRF0C r0b r0c vss rhigh w=2e-6 l=22.44e-6
XRF0D r0c r0d vss rhigh w=2e-6 l=22.44e-6
XRF0E r0d f0 vss rhigh w=2e-6 l=22.44e-6
XCF0A f0 out cap_cmim w=51.6e-6 l=51.6e-6 $ 4.0 pF with fringe, top plate on the summing side
XCF0B f0 out cap_cmim w=51.6e-6 l=51.6e-6 $ 4.0 pF with fringe

* RANGE 1, 400 KOHM
* Twenty-five of the range-0 segments in series, so the two ranges track to 5.000.
XRF1A out r1a vss rhigh w=2e-6 l=22.44e-6 $ as the range-0 segments
XRF1B r1a r1b vss rhigh w=2e-6 l=22.44e-6
XRF1C r1b r1c vss rhigh w=2e-6 l=22.44e-6
XRF1D r1c r1d vss rhigh w=2e-6 l=22.44e-6
XRF1E r1d r1e vss rhigh w=2e-6 l=22.44e-6
XRF1F r1e r1f vss rhigh w=2e-6 l=22.44e-6
XRF1G r1f r1g vss rhigh w=2e-6 l=22.44e-6
XRF1H r1g r1h vss rhigh w=2e-6 l=22.44e-6
XRF1I r1h r1i vss rhigh w=2e-6 l=22.44e-6
XRF1J r1i r1j vss rhigh w=2e-6 l=22.44e-6
XRF1K r1j r1k vss rhigh w=2e-6 l=22.44e-6
XRF1L r1k r1l vss rhigh w=2e-6 l=22.44e-6
XRF1M r1l r1m vss rhigh w=2e-6 l=22.44e-6
XRF1N r1m r1n vss rhigh w=2e-6 l=22.44e-6
XRF1O r1n r1o vss rhigh w=2e-6 l=22.44e-6
XRF1P r1o r1p vss rhigh w=2e-6 l=22.44e-6
XRF1Q r1p r1q vss rhigh w=2e-6 l=22.44e-6
XRF1R r1q r1r vss rhigh w=2e-6 l=22.44e-6
XRF1S r1r r1s vss rhigh w=2e-6 l=22.44e-6
XRF1T r1s r1t vss rhigh w=2e-6 l=22.44e-6
XRF1U r1t r1u vss rhigh w=2e-6 l=22.44e-6
XRF1V r1u r1v vss rhigh w=2e-6 l=22.44e-6
XRF1W r1v r1w vss rhigh w=2e-6 l=22.44e-6
XRF1X r1w r1x vss rhigh w=2e-6 l=22.44e-6
XRF1Y r1x f1 vss rhigh w=2e-6 l=22.44e-6
XCF1 f1 out cap_cmim w=32.6e-6 l=32.6e-6 $ 1.6 pF, Rf1 Cf1 equal to Rf0 Cf0

* RANGE SWITCHES, AT THE SUMMING NODE
* Both terminals of an on switch sit at vref, so a lone NMOS has Vgs of 0.73 V at 1.08 V.
XSR0 f0 rngb iin vss sg13_lv_nmos w=10u l=0.13u ng=4 $ 150 ohm at tt, 400 at ss_cold (2 mV at 5 uA)
XSR1 f1 rngp iin vss sg13_lv_nmos w=4u l=0.13u ng=2 $ 390 ohm at tt, 1.05 kohm at ss_cold (1 mV at 1 uA)

* RANGE DRIVER
XIRP rngb rng vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ minimum inverter, PMOS 2 x NMOS
XIRN rngb rng vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XIBP rngp rngb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XIBN rngp rngb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

.ends feedback
