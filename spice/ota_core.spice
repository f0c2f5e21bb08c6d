* ota_core: the drawn core of astartrim (architecture, Blocks and ports).
* Two-stage Miller OTA: PMOS pair (inp, inn) with a plain PMOS tail, NMOS mirror load
* (D on the inn device's drain, X on the inp device's drain = first-stage output), NMOS
* common-source second stage with a PMOS current-source load, Miller Cc with nulling Rz
* from out to X. out rises when inp > inn.
* A 6-bit binary-weighted trim DAC: 63 PMOS unit current sources (Iu 14.2 nA, gate vbd), each
* a separate instance, bit k owning 2^k of them, each unit steered by two PMOS switches
* into D (bit = 0) or X (bit = 1). Sign chain (architecture, Calibration sequence): a unit
* sourced into X lets the inp device carry Iu less than the inn device, so steering it from D
* into X lowers the offset referred to inp by 2 Iu/gm1 = 1 LSB. Code c puts c units in X and
* 63 - c in D: offset(c) = (31.5 - c) LSB, symmetric about the 31/32 boundary, so the mid code
* 100000 sits half a step low (-0.25 mV). The cal unit sources one full Iu into D while
* cal = 1: +Iu/gm1, half a step up (design review R4).
* Operating point at tt (the characterisation deck ota_ol, in the project's history; zero input): s 0.75 V, X 0.52 V, D 0.27 V, gm1 53.8 uS.
* Supply at tt (architecture, Budgets): tail 4.04 + second stage 11.55 + cascode bias 0.125
* + DAC 63 x 14.2 nA = 0.90 (one more Iu while cal = 1) = 16.6 uA; the switch drivers draw
* only leakage. With the bias cell (0.64) and iref (0.5): 17.8 uA at tt, 0.8 uA over the
* architecture's 17.0 uA line and inside the 19 uA row; the extra 1.5 uA is the second stage's.
* The window for X (the first-stage output, M6's gate): X must stay above the cascode's
* Vds(bottom) + Vdsat(top), ~0.31 V at ff_hot, and ~0.17 V below s (M1 saturated with low gds),
* 0.57 V at ss_hot, while M6's current runs from 11.6 uA (out 0.35 V) down to 4 uA (ff_hot,
* out 0.75 V, Rf 52 kohm takes 7.6 uA; design review R3). M6, M7 and the cascode are sized
* for that window.
.subckt ota_core vdd vss inp inn out vbp vbd cal t5 t4 t3 t2 t1 t0

* ---------------- first stage ----------------
* tail: 8 x the vbp diode (w 4 / l 2, 0.5 uA) = 4 uA; w 32 keeps Vdsat ~ 0.1 V: Vsd - Vdsat
* = 170 mV at ss_cold with the inputs at 0.35 V (>= 50 mV, architecture, Budgets, headroom);
* slew 4 uA / 3 pF = 1.3 V/us >= 1.2
XMT s vbp vdd vdd sg13_lv_pmos w=32u l=2u ng=8
* input pair: 2 uA each in weak inversion, w 120 / l 3 (W/L 40): gm1 53.8 uS at tt (LSB, noise);
* l 3 for gds: 0.14 uS at tt, 0.26 uS at ss_hot at out 0.35 V, where X is highest and M1's
* Vsd - Vdsat only 44 mV; that point bounds the whole-channel gain (l 2: 1.1 dB less at ff_hot).
* Area 360 um2: sigma(Vth) ~ 0.11 mV a device (offset budget 2.4 mV). Not larger: its gate
* capacitance adds to the 2 pF source at inn and lowers beta and the phase margin (w 80 / l 2
* to w 120 / l 3 cost 5 deg at ff_hot, 5 uA). Bulk on vdd: the body effect lifts s by ~0.08 V,
* room for X above the cascoded load while the tail keeps its ss_cold headroom.
XM1 x inp s vdd sg13_lv_pmos w=120u l=3u ng=12
XM2 d inn s vdd sg13_lv_pmos w=120u l=3u ng=12
* NMOS mirror load, low-voltage cascode (a plain l 16 mirror gives only 0.25 uS at 2 uA, the
* halo's drain-induced shift, where the first stage needs <= 0.15 uS at X, design review R3).
* bottom: w 8 / l 5 at 2.4 uA (W/L 1.6), weak to moderate inversion, gm3 39.5 uS at tt; l 5
* for low gds (1.3 uS at tt) since g3t g3b / gm3t is the cascode's share of the conductance
* at X. W/L 1.6 puts Vgs (= D) 38 mV (ff_hot) to 125 mV (tt) above its Vdsat, so XM4B stays
* saturated beside XM4T, which sits in triode at tt and the hot corners (Vds - Vdsat >= +20 mV
* at every corner, design review, headroom). Area 40 um2: sigma(Vth) 0.62 mV x gm3/gm1 0.73
* = 0.45 mV a device at the input. The mirror pole (gm3 over D's gates and the DAC switch
* drains) is inside the loop runs: PM >= 59.7 deg at every corner.
XM4B md d vss vss sg13_lv_nmos w=8u l=5u ng=1
XM3B mx d vss vss sg13_lv_nmos w=8u l=5u ng=1
* cascode, D side: w 64 / l 1 (8 fingers): D is only 16 mV (ff_hot) to 86 mV (tt) above md,
* so it is in triode there; wide and short so its drop leaves XM4B saturated (+22 mV at
* ff_hot). It only sets md: md - mx stays within -8..+13 mV over corners, a systematic offset
* under 1 LSB that the trim takes.
XM4T d vcn md vss sg13_lv_nmos w=64u l=1u ng=8
* cascode, X side: w 32 / l 2 (4 fingers), weak inversion: Vdsat 0.11 V at tt, 0.13 V at
* ff_hot, about the least the device gives, so X may fall to ~0.31 V (ff_hot, out 0.75 V);
* l 2 for its gm.ro
XM3T x vcn mx vss sg13_lv_nmos w=32u l=2u ng=4
* cascode bias vcn (0.36 V at tt, 0.31 ff_hot, 0.42 ss_cold): 1/4 of the vbp diode (0.125 uA)
* into a long NMOS diode whose Vgs exceeds the cascode's by the bottoms' Vds and tracks it over
* corners (same type, same Vth shift); l 18 sets that Vds to Vdsat + 22..31 mV at every corner
* (XM3B), no higher, since every mV of it is taken from X's window at ff_hot
XMCP vcn vbp vdd vdd sg13_lv_pmos w=1u l=2u ng=1
XMCN vcn vcn vss vss sg13_lv_nmos w=0.5u l=18u ng=1

* ---------------- second stage ----------------
* M6: w 0.7 / l 0.3, short channel: the halo lifts its Vth, so X (= its Vgs) stays in the
* window at every corner (ff_hot: 0.44 V at 11.6 uA to 0.32 V at 4 uA; ss_hot: 0.57 V at
* 11.6 uA) with the most gm6 for that Vgs: 106 uS at tt and zero input, 48 uS at ff_hot and
* out 0.75 V. An l 2 device raised to the same Vgs is in stronger inversion, with ~30 % less
* gm6 (phase margin at ff_hot, 5 uA) and a wider X swing (second design round, attempts 1
* and 2). gds ~ 2 uS, well under 1/Rf; Vdsat < 0.2 V < out min 0.35 V. Its mismatch is
* divided by the first-stage gain.
XM6 out x vss vss sg13_lv_nmos w=0.7u l=0.3u ng=1
* M7: load, 23.5 x the vbp diode = 11.5 uA at tt; sources the full 5 uA into Rf with current to
* spare (architecture, Budgets, supply) and leaves M6 4 uA at ff_hot, 0.75 V (gm6, X; 9.9 uA
* left it 2.3 uA and 37 dB); Vsd - Vdsat = 47 mV at out 0.93 V at ss_cold
XM7 out vbp vdd vdd sg13_lv_pmos w=94u l=2u ng=10
* Miller Cc ~ 3 pF cap_cmim (44 x 44 um): loop crossover 2.07 / 2.45 MHz at 5 / 0 uA at tt
* (beta ~ 0.75), slew 1.3 V/us. The bottom plate (MINUS, larger substrate capacitance) on out,
* the low impedance node; the top plate on the Rz side.
XCC cz out cap_cmim w=44u l=44u
* Rz: nulling resistor, rhigh w 1 / l 20, ~ 27 kohm at tt (~ 17 kohm at ff_hot, ~ 40 kohm at
* ss_cold): gm6 Rz >= 1 at ff_hot and 5 uA (gm6 ~ 67 uS), the worst case of design review R7,
* so the zero stays in the left half plane there (PM 61 deg); at ss_cold (gm6 Rz ~ 4.8) the
* zero lifts the crossover to 9.3 MHz at zero input, PM 59.7 deg, which bounds l (l 16: 55 deg
* at ff_hot, 5 uA). rhigh moves against 1/gm6 over corners, so l sits between the two. Body to
* vss.
XRZ cz x vss rhigh w=1e-6 l=20e-6

* ---------------- trim DAC ----------------
* Unit: PMOS w 0.5 / l 40 from vbd, 14.2 nA, moderate inversion (gm/Id 11.7): sigma(Iu)/Iu =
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
