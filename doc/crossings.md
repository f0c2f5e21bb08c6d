# Crossings of the ranges

The specification's five corners move supply and temperature together with the process, and
the passives with the transistors. Here we run each block's shortest bench once at four
crossings of those ranges, outside CI. Their figures bind nothing. We record them to see which
block leaves its row where the ranges cross.

| corner | MOS | vdd | temp | rhigh, cap_cmim | Rf (80 kohm drawn) |
|---|---|---|---|---|---|
| ss_hv_cold | ss | 1.32 V | -40 C | wcs | 116.3 kohm |
| ff_lv_hot | ff | 1.08 V | 85 C | bcs | 52.4 kohm |
| tt_pass_wcs | tt | 1.20 V | 27 C | wcs | 100.0 kohm |
| tt_pass_bcs | tt | 1.20 V | 27 C | bcs | 60.0 kohm |

Rf is rnoise's rf_kohm at that corner. Every corner sets vref 0.35 V and iref 500 nA.

## How to run

    make crossings

It runs `signoff sim crossings/astartrim_crossings.toml BENCH --corner NAME` for every bench
and corner, two runs at a time, and writes build/crossings/table.md. A run that fails or prints
no figures shows as "none" in the table and makes the target fail. The configuration holds the
cells, the crossing corners and the benches, and includes no locked file.

We leave out the whole-channel benches (channel, startup, the trim sweep), which take about a
minute a run. The saturated sets of the margin posts leave out the triode device of Rz and the
bias cell's start-up boost and timer.

## What we found

The tables below were made on the schematic netlists, before the core's layout key, with Rz
already as drawn (rhigh l 36 with its PMOS). The configuration now takes the core from its
extraction, as the sign-off does; only the loop run at ss_hv_cold was repeated on it.

- The OTA holds its rows at every crossing. The least DC gain is 56.5 dB at ff_lv_hot (row
  54 dB), and the least bandwidth is 158 kHz at ss_hv_cold (row 150 kHz), where Rf is highest.
