# astartrim: datasheet

astartrim is a transimpedance channel on IHP SG13G2 for the light-load current monitor of a
power-management chip. A sense mirror sinks 0 to 5 µA from the summing node `iin`, and `out`
rises from 0.35 V to 0.75 V through an 80 kΩ feedback resistor shunted by 8 pF. The amplifier is
a two-stage Miller OTA with a PMOS input pair. At enable the channel opens its loop, nulls its own
input offset with a 6-bit current trim DAC found by a successive-approximation search, closes the
loop and raises `ready`.

Every figure below comes from a simulation that this repository runs, and each table names its
run: the bench, the corners and the command. `make datasheet` runs them all and rewrites the
tables between the generated markers and the plots. Its benches are in `benches/datasheet/` with
their own configuration, outside the sign-off: they print figures and gate nothing. The offset
before trim comes from the sign-off's offset bench, which `make datasheet` runs with 30 mismatch
samples a corner. The trim codes, the sign-off's startup figures and range 1's figures come from
the last whole sign-off run (`make`), whose date the tables give, with the files that changed
since. Supply
current and ready time with the present search come also from the datasheet's own whole-channel
run. The design's reasoning is in the design notes.

![The drawn core, OTA and trim DAC](ota_core_layout.png)

## Pins

| pin | direction | what it carries |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V |
| vss | supply | ground, substrate |
| iref | input | 500 nA bias reference current, sourced into the pin from vdd |
| vref | input | 0.35 V reference: the OTA's non-inverting input, the output reset level and the latch's threshold |
| iin | input | summing node; the sense current is sunk from it |
| out | output | vref + Rf · i(iin), 0.35 to 0.75 V over 0 to 5 µA (range 0) or 0 to 1 µA (range 1) |
| clk | input | 1 MHz clock of the trim search |
| en | input | high starts the search; low clears it and leaves the loop closed at the untrimmed mid code 100000. It may rise with vdd or be tied high on supply ramps from 0 of up to 63 µs (derived from the 50 µs case), and ready then comes within 80 µs of vdd reaching 1.08 V (Power-on clear below); a slower supply should drive en from its own power-good signal |
| ready | output | high once the trim code is kept and the loop has settled |
| rng | input | static CMOS level: 0 selects range 0 (80 kΩ, 0 to 5 µA), 1 selects range 1 (400 kΩ, 0 to 1 µA); it may change at any time after `ready` with no new search |

Between the analog top and the search, inside the IP: `cal`, `fol`, `rst`, `lclk`, `t[5:0]` from
the search, `q` from the latch back to it, and `clear` from the analog top's power-on clear. clear
is high from the first tens of millivolts of vdd until vdd passes a rising level, falls 0.25 to
0.68 µs after a 50 ns ramp, and rises again once vdd falls below a falling level (Power-on clear
below). The search starts from whichever comes last, en's rise or the clear's fall, and ready
comes 77 cycles after it.

## Operating conditions

| item | value |
|---|---|
| supply | 1.08 to 1.32 V, 1.20 V typical |
| temperature | −40 to 85 °C |
| vref | 0.35 V |
| iref | 500 nA |
| clock | 1 MHz |
| input | 0 to 5 µA sunk from `iin` in range 0, 0 to 1 µA in range 1 |
| source impedance | 10 MΩ in parallel with 2 pF to vref (every bench) |
| load on out | none beyond the latch and the feedback network (every bench) |

The five corners are the specification's:

| corner | MOS | vdd | temp | rhigh, cmim | Rf |
|---|---|---|---|---|---|
| tt | tt | 1.20 V | 27 °C | typical | 80 kΩ |
| ss_cold | ss | 1.08 V | −40 °C | wcs | about 116 kΩ |
| ss_hot | ss | 1.08 V | 85 °C | wcs | about 87 kΩ |
| ff_cold | ff | 1.32 V | −40 °C | bcs | about 70 kΩ |
| ff_hot | ff | 1.32 V | 85 °C | bcs | about 52 kΩ |

## Power-on clear

The clear's levels on the drawn block's extraction, from its own configuration in CI's run of
050f936 (`signoff run signoff/poweron.toml`, SIGNOFF PASS). A level is vdd where clear crosses
half of vdd on a 1 ms ramp.

