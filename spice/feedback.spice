* feedback: the transimpedance network of astartrim.
* Rf sets the 80 mV/uA gain: 0 to 5 uA gives 0.35 to 0.75 V at the typical corner.
* Cf sets the transimpedance pole, 1/(2 pi Rf Cf) = 249 kHz at tt and 155 kHz at ss_cold
* (116 kOhm, 8.8 pF), above the 150 kHz bandwidth row.
.subckt feedback out iin vss
* rhigh, 1360 ohm/sq: w = 2 um keeps Rf's 1/f noise near 0.18 pA/rtHz at 10 kHz and 5 uA
* (design review R8: 0.5 um wide gives 0.7); l = 112.8 um gives 80.0 kohm with the two heads
* (82 sq plus 369 ohm of heads, from an op run at tt). Body to vss.
XRF out iin vss rhigh w=2e-6 l=112.8e-6
* Cf = 8.0 pF as two 4.0 pF cap_cmim plates (51.6 um square, 1.5 fF/um2 plus fringe, from an
* ac run at tt); PLUS, the top plate, on iin so that the bottom plate's substrate capacitance
* loads out, which the OTA drives, and not the summing node.
XCF1 iin out cap_cmim w=51.6e-6 l=51.6e-6
XCF2 iin out cap_cmim w=51.6e-6 l=51.6e-6
.ends feedback
