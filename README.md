# astartrim

astartrim is a transimpedance channel on IHP SG13G2 for the light-load current monitor of a
power-management chip. A sense mirror sinks 0 to 5 µA from the summing node `iin`, and `out`
rises from 0.35 V to 0.75 V through an 80 kΩ feedback resistor (80 mV/µA at the typical corner).
At enable the channel opens its loop, nulls its own input offset with a 6-bit trim DAC found by a
successive-approximation search, closes the loop and raises `ready` 77 µs later, then stops
the search's clock. It runs from 1.2 V and draws under 19 µA. A second range for the
power-management chip's standby current, selected by the static input `rng`, puts 400 kΩ in the
feedback path: 0 to 1 µA into the same 0.35 to 0.75 V.

The amplifier is a two-stage Miller OTA: PMOS pair, low-voltage cascode NMOS mirror load, NMOS
common-source second stage, Miller Cc with a nulling resistor (rhigh with a PMOS in parallel).
The trim DAC steers 63 unit currents between the cascode sources. The analog blocks are
hand-written SPICE on sg13_lv devices, rhigh and cap_cmim. Each of the six analog blocks is drawn
in KLayout from the kit's PCells by its own short script and signed off in its own configuration.
The analog top places and joins them as one drawn cell, and every channel bench simulates its
extraction. A power-on clear that detects the supply's level holds the search cleared until vdd
passes 0.80 to 1.00 V (five corners) and clears it again when vdd falls below 0.63 to 0.88 V. en
may therefore rise with vdd or be tied high. Cases on ramps from 0 of 50 ns, 10 µs and 50 µs and
a dip to 0.5 V (channelcases 4, 8, 9, 10 at tt, ss_cold and ff_hot, CI run of 074c6cd) trim within 0.355 mV and give
ready within 78.5 µs of vdd reaching 1.08 V. From the 50 µs case the first decision still comes
after vdd has reached 1.08 V on ramps of up to 63 µs at ff_hot, a figure derived from that case
and not run itself (the datasheet gives the derivation). A supply that rises more slowly should
drive en from its own power-good signal.
The trim search is synthesisable SystemVerilog with the kit's clock gate, routed through the
kit's OpenROAD flow, and its routed netlist runs at transistor level as the kit's cells. A
real-number SystemVerilog model of the channel, whose parameters come from block runs at each
corner, runs the search in Icarus.

## Block diagram

```
        +--SR0-- Rf0 80 kOhm rhigh || Cf0 8 pF cmim ----------------------------+   rng = 0
        +--SR1-- Rf1 400 kOhm (5 x Rf0) || Cf1 1.6 pF --------------------------+   rng = 1
        |  (range switches at the summing node, top plates on that side)        |
 iin ---+---S1---+--- amp_n ---+                                               |
 (sense |        |             |   +---------------------+                    |
  sinks S5       S2            +---| inn                 |                    |
  0-5uA) |       |                 |  ota_core: Miller   |-- out ---+----------+
        vref    vref    vref ------| inp  OTA + trim DAC |          |
                                   +---------------------+          +--S3-- vref
 S4: out to amp_n (follower preset)   ^ vbp vbd    ^ t[5:0] cal     +--> latch (out vs vref) -- q --+
 bias (iref 500 nA, start-up boost) --+            |                                                |
 poweron (clear at power-up) ----------------------+---- sar: cal fol rst lclk t[5:0] ready <-------+
                                                     (clear, clk, en in)
```

