* latch

.subckt latch vdd vss inp inn clk q

* CLOCK INVERTER
* A sharper clkb edge kicks xa and xb below vss through the reset gates and stalls the run.
XMCP clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u $ small, clkb edge about 0.5 ns
XMCN clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u

* TAIL, ON WHILE CLK = 1
XMT tail clkb vdd vdd sg13_lv_pmos w=1u l=0.5u $ narrow and long, pair near weak inversion

* INPUT PAIR, BODIES ON TAIL
XM1 xa inp tail tail sg13_lv_pmos w=8u l=1u $ 8 um2, 1.1 mV sigma for the pair
XM2 xb inn tail tail sg13_lv_pmos w=8u l=1u

* PMOS CROSS PAIR
XM3 om op xa vdd sg13_lv_pmos w=4u l=1u $ 4 um2, 1.1 mV at the input
XM4 op om xb vdd sg13_lv_pmos w=4u l=1u

* NMOS CROSS PAIR
XM5 om op vss vss sg13_lv_nmos w=3u l=3u $ 9 um2, the largest share of the offset
XM6 op om vss vss sg13_lv_nmos w=3u l=3u

* RESET TO VSS WHILE CLK = 0
* The outputs rest low, so the set-reset latch below is a NOR pair.
XMR1 xa clkb vss vss sg13_lv_nmos w=0.3u l=0.13u $ near minimum, little injection
XMR2 xb clkb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMR3 om clkb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMR4 op clkb vss vss sg13_lv_nmos w=0.3u l=0.13u

* OUTPUT BUFFERS
* Driven directly, the NOR inputs gave up to 3.4 mV of offset that depended on q.
XB1P omb om vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ minimum, acts after regeneration
XB1N omb om vss vss sg13_lv_nmos w=0.3u l=0.13u
XB2P opb op vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XB2N opb op vss vss sg13_lv_nmos w=0.3u l=0.13u
XB3P rs omb vdd vdd sg13_lv_pmos w=1u l=0.13u
XB3N rs omb vss vss sg13_lv_nmos w=0.5u l=0.13u
XB4P ss opb vdd vdd sg13_lv_pmos w=1u l=0.13u
XB4N ss opb vss vss sg13_lv_nmos w=0.5u l=0.13u

* NOR SET-RESET LATCH, QI = NOR(RS, QBI)
XN1P1 n1 rs vdd vdd sg13_lv_pmos w=1u l=0.13u $ series PMOS doubled
XN1P2 qi qbi n1 vdd sg13_lv_pmos w=1u l=0.13u
XN1N1 qi rs vss vss sg13_lv_nmos w=0.5u l=0.13u
XN1N2 qi qbi vss vss sg13_lv_nmos w=0.5u l=0.13u

* QBI = NOR(SS, QI)
XN2P1 n2 ss vdd vdd sg13_lv_pmos w=1u l=0.13u
XN2P2 qbi qi n2 vdd sg13_lv_pmos w=1u l=0.13u
XN2N1 qbi ss vss vss sg13_lv_nmos w=0.5u l=0.13u
XN2N2 qbi qi vss vss sg13_lv_nmos w=0.5u l=0.13u

* OUTPUT AND ITS DUMMY
XQP q qbi vdd vdd sg13_lv_pmos w=1u l=0.13u
XQN q qbi vss vss sg13_lv_nmos w=0.5u l=0.13u
XDP qd qi vdd vdd sg13_lv_pmos w=1u l=0.13u $ loads qi as q loads qbi
XDN qd qi vss vss sg13_lv_nmos w=0.5u l=0.13u

.ends latch