- The loop bench first did not run at ss_hv_cold: its op failed ("trouble with node
  xa1.xlat.qbi", the latch's bistable NOR pair). With a nodeset on each copy's latch it runs:
  87.1 to 99.7 degrees and a follower margin of 71.8 degrees, on the extracted core
  (`signoff sim crossings/astartrim_crossings.toml loop --corner ss_hv_cold`). The three other
  crossings give a phase margin of 71 degrees or more and a follower margin of 59.8 degrees or
  more.
- The trim DAC is monotonic with a step error of 0.12 LSB or less everywhere. Its step follows
  absolute temperature as designed (0.41 mV at ss_hv_cold, 0.64 mV at ff_lv_hot), so the tt
  rows on lsb_mv and span_mv read outside their band there. The cal unit's shift is 0.42 LSB at
  ff_lv_hot, under the tt row's 0.45.
- The offset before trim stays inside the DAC's range with 12.3 mV to spare at ss_hv_cold.
- The latch decides right at every crossing (13.4 ns at ff_lv_hot). Its idle current grows to
  19 nA there by leakage.
- The switches hold their rows. Leakage into amp_n reaches 76 pA at ff_lv_hot.
- Typical transistors with the passives at wcs or bcs move only what Rf sets: bandwidth
  185 kHz at wcs and the noise at bcs (0.94 pA/rtHz).
- The saturation margin is -118 mV at ff_lv_hot, on the cascode of the mirror's diode side as
  at ff_hot (pending in the sign-off), and +23 mV at ss_hv_cold, on the bias input's bottom.

## Figures

Written by make crossings (crossings/run.py); each figure as signoff sim printed it,
lo..hi where a bench prints it more than once. Bold: outside a row's limit (stretch rows aside).

### gain

| figure | limit | ss_hv_cold | ff_lv_hot | tt_pass_wcs | tt_pass_bcs |
|---|---|---|---|---|---|
| dc_gain_db | >= 54 (dc_gain); >= 62 stretch (dc_gain_stretch) | 67.605 | 56.482 | 65.734 | 62.136 |
| worst_vov_mv |  | -1635 | -1267.5 | -1400.5 | -1400.5 |
| worst_sat_mv |  | -696.26 | -763.42 | -740.54 | -740.54 |
| sat_margin_mv |  | 23.05 | -118.34 | -28.79 | -28.79 |

### loop

| figure | limit | ss_hv_cold | ff_lv_hot | tt_pass_wcs | tt_pass_bcs |
|---|---|---|---|---|---|
| ugf |  | none | 1.7008e+06..1.7682e+06 | 2.4541e+06..2.9248e+06 | 2.1364e+06..2.2082e+06 |
| ph_ugf |  | none | -109.05..-102.46 | -81.026..-77.737 | -99.945..-94.776 |
| pm_deg | >= 55 (phase_margin) | none | 70.952..77.541 | 98.974..102.26 | 80.055..85.224 |
| ugf_fol |  | none | 1.7195e+06 | 2.0007e+06 | 2.1199e+06 |
| ph_fol |  | none | -120.24 | -105.65 | -116.29 |
| pm_follower_deg | >= 45 (follower_phase_margin) | none | 59.758 | 74.349 | 63.71 |
| worst_vov_mv |  | none | -1267.5 | -1400.5 | -1400.5 |
| worst_sat_mv |  | none | -763.42 | -740.54 | -740.54 |
| sat_margin_mv |  | none | -118.34 | -28.79 | -28.79 |
| run failed at ss_hv_cold | |  |  |  |  |

### tz

| figure | limit | ss_hv_cold | ff_lv_hot | tt_pass_wcs | tt_pass_bcs |
|---|---|---|---|---|---|
| f3db |  | 1.5793e+05..1.5815e+05 | 4.7558e+05..5.0655e+05 | 1.8519e+05..1.8603e+05 | 3.9524e+05..4.0619e+05 |
| bw_khz | >= 150 (bandwidth) | 157.93..158.15 | 475.58..506.55 | 185.19..186.03 | 395.24..406.19 |
| worst_vov_mv |  | -1635 | -1267.5 | -1400.5 | -1400.5 |
| worst_sat_mv |  | -696.26 | -763.42 | -740.54 | -740.54 |
| sat_margin_mv |  | 23.05 | -118.34 | -28.79 | -28.79 |

### noise

| figure | limit | ss_hv_cold | ff_lv_hot | tt_pass_wcs | tt_pass_bcs |
|---|---|---|---|---|---|
| in_pa | <= 2 (input_noise) | 0.47214..0.50464 | 1.1672..1.1802 | 0.61624..0.64078 | 0.92735..0.94364 |
| worst_vov_mv |  | -1635 | -1267.5 | -1400.5 | -1400.5 |
| worst_sat_mv |  | -696.26 | -763.42 | -740.54 | -740.54 |
| sat_margin_mv |  | 23.05 | -118.34 | -28.79 | -28.79 |

### offset

| figure | limit | ss_hv_cold | ff_lv_hot | tt_pass_wcs | tt_pass_bcs |
|---|---|---|---|---|---|
| offset_mv | <= 2.4 (sigma) (offset_sigma) | 0.41944 | 0.73731 | 0.14328 | 0.14322 |
| vos_code0_mv |  | 13.584 | 21.261 | 16.792 | 16.794 |
| vos_code63_mv |  | -12.331 | -19.054 | -15.987 | -15.989 |
| range_margin_mv | >= 0 (offset_in_range) | 12.331 | 19.054 | 15.987 | 15.989 |
| worst_vov_mv |  | -1421.6 | -1267.3 | -1351.9 | -1351.9 |
| worst_sat_mv |  | -716.09 | -726.03 | -732.87 | -732.86 |
| sat_margin_mv |  | 23.05 | -118.3 | -28.71 | -28.7 |

### dac

| figure | limit | ss_hv_cold | ff_lv_hot | tt_pass_wcs | tt_pass_bcs |
|---|---|---|---|---|---|
| lsb_mv | >= 0.45 and <= 0.55 at tt (dac_lsb) | **0.41129** | **0.63885** | 0.51996 | 0.52001 |
| span_mv | >= 31 at tt (dac_span) | **25.912** | 40.247 | 32.758 | 32.761 |
| dnl_lsb | <= 0.25 at tt (dac_dnl); <= 0.25 (dac_dnl_mismatch) | 0.031623 | 0.11904 | 0.053161 | 0.039726 |
| nonmonotonic | <= 0 at tt (dac_monotonic); <= 0 (dac_monotonic_mismatch) | 0 | 0 | 0 | 0 |
| cal_shift_lsb | >= 0.45 and <= 0.55 at tt (dac_cal_shift) | 0.49306 | **0.41637** | 0.49023 | 0.49019 |
| offset_mid_mv |  | 0.21621 | 0.41053 | -0.11161 | -0.11161 |
| gm1_us |  | 66.555 | 46.994 | 53.849 | 53.849 |
| iu_na |  | 13.877 | 15.064 | 14.224 | 14.224 |
| worst_vov_mv |  | -1421.6 | -1267.5 | -1351.9 | -1351.9 |
| worst_sat_mv |  | -716.09 | -726.04 | -732.87 | -732.87 |
| sat_margin_mv |  | 23.05 | -118.34 | -28.79 | -28.79 |

### latch

| figure | limit | ss_hv_cold | ff_lv_hot | tt_pass_wcs | tt_pass_bcs |
|---|---|---|---|---|---|
| wrong | <= 0 at tt (latch_decisions) | 0 | 0 | 0 | 0 |
| wrong_plus |  | 0 | 0 | 0 | 0 |
| wrong_minus |  | 0 | 0 | 0 | 0 |
| decide_ns |  | 8.8 | 13.4 | 11.1 | 11.1 |
| idle_na |  | 0.092489 | 19.088 | 0.45957 | 0.45957 |
| worst_vov_mv |  | -600.38 | -421.4 | -513.44 | -513.44 |
| worst_sat_mv |  | -606.99 | -600.48 | -603.55 | -603.55 |
| sat_margin_mv |  | -606.99 | -600.48 | -603.55 | -603.55 |

### calsw

| figure | limit | ss_hv_cold | ff_lv_hot | tt_pass_wcs | tt_pass_bcs |
|---|---|---|---|---|---|
| ron_s1_kohm | <= 5 (s1_on_resistance) | 0.60931 | 0.99333 | 0.77922 | 0.77922 |
| ron_s3_ohm |  | 98.465 | 164.23 | 126.89 | 126.89 |
| s3_hold_mv | <= 5 (s3_reset_hold) | 0.98465 | 1.6423 | 1.2689 | 1.2689 |
| gap_ns | >= 1 (break_before_make) | 3.08 | 4.59 | 3.84 | 3.84 |
| gap_rise_ns | >= 1 (break_before_make_rise) | 3.02 | 4.64 | 3.99 | 3.99 |
| leak_amp_n_pa |  | 1.4338 | 75.577 | 4.2483 | 4.2483 |
| inj_s3_mv |  | -0.73811 | -0.60437 | -0.66912 | -0.66912 |
| worst_vov_mv |  | -1635.2 | -1163.8 | -1400.5 | -1400.5 |
| worst_sat_mv |  | -696.26 | -763.42 | -740.54 | -740.54 |
| sat_margin_mv |  | -696.26 | -763.42 | -740.54 | -740.54 |

### rnoise

| figure | limit | ss_hv_cold | ff_lv_hot | tt_pass_wcs | tt_pass_bcs |
|---|---|---|---|---|---|
| rf_kohm |  | 116.3 | 52.424 | 99.955 | 60.005 |
| thermal_ratio | >= 0.95 and <= 1.05 at tt (rhigh_thermal_noise) | 1.0011 | 1.0014 | 1.0009 | 1.0015 |
| flicker_pa_10k |  | 0.12357 | 0.26699 | 0.14307 | 0.23428 |
| flicker_ratio_10hz | >= 2 at tt (rhigh_flicker_noise) | 8.6231 | 10.074 | 8.164 | 10.329 |

Command: signoff sim crossings/astartrim_crossings.toml BENCH --corner NAME