| block | file | ports |
|---|---|---|
| OTA core and trim DAC (drawn) | spice/ota_core.spice, layout/ota_core.py | `ota_core vdd vss inp inn out vbp vbd cal t5 t4 t3 t2 t1 t0` |
| bias mirror with start-up boost (drawn) | spice/bias.spice, layout/bias.py | `bias vdd vss iref vbp vbd` |
| calibration switches S1 to S5 (drawn) | spice/calsw.spice, layout/calsw.py | `calsw vdd vss iin amp_n vref out cal fol rst` |
| StrongARM latch, NOR set-reset latch (drawn) | spice/latch.spice, layout/latch.py | `latch vdd vss inp inn clk q` |
| feedback network, two ranges and their switches (drawn) | spice/feedback.spice, layout/feedback.py | `feedback vdd vss out iin rng` |
| power-on clear of the search, a supply level detector (drawn) | spice/poweron.spice, layout/poweron.py | `poweron vdd vss clear` |
| analog top, no source (drawn) | spice/astartrim_analog.spice, layout/astartrim_analog.py | `astartrim_analog vdd vss iref vref iin out cal fol rst lclk t5 t4 t3 t2 t1 t0 q rng clear` |
| trim search, with its clock gate | rtl/astartrim_sar.sv | `clk en cmp clear` in, `cal fol rst lclk t[5:0] ready` out |
| trim search, routed | flow/ (ORFS script), flow/astartrim_sar_gates.spice (generated) | as the RTL, plus `vdd vss` in SPICE |
| channel model | model/astartrim_model.sv | `clk en rng` and `iin` (real) in, `out` (real), `ready`, `code[5:0]` out |
| margin tool | tools/margin/margin.tcl | `saves`, `report` |
| own rule script (LU.b, wide-line spacing) | layout/rules.py | GDS and cell in, verdict out |
| drawing helpers shared by the block scripts | layout/wiring.py | PCells, taps, rows, tracks and trunks |
| the top's size, stray across Rf and couplings from the search's lines | layout/couplings.py | the top's extraction in, a report out |

The design notes are in doc/design.md, the layout in doc/layout.md, the design review's
findings and their tests in doc/design_review.rst, the failures met in doc/failures.md, the
attempts at unmet rows in doc/attempts/, the trim sweep in doc/trimsweep.md and the crossings of
the corner ranges in doc/crossings.md, the channel model in doc/model.md, the routed search at
transistor level in doc/gate_level.md and the datasheet in doc/datasheet.md.

## Results

The configurations table and the per-corner table come from CI on a clean clone of 050f936
(`bash .ci/run`, that is `make test`, then `make`, which runs the channel's configuration with
the routed search's and each drawn block's beside it), at the corner named, but for two benches
rerun after it: the model bench timed out there at ss_cold and ss_hot (its op decks fell back to a
slow transient op with the level-detecting clear) and the margins bench gave no value at ss_cold,
both fixed in f2d2685 and 58b1db6 and rerun alone (`signoff sim -j 5 signoff/astartrim.toml
model`, `... margins`). That run ended SIGNOFF FAIL on model_agreement for that reason; no whole
run of the final tree was made here. The rows tables further down are from CI on 8935e39 unless
a row names another run. The "source" column says what was
simulated. "extracted" means the drawn analog top's flat extraction (Magic, capacitance only):
the six drawn blocks and the wires between them. "blocks extracted" means a deck that builds its
own top from the six blocks' extractions (loop, dac, offset, biasstart, the trim sweep, the
model's block runs), without the top's wires. The search runs as RTL in co-simulation in every
channel bench, with the power-on clear from the analog top. Its routed netlist runs at transistor
level alone in CI (idle_gates) and in the whole startup deck outside CI (doc/gate_level.md). The
channel's verdict is meant to be SIGNOFF OPEN, not a sign-off: all that fails is in
signoff/pending.

Each drawn block's own configuration, same run (doc/layout.md gives their floorplans and
matching):

