Design review findings
======================

The design review of the plan raised R1 to R8, the review of the first cut R9 to R12, and the
review of the standby range, the clock gate and the drawn leaves R13 and R14, and the review of
the standby range and the macro plan R15 to R19 (R19 waits for the macro), and the review of
the level-detecting clear, the power-down and the macro's pins R20 to R25 (R21, R23 and R24 wait
for the power-down). R26 is a fault found after them. Each
row gives the failing case, its severity, the fix or the reason for none, and the test or run
that covers it. Bench names are those of the sign-off configuration; a row name is a row of
signoff/astartrim.toml or of its locked limits, but logic_idle_current, a row of
signoff/astartrim_gates.toml (the routed search at transistor level), which make runs beside the
channel. Every run named here is part of CI's whole run
(``bash .ci/run``), where each channel bench simulates the five drawn blocks' extractions and each
block's own configuration (``signoff run signoff/BLOCK.toml``) runs its block alone.
``signoff sim signoff/astartrim.toml BENCH --corner tt`` runs one bench at one corner. Figures are
in the README's results.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - R1
     - The output reset left the Miller integrator charged, so each decision copied the last.
     - serious
     - Each bit slot starts with two cycles of follower preset (S4, S2 open), then the S3
       reset.
     - ``trimsweep``: forced offsets 0.2 mV either side of the boundaries of codes 48, 16, 24
       and 37, each after a large opposite residual, and 7 mV either way, from the ramped
       start. Row trim_sweep at tt, ss_cold and ff_hot, on the extracted blocks: every case
       inside in CI's whole run (``bash .ci/run``), after a second preset cycle
       (doc/attempts/trim_sweep_extracted.md, attempt 3).
   * - R2
     - A NAND latch given the StrongARM's resting 0,0 forced q = 1; a rising-edge strobe left a
       runt.
     - serious
     - NOR set-reset latch; strobe changed on the falling edge.
     - ``latch`` (row latch_decisions at tt); ``rtl`` (row rtl_failures); ``latch_offset``
       mismatch rows at tt, ss_cold and ff_hot; the drawn latch alone in
       ``signoff run signoff/latch.toml`` (row latch_block_decisions at tt, ss_cold, ff_hot).
   * - R3
     - The DC-gain budget added up to 53 dB at ff_hot, 0.75 V.
     - serious
     - First stage of 50 dB or more at ff_hot with the DAC's conductance; DAC now behind the
       cascodes.
     - ``gain`` at every corner (row dc_gain), on the extracted blocks; ``core`` in the core's
       own configuration (row core_dc_gain).
   * - R4
     - The half-step cal unit was a quarter step.
     - serious
     - One full unit into the diode side during calibration.
     - ``dac`` (rows dac_lsb, dac_span, dac_dnl, dac_monotonic, dac_cal_shift at tt; mismatch
       rows at tt, ss_cold and ff_hot).
   * - R5
     - A sense current during calibration wrote a false offset into the trim.
     - serious
     - S5 ties iin to vref while cal = 1.
     - ``channelcases`` with 5, 10 and -2 µA held through calibration (row input_during_cal,
       tt, ss_cold, ff_hot).
   * - R6
     - The search had no defined start.
     - serious
     - en low clears every flop; a state out of sequence returns to idle.
     - ``rtl`` (row rtl_failures); ``channelcases`` with en rising with vdd and a 0.5 µs en
       glitch (rows enable_cases_error and enable_cases_ready, tt, ss_cold, ff_hot).
   * - R7
     - The phase-margin budget left out Rz's spread and the mirror pole.
     - serious
     - Rz set between the ss_cold and ff_hot extremes; mirror pole inside the loop runs.
     - ``loop`` at 0 and 5 µA at every corner (rows phase_margin and follower_phase_margin).
   * - R8
     - The noise budget left out Rf's flicker noise.
     - serious
     - Rf 2 µm wide.
     - ``noise`` (row input_noise); ``rnoise`` (rows rhigh_thermal_noise and
       rhigh_flicker_noise).
   * - R9
     - The phase margin sat on a loop-gain shelf at ss_cold (57.3° with no wiring, 52.8° with
       50 fF at X).
     - serious
     - DAC switch drains moved from X and D to the cascode sources. Rz is rhigh in parallel
       with a PMOS (gate on vss, n-well on X), whose resistance falls where rhigh's rises; no
       fixed rhigh fits both ss_cold and ff_hot, and a triode NMOS lacks gate headroom at
       1.08 V (doc/attempts/phase_margin_shelf.md). On the extracted core the crossover at
       ss_cold is 3.3 MHz.
     - ``loop`` with estimated wire loads at every corner (design run, doc/design.md,
       Compensation); ``loop`` on the extracted core (row phase_margin).
   * - R10
     - The whole-channel benches started from a DC solution, so the slow vbd settling was
       hidden.
     - serious
     - Start-up boost on the vbd branch of the bias; every whole-channel bench starts from vdd,
       vref and iref ramped from zero.
     - ``biasstart`` (unit current error at the bit-4 and bit-3 strobes); ``startup``,
       ``channel``, ``channelcases`` and ``trimsweep`` from the ramp; the drawn bias alone in
       ``signoff run signoff/bias.toml`` (row bias_block_start at tt, ss_cold, ff_hot).
   * - R11
     - The analog top held two bench sources between its blocks.
     - moderate
     - Both removed; ``loop`` and ``trimsweep`` build their own tops.
     - The analog top holds no source (read, and the before-stop hook's check).
   * - R12
     - The schematics carried no wire loads.
     - moderate
     - All five blocks drawn and extracted, each in its own configuration (DRC, LVS, its own
       row). The nets between the blocks carry estimated wire loads in the analog top and in
       the loop decks until the top is drawn.
     - Every channel row on the five extractions (CI's whole run); ``signoff run
       signoff/BLOCK.toml`` for each block; the stray across Rf0 and Rf1 from the feedback
       block's extraction (doc/layout.md, feedback).
   * - R13
     - The search's clock ran on after ready: the routed search at transistor level drew 1.04 µA
       after ready at tt, so with the analog part's 17.77 µA the supply stood at 18.81 µA against
       19, and the supply row counted none of it.
     - serious
     - The search stops its own clock through the kit's clock-gate cell, closed only in the done
       state with ready high and the switches off, so any odd power-up state keeps its clock
       and returns to idle. en low opens it.
     - ``rtl`` (row rtl_failures: no gated edge after ready, odd power-up states); ``logic``
       (row logic_bench); ``flow`` (rows flow_*, gates_logic, gates_current); ``idle_gates``
       (row logic_idle_current at tt, the routed search at transistor level); the whole startup
       deck with the gates outside CI (``make gates-startup``, doc/gate_level.md).
   * - R14
     - Overload in range 1 (5 µA) clips out and pulls the summing node below ground, −0.36 V at
       ss_cold in the review's run.
     - moderate
     - No clamp: the case is judged on recovery, within 20 µs of the return to 0.5 µA with the
       trim code unchanged. The datasheet gives the input at which iin leaves 0.1 V, the
       lowest iin and the current drawn from vref.
     - ``channelcases`` case 7 at tt, ss_cold and ff_hot (rows overload_recovery_r1 and
       overload_code_r1; iin_min_v, vref_peak_ua and vref_mean_ua printed).
   * - R15
     - A power-up into the done state with en high (tied, or rising with vdd) locks the search:
       ready stays high over a random code.
     - serious
     - The block poweron clears every flop of the search whatever en does, and releases 0.26 to
       0.73 µs after a 50 ns supply ramp. The clock gate also closes while en is low in idle.
       R20 makes the clear detect the supply's level.
     - ``rtl`` (the done state deposited at power-up with en tied high, then the clear, ends in
       a correct search; row rtl_failures; row rtl_gated_edges_en_low counts 0 gated edges while
       en is low); ``channelcases`` with en rising with vdd and the clear from the analog top
       (rows enable_cases_error, enable_cases_ready) and with en tied high (row
       tied_enable_ready); ``signoff run signoff/poweron.toml`` (rows poweron_release,
       poweron_idle at the five corners); ``idle_gates`` (row logic_idle_current).
   * - R16
     - Benches that build their own top would lose the extraction once the top is drawn.
     - serious
     - The channel's configuration lists the drawn top and the six drawn blocks: decks that
       instantiate the top simulate its flat extraction, decks that build their own top simulate
       the blocks' extractions. The loop decks keep estimated loads on the nets between blocks.
     - CI's whole run: no analog block is simulated from its netlist in any channel bench
       (signoff's notes); ``loop``, ``dac``, ``offset``, ``biasstart``, ``trimsweep`` and
       ``model`` on the blocks' extractions.
   * - R17
     - vbd, not the summing node, is the node that a search line upsets.
     - serious
     - In the drawn top vbd leaves the bias upright and crosses the channel on one Metal4 track
       to the core's vbd trunk, between the core's own tracks. The top's wiring adds at most
       0.04 fF from any search line to vbd and 0.25 fF to vbp (at most 4 fF).
     - ``$PYTHON_EXE layout/couplings.py`` on the top's extraction (doc/layout.md, Analog top);
       ``trimsweep`` (row trim_sweep) and the channel rows on the drawn top.
   * - R18
     - The margin tool could not read a flat top.
     - serious
     - The tool flattens the top's schematic as signoff flattens the drawn top and names each
       extracted device by its hierarchical schematic device, with from=extracted.
     - ``make test-margin`` (a two-level case among its tests); ``margins`` (row
       saturation_margin) on the top's extraction in CI's whole run.
   * - R19
     - The macro's straight wires would meet pins that the flow moves: flow/config.mk sizes the
       die by utilisation and leaves the pins to the placer.
     - moderate
     - Not yet fixed. The macro (the routed search beside the analog top, pins on its boundary,
       LEF) is not built. Its fix, a fixed die and pin constraints with the search's lines on
       the side that faces the top, comes with it.
     - None yet: no macro script exists to read the routed DEF. The analog top already puts the
       search's lines on one edge (doc/layout.md, Analog top).
   * - R20
     - The power-on clear cleared only on a fast ramp. Its first cut charged 54 fF through a long
       PMOS, so on a slow ramp its node followed vdd: clear peaked at 0.77, 0.57 and 0.35 V at
       ss_cold on ramps of 10 µs, 100 µs and 1 ms. With en tied high the search could power up
       into the done state over a random code.
     - serious
     - poweron detects the level: a PMOS diode and its 3:2 mirror against two long NMOS of
       different length. clear is high until vdd passes a rising level and high again below a
       falling level, for ramps of 50 ns to 1 ms. The detector sleeps once released and a
       trigger on the held peak of the supply wakes it when vdd falls. Each branch of the
       detector is eight copies in parallel, so that mismatch (σ 32 mV at ss_cold) leaves the
       rising level under 1.08 V. The datasheet gives the levels and the slowest ramp that en
       tied high supports.
     - ``signoff run signoff/poweron.toml`` on the drawn block (rows poweron_rise_level,
       poweron_fall_level, poweron_hysteresis, poweron_hold_1ms, poweron_hold_10us,
       poweron_dip_clear, poweron_dip_release, poweron_release and poweron_idle at the five
       corners); ``channelcases`` cases 8, 9 and 10 on the drawn top (en tied high, ramps of
       10 µs and 50 µs, a dip of vdd to 0.5 V for 5 µs after ready; rows tied_enable_error and
       dip_clears_search at tt, ss_cold and ff_hot); ``channel`` (row trimmed_error, 20
       mismatch samples a corner, where the search starts only once the clear has fallen).
   * - R21
     - A power-down as planned would pull vbd, the PMOS mirror's diode and the DAC units' gate,
       to vss: the diode and all 64 units would conduct, about 5 µA.
     - serious
     - Not yet fixed: there is no power-down yet. The fix, vbd and vbp to vdd in pd and only
       NMOS gate nodes to vss, comes with it.
     - None yet: pd is not built.
   * - R22
     - A wait after every clear would break ready_time: with en 1 µs after a 50 ns ramp, ready
       at 83 to 87 µs against 80.
     - serious
     - No wait: the search runs its 77 cycles from en's rise or the clear's fall, whichever
       comes last.
     - ``rtl`` (en tied high, en high before the clear fell, an en glitch after a search started
       by the clear; row rtl_failures); ``startup`` (row ready_time); ``channelcases`` case 5
       (row enable_cases_ready) and cases 4, 8, 9 and 10 (rows tied_enable_ready,
       tied_enable_ready_supply and tied_enable_first_decision at tt, ss_cold and ff_hot);
       ``flow`` (rows flow_*, gates_logic).
   * - R23
     - The bias's start-up boost would not fire again at a wake from power-down, so vbd would
       settle with a time constant of about 7 µs after the wake.
     - moderate
     - Not yet fixed: there is no power-down yet. The fix, pd resetting the boost timer, comes
       with it.
     - None yet: pd is not built.
   * - R24
     - The planned pd outputs (cal and rst high, ready low from the state flops) are the
       search's illegal done state: the gate reopens and a whole search follows at wake.
     - serious
     - Not yet fixed: there is no power-down yet. The fix, the state flops untouched in pd and
       the pins forced after them, comes with it.
     - None yet: pd is not built.
   * - R25
     - rng and pd were outside the coupling rule, and could run up to 600 µm beside vbd and vbp.
     - serious
     - rng is held to the search lines' limits and listed in the coupling report with them. In
       the drawn top it adds 0.03 fF to iin and 0.04 fF to vbd and to vbp. pd comes with the
       power-down.
     - ``$PYTHON_EXE layout/couplings.py`` on the top's extraction, run by ``make`` (exit 1 on a
       miss; doc/layout.md, Analog top).
   * - R26
     - With en tied high, a 20-cycle wait put ready 97.5 µs after vdd reached 1.08 V, against 80.
     - serious
     - The wait is gone. The slowest supported ramp shrinks to about 63 µs.
     - ``channelcases`` cases 4, 8, 9, 10 (row tied_enable_ready_supply).
