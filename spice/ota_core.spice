* ota_core: the drawn core of astartrim (architecture, Blocks and ports).
* Two-stage Miller OTA: PMOS pair (inp, inn) with a plain PMOS tail, NMOS mirror load
* (D on the inn device's drain, X on the inp device's drain = first-stage output), NMOS
* common-source second stage with a PMOS current-source load, Miller Cc with nulling Rz
* from out to X. out rises when inp > inn.
* A 6-bit binary-weighted trim DAC: 63 PMOS unit current sources (Iu 13.9 nA, gate vbd), each
* a separate instance, bit k owning 2^k of them, each unit steered by two PMOS switches
* into D (bit = 0) or X (bit = 1). Sign chain (architecture, Calibration sequence): a unit
* sourced into X lets the inp device carry Iu less than the inn device, so steering it from D
* into X lowers the offset referred to inp by 2 Iu/gm1 = 1 LSB. Code c puts c units in X and
* 63 - c in D: offset(c) = (31.5 - c) LSB, symmetric about the 31/32 boundary, so the mid code
* 100000 sits half a step low (-0.25 mV). The cal unit sources one full Iu into D while
* cal = 1: +Iu/gm1, half a step up (design review R4).
* Operating point at tt (ota_ol bench, zero input): s 0.75 V, X 0.39 V, D 0.27 V, gm1 54.5 uS.
* Supply at tt (architecture, Budgets): tail 4.05 + second stage 9.92 + cascode bias 0.125
* + DAC 63 x 13.9 nA = 0.88 (one more Iu while cal = 1) = 15.0 uA; the switch drivers draw
* only leakage.
.subckt ota_core vdd vss inp inn out vbp vbd cal t5 t4 t3 t2 t1 t0

* ---------------- first stage ----------------
* tail: 8 x the vbp diode (w 4 / l 2, 0.5 uA) = 4 uA; w 32 keeps Vdsat ~ 0.1 V: Vsd - Vdsat
* = 169 mV at ss_cold with the inputs at 0.35 V (>= 50 mV, architecture, Budgets, headroom);
* slew 4 uA / 3 pF = 1.3 V/us >= 1.2
XMT s vbp vdd vdd sg13_lv_pmos w=32u l=2u ng=8
* input pair: 2 uA each in weak inversion, w 80 / l 2: gm1 54.5 uS (LSB, noise), gds ~ 0.1 uS
* (first-stage gain); area 160 um2: sigma(Vth) 0.17 mV a device (offset budget 2.4 mV). Not
* larger: its gate capacitance adds to the 2 pF source at inn and lowers beta and the phase
* margin (w 160 / l 4 cost 10 deg at 5 uA). Bulk on vdd: the body effect lifts s by ~0.08 V,
* room for X above the cascoded load while the tail keeps its ss_cold headroom.
XM1 x inp s vdd sg13_lv_pmos w=80u l=2u ng=8
XM2 d inn s vdd sg13_lv_pmos w=80u l=2u ng=8
* NMOS mirror load, low-voltage cascode (a plain l 16 mirror gives only 0.25 uS at 2 uA, the
* halo's drain-induced shift, where the first stage needs <= 0.15 uS at X, design review R3).
* bottom: w 6 / l 3 at 2.4 uA, weak inversion (gm 41.5 uS, low Vdsat); area 18 um2: sigma(Vth)
* 0.92 mV x gm3/gm1 0.76 = 0.7 mV a device at the input. With D on its gates the mirror pole is
* gm3/C_D ~ 41.5 uS / 0.3 pF ~ 22 MHz, 9 x the 2.4 MHz crossover (>= 4 x).
XM4B md d vss vss sg13_lv_nmos w=6u l=3u ng=1
XM3B mx d vss vss sg13_lv_nmos w=6u l=3u ng=1
* cascode: w 16 / l 2 (2 fingers), weak inversion: low Vdsat, so X may fall to ~0.25 V at tt;
* l 2 for its gm.ro
XM4T d vcn md vss sg13_lv_nmos w=16u l=2u ng=2
XM3T x vcn mx vss sg13_lv_nmos w=16u l=2u ng=2
* cascode bias vcn (0.35 V at tt): 1/4 of the vbp diode (0.125 uA) into a long NMOS diode whose
* Vgs exceeds the cascode's by ~0.13 V (the bottoms' Vds) and tracks it over corners (same
* type, same Vth shift); l 16 sets that 0.13 V
XMCP vcn vbp vdd vdd sg13_lv_pmos w=1u l=2u ng=1
XMCN vcn vcn vss vss sg13_lv_nmos w=0.5u l=16u ng=1

