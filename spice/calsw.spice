* calsw: the calibration switches of astartrim (architecture, Blocks and ports; Calibration
* sequence). Five CMOS transmission gates with their own gate logic, all from vdd:
*   S1 iin - amp_n   on when cal = 0          closes the loop through the summing node
*   S2 amp_n - vref  on when cal = 1, fol = 0 ties the inverting input to the reference
*   S3 out - vref    on when rst = 1          resets out to vref before each integration
*   S4 out - amp_n   on when fol = 1          follower preset that balances the integrator
*   S5 iin - vref    on when cal = 1          the sense current goes to vref in calibration
*                                             (design review R5)
* cal, fol, rst are full-swing logic (0/vdd) from the trim search.
* Break before make, S4/S2 (architecture, Calibration sequence: fol falls and rst rises on one
* edge, and S2's enable is cal & !fol): a cross-coupled non-overlap pair. S4's enable e4 falls
* one gate after fol falls; S2's enable e2 may rise only when a delayed copy of S4's enable
* (taken after S4's PMOS gate driver, so after both of S4's gates have moved) has fallen. The
* same holds the other way when fol rises: S2 opens first, S4 closes after the delay.
* The switches' terminals sit near vref (0.35 V), where the NMOS carries the on-conductance
* (Vgs 0.73 V at 1.08 V) and the PMOS is near its threshold; out spans 0.35 V..0.93 V, where the
* PMOS of S3 and S4 takes over. No static current: CMOS logic only.
* Off-state leakage at amp_n (the OTA's high-impedance inverting input): in closed loop S2 and
* S4 are off with |Vds| <= 0.58 V and gates reverse-biased by at least 0.15 V (NMOS gate 0,
* source at amp_n 0.35 V; PMOS gate vdd, source out <= 0.93 V), so their leakage is pA class,
* far below the 12.5 nA that makes 1 mV (specification, trimmed_error).
* Charge injection (architecture, Budgets: switches <= 0.05 mV): only S3's opening lands on a
* decision, as a step on out (Cc + Cf, about 11 pF) at the start of the integration; S3's few
* fC give a few tenths of a mV there, a few uV referred to the input over the integration gain
* of about 100. S4 and S2 move while amp_n is reset by S2 or closed by the loop.
.subckt calsw vdd vss iin amp_n vref out cal fol rst

* ---- gate logic: minimum inverters (PMOS 2x NMOS for near-symmetric edges) ----
* cal: calb = !cal, calp = cal (buffered)
XICP calb cal vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XICN calb cal vss vss sg13_lv_nmos w=0.3u l=0.13u
XIDP calp calb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XIDN calp calb vss vss sg13_lv_nmos w=0.3u l=0.13u
* rst: rstb = !rst, rstp = rst (buffered); sized up, they drive S3's wide gates
XIRP rstb rst vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XIRN rstb rst vss vss sg13_lv_nmos w=0.6u l=0.13u
XISP rstp rstb vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XISN rstp rstb vss vss sg13_lv_nmos w=0.6u l=0.13u
* fol: folb = !fol
XIFP folb fol vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XIFN folb fol vss vss sg13_lv_nmos w=0.3u l=0.13u

* ---- non-overlap pair for S4 and S2 ----
* e4 = NOR(folb, e2d): S4's NMOS gate; high only while fol = 1 and S2 is off (delayed)
XN4P1 n4 folb vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XN4P2 e4 e2d n4 vdd sg13_lv_pmos w=1.2u l=0.13u
XN4N1 e4 folb vss vss sg13_lv_nmos w=0.3u l=0.13u
XN4N2 e4 e2d vss vss sg13_lv_nmos w=0.3u l=0.13u
* e4b = !e4: S4's PMOS gate
XE4P e4b e4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XE4N e4b e4 vss vss sg13_lv_nmos w=0.3u l=0.13u
* e2 = NOR(fol, calb, e4d): S2's NMOS gate; high only while cal = 1, fol = 0 and S4 is off
XN2P1 n2a fol vdd vdd sg13_lv_pmos w=1.8u l=0.13u
XN2P2 n2b calb n2a vdd sg13_lv_pmos w=1.8u l=0.13u
XN2P3 e2 e4d n2b vdd sg13_lv_pmos w=1.8u l=0.13u
XN2N1 e2 fol vss vss sg13_lv_nmos w=0.3u l=0.13u
XN2N2 e2 calb vss vss sg13_lv_nmos w=0.3u l=0.13u
XN2N3 e2 e4d vss vss sg13_lv_nmos w=0.3u l=0.13u
* e2b = !e2: S2's PMOS gate
XE2P e2b e2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XE2N e2b e2 vss vss sg13_lv_nmos w=0.3u l=0.13u
* delay lines, three long-channel inverters each (L = 2 um, about 1 ns a stage), taken from
* the PMOS gate drivers so they start after both gates of a switch have begun to move:
* e4d = e4 delayed (= !e4b through three inversions), e2d = e2 delayed
XD41P d41 e4b vdd vdd sg13_lv_pmos w=0.3u l=2u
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

* ---- the transmission gates (NMOS, PMOS); bodies at the rails ----
* S1 iin - amp_n, on when cal = 0: in series with the OTA's inverting input, so Ron <= 5 kohm
* (architecture, Budgets: noise, S1 <= 0.2 pA/rtHz at ff_hot with Rf 52 kohm); NMOS 2u x 0.13u
* gives about 1.5 kohm at 0.35 V and tt. Minimum length keeps its injection and the
* capacitance it adds to amp_n small.
XS1N iin calb amp_n vss sg13_lv_nmos w=2u l=0.13u
XS1P iin calp amp_n vdd sg13_lv_pmos w=1u l=0.13u
* S2 amp_n - vref, on when cal = 1 and fol = 0: only holds amp_n at vref during the reset and
* the integration (no current flows), so a few kohm is enough; small for little capacitance on
* amp_n.
XS2N amp_n e2 vref vss sg13_lv_nmos w=0.5u l=0.13u
XS2P amp_n e2b vref vdd sg13_lv_pmos w=0.5u l=0.13u
* S3 out - vref, on when rst = 1: holds out within 5 mV of vref while the second stage pushes
* up to 10 uA into it, Ron <= 500 ohm at ss_cold (1.08 V): NMOS 10u x 0.13u, about 130 ohm at
* tt and 310 ohm at ss_cold (8u gave 386 ohm there, too little margin). Its channel charge
* (about 10 fC) on opening is the one injection that lands on a decision. The PMOS helps while
* out is pulled down from as high as 0.93 V.
XS3N out rstp vref vss sg13_lv_nmos w=10u l=0.13u
XS3P out rstb vref vdd sg13_lv_pmos w=2u l=0.13u
* S4 out - amp_n, on when fol = 1: in the follower's loop with only amp_n's capacitance
* (about 0.1 pF) behind it, so a few kohm puts its pole in the GHz; small, for little
* capacitance and leakage on amp_n.
XS4N out e4 amp_n vss sg13_lv_nmos w=1u l=0.13u
XS4P out e4b amp_n vdd sg13_lv_pmos w=1u l=0.13u
* S5 iin - vref, on when cal = 1: carries the sense current (up to 10 uA in design review R5's
* case) to vref during calibration; 2u keeps iin within about 15 mV of vref so S1's off NMOS
* stays reverse-biased.
XS5N iin calp vref vss sg13_lv_nmos w=2u l=0.13u
XS5P iin calb vref vdd sg13_lv_pmos w=1u l=0.13u

.ends calsw
