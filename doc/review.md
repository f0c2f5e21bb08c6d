# Design review findings and where each is tested

The design review of the plan (design review, Serious findings) raised R1 to R8. Each has a bench
or a run here, or the issue that brings it. Bench names are those of signoff/astartrim.toml; figures are from the whole sign-off run
(`signoff run signoff/astartrim.toml`) on the schematic netlists;
`signoff sim signoff/astartrim.toml BENCH --corner tt` runs one.

| finding | fix in the design | test | status |
|---|---|---|---|
| R1 output reset left the integrator charged | follower preset (S4) before the S3 reset in every bit slot (rtl/astartrim_sar.sv; spice/calsw.spice) | `trimsweep` (command bench): forced offsets 0.2 mV either side of the boundaries of codes 48, 16, 24 and 37 (boundaries from the core's offset against code with cal = 1, at the same corner), each decided after a large opposite residual; own row trim_sweep (fails = 0) at tt. ss_cold and ff_hot: not run yet (pending `r1_other_corners`) | tt: 0 of 8 outside ±0.415 mV, worst residual 0.083 mV, each pair on both codes |
| R2 latch could not hold its decision | NOR SR latch after the PMOS StrongARM (spice/latch.spice); strobe changed on the falling edge (rtl/astartrim_sar.sv) | `latch`: +-1 mV at 0.35 V common mode, q checked after each strobe and at the end of the reset half; own row latch_decisions (wrong = 0) at tt. `rtl`: strobe width is the clock's high half, six strobes a search. The trim sweep at channel level | tt: 0 wrong of 10, decision 11.1 ns; RTL: 0 failures |
| R3 DC-gain budget added to 53 dB | first stage sized for >= 50 dB at ff_hot with the DAC's conductance (spice/ota_core.spice) | `gain` at every corner over the whole input and output range (row dc_gain) | met on the schematic: least 57.51 dB (ff_hot); the 58 dB design target missed by 0.5 dB (doc/attempts/dc_gain_ff_hot.md) |
| R4 the cal unit was a quarter step | one full unit into D while cal = 1 (spice/ota_core.spice) | `dac`: offset against code, step, range, DNL, monotonicity, cal shift; own rows dac_* at tt | tt: LSB 0.529 mV, span 33.4 mV, DNL 0.041 LSB, monotonic, cal shift 0.461 LSB |
| R5 input current during calibration wrote a false offset | S5 ties iin to vref while cal = 1 (spice/calsw.spice) | whole-channel runs with 5, 10 and -2 uA held during calibration: the next issue (issue 3's list); pending row `r5_input_during_cal` | not run yet |
| R6 the search had no defined start | en low clears every flop asynchronously; out-of-sequence states return to idle (rtl/astartrim_sar.sv) | `rtl`: power-up with en low, en low mid-search, restart, a 0.5 us en glitch mid-calibration, a state forced out of sequence (own row rtl_failures = 0). Whole-channel runs with en rising with vdd and with an en glitch: the next issue; pending row `r6_channel_cases` | RTL part run; channel part not yet |
| R7 phase margin left out Rz's spread and the mirror pole | Rz (rhigh, l 20 µm) set between the ss_cold and ff_hot extremes; mirror pole estimated by hand, about 22 MHz, not simulated (spice/ota_core.spice) | `loop` at 0 and 5 uA at every corner (row phase_margin); the follower preset's loop gain in the same bench (pm_follower_deg, printed) | least PM 57.3° (ss_cold, 0 µA); follower preset 53.9° at ff_hot (no row; architecture target 60° not met) |
| R8 noise budget left out Rf's flicker noise | Rf 2 um wide (spice/feedback.spice) | `noise` at 0 and 5 uA at every corner (row input_noise). `rnoise`: the feedback block's noise against 4kT/R, own rows rhigh_thermal_noise and rhigh_flicker_noise at tt | input_noise worst 1.17 pA/√Hz (ff_hot, 5 µA); rnoise: thermal ratio 1.001, Rf flicker 0.177 pA/√Hz at 10 kHz |