* ---------------- second stage ----------------
* M6: 10 uA; w 4 / l 2, moderate inversion: gm6 103 uS at tt and zero input (p2 = gm6/C_out
* well above the crossover: phase margin), while its Vgs (X 0.39 V at tt) keeps the cascoded
* load saturated; Vdsat 0.18 V < out min 0.35 V
XM6 out x vss vss sg13_lv_nmos w=4u l=2u ng=1
* M7: load, 20 x the vbp diode = 9.9 uA; sources the full 5 uA into Rf with current to spare
* (architecture, Budgets, supply); Vdsat ~ 0.12 V: Vsd - Vdsat = 47 mV at out 0.93 V at ss_cold
XM7 out vbp vdd vdd sg13_lv_pmos w=80u l=2u ng=10
* Miller Cc ~ 3 pF cap_cmim (44 x 44 um): loop crossover 2.4 MHz at tt (beta ~ 0.75), slew
* 1.3 V/us. The bottom plate (MINUS, larger substrate capacitance) on out, the low impedance
* node; the top plate on the Rz side.
XCC cz out cap_cmim w=44u l=44u
* Rz: nulling resistor, rhigh w 1 / l 16, ~ 22 kohm at tt (14 kohm at ff_hot, 32 kohm at
* ss_cold): above 1/gm6 at tt, so the zero sits in the left half plane near the crossover
* (PM 96 / 77 deg at 0 / 5 uA at tt). Larger Rz helps ff_hot at 5 uA but pushes the ss_cold
* crossover out (l 20: 14 MHz, PM 56 deg); design review R7. Body to vss.
XRZ cz x vss rhigh w=1e-6 l=16e-6

* ---------------- trim DAC ----------------
* Unit: PMOS w 0.5 / l 40 from vbd, 13.9 nA, moderate inversion (gm/Id 11.7): sigma(Iu)/Iu =
* 11.7 x 0.49 mV = 0.6 % (area 20 um2), so the mid-code step has sigma 7.9 x 0.6 % = 0.05 LSB,
* 0.15 LSB at 3 sigma (architecture, Budgets, trim error: DNL <= 0.25 LSB); gds 0.06 nS, so the
* 32 units on a node leave ~ 530 Mohm (>= 50 Mohm, design review R3).
* Switches: PMOS w 1 / l 0.13, minimum size so D and X carry little capacitance (mirror pole,
* architecture, Budgets, loop); on at gate 0 V (the unit drain settles a Vsg above it, ~0.4 V),
* off at vdd. Bit k set: the switch into X is on (gate tKb low), the one into D off.
* Drivers: one minimum inverter a bit (w 0.6 / 0.3, l 0.13) gives tKb; tK drives the D side.