| configuration | area | DRC, LVS | own row, worst | verdict |
|---|---|---|---|---|
| ota_core | 125,100 µm² (209.3 × 597.6 µm) | clean, match | core_dc_gain 57.46 dB (ff_hot, at least 54) | SIGNOFF PASS |
| bias | 7,872 µm² (115.1 × 68.4 µm) | clean, match | bias_block_start 0.302 % (ss_cold, at most 2) | SIGNOFF PASS |
| calsw | 7,235 µm² (95.6 × 75.6 µm) | clean, match | calsw_block_s1 2.094 kΩ (ss_cold, at most 5) | SIGNOFF PASS |
| latch | 4,955 µm² (76.5 × 64.8 µm) | clean, match | latch_block_decisions 0 wrong (three corners) | SIGNOFF PASS |
| feedback | 12,752 µm² (149.4 × 85.3 µm) | clean, match | feedback_block_rf 0.060 % (tt, at most 1) | SIGNOFF PASS |
| poweron | 9,958 µm² (120.6 × 82.5 µm) | clean, match | poweron_rise_level 0.803 to 0.995 V (0.75 to 1.05), poweron_fall_level 0.634 V (ss_cold, at least 0.6), poweron_release 0.253 to 0.682 µs, poweron_idle 6.08 nA (ff_hot, at most 10), holds 6.8 % (ff_cold, at most 10) | SIGNOFF PASS |
| astartrim_analog, the top | 219,362 µm² (357.5 × 613.6 µm, aspect 1.72) | clean, match | top_block_bandwidth 158.35 kHz (ss_cold, at least 150) | SIGNOFF PASS |
| astartrim_gates, the routed search as kit cells at transistor level | (the flow's layout) | (not checked here) | logic_idle_current 0.0492 µA (tt, at most 0.1; CI run of 074c6cd) | SIGNOFF PASS (CI run of 074c6cd) |

![The analog top](doc/astartrim_analog_layout.png)

Rows of the specification, range 0 (`rng` = 0, 80 kΩ, 0 to 5 µA) unless named:

| row (specification) | limit | worst | where | bench | source | status |
|---|---|---|---|---|---|---|
| dc_gain, over out 0.35 to 0.75 V and input 0 to 5 µA | ≥ 54 dB | 57.46 dB | ff_hot | gain | extracted | met |
| phase_margin, at 0 and 5 µA | ≥ 55° | 65.2° | ff_hot | loop | blocks extracted | met |
| bandwidth, at 0, 2.5 and 5 µA | ≥ 150 kHz | 158.4 kHz | ss_cold | tz | extracted | met |
| trimmed_error, 20 mismatch seeds a corner | ≤ 1 mV | 0.357 mV | ff_hot, sample 17 | channel | extracted, RTL search | met |
| ready_time, from a ramped start | ≤ 80 µs | 77.45 µs | every corner | startup | extracted, RTL search | met |
| input_noise at 10 kHz, 0 and 5 µA | ≤ 2 pA/√Hz | 1.165 pA/√Hz | ff_hot | noise | extracted | met |
| supply_current, tt, zero input after ready, iref included | ≤ 19 µA | 17.77 µA | tt | startup | extracted, RTL search (the logic draws nothing here, see below) | met |
| transfer_tt, out at 5 µA | 0.746 to 0.754 V | 0.7497 V | tt | startup | extracted, RTL search | met |
| transfer_error, at 2.5 µA | ≤ 2 mV | 0.381 mV | ss_cold | startup | extracted, RTL search | met |
| follower_phase_margin | ≥ 45° | 55.1° | ff_hot | loop | blocks extracted | met |
| model_agreement, settled outputs after a full-scale step, each range | ≤ 5 mV | 0.362 mV | ss_cold | model | model against extracted, RTL search | met |
| logic_bench, failures | 0 | 0 | 22 offsets | logic | model, RTL search (Icarus) | met |
| flow_setup_slack, slow and fast, 5 % derate (CI run of aa1ea03) | ≥ 0 ns | 198.42 ns | slow | flow | routed netlist (OpenSTA) | met |
| flow_hold_slack (CI run of aa1ea03) | ≥ 0 ns | 0.127 ns | fast | flow | routed netlist (OpenSTA) | met |
| flow_violations, routing DRC | 0 | 0 | | flow | routed layout | met |
| transfer_r1_tt, range 1, out at 1 µA | 0.746 to 0.754 V | 0.7495 V | tt | startup at rng = 1 | extracted, RTL search | met |
| transfer_r1_error, range 1, at 0.5 µA | ≤ 2 mV | 0.391 mV | ff_hot | startup at rng = 1 | extracted, RTL search | met |
| phase_margin_r1, range 1, at 0 and 1 µA | ≥ 55° | 68.6° | ff_hot | loop at rng = 1 | blocks extracted | met |
| follower_phase_margin_r1, range 1 | ≥ 45° | 70.0° | ff_hot | loop at rng = 1 | blocks extracted | met |
| top_block_bandwidth, each range at zero input | ≥ 150 kHz | 158.4 kHz | ss_cold, range 0 | top (the top's configuration) | the top extracted alone | met |
| dc_gain_stretch (stretch) | ≥ 62 dB | 57.46 dB | ff_hot | gain | extracted | missed, gates nothing |
| settling to 0.1 % of a 5 µA step (stretch) | ≤ 20 µs | 6.99 µs | ss_cold | step | extracted | met |

The routed search (flow bench, ORFS on ihp-sg13g2, CI run of aa1ea03): 197 cells (24 flops and
the kit's clock gate sg13g2_lgcp_1), about 2,783 µm² of cells, 0 routing violations. Under the
kit's cell models in Icarus it matches the RTL output for output (row gates_logic). At
transistor level alone (idle_gates at tt, `signoff sim` of its deck as committed, run B of
doc/gate_level.md) it draws 0.049 µA after ready with its clock gated (row logic_idle_current,
≤ 0.1 µA, met).

Supply with the logic on transistors: the whole startup deck with the routed search as kit cells
and the level-detecting clear ran once on the present netlist, at tt, outside CI (`make
gates-startup`, reltol 3e-4, 81 minutes on a machine loaded about twice over): ready 77.451 µs,
17.818 µA after ready, 0.264 mV at 2.5 µA, 0.7498 V at 5 µA (doc/gate_level.md). In CI the supply_current row runs the RTL, which
draws nothing, and row logic_idle_current holds the logic's share.

Per corner, same run, range 0 / range 1 where the bench runs in both:

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| gain.dc_gain_db, least | 64.53 / 70.79 | 66.45 / 71.61 | 57.80 / 63.77 | 65.71 / 72.87 | 57.46 / 68.75 |
| loop.pm_deg, least of 0 and full scale | 87.2 / 85.9 | 89.2 / 96.1 | 86.4 / 84.5 | 83.2 / 85.1 | 65.2 / 68.6 |
| loop.pm_follower_deg | 67.7 / 84.7 | 75.8 / 81.6 | 68.4 / 85.2 | 64.1 / 77.9 | 55.1 / 70.0 |
| tz.bw_khz, least | 259.1 / 287.2 | 158.3 / 170.0 | 216.3 / 238.2 | 330.2 / 369.9 | 483.3 / 530.5 |
| noise.in_pa at 10 kHz, worst (limit 2 / 0.4) | 0.755 / 0.240 | 0.512 / 0.170 | 0.801 / 0.253 | 0.708 / 0.225 | 1.166 / 0.343 |
| channel.error_mv, worst of 20 / of 3 | 0.262 / 0.204 | 0.263 / 0.326 | 0.344 / | 0.284 / | 0.347 / 0.463 |
| startup.ready_us | 77.45 / 77.45 | 77.45 / 77.45 | 77.45 / 77.45 | 77.45 / 77.45 | 77.45 / 77.45 |
| startup.mid_error_mv, half scale | 0.264 / 0.204 | 0.381 / 0.324 | 0.163 / 0.063 | 0.213 / 0.167 | 0.129 / 0.391 |
| startup.fs_out_v, full scale | 0.7497 / 0.7495 | 0.9318 / 0.9309 | 0.7870 / 0.7864 | 0.6992 / 0.6990 | 0.6126 / 0.6118 |
| startup.idd_ua | 17.77 / 17.77 | 17.68 / 17.68 | 17.69 / 17.69 | 17.89 / 17.89 | 18.03 / 18.03 |
| step.settle_us, worst edge (stretch) | 4.32 / 3.27 | 6.99 / 6.33 | 5.20 / 3.98 | 3.39 / 2.53 | 2.47 / 2.23 |
| model.step_error_mv, worst of both ranges (model bench on f2d2685) | 0.139 | 0.311 | 0.140 | 0.062 | 0.031 |
| margins.sat_margin_mv (margins bench on 58b1db6) | −15.2 | 26.6 | −57.3 | 28.0 | −113.3 |

Range 1's own rows and cases, same run:

| row | limit | figure | corners | bench |
|---|---|---|---|---|
| dc_gain_r1, out 0.35 to 0.75 V, input 0 to 1 µA | ≥ 54 dB | 63.77 dB (ss_hot) | every corner | gain at rng = 1 |
| bandwidth_r1, at 0, 0.5 and 1 µA | ≥ 150 kHz | 170.0 kHz (ss_cold) | every corner | tz at rng = 1 |
| input_noise_r1, 10 kHz, 0 and 1 µA | ≤ 0.4 pA/√Hz | 0.343 pA/√Hz (ff_hot) | every corner | noise at rng = 1 |
| trimmed_error_r1, 3 mismatch seeds | ≤ 1 mV | 0.379 mV (tt, sample 3) | tt, ss_cold, ff_hot | channel at rng = 1 |
| supply_current_r1 | ≤ 19 µA | 17.77 µA | tt | startup at rng = 1 |
| settling_r1, 1 µA step (stretch) | ≤ 20 µs | 6.33 µs (ss_cold) | every corner | step at rng = 1 |
| range_change_settle, rng 1 to 0 and 0 to 1 after ready at 0.5 µA | ≤ 20 µs | 5.68 µs (ss_cold) | tt, ss_cold, ff_hot | channelcases 6 |
| range_change_code | 0 | 0 | tt, ss_cold, ff_hot | channelcases 6 |
| range_change_during_cal, rng 0 to 1 in bit 0's integration | ≤ 1 mV | 0.475 mV (ff_hot) | tt, ss_cold, ff_hot | channelcases 6 |
| input_during_cal_r1, search in range 1 with 1 µA held | ≤ 1 mV | 0.475 mV (ff_hot) | tt, ss_cold, ff_hot | channelcases 7 |
| overload_recovery_r1, 0.5, 5, 0.5 µA in range 1 | ≤ 20 µs | 8.63 µs (ss_cold) | tt, ss_cold, ff_hot | channelcases 7 |
| overload_code_r1 | 0 | 0 | tt, ss_cold, ff_hot | channelcases 7 |

In the overload the summing node falls to −0.257, −0.393 and −0.001 V (tt, ss_cold, ff_hot) and
vref supplies at most 0.30, 0.29 and 0.33 µA (channelcases 7). There is no clamp: recovery holds
the 20 µs with margin.

The project's other rows, same run:

| row | limit | figure | corners | bench |
|---|---|---|---|---|
| rtl_failures (clock gate: no edge after ready, odd power-up states, the power-on clear) | 0 | 0 | tt | rtl |
| rtl_gated_edges_en_low (gated-clock edges while en is low) | 0 | 0 | tt | rtl |
| gates_current, gates_logic | 0, 0 | 0, 0 | tt | flow |
| logic_idle_current (signoff/astartrim_gates.toml, run B of doc/gate_level.md) | ≤ 0.1 µA | 0.049 µA | tt | idle_gates (routed search as kit cells) |
| range_resistance, each range with its switch | ≤ 1 % | 0.032 %, 0.060 % | tt | feedback |
| dac_lsb, dac_span, dac_dnl, dac_monotonic, dac_cal_shift | 0.45 to 0.55 mV, ≥ 31 mV, ≤ 0.25 LSB, 0, 0.45 to 0.55 LSB | 0.520 mV, 32.74 mV, 0.055 LSB, 0, 0.490 LSB | tt | dac |
| dac_monotonic_mismatch, dac_dnl_mismatch, 20 seeds | 0, ≤ 0.25 LSB | 0, 0.157 LSB | tt, ss_cold, ff_hot | dac |
| offset_sigma, 30 seeds | σ ≤ 2.4 mV | 0.651 mV | tt, ss_cold, ff_hot | offset |
| offset_in_range, 30 seeds | ≥ 0 mV | 12.2 mV | tt, ss_cold, ff_hot | offset |
| latch_offset_sigma, 20 seeds | σ ≤ 5 mV | 2.40 mV | tt, ss_cold, ff_hot | latch_offset |
| latch_decisions at ±1 mV | 0 wrong | 0 | tt | latch |
| bias_start_bit4, bias_start_bit3 | ≤ 2 %, ≤ 1 % | 0.31 %, 0.047 % | tt, ss_cold, ff_hot | biasstart |
| bias_start_idle | ≤ 20 nA | 13.0 nA | tt, ss_cold, ff_hot | biasstart |
| input_during_cal (5, 10, −2 µA through calibration) | ≤ 1 mV | 0.265 mV | tt, ss_cold, ff_hot | channelcases |
| enable_cases_error, enable_cases_ready (en with vdd and the power-on clear, en glitch) | ≤ 1 mV, 76 to 80 µs | 0.264 mV, 77.48 to 78.00 µs | tt, ss_cold, ff_hot | channelcases |
| tied_enable_ready (en tied high or with vdd: 50 ns, 10 µs and 50 µs ramps, a dip to 0.5 V; ready after the clear's fall; CI run of aa1ea03) | 77 to 78.5 µs | 77.04 to 77.97 µs | tt, ss_cold, ff_hot | channelcases 4, 8, 9, 10 |
| tied_enable_ready_supply (the same cases; ready after vdd last reached min(1.08 V, 0.999 vdd); CI run of aa1ea03) | ≤ 80 µs | 78.45 µs (ss_cold, 50 ns ramp) | tt, ss_cold, ff_hot | channelcases 4, 8, 9, 10 |
| tied_enable_error (the 10 µs and 50 µs ramps and the dip; CI run of aa1ea03) | ≤ 1 mV | 0.355 mV (tt, 50 µs ramp) | tt, ss_cold, ff_hot | channelcases 8, 9, 10 |
| tied_enable_first_decision (first strobe after vdd reached min(1.08 V, 0.999 vdd); CI run of aa1ea03) | ≥ 0 µs | 2.60 µs (ff_hot, 50 µs ramp) | tt, ss_cold, ff_hot | channelcases 8, 9 |
| dip_clears_search (ready still low 1 µs after vdd is back; CI run of aa1ea03) | 1 | 1 | tt, ss_cold, ff_hot | channelcases 10 |
| trim_sweep, 10 cases a corner | 0 outside | 0 (worst residual 0.334 mV against ±0.447 at the corner's LSB) | tt, ss_cold, ff_hot | trimsweep |
| saturation_margin | ≥ 0 mV | −113.4 mV (xota.xm4t) | every corner | margins: **unmet, pending** |
| rhigh_thermal_noise, rhigh_flicker_noise | 0.95 to 1.05, ≥ 2 | 1.017, 9.02 | tt | rnoise |
| s1_on_resistance, s3_reset_hold | ≤ 5 kΩ, ≤ 5 mV | 2.09 kΩ, 3.44 mV | ss_cold | calsw |
| break_before_make, fol falling and rising | ≥ 1 ns | 5.24, 5.80 ns | ff_cold | calsw |

Planted faults, each caught in the same run: S3 drawn 1 µm wide (s3_reset_hold fails), the range
switches' gates on each other's driver line (range_resistance fails at 400 %), ready left out of
the search's clear (logic_bench fails), and in the blocks' own configurations the core's Miller
capacitor top plate joined to the out track, one half of the latch's input pair on the wrong
input and the top's amp_n strap on the out track (LVS fails in each). Cf0's plates typed 151.6 µm
grow the feedback block to 349.4 × 185.3 µm. The top places its blocks from their sizes, so the
fault builds (a top of 425.6 × 613.6 µm) and the bandwidth row fails on it (18.0 kHz at ss_cold in
range 0).

The trim sweep needed a second cycle of follower preset in each bit slot on the extracted core
(doc/attempts/trim_sweep_extracted.md), so ready comes at 77.45 µs, where the first cut gave
71.46 µs.

Run time on this machine's 8 cores: CI on a clean clone of 074c6cd took 70.3 minutes (4,217 s)
with nothing else on the machine, against an aim of 30, a target of 45 and a cap of 60. The
channel's spec check alone took 4,063 s, and the routed search at transistor level (idle_gates)
took 32 minutes on one core beside it, started first by make. The same run on 82d5967, whose
tree differs from 074c6cd in documents alone, took 99.4 minutes (5,965 s, the spec check
5,729 s), again with nothing else of ours on the machine, so the machine's own speed moves the
total by about 40 %. In the run of 050f936 (68.9
minutes), run time by bench, summed over its runs (each run's start to its last log line, on a
loaded machine), was: channel 10,755 s (109 runs), channelcases 4,550 s (30), model 3,968 s (5),
dac 3,089 s (61), gain 2,172 s (10), trimsweep 1,923 s (3), startup 1,078 s (10). Neither the
45-minute target nor the 60-minute cap is met. The whole channel runs, the DAC's 66 operating
points a run and the channel cases, which run 99 to 219 µs each, are where time can still come
from.

## Set-up and use

Two commands do all of it on a fresh machine with the tools below (each installs what the
project needs and the machine lacks, through tools/deps.sh):

    make            # the main job: the search for co-simulation, the six blocks and the top drawn and extracted, the save lines, every sign-off run
    make test       # the project's tests: margin tool, rule script, RTL bench and lint

`bash .ci/run` is CI: `make test`, then `make`, and it prints signoff/pending. One bench at one
corner while working: `make saves`, then `signoff sim signoff/astartrim.toml BENCH --corner tt`.
Outside CI: `make crossings` runs the block benches at the crossing corners, `make datasheet`
the datasheet's benches at the five corners (it writes doc/datasheet.md's tables and plots),
`make model-records` the model's long records into doc/model.md, `make flow` and `make gates` the
search through the kit's OpenROAD flow and its SPICE, `make gates-startup` the startup bench with
the routed search at transistor level (about 55 minutes at tt) and `make gates-idle` the routed
search alone, as CI's idle_gates bench.

## Tools

- **signoff**, the project's sign-off command (`signoff help`). It is needed, and its last line
  is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
  failed is listed in signoff/pending with its reason, and the design is not signed off.
- ngspice 45 with XSPICE d_cosim and its Icarus bridge (ivlng), Icarus Verilog 13, Verilator
  (lint), KLayout with the kit's SG13_dev PCells and a Python with the klayout module
  ($PYTHON_EXE), Magic and Netgen (through signoff), OpenROAD and Yosys with
  OpenROAD-flow-scripts in $FLOW_HOME (platform ihp-sg13g2), tclsh 8.6, Python 3, GNU make, and
  the IHP SG13G2 kit under $PDK_ROOT/ihp-sg13g2. `make datasheet` installs matplotlib from PyPI
  into a virtual environment under build/.

## Layout of the repository

- spice/: one block a file, the reason for each size beside the device.
- layout/: one KLayout script a drawn block, their shared helpers (wiring.py), the own rule
  script, the layout pictures' script and the wiring summary of an extraction (capacitance.py).
- rtl/: the trim search. benches/rtl/: its RTL bench (Icarus), run by benches/rtl_sar.sh.
- model/: the channel model. benches/model.sh and benches/model/: its command bench, the bench's
  decks, and the records.
- benches/logic/: the logic bench around the model, and the routed search against its RTL.
- flow/: the search through the kit's OpenROAD flow (run.sh, config.mk, constraint.sdc), the
  script that types its routed netlist into SPICE and the generated astartrim_sar_gates.spice.
- benches/gates/: the routed search as kit cells at transistor level: idle_gates (alone, in CI)
  and the startup bench with it (outside CI). Their configuration is signoff/astartrim_gates.toml.
- benches/datasheet/ and tools/datasheet/: the datasheet's benches, configuration, runner and
  plots (outside CI).
- benches/: plain ngspice decks, one a figure family, and the command benches trimsweep.sh and
  margins.tcl. benches/whole_channel.cir is the whole channel from a ramped start with the search
  in co-simulation, shared by channel, startup, channelcases and the trim sweep. The decks'
  operating-point prints are written by `make saves` into build/saves/ from the extracted blocks.
- tools/margin/: the margin tool and its tests. tests/cases/: the tests' inputs.
  tests/faults/: planted bugs, each a patch that a fault check applies to a copy.
- signoff/: the locked limits files (byte copies of ../shared/lock: astartrim, astartrim_analog,
  astartrim_macro, ota_core, bias, calsw, latch and feedback), astartrim.toml (the channel: cells, benches, the
  project's rows and faults), one configuration a drawn block (ota_core, bias, calsw, latch,
  feedback, poweron), the analog top's (astartrim_analog), the routed search's at transistor level
  (astartrim_gates, row logic_idle_current), pending.
- crossings/: the configuration of the crossing corners and its runner, outside CI.
- doc/: design notes, the review table, failures, attempts, layout, trim sweep, crossings, the
  model, the datasheet, the seven layout pictures (generated by `make png`) and the datasheet's plots
  (generated by `make datasheet`).
