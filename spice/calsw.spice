* calsw

.subckt calsw vdd vss iin amp_n vref out cal fol rst

* CAL, CALB AND CALP
XICP calb cal vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum inverter, PMOS 2 x NMOS
XICN calb cal vss vss sg13_lv_nmos w=0.3u l=0.13u
XIDP calp calb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XIDN calp calb vss vss sg13_lv_nmos w=0.3u l=0.13u

* RST, RSTB AND RSTP
XIRP rstb rst vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ doubled, drives S3's wide gates
XIRN rstb rst vss vss sg13_lv_nmos w=0.6u l=0.13u
XISP rstp rstb vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XISN rstp rstb vss vss sg13_lv_nmos w=0.6u l=0.13u

* FOL, FOLB
XIFP folb fol vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XIFN folb fol vss vss sg13_lv_nmos w=0.3u l=0.13u

* S4 ENABLE, E4 = NOR(FOLB, E2D)
* S4 and S2 break before make both ways: each enable waits for the other's delayed copy.
XN4P1 n4 folb vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ series PMOS doubled
XN4P2 e4 e2d n4 vdd sg13_lv_pmos w=1.2u l=0.13u
XN4N1 e4 folb vss vss sg13_lv_nmos w=0.3u l=0.13u
XN4N2 e4 e2d vss vss sg13_lv_nmos w=0.3u l=0.13u
XE4P e4b e4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XE4N e4b e4 vss vss sg13_lv_nmos w=0.3u l=0.13u

* S2 ENABLE, E2 = NOR(FOL, CALB, E4D)
XN2P1 n2a fol vdd vdd sg13_lv_pmos w=1.8u l=0.13u $ three in series, tripled
XN2P2 n2b calb n2a vdd sg13_lv_pmos w=1.8u l=0.13u
XN2P3 e2 e4d n2b vdd sg13_lv_pmos w=1.8u l=0.13u
XN2N1 e2 fol vss vss sg13_lv_nmos w=0.3u l=0.13u
XN2N2 e2 calb vss vss sg13_lv_nmos w=0.3u l=0.13u
XN2N3 e2 e4d vss vss sg13_lv_nmos w=0.3u l=0.13u
XE2P e2b e2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XE2N e2b e2 vss vss sg13_lv_nmos w=0.3u l=0.13u

* DELAY LINES, FROM THE PMOS GATE DRIVERS
XD41P d41 e4b vdd vdd sg13_lv_pmos w=0.3u l=2u $ l 2, about 1 ns a stage
XD41N d41 e4b vss vss sg13_lv_nmos w=0.15u l=2u
XD42P d42 d41 vdd vdd sg13_lv_pmos w=0.3u l=2u
XD42N d42 d41 vss vss sg13_lv_nmos w=0.15u l=2u
XD43P e4d d42 vdd vdd sg13_lv_pmos w=0.3u l=2u
XD43N e4d d42 vss vss sg13_lv_nmos w=0.15u l=2u
XD21P d21 e2b vdd vdd sg13_lv_pmos w=0.3u l=2u
XD21N d21 e2b vss vss sg13_lv_nmos w=0.15u l=2u
XD22P d22 d21 vdd vdd sg13_lv_pmos w=0.3u l=2u
XD22N d22 d21 vss vss sg13_lv_nmos w=0.15u l=2u
XD23P e2d d22 vdd vdd sg13_lv_pmos w=0.3u l=2u
XD23N e2d d22 vss vss sg13_lv_nmos w=0.15u l=2u

* S1, IIN TO AMP_N, ON WHEN CAL = 0
XS1N iin calb amp_n vss sg13_lv_nmos w=2u l=0.13u $ 1.5 kohm at 0.35 V, under 5 kohm for noise
XS1P iin calp amp_n vdd sg13_lv_pmos w=1u l=0.13u

* S2, AMP_N TO VREF, ON WHEN CAL = 1 AND FOL = 0
XS2N amp_n e2 vref vss sg13_lv_nmos w=0.5u l=0.13u $ carries no current, small for amp_n
XS2P amp_n e2b vref vdd sg13_lv_pmos w=0.5u l=0.13u

* S3, OUT TO VREF, ON WHEN RST = 1
XS3N out rstp vref vss sg13_lv_nmos w=10u l=0.13u $ 310 ohm at ss_cold against 10 uA
XS3P out rstb vref vdd sg13_lv_pmos w=2u l=0.13u $ helps while out comes down from 0.93 V

* S4, OUT TO AMP_N, ON WHEN FOL = 1
XS4N out e4 amp_n vss sg13_lv_nmos w=1u l=0.13u $ pole in the GHz with amp_n's 0.1 pF
XS4P out e4b amp_n vdd sg13_lv_pmos w=1u l=0.13u

* S5, IIN TO VREF, ON WHEN CAL = 1
XS5N iin calp vref vss sg13_lv_nmos w=2u l=0.13u $ keeps iin within 15 mV of vref at 10 uA
XS5P iin calb vref vdd sg13_lv_pmos w=1u l=0.13u

.ends calsw
