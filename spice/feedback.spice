* feedback

.subckt feedback out iin vss

* feedback resistor
XRF out iin vss rhigh w=2e-6 l=112.8e-6 $ 80.0 kohm with heads, 2 um wide for low 1/f noise

* feedback capacitor, top plate on iin
XCF1 iin out cap_cmim w=51.6e-6 l=51.6e-6 $ 4.0 pF with fringe
XCF2 iin out cap_cmim w=51.6e-6 l=51.6e-6 $ 4.0 pF with fringe

* wire loads
CWOUT out vss 15f $ 120 um of Metal2 along Rf and the plates
CWIIN iin vss 15f $ 120 um of Metal2 along Rf and the plates

.ends feedback
