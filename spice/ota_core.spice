* ota_core

.subckt ota_core vdd vss inp inn out vbp vbd cal t5 t4 t3 t2 t1 t0

* TAIL
XMT s vbp vdd vdd sg13_lv_pmos w=32u l=2u ng=8 $ 8 x the vbp diode, 4 uA

* INPUT PAIR
XM1 x inp s vdd sg13_lv_pmos w=120u l=3u ng=12 $ weak inversion, gm1 54 uS, l 3 for gds
XM2 d inn s vdd sg13_lv_pmos w=120u l=3u ng=12 $ bulk on vdd lifts s, room for X

* MIRROR LOAD, LOW-VOLTAGE CASCODE
XM4B md d vss vss sg13_lv_nmos w=8u l=5u ng=1 $ W/L 1.6 keeps it saturated under XM4T
XM3B mx d vss vss sg13_lv_nmos w=8u l=5u ng=1 $ l 5 for low gds
XM4T d vcn md vss sg13_lv_nmos w=64u l=1u ng=8 $ wide and short, small drop in triode
XM3T x vcn mx vss sg13_lv_nmos w=32u l=2u ng=4 $ weak inversion, least Vdsat for X's floor

* CASCODE BIAS
XMCP vcn vbp vdd vdd sg13_lv_pmos w=1u l=2u ng=1 $ 1/4 of the vbp diode, 0.125 uA
XMCN vcn vcn vss vss sg13_lv_nmos w=0.5u l=18u ng=1 $ l 18 puts the bottoms at Vdsat + 25 mV

* SECOND STAGE
XM6 out x vss vss sg13_lv_nmos w=0.7u l=0.3u ng=1 $ short, halo Vth keeps X in its window
XM7 out vbp vdd vdd sg13_lv_pmos w=94u l=2u ng=10 $ 23.5 x the vbp diode, 11.5 uA

* COMPENSATION
XCC cz out cap_cmim w=44u l=44u $ 3 pF, bottom plate on out
XRZ cz x vss rhigh w=1e-6 l=36e-6 $ 49 kohm at tt, 72 at ss_cold, 32 at ff_hot
XRZP cz vss x x sg13_lv_pmos w=1u l=1u ng=1 $ lowest where rhigh is highest, flattens Rz
* XRZP sits in its own n-well on X. Its gate is at vss, so it conducts with Vsg = X.

* SWITCH DRIVERS
XIP5 t5b t5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ minimum inverter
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

* TRIM DAC
* A set bit steers its units from md into mx, the cascode sources, so no switch drain
* loads X or D. Each unit is its own instance so that each draws its own mismatch.

* BIT 0
XU0 u0 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1 $ 14.2 nA, l 40 for matching and output resistance
XSX0 mx t0b u0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ minimum, off at vdd
XSD0 md t0 u0 vdd sg13_lv_pmos w=1u l=0.13u ng=1

* BIT 1
XU1 u1 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX1 mx t1b u1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD1 md t1 u1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU2 u2 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX2 mx t1b u2 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD2 md t1 u2 vdd sg13_lv_pmos w=1u l=0.13u ng=1

* BIT 2
XU3 u3 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX3 mx t2b u3 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD3 md t2 u3 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU4 u4 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX4 mx t2b u4 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD4 md t2 u4 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU5 u5 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX5 mx t2b u5 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD5 md t2 u5 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU6 u6 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX6 mx t2b u6 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD6 md t2 u6 vdd sg13_lv_pmos w=1u l=0.13u ng=1

* BIT 3
XU7 u7 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX7 mx t3b u7 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD7 md t3 u7 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU8 u8 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX8 mx t3b u8 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD8 md t3 u8 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU9 u9 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX9 mx t3b u9 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD9 md t3 u9 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU10 u10 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX10 mx t3b u10 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD10 md t3 u10 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU11 u11 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX11 mx t3b u11 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD11 md t3 u11 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU12 u12 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX12 mx t3b u12 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD12 md t3 u12 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU13 u13 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX13 mx t3b u13 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD13 md t3 u13 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU14 u14 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX14 mx t3b u14 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD14 md t3 u14 vdd sg13_lv_pmos w=1u l=0.13u ng=1