| figure | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| rising level | V | 0.956 | 0.985 | 0.889 | 0.995 | 0.803 |
| falling level | V | 0.876 | 0.634 | 0.813 | 0.794 | 0.692 |
| release after a 50 ns ramp | µs | 0.406 | 0.556 | 0.682 | 0.253 | 0.351 |
| supply current once released | nA | 0.39 | 0.12 | 0.47 | 0.69 | 6.08 |

Mismatch spreads the rising level by σ 32 mV at ss_cold (40 samples, 0.931 to 1.062 V), and
1.08 V, the lowest supply, lies about 3σ above the corner's level, so a part beyond 3σ keeps the
search cleared at 1.08 V (design notes, Power-on clear).

With en tied high the search starts at the clear's fall and takes 77 cycles, so ready comes
within 80 µs of vdd reaching 1.08 V (0.999 vdd at ss). Its first decision comes about 12 µs after
the clear's fall. The figures below are channelcases cases 4, 8, 9 and 10 (whole channel on the
drawn top, the search's RTL), from a clean-clone CI run of aa1ea03 (`bash .ci/run`). From case 9
(a 50 µs ramp) the longest ramp from 0 whose first decision still comes after vdd has reached
1.08 V is 50 µs · d / (d − m), d the first decision after the clear's fall and m its margin on the
50 µs ramp.

| figure | unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| ready after vdd reached 1.08 V, 50 ns ramp with en (case 4) | µs | 77.46 | 78.45 | 77.47 |
| the same, 10 µs ramp (case 8) | µs | 77.50 | 77.52 | 76.32 |
| the same, 50 µs ramp (case 9) | µs | 72.50 | 73.55 | 67.60 |
| the same after a dip to 0.5 V (case 10) | µs | 77.68 | 77.51 | 77.80 |
| ready after the clear's fall, the four cases | µs | 77.05 to 77.97 | 77.04 to 77.95 | 77.16 to 77.78 |
| first decision after the clear's fall, d | µs | 12.05 | 12.04 | 12.36 |
| its margin on the 50 µs ramp, m | µs | 7.50 | 8.56 | 2.60 |
| slowest ramp | µs | 132 | 173 | 63 |
| error after trim, the four cases, worst | mV | 0.355 | 0.264 | 0.201 |

en tied high therefore supports supply ramps from 0 of up to 63 µs (ff_hot, where the rising
level is lowest). On the 50 µs ramp at tt bit 5's integration began while vref and iref were
still rising, and the bit came out 0, so the code is 31 (0.355 mV) where the other cases give 32
(0.162 mV). A supply that rises more slowly should drive en from its own power-good signal.
`make datasheet` writes the same tables into the generated part below from the last whole run; it
was not rerun on this tree.

## How the figures are taken

- The closed channel runs with the loop closed (`cal` = `fol` = `rst` = 0) and the trim code held
  at the mid code 100000. The generated tables below have the drawn core from its extraction and
  the other blocks from their schematics; the benches now hold the drawn top's extraction, and
  `make datasheet` reruns them on it.
