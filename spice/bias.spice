* bias: bias generator of astartrim (architecture, Blocks and ports; Budgets).
* A low-voltage cascode NMOS mirror takes the bench's 500 nA reference and sinks copies from
* two PMOS diodes: vbp (gate of the OTA tail and of the second-stage load, L = 2 um family)
* and vbd (gate of the trim DAC's unit current sources, L = 40 um family).
* The cascode is self-biased: each NMOS is a composite pair sharing one gate, a long bottom
* device (W/L 1/4; 1/16 for vbd) under a wide short top device, so the top device holds the
* bottom one just above Vdsat without a separate cascode bias branch. iref forces the only
* operating point: no start-up circuit.
* Budget (architecture, Budgets): vbp branch 0.50 uA + vbd branch 0.14 uA = 0.64 uA at tt
* (the OTA characterisation deck ota_ol, in the project's history), inside bias <= 1.5 uA, plus
* iref 0.5 uA.
* Headroom (design review): every bottom device has Vds - Vdsat >= +23 mV at every corner
* (closed loop, zero input, mid code; least at ss_cold), from the tops' width: the wider the
* top at the same current, the lower its Vgs and the more Vds it leaves the bottom.
.subckt bias vdd vss iref vbp vbd
* --- input: iref (500 nA) into the composite diode; gate node is iref ---
* bottom: w 2 / l 8, strong inversion at 0.25 uA/um for matching of the copies (area 16 um2)
XNB0 n0 iref vss vss sg13_lv_nmos w=2u l=8u ng=1
* top: w 64 / l 1 (4 fingers), deep weak inversion, so its Vgs sits well under the bottom's
* (self-cascode) and n0 is the bottom's Vdsat + 23 mV at ss_cold, + 35..39 mV elsewhere
* (w 16 left -6.5 mV at ss_cold)
XNT0 iref iref n0 vss sg13_lv_nmos w=64u l=1u ng=4
* --- copy 1:1 (0.5 uA) into the vbp diode; same pair as the input (Vds - Vdsat >= +29 mV) ---
XNB1 n1 iref vss vss sg13_lv_nmos w=2u l=8u ng=1
XNT1 vbp iref n1 vss sg13_lv_nmos w=64u l=1u ng=4
* vbp diode: w 4 / l 2 at 0.5 uA; the tail (w 32, 8x = 4 uA) and the second-stage load
* (w 94, 23.5x = 11.5 uA) in the OTA are the same L and current density. Not halved to save
* supply: a w 2 diode with a w 1 copy ran the tail 11 % low at ss_hot (narrow-width effect)
XPVP vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1
* --- copy into the vbd diode: the bottom at twice the length (l 16), 0.14 uA at tt, saves
* 0.1 uA against a 1:2 copy at l 8 (same width, no narrow-width shift); the top w 48 / l 1
* (6 fingers) keeps the bottom (stronger inversion, larger Vdsat) at Vdsat + 28 mV at ss_cold ---
XNB2 n2 iref vss vss sg13_lv_nmos w=1u l=16u ng=1
XNT2 vbd iref n2 vss sg13_lv_nmos w=48u l=1u ng=6
* vbd diode: the DAC unit is w 0.5 / l 40; this diode is 12.6 units wide (w 6.3), set from
* the dac bench so that a unit carries 14.2 nA: LSB = 2 Iu/gm1 = 2 x 14.2 nA / 53.8 uS
* = 0.53 mV at tt, span 33.4 mV (>= 31 mV with margin for mismatch; architecture, Budgets,
* DAC). Same L as the units for matching.
XPVD vbd vbd vdd vdd sg13_lv_pmos w=6.3u l=40u ng=1
.ends bias