* BIT 4
XU15 u15 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX15 mx t4b u15 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD15 md t4 u15 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU16 u16 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX16 mx t4b u16 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD16 md t4 u16 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU17 u17 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX17 mx t4b u17 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD17 md t4 u17 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU18 u18 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX18 mx t4b u18 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD18 md t4 u18 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU19 u19 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX19 mx t4b u19 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD19 md t4 u19 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU20 u20 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX20 mx t4b u20 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD20 md t4 u20 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU21 u21 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX21 mx t4b u21 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD21 md t4 u21 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU22 u22 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX22 mx t4b u22 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD22 md t4 u22 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU23 u23 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX23 mx t4b u23 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD23 md t4 u23 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU24 u24 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX24 mx t4b u24 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD24 md t4 u24 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU25 u25 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX25 mx t4b u25 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD25 md t4 u25 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU26 u26 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX26 mx t4b u26 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD26 md t4 u26 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU27 u27 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX27 mx t4b u27 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD27 md t4 u27 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU28 u28 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX28 mx t4b u28 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD28 md t4 u28 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU29 u29 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX29 mx t4b u29 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD29 md t4 u29 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU30 u30 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX30 mx t4b u30 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD30 md t4 u30 vdd sg13_lv_pmos w=1u l=0.13u ng=1

* BIT 5
XU31 u31 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX31 mx t5b u31 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD31 md t5 u31 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU32 u32 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX32 mx t5b u32 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD32 md t5 u32 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU33 u33 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX33 mx t5b u33 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD33 md t5 u33 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU34 u34 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX34 mx t5b u34 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD34 md t5 u34 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU35 u35 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX35 mx t5b u35 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD35 md t5 u35 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU36 u36 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX36 mx t5b u36 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD36 md t5 u36 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU37 u37 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX37 mx t5b u37 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD37 md t5 u37 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU38 u38 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX38 mx t5b u38 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD38 md t5 u38 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU39 u39 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX39 mx t5b u39 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD39 md t5 u39 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU40 u40 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX40 mx t5b u40 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD40 md t5 u40 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU41 u41 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX41 mx t5b u41 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD41 md t5 u41 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU42 u42 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX42 mx t5b u42 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD42 md t5 u42 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU43 u43 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX43 mx t5b u43 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD43 md t5 u43 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU44 u44 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX44 mx t5b u44 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD44 md t5 u44 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU45 u45 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX45 mx t5b u45 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD45 md t5 u45 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU46 u46 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX46 mx t5b u46 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD46 md t5 u46 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU47 u47 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX47 mx t5b u47 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD47 md t5 u47 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU48 u48 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX48 mx t5b u48 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD48 md t5 u48 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU49 u49 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX49 mx t5b u49 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD49 md t5 u49 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU50 u50 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX50 mx t5b u50 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD50 md t5 u50 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU51 u51 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX51 mx t5b u51 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD51 md t5 u51 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU52 u52 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX52 mx t5b u52 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD52 md t5 u52 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU53 u53 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX53 mx t5b u53 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD53 md t5 u53 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU54 u54 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX54 mx t5b u54 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD54 md t5 u54 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU55 u55 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX55 mx t5b u55 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD55 md t5 u55 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU56 u56 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX56 mx t5b u56 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD56 md t5 u56 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU57 u57 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX57 mx t5b u57 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD57 md t5 u57 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU58 u58 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX58 mx t5b u58 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD58 md t5 u58 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU59 u59 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX59 mx t5b u59 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD59 md t5 u59 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU60 u60 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX60 mx t5b u60 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD60 md t5 u60 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU61 u61 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX61 mx t5b u61 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD61 md t5 u61 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU62 u62 vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSX62 mx t5b u62 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD62 md t5 u62 vdd sg13_lv_pmos w=1u l=0.13u ng=1

* CAL UNIT, ONE FULL UNIT INTO MD WHILE CAL = 1
XUC uc vbd vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1
XSC md calb uc vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends ota_core