* switch drivers
XIP5 t5b t5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XIN5 t5b t5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XIP4 t4b t4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XIN4 t4b t4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XIP3 t3b t3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XIN3 t3b t3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XIP2 t2b t2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XIN2 t2b t2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XIP1 t1b t1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XIN1 t1b t1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XIP0 t0b t0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XIN0 t0b t0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XIPC calb cal vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XINC calb cal vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* bit 0: 1 unit (u0..u0)
XU0 u0 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX0 x t0b u0 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD0 d t0 u0 vdd sg13_lv_pmos w=1u l=0.13u ng=1
* bit 1: 2 units (u1..u2)
XU1 u1 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX1 x t1b u1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD1 d t1 u1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU2 u2 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX2 x t1b u2 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD2 d t1 u2 vdd sg13_lv_pmos w=1u l=0.13u ng=1
* bit 2: 4 units (u3..u6)
XU3 u3 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX3 x t2b u3 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD3 d t2 u3 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU4 u4 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX4 x t2b u4 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD4 d t2 u4 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU5 u5 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX5 x t2b u5 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD5 d t2 u5 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU6 u6 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX6 x t2b u6 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD6 d t2 u6 vdd sg13_lv_pmos w=1u l=0.13u ng=1
* bit 3: 8 units (u7..u14)
XU7 u7 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX7 x t3b u7 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD7 d t3 u7 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU8 u8 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX8 x t3b u8 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD8 d t3 u8 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU9 u9 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX9 x t3b u9 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD9 d t3 u9 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU10 u10 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX10 x t3b u10 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD10 d t3 u10 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU11 u11 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX11 x t3b u11 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD11 d t3 u11 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU12 u12 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX12 x t3b u12 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD12 d t3 u12 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU13 u13 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX13 x t3b u13 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD13 d t3 u13 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU14 u14 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX14 x t3b u14 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD14 d t3 u14 vdd sg13_lv_pmos w=1u l=0.13u ng=1
* bit 4: 16 units (u15..u30)
XU15 u15 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX15 x t4b u15 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD15 d t4 u15 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU16 u16 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX16 x t4b u16 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD16 d t4 u16 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU17 u17 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX17 x t4b u17 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD17 d t4 u17 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU18 u18 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX18 x t4b u18 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD18 d t4 u18 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU19 u19 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX19 x t4b u19 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD19 d t4 u19 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU20 u20 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX20 x t4b u20 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD20 d t4 u20 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU21 u21 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX21 x t4b u21 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD21 d t4 u21 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU22 u22 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX22 x t4b u22 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD22 d t4 u22 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU23 u23 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX23 x t4b u23 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD23 d t4 u23 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU24 u24 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX24 x t4b u24 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD24 d t4 u24 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU25 u25 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX25 x t4b u25 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD25 d t4 u25 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU26 u26 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX26 x t4b u26 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD26 d t4 u26 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU27 u27 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX27 x t4b u27 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD27 d t4 u27 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU28 u28 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX28 x t4b u28 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD28 d t4 u28 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU29 u29 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX29 x t4b u29 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD29 d t4 u29 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU30 u30 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX30 x t4b u30 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD30 d t4 u30 vdd sg13_lv_pmos w=1u l=0.13u ng=1
* bit 5: 32 units (u31..u62)
XU31 u31 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX31 x t5b u31 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD31 d t5 u31 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU32 u32 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX32 x t5b u32 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD32 d t5 u32 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU33 u33 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX33 x t5b u33 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD33 d t5 u33 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU34 u34 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX34 x t5b u34 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD34 d t5 u34 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU35 u35 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX35 x t5b u35 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD35 d t5 u35 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU36 u36 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX36 x t5b u36 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD36 d t5 u36 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU37 u37 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX37 x t5b u37 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD37 d t5 u37 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU38 u38 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX38 x t5b u38 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD38 d t5 u38 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU39 u39 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX39 x t5b u39 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD39 d t5 u39 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU40 u40 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX40 x t5b u40 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD40 d t5 u40 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU41 u41 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX41 x t5b u41 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD41 d t5 u41 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU42 u42 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX42 x t5b u42 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD42 d t5 u42 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU43 u43 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX43 x t5b u43 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD43 d t5 u43 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU44 u44 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX44 x t5b u44 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD44 d t5 u44 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU45 u45 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX45 x t5b u45 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD45 d t5 u45 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU46 u46 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX46 x t5b u46 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD46 d t5 u46 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU47 u47 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX47 x t5b u47 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD47 d t5 u47 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU48 u48 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX48 x t5b u48 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD48 d t5 u48 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU49 u49 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX49 x t5b u49 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD49 d t5 u49 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU50 u50 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX50 x t5b u50 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD50 d t5 u50 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU51 u51 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX51 x t5b u51 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD51 d t5 u51 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU52 u52 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX52 x t5b u52 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD52 d t5 u52 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU53 u53 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX53 x t5b u53 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD53 d t5 u53 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU54 u54 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX54 x t5b u54 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD54 d t5 u54 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU55 u55 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX55 x t5b u55 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD55 d t5 u55 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU56 u56 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX56 x t5b u56 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD56 d t5 u56 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU57 u57 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX57 x t5b u57 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD57 d t5 u57 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU58 u58 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX58 x t5b u58 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD58 d t5 u58 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU59 u59 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX59 x t5b u59 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD59 d t5 u59 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU60 u60 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX60 x t5b u60 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD60 d t5 u60 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU61 u61 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX61 x t5b u61 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD61 d t5 u61 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU62 u62 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX62 x t5b u62 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD62 d t5 u62 vdd sg13_lv_pmos w=1u l=0.13u ng=1
* cal unit: one full Iu into D while cal = 1 (half a step up, design review R4); off at cal = 0
XUC uc vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSC d calb uc vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends ota_core