- DC gain and swing follow the measures of the PyOPUS Miller opamp example ("A closer look at
  analyses and performance measures"): a closed-loop DC sweep of the
  sense current from −7.95 to 24.05 µA in 0.1 µA steps, the gain being the derivative of `out`
  over the derivative of the OTA's own input difference, vref − v(inn). The swing is the output
  range where that gain stays above half its peak. The sweep runs at tightened tolerances, since
  the input difference moves by microvolts a step. The least gain over 0.35 to 0.75 V is taken at
  the sweep's points inside that range; the sign-off's gain bench takes it from AC points every
  0.5 µA from 0 to 5 µA, and at 0.75 V where 5 µA falls short of it.
- CMRR and PSRR are the open-loop differential gain over the open-loop gain from the common mode,
  vdd or vss, at 1 Hz. They are taken in the closed channel: a source in series with each OTA
  input (both driven together) gives the common mode, and in every copy the open-loop gain of the
  excitation is v(out) + Ad · v(inn), Ad from the copy driven by the sense current.
- Noise is ngspice's `.noise` of the closed channel with the sense current as input. Each noise
  source's density at 1 kHz is summed in quadrature by device group and divided by the
  transimpedance. The bench fails if the groups do not add up to the total within 1 %. On the
  extraction each input device is its twelve drawn fingers, found by their gate net.
- Slew and settling come from a 0 to 5 µA step and back. Slew is the steepest slope of `out`.
  A 5 µA step asks about 5 µA / Cf, 0.6 V/µs, of the output, under the OTA's own slew rate
  (tail current over Cc, 4 µA / 3 pF, 1.3 V/µs). The figure is therefore the response of the
  feedback network and the loop, not a slew limit.
- S3's current from vref is taken in a whole-channel run from a ramped start with the search's
  RTL in co-simulation, through an ammeter between vref and the calibration switches' vref pin.
  That pin serves S2, S3 and S5. At zero input S2 and S5 carry only switching charge, so while
  `rst` is high the current is S3's, apart from S2's closing charge at the same edge. Over the
  whole calibration the pin's figures hold all three switches.

## Figures

<!-- Generated by make datasheet (tools/datasheet/run.py) from the runs it names: do not edit below. -->

Every run here: the drawn core from its extraction, the other blocks from their schematics, one run a corner, no mismatch unless a table says so. Columns are the specification's five corners.

### Transfer and DC gain

**Closed-loop DC sweep of the sense current, gain = d out / d (inp - inn)** (bench swing, `signoff sim benches/datasheet/astartrim_datasheet.toml swing --corner C`)

| figure | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| peak gain | dB | 65.54 | 68.09 | 63.07 | 66.57 | 61.75 |
| least gain, out 0.35 to 0.75 V | dB | 64.57 | 66.66 | 57.97 | 65.74 | 57.62 |
| swing, gain above half its peak: from | V | 0.202 | 0.193 | 0.337 | 0.172 | 0.217 |
| swing: to | V | 1.049 | 0.972 | 0.948 | 1.002 | 0.772 |
| swing: width | V | 0.847 | 0.779 | 0.611 | 0.830 | 0.555 |
| input at the top of the swing (fold-back beyond) | µA | 9.75 | 6.05 | 7.85 | 10.85 | 11.25 |

**Transimpedance** (bench tz, `signoff sim benches/datasheet/astartrim_datasheet.toml tz --corner C`)

| figure | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| transimpedance at 10 Hz, 0 µA | kΩ | 79.93 | 116.25 | 87.21 | 69.78 | 52.38 |
| −3 dB bandwidth, 0 µA | kHz | 258.9 | 158.2 | 215.9 | 330.5 | 482.0 |
| −3 dB bandwidth, 2.5 µA | kHz | 259.8 | 158.2 | 216.8 | 331.6 | 492.3 |
| −3 dB bandwidth, 5 µA | kHz | 261.9 | 158.5 | 218.8 | 334.2 | 515.6 |
| peaking above the 10 Hz value, 0 µA | dB | -0.000 | -0.000 | -0.000 | 0.000 | 0.000 |
| peaking above the 10 Hz value, 5 µA | dB | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |

**Loop gain, broken at the OTA output (two injections)** (bench loop, `signoff sim benches/datasheet/astartrim_datasheet.toml loop --corner C`)

| figure | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| loop gain at 10 Hz, 0 µA | dB | 73.26 | 73.30 | 66.03 | 75.65 | 72.36 |
| crossover, 0 µA | MHz | 2.26 | 3.31 | 1.66 | 3.12 | 1.75 |
| phase margin, 0 µA | ° | 93.0 | 98.3 | 91.3 | 89.8 | 73.9 |
| loop gain at 10 Hz, 5 µA | dB | 78.11 | 74.21 | 75.17 | 79.68 | 77.25 |
| crossover, 5 µA | MHz | 2.34 | 4.28 | 1.71 | 3.16 | 1.69 |
| phase margin, 5 µA | ° | 89.6 | 88.2 | 88.7 | 85.6 | 67.3 |

### Slew and settling

**0 to 5 µA step at 20 µs and back at 60 µs, 10 ns edges** (bench step, `signoff sim benches/datasheet/astartrim_datasheet.toml step --corner C`)

| figure | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| output step | V | 0.3997 | 0.5813 | 0.4363 | 0.3489 | 0.2619 |
| steepest slope, rising | V/µs | 0.562 | 0.636 | 0.493 | 0.653 | 0.623 |
| steepest slope, falling | V/µs | 0.678 | 0.811 | 0.566 | 0.795 | 0.648 |
| 10 to 90 %, rising | µs | 1.346 | 2.204 | 1.615 | 1.054 | 0.728 |
| 90 to 10 %, falling | µs | 1.354 | 2.209 | 1.626 | 1.061 | 0.741 |
| overshoot, rising | % | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| overshoot, falling | % | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| settling to 0.1 %, rising | µs | 4.33 | 7.01 | 5.21 | 3.39 | 2.48 |
| settling to 0.1 %, falling | µs | 4.33 | 7.01 | 5.21 | 3.39 | 2.48 |

### Noise

**Input-referred current noise at 1 kHz by device, zero input (ngspice's per-device .noise contributions, summed in quadrature by group)** (bench noise, `signoff sim benches/datasheet/astartrim_datasheet.toml noise --corner C`)

| figure | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| total | pA/√Hz | 1.365 | 0.859 | 1.422 | 1.317 | 2.199 |
| input device M1 (inp, on vref) | pA/√Hz | 0.546 | 0.334 | 0.576 | 0.519 | 0.897 |
| input device M2 (inn) | pA/√Hz | 0.542 | 0.330 | 0.572 | 0.514 | 0.892 |
| feedback resistor Rf | pA/√Hz | 0.455 | 0.333 | 0.476 | 0.430 | 0.615 |
| trim DAC (units and steering switches) | pA/√Hz | 0.125 | 0.068 | 0.134 | 0.116 | 0.231 |
| first-stage mirror bottoms | pA/√Hz | 1.020 | 0.630 | 1.048 | 0.999 | 1.650 |
| first-stage cascodes and their bias | pA/√Hz | 0.019 | 0.011 | 0.022 | 0.018 | 0.055 |
| tail | pA/√Hz | 0.004 | 0.004 | 0.001 | 0.006 | 0.036 |
| rest of the OTA (second stage, Rz, drivers) | pA/√Hz | 0.045 | 0.027 | 0.094 | 0.035 | 0.260 |
| bias cell | pA/√Hz | 0.051 | 0.034 | 0.072 | 0.048 | 0.068 |
| calibration switches | pA/√Hz | 0.046 | 0.046 | 0.068 | 0.036 | 0.064 |
| the bench's 10 MΩ source resistor | pA/√Hz | 0.041 | 0.036 | 0.044 | 0.036 | 0.044 |
| latch and the rest | pA/√Hz | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| total at 10 kHz | pA/√Hz | 0.733 | 0.475 | 0.778 | 0.687 | 1.156 |

**Input-referred current noise at 1 kHz by device, 5 µA input (ngspice's per-device .noise contributions, summed in quadrature by group)** (bench noise, `signoff sim benches/datasheet/astartrim_datasheet.toml noise --corner C`)

| figure | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| total | pA/√Hz | 1.454 | 0.995 | 1.506 | 1.410 | 2.255 |
| input device M1 (inp, on vref) | pA/√Hz | 0.545 | 0.333 | 0.575 | 0.517 | 0.895 |
| input device M2 (inn) | pA/√Hz | 0.542 | 0.330 | 0.572 | 0.514 | 0.892 |
| feedback resistor Rf | pA/√Hz | 0.680 | 0.605 | 0.694 | 0.663 | 0.796 |
| trim DAC (units and steering switches) | pA/√Hz | 0.125 | 0.068 | 0.134 | 0.116 | 0.231 |
| first-stage mirror bottoms | pA/√Hz | 1.019 | 0.629 | 1.047 | 0.998 | 1.649 |
| first-stage cascodes and their bias | pA/√Hz | 0.020 | 0.011 | 0.022 | 0.018 | 0.056 |
| tail | pA/√Hz | 0.003 | 0.003 | 0.002 | 0.004 | 0.038 |
| rest of the OTA (second stage, Rz, drivers) | pA/√Hz | 0.039 | 0.020 | 0.062 | 0.030 | 0.260 |
| bias cell | pA/√Hz | 0.050 | 0.031 | 0.055 | 0.048 | 0.069 |
| calibration switches | pA/√Hz | 0.046 | 0.046 | 0.068 | 0.036 | 0.064 |
| the bench's 10 MΩ source resistor | pA/√Hz | 0.041 | 0.036 | 0.044 | 0.036 | 0.044 |
| latch and the rest | pA/√Hz | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| total at 10 kHz | pA/√Hz | 0.754 | 0.507 | 0.797 | 0.709 | 1.169 |

### Rejection

**Open-loop gains at 1 Hz, taken in the closed channel** (bench rejection, `signoff sim benches/datasheet/astartrim_datasheet.toml rejection --corner C`)

| figure | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| differential gain, 0 µA | dB | 64.53 | 66.60 | 57.80 | 66.19 | 61.06 |
| CMRR, 0 µA | dB | 57.69 | 55.59 | 48.16 | 60.31 | 58.95 |
| PSRR to vdd, 0 µA | dB | 79.77 | 77.72 | 65.42 | 85.05 | 80.88 |
| PSRR to vss, 0 µA | dB | 55.81 | 53.97 | 46.14 | 58.54 | 56.74 |
| differential gain, 5 µA | dB | 65.18 | 66.48 | 62.98 | 66.04 | 61.20 |
| CMRR, 5 µA | dB | 63.92 | 61.84 | 60.68 | 65.57 | 66.15 |
| PSRR to vdd, 5 µA | dB | 97.12 | 84.43 | 88.09 | 99.70 | 98.39 |
| PSRR to vss, 5 µA | dB | 62.27 | 60.56 | 58.92 | 63.91 | 63.92 |
| closed channel: out per volt on vdd, 0 µA | dB | -79.04 | -77.45 | -65.29 | -81.77 | -77.66 |
| closed channel: out per volt on vss, 0 µA | dB | -55.76 | -53.87 | -46.07 | -58.53 | -56.75 |

### Supply current and ready time

**Whole channel from a ramped start, the search's RTL in co-simulation (it draws no current there), zero input** (bench s3, `signoff sim benches/datasheet/astartrim_datasheet.toml s3 --corner C`)

| figure | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| supply current, 10 to 20 µs after ready, iref included | µA | 17.77 | 17.59 | 17.67 | 17.94 | 18.10 |
| ready after enable | µs | 77.45 | 77.45 | 77.45 | 77.45 | 77.45 |

**The sign-off's startup bench** in the whole sign-off run (`make`, that is `signoff run signoff/astartrim.toml`, of 2026-12-25 17:34 UTC; its inputs match this tree)

| figure | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| supply current after ready, iref included | µA | 17.77 | 17.59 | 17.67 | 17.94 | 18.10 |
| ready after enable | µs | 77.45 | 77.45 | 77.45 | 77.45 | 77.45 |
| summing-node error at 2.5 µA | mV | 0.264 | 0.321 | 0.152 | 0.224 | 0.099 |
| output at 5 µA | V | 0.7495 | 0.9311 | 0.7863 | 0.6988 | 0.6121 |

### Start-up and calibration

**Offset before trim**, OTA input offset at the mid code with the cal unit, as the search sees it, 30 mismatch samples (seeds 1 to 30) at each corner (the sign-off's bench offset, `signoff sim signoff/astartrim.toml offset --corner C --samples 30`)

| figure | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| mean | mV | 0.174 | 0.492 | 0.407 | 0.168 | 0.541 |
| σ | mV | 0.635 | 0.631 | 0.617 | 0.651 | 0.639 |
| least | mV | -1.068 | -0.754 | -0.797 | -1.116 | -0.694 |
| greatest | mV | 1.466 | 1.781 | 1.713 | 1.480 | 1.856 |
| least margin to the DAC's range | mV | 14.345 | 10.917 | 15.633 | 13.148 | 17.352 |

**Current from vref through calibration, from en to ready (positive out of vref)** (bench s3, `signoff sim benches/datasheet/astartrim_datasheet.toml s3 --corner C`, the search's RTL in co-simulation)

| figure | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| calibration, en to ready | µs | 77.45 | 77.45 | 77.45 | 77.45 | 77.45 |
| into the switches' vref pin (S3, S2, S5): peak sourced | µA | 61.3 | 38.3 | 35.7 | 99.8 | 88.0 |
| peak sunk | µA | 55.9 | 39.0 | 35.0 | 95.4 | 87.5 |
| mean | µA | 1.196 | 0.737 | 0.808 | 1.655 | 1.462 |
| mean of its magnitude | µA | 1.386 | 0.967 | 0.985 | 1.862 | 1.730 |
| while rst is high (S3 closed): peak sourced | µA | 20.1 | 18.3 | 13.4 | 34.3 | 19.2 |
| while rst is high: peak sunk | µA | 55.9 | 39.0 | 35.0 | 95.4 | 87.5 |
| while rst is high: mean | µA | 3.075 | 2.563 | 1.957 | 4.758 | 2.724 |
| whole channel from vref: peak sourced | µA | 179.2 | 102.1 | 98.1 | 297.2 | 255.9 |
| peak sunk | µA | 121.2 | 75.7 | 67.2 | 188.7 | 147.3 |
| mean | µA | 1.196 | 0.739 | 0.809 | 1.655 | 1.462 |

**Trim codes** of the channel bench's 20 mismatch seeds a corner, the search's RTL in co-simulation (the whole sign-off run, `make`, that is `signoff run signoff/astartrim.toml`, of 2026-12-25 17:34 UTC; its inputs match this tree)

| corner | least | median | greatest | codes (seed order) | worst error after trim, mV |
|---|---|---|---|---|---|
| tt | 29 | 32 | 34 | 34 31 34 34 31 31 31 31 33 32 30 32 31 33 32 31 29 32 33 33 | 0.322 |
| ss_cold | 30 | 32 | 36 | 35 31 36 36 32 32 32 32 34 33 31 32 32 34 32 31 30 33 34 34 | 0.251 |
| ss_hot | 30 | 32 | 35 | 34 31 34 35 32 31 32 31 34 32 31 32 32 34 32 31 30 32 34 33 | 0.367 |
| ff_cold | 29 | 32 | 35 | 34 31 34 35 31 31 31 31 33 32 30 32 31 33 32 31 29 32 33 33 | 0.300 |
| ff_hot | 30 | 32 | 35 | 34 32 34 35 32 32 32 32 33 33 31 32 32 34 32 32 30 32 33 33 | 0.353 |

<!-- End of the generated tables. -->

## Plots

Drawn by `make datasheet` (tools/datasheet/plots.py) from the runs of the tables above. Above the
top of the swing, where the gain falls steeply, the sweep's derivative scatters (ff_cold near
1.0 V); inside 0.35 to 0.75 V it is smooth at every corner.

![Transimpedance against frequency at zero input, five corners](datasheet_tz.png)

![Loop gain and phase at 0 and 5 µA, five corners](datasheet_loop.png)

![Input-referred current noise at 5 µA, five corners](datasheet_noise.png)

![DC gain against output from the closed-loop sweep, five corners](datasheet_gain.png)

## Layout

Each analog block is drawn from the kit's PCells and signed off in its own configuration (DRC of
the kit's deck clean, LVS match, `signoff run signoff/BLOCK.toml`), and the analog top joins the
six in one drawn cell with its own configuration. Sizes are the bounding boxes that LVS reports.

| block | size | area |
|---|---|---|
| ota_core, OTA and trim DAC | 209.3 × 597.6 µm | 125,100 µm² |
| bias | 115.1 × 68.4 µm | 7,872 µm² |
| calsw, calibration switches | 95.6 × 75.6 µm | 7,235 µm² |
| latch | 76.5 × 64.8 µm | 4,955 µm² |
| feedback, both ranges | 149.4 × 85.3 µm | 12,752 µm² |
| poweron, the search's power-on clear | 120.6 × 82.5 µm | 9,958 µm² |
| analog top, the six placed and joined | 357.5 × 613.6 µm | 219,362 µm² |

The generated tables above predate the drawn top: `make datasheet` reruns them on the
extractions, and was not rerun on this tree. The sign-off's figures on the drawn top are in the
README's results.

![The analog top](astartrim_analog_layout.png)

![bias](bias_layout.png) ![calsw](calsw_layout.png) ![latch](latch_layout.png)

![feedback, Rf0 and Rf1 serpentines below, Cf0 and Cf1 above](feedback_layout.png)

## Special cases

- **Overload.** Above the top of the swing the output stays at its upper limit while the sense
  current pulls `iin`, and the OTA's inverting input through S1, towards and below ground. The
  OTA's input pair then leaves its range and `out` folds back down as the current grows (the
  swing table gives the input where the fold-back starts). The sweep's gain against output is
  drawn only up to that point.
- **Enable low.** The search holds the mid code 100000 with the loop closed and `ready` low. The
  channel then works untrimmed, and with the cal unit off its offset sits half a DAC step (about
  0.26 mV at tt, from the sign-off's dac bench, rows dac_lsb and dac_cal_shift) below the offset
  table's figures, which are taken with the cal unit on.
- **Input during calibration.** S5 ties `iin` to vref while the loop is open, so a sense current
  present at enable flows into vref and the trim is unchanged (sign-off rows input_during_cal and
  input_during_cal_held, bench channelcases).
- **Current into vref.** The reference sees spikes of a few nanoseconds and tens of µA as S3
  closes on each reset cycle and as S2 and S5 switch, and a mean of about a microampere (the
  table above). A reference that drives `vref` must hold it through these spikes, since vref is
  also the OTA's non-inverting input and the latch's threshold.
