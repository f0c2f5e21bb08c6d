* latch: the trim comparator of astartrim (architecture, Blocks and ports).
* A StrongARM with a PMOS input pair, so that its inputs work at the 0.35 V common mode of out
* and vref, followed by a NOR SR latch. q = 1 when inp > inn.
*   clk = 0 (reset): the tail is off and four NMOS pull both regeneration nodes (xa, xb) and
*     both outputs (om, op) to vss: the outputs rest LOW, so the SR latch is a NOR pair, whose
*     0,0 input is "hold" (design review R2: a NAND pair given 0,0 forces q = qb = 1).
*   clk = 1 (evaluate, the clock's high half, 500 ns): the pair charges xa and xb, the PMOS
*     cross pair passes that into om and op, the NMOS cross pair regenerates; op goes to vdd
*     when inp > inn and sets q, om goes to vdd when inp < inn and resets q (about 11 ns at tt
*     for 1 mV, 13 ns at ss_cold).
* Input-referred offset sigma 1.8 mV at tt (30 mismatch samples, bisection on the second of two
* strobes, both prior states), hysteresis under 0.05 mV; budget 5 mV (architecture, Budgets).
* No static current in either phase: reset has the tail off; a decided evaluation has one
* device of each cross pair off.
* Matched devices are separate instances (each draws its own mismatch).
.subckt latch vdd vss inp inn clk q

* clock inverter: clkb drives the tail and the four reset devices. Kept small so that clkb
* moves in about 0.5 ns: a sharper edge kicks xa/xb far below vss through the reset devices'
* gates (and stalls the transient); PMOS twice the NMOS for near-symmetric edges.
XMCP clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u
XMCN clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u

* tail switch: on while clk = 1 (clkb = 0). Narrow and 0.5 um long: it limits the pair's
* current so the pair works near weak inversion (high gm/Id, so more integration gain before
* the cross pairs take over, which divides their mismatch), and it slows the common-mode rise.
XMT tail clkb vdd vdd sg13_lv_pmos w=1u l=0.5u

* input pair: its mismatch goes to the input undivided. Latch sigma budget 5 mV
* (architecture, Budgets: latch): delvto 2.2 mV um per device gives 3.1 mV um for the pair;
* 8u x 1u = 8 um2 gives 1.1 mV (1.7 mV seen at 4 um2 in a mismatch run), leaving room for the
* cross pairs. Body on the common source node (own n-well): no body effect on the headroom.
XM1 xa inp tail tail sg13_lv_pmos w=8u l=1u
XM2 xb inn tail tail sg13_lv_pmos w=8u l=1u

* PMOS cross pair: passes xa/xb into the outputs; its mismatch is divided by the pair's gain
* over the integration phase; a mismatch run gave 1.5 mV input-referred at 2 um2, so 4u x 1u
* (4 um2) for about 1.1 mV.
XM3 om op xa vdd sg13_lv_pmos w=4u l=1u
XM4 op om xb vdd sg13_lv_pmos w=4u l=1u

* NMOS cross pair: regenerates. It engages while the pair's differential current is still
* small, so its mismatch reaches the input nearly undivided (a mismatch run: 5.0 mV at
* 1u x 1u, the largest share). NMOS delvto is 3.9 mV um: 3u x 3u (9 um2) gives 1.8 mV for the
* pair; W/L = 1 keeps its gm (and so its share) as it was. The outputs' extra 0.2 pF only
* slows the decision to tens of ns against the 500 ns high half.
XM5 om op vss vss sg13_lv_nmos w=3u l=3u
XM6 op om vss vss sg13_lv_nmos w=3u l=3u

* reset devices: clear xa, xb, om, op to vss while clk = 0 (kills the last decision's memory
* and sets the outputs LOW for the NOR latch). Near minimum: they discharge at most 0.3 pF in
* the 500 ns low half, and their channel charge, dumped into xa/xb as clk rises, stays small.
* Equal on both sides so that they load the nodes alike.
XMR1 xa clkb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMR2 xb clkb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMR3 om clkb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMR4 op clkb vss vss sg13_lv_nmos w=0.3u l=0.13u

* output buffers: two inverters a side (om -> rs resets, op -> ss sets), so that the SR latch's
* state never loads om/op: driven directly, the NOR input on the side that would flip q carried
* Miller capacitance, which gave up to 3.4 mV of state-dependent offset. Both first inverters
* start from the same state (input low), so the StrongARM sees equal loads whatever q was.
* Minimum size: their mismatch acts after regeneration.
XB1P omb om vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XB1N omb om vss vss sg13_lv_nmos w=0.3u l=0.13u
XB2P opb op vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XB2N opb op vss vss sg13_lv_nmos w=0.3u l=0.13u
XB3P rs omb vdd vdd sg13_lv_pmos w=1u l=0.13u
XB3N rs omb vss vss sg13_lv_nmos w=0.5u l=0.13u
XB4P ss opb vdd vdd sg13_lv_pmos w=1u l=0.13u
XB4N ss opb vss vss sg13_lv_nmos w=0.5u l=0.13u

* NOR SR latch: ss sets (qi = 1), rs resets; 0,0 holds through the reset half. Series PMOS
* twice as wide as the NMOS for near-symmetric edges; minimum length (logic).
* qi = NOR(rs, qbi)
XN1P1 n1 rs vdd vdd sg13_lv_pmos w=1u l=0.13u
XN1P2 qi qbi n1 vdd sg13_lv_pmos w=1u l=0.13u
XN1N1 qi rs vss vss sg13_lv_nmos w=0.5u l=0.13u
XN1N2 qi qbi vss vss sg13_lv_nmos w=0.5u l=0.13u
* qbi = NOR(ss, qi)
XN2P1 n2 ss vdd vdd sg13_lv_pmos w=1u l=0.13u
XN2P2 qbi qi n2 vdd sg13_lv_pmos w=1u l=0.13u
XN2N1 qbi ss vss vss sg13_lv_nmos w=0.5u l=0.13u
XN2N2 qbi qi vss vss sg13_lv_nmos w=0.5u l=0.13u

* output inverter from qbi: q drives a logic input (adc_bridge or a kit cell) without loading
* the latch's storage nodes; a matching dummy inverter on qi keeps the two nodes loaded alike.
XQP q qbi vdd vdd sg13_lv_pmos w=1u l=0.13u
XQN q qbi vss vss sg13_lv_nmos w=0.5u l=0.13u
XDP qd qi vdd vdd sg13_lv_pmos w=1u l=0.13u
XDN qd qi vss vss sg13_lv_nmos w=0.5u l=0.13u

.ends latch
