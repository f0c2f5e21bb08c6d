* bias: bias generator of astartrim (architecture, Blocks and ports; Budgets).
* A low-voltage cascode NMOS mirror takes the bench's 500 nA reference and sinks copies from
* two PMOS diodes: vbp (gate of the OTA tail and of the second-stage load, L = 2 um family)
* and vbd (gate of the trim DAC's unit current sources, L = 40 um family).
* The cascode is self-biased: each NMOS is a composite pair sharing one gate, a long bottom
* device (W/L 1/4) under a wide short top device, so the top device holds the bottom one near
* Vdsat without a separate cascode bias branch. iref forces the only operating point: no
* start-up circuit.
* Budget (architecture, Budgets): vbp branch 0.5 uA + vbd branch 0.25 uA = 0.74 uA at tt
* (ota_ol bench), inside bias <= 1.5 uA, plus iref 0.5 uA.
.subckt bias vdd vss iref vbp vbd
* --- input: iref (500 nA) into the composite diode; gate node is iref ---
* bottom: w 2 / l 8, strong inversion at 0.25 uA/um for matching of the copies (area 16 um2)
XNB0 n0 iref vss vss sg13_lv_nmos w=2u l=8u ng=1
* top: w 16 / l 1, weak inversion, holds n0 near the bottom's Vdsat (self-cascode)
XNT0 iref iref n0 vss sg13_lv_nmos w=16u l=1u ng=1
* --- copy 1:1 (0.5 uA) into the vbp diode ---
XNB1 n1 iref vss vss sg13_lv_nmos w=2u l=8u ng=1
XNT1 vbp iref n1 vss sg13_lv_nmos w=16u l=1u ng=1
* vbp diode: w 4 / l 2 at 0.5 uA; the tail (w 32, 8x = 4 uA) and the second-stage load
* (w 80, 20x = 10 uA) in the OTA are the same L and current density
XPVP vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1
* --- copy 1:2 (0.25 uA) into the vbd diode ---
XNB2 n2 iref vss vss sg13_lv_nmos w=1u l=8u ng=1
XNT2 vbd iref n2 vss sg13_lv_nmos w=8u l=1u ng=1
* vbd diode: the DAC unit is w 0.5 / l 40; this diode is 22 units wide (w 11.0), set from
* the dac bench so that a unit carries 13.9 nA: LSB = 2 Iu/gm1 = 2 x 13.9 nA / 54.5 uS
* = 0.51 mV at tt, span 32 mV (>= 31 mV with margin for mismatch; architecture, Budgets,
* DAC). Same L as the units for matching.
XPVD vbd vbd vdd vdd sg13_lv_pmos w=11.0u l=40u ng=1
.ends bias
