# astartrim: channel model

`model/astartrim_model.sv` is a real-number SystemVerilog model of the channel. It runs with the
trim search's RTL in Icarus (`iverilog -g2012`), so the search sees the channel as it sees the
transistors: a latch decision at each strobe. Its parameters come from block runs at one corner,
made by the command bench `model`, which then puts the model and the transistor channel through
the same 5 µA step (row model_agreement, ≤ 5 mV).

## The model

`astartrim_model` holds the search (`search`, rtl/astartrim_sar.sv) and the analog part
(`analog`, `astartrim_analog_model`). The analog part steps its equations at a fixed step dt.

- Summing node: (Cs + Cf)·dvs/dt = Cf·dout/dt + (out − vs)/Rf + (vref − vs)/Rs − iin − in(t).
- OTA: a voltage source, out = vref + y2. y1 follows A0·(vref + Vos − vn) through the dominant
  pole ωp = 2π·ft/A0, y2 follows y1 through a second pole ωp2. Each pole is stepped exactly for an
  input held over dt (a factor 1 − e^(−ω·dt)); the summing node by a forward step.
- Second pole: placed so that the loop, A(s)·β(s) with β = 1/(1 + Zf/Zs), has the measured phase
  margin at the measured crossover. Where the measured margin is above 90° (the zero of Rz, at
  every corner but ff_hot) there is none.
- Offset: Vos = vos − (code − 32)·lsb + cal·cal_shift·lsb. A set bit lowers it, the cal unit
  raises it by half a step.
- Output limits: y1 is held inside vout_min to vout_max, so the integrator does not wind up.
- Noise: a seeded Gaussian sequence of the input current density, σ = in·√(1/(2·dt)) a step. With
  the loop closed it is sunk at the summing node. In calibration S5 holds the summing node, and
  the same density acts as the OTA's own noise, in·Rf at its input. This overstates it there,
  since Rf's share does not reach the OTA in calibration.
- Latch: at each rise of `lclk`, q = 1 when out − vref is above the latch's offset; q holds
  between strobes.
- Range: `rng` = 1 puts Rf1 and Cf1 in the summing node's equation and the OTA's gain under that
  load, a0_r1, with its pole moved so that ft stays the same. The offset, the DAC and the second
  pole belong to the OTA and do not change. In range 1 the closed loop sinks in_r1 as its noise,
  and in calibration the noise stays range 0's in·Rf, the OTA's own.

Switches as the search drives them:

| cal | fol | rst | switches | model |
|---|---|---|---|---|
| 0 | 0 | 0 | S1 on | vn = vs, loop closed through Rf and Cf |
| 1 | 1 | 0 | S5, S4 on | vs = vref, vn = out (follower preset) |
| 1 | 0 | 1 | S5, S2, S3 on | vs = vn = vref, out held at vref, y1 = y2 = 0 |
| 1 | 0 | 0 | S5, S2 on | vs = vn = vref, out integrates A0·Vos |

Left out: mismatch (the parameters are a corner's), S3's release step and the switches'
charge injection, slew (the tail gives 1.3 V/µs, a 5 µA step asks 0.63 V/µs), the zero of Rz
and the bias's start-up. The search's timing comes from the RTL itself.

## Ports

| port | direction | type | what |
|---|---|---|---|
| clk | in | logic | 1 MHz clock |
| en | in | logic | enable; low clears the search |
| rng | in | logic | range: 1 selects 400 kΩ (0 to 1 µA); an unknown level is taken as range 0 |
| iin | in | real | sense current sunk from the summing node, A |
| out | out | real | output, V |
| ready | out | logic | trim done, loop closed |
| code | out | logic [5:0] | trim code |

A bench reaches the search's slot through `dut.search.STROBE_CYCLE` and the other localparams,
and the parameters through `dut.analog.NAME`.

## Parameters

Real variables whose defaults are rounded from the tt run below. At time zero the model reads `name value` lines from the
file given by `+model_params=FILE` (`#` starts a comment line; an unknown name or an unparsed line
stops the run), then any `+NAME=value` plusarg overrides one, for example `+vos_mv=-3.1` or
`+noise_seed=7`.

| name | unit | default | from (bench model) |
|---|---|---|---|
| vref_v | V | 0.35 | the corner's vref |
| a0_db | dB | 65.2 | closed channel at mid code and 5 µA, v(out)/(vref − v(amp_n)) at 1 Hz: the OTA loaded by Rf |
| ft_hz | Hz | 2.72e6 | loop gain at 10 kHz times 10 kHz over β there: gm1/(2π·Cc) |
| fc_hz | Hz | 2.26e6 | loop crossover, closed channel at zero input (two injections at the OTA output) |
| pm_deg | ° | 93 | phase margin there |
| rf_kohm | kΩ | 80 | feedback cell with 5 µA through it: the chord over 0 to 5 µA |
| cf_pf | pF | 8 | feedback cell: its transadmittance at 100 kHz, the plates' substrate capacitance left out |
| rs_mohm | MΩ | 10 | the sense source |
| cs_pf | pF | 2 | the sense source |
| vos_mv | mV | 0 | core as a follower at mid code, cal = 0 |
| lsb_mv | mV | 0.52 | the same follower, (Vos(0) − Vos(63))/63 |
| cal_shift_lsb | step | 0.49 | the same follower at mid code, Vos(cal = 1) − Vos(cal = 0) |
| vout_min_v, vout_max_v | V | 0.058, 1.126 | core open in its calibration state, ±30 mV at its input, out loaded by Rf and Cf to vref |
| in_pa | pA/√Hz | 0.73 | .noise of the closed channel, input-referred at 10 kHz, zero input |
| a0_r1_db | dB | 73.0 | closed channel in range 1 at mid code and 1 µA, as a0_db: the OTA loaded by Rf1 |
| rf1_kohm | kΩ | 400 | feedback cell in range 1 with 1 µA through it, its switch included |
| cf1_pf | pF | 1.6 | feedback cell in range 1, as cf_pf |
| in_r1_pa | pA/√Hz | 0.3 | .noise of the closed channel in range 1, zero input |
| latch_vos_mv | mV | 0 | written as 0: the corner runs carry no mismatch, and the latch's spread is the latch_offset bench's |
| noise_seed | | 1 | seed of the noise sequence |
| dt_ns | ns | 1 | time step |

Two gains, on purpose. The loop's low-frequency gain (73.3 dB at tt, its pole at 587 Hz) is the
OTA loaded by Rf + Rs, since the loop is broken there. Closed, the summing node is held and Rf
loads the second stage to vref: 65.2 dB. The model's OTA is a source with no output resistance,
so it takes the loaded gain and the unity-gain frequency, which loading does not move; its pole
ft/A0 is 1.5 kHz at tt. The bench prints both (loop_low_db, loop_pole_hz, fp_hz).

## The bench `model`

`benches/model.sh`, a command bench over the five leaf cells, with the core from its
extraction. At each corner it runs the decks in `benches/model/`, each with `$SIGNOFF_HEADER`
and `$SIGNOFF_NETLIST` put in after its title line:

| deck | circuit | figures |
|---|---|---|
| closed | analog top, mid code, sense source, once in each range; feedback cell alone in each range | vref_v, a0_db (0 and 5 µA), a0_r1_db (0 and 1 µA), tz poles, in_pa (0 and 5 µA), in_r1_pa (0 and 1 µA), rf_kohm, cf_pf, rf1_kohm, cf1_pf |
| loop | the channel broken at the OTA output, as the loop bench | loop_low_db, loop_pole_hz, loop at 10 kHz, fc_hz, pm_deg |
| dacsweep | core as a follower; a second core open in calibration | vos_mv, lsb_mv, cal_shift_lsb, vout_min_v, vout_max_v |
| channel | whole channel, RTL in co-simulation, en at 1.05 µs, 0 to 5 µA at 86 µs in 100 ns, back to 0 at 106 µs, range 1 at 107 µs, 0 to 1 µA at 121 µs | ready, code at 81 µs and at the end, out over 81 to 86, 101 to 106, 116 to 121 and 136 to 141 µs |

The step times live once, on the channel deck's `.param` line, and the script hands them to the
model's bench as plusargs. It writes `model_params.txt`, runs the model through the same steps
(`benches/model/tb_step.sv`) and prints every parameter, the checks beside them (fp_hz,
fc_model_hz, loop_low_db, loop_pole_hz, tz_pole_khz against rfcf_pole_khz, tz_pole_r1_khz,
in_pa_5ua, in_r1_pa_1ua, a0_db_0ua), the codes, and zero_error_mv and step_error_mv once for
each range, range 0 first: the outputs at zero input after trim and the settled outputs at full
scale, model against transistors, absolute. Row model_agreement binds both step_error_mv values.
It exits non-zero when a deck, a measure or the model fails. A run takes about 3.5 minutes at tt,
most of it the channel's transient (`signoff sim signoff/astartrim.toml model --corner tt`: 213 s
on one thread).

Results of the model bench in CI's whole run (`bash .ci/run` on a clean clone of 74512ca; the
core extracted, the other blocks from their schematics). Each pair is range 0 / range 1:

| corner | step_error_mv | zero_error_mv | code, transistors / model | a0_db, range 0 / 1 | ft (MHz) | fc measured / model (MHz) | pm_deg | rf_kohm, range 0 / 1 | cf_pf, range 0 / 1 | vos_mv | lsb_mv | in_pa, range 0 / 1 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.027 / 0.008 | 0.024 / 0.069 | 32 / 32 | 65.19 / 73.93 | 2.72 | 2.23 / 2.18 | 91.7 | 80.11 / 400.26 | 7.98 / 1.58 | −0.153 | 0.520 | 0.73 / 0.24 |
| ss_cold | 0.357 / 0.410 | 0.431 / 0.499 | 33 / 32 | 66.46 / 72.70 | 3.02 | 3.19 / 2.46 | 97.0 | 116.59 / 582.40 | 8.76 / 1.73 | +0.215 | 0.419 | 0.47 / 0.17 |
| ss_hot | 0.020 / 0.025 | 0.018 / 0.063 | 32 / 32 | 63.00 / 70.12 | 2.05 | 1.64 / 1.68 | 90.1 | 87.58 / 437.38 | 8.75 / 1.73 | +0.054 | 0.569 | 0.78 / 0.25 |
| ff_cold | 0.006 / 0.060 | 0.044 / 0.113 | 32 / 32 | 66.05 / 75.31 | 3.83 | 3.06 / 3.00 | 88.6 | 69.90 / 349.31 | 7.19 / 1.42 | −0.142 | 0.484 | 0.69 / 0.22 |
| ff_hot | 0.000 / 0.093 | 0.063 / 0.154 | 32 / 32 | 61.22 / 71.37 | 2.61 | 1.73 / 1.98 | 73.0 | 52.52 / 262.37 | 7.18 / 1.42 | +0.208 | 0.632 | 1.15 / 0.34 |

Row model_agreement (≤ 5 mV) holds at every corner in both ranges, worst 0.410 mV at ss_cold in
range 1.

The settled output at 5 µA is vref + Vres + 5 µA·Rf less the loop's error, and each term comes
from a block run at the same corner, so the two agree to a few tens of µV when both trims end on
the same code. At ss_cold the offset at code 33 in calibration is +0.002 mV: the transistors keep
bit 0 and the model, with its noise, drops it. One step of code apart, the outputs differ by
that step less the cal shift's rounding, 0.43 mV at zero input and 0.36 mV at 5 µA.

The model's crossover (fc_model_hz, where A(s)·β(s) of the parameters falls through 1) is within
10 % of the measured one at tt, ss_hot and ff_cold. At ss_cold the measured loop falls slower than
a single pole above 10 kHz (the zero of Rz, 98° of margin), so the model crosses at 2.46 MHz where
the channel crosses at 3.30 MHz; at ff_hot it falls faster (74° of margin), so the model
crosses at 1.99 MHz against 1.75. The model takes ft at 10 kHz, where the search's
integration lives, and leaves the crossover as the check.

## Records

`make model-records` runs the model over many offsets and noise seeds, and through the transfer,
at the parameters of the tt run above (`model/params_tt.txt`, generated by the bench, copied
from its run folder), and writes the tables below.

<!-- records: generated by make model-records (benches/model/records.py); do not edit -->

Made by `make model-records` at the parameters of the model bench's tt run (`model/params_tt.txt`): 161 offsets from -20 to 20 mV in 0.25 mV steps, noise seeds 1, 2, 3, 485 model runs. The offset is the model's vos_mv (input offset at the mid code), set in place of the corner's -0.153 mV. The DAC reaches -16.91 to 16.38 mV (32.5 steps below the mid code, 31.5 above, at 0.5202 mV a step).

| offsets | runs | codes | residual mean (mV) | residual sigma (mV) | worst residual (mV) |
|---|---|---|---|---|---|
| inside the DAC's reach | 399 | 0 to 63 | +0.0246 | 0.1523 | 0.3179 |
| beyond it | 84 | 0 to 63 | +0.2944 | 2.2464 | 3.9458 |

Ready comes 77.450 µs after enable in every run. Inside the reach, 379 of 399 residuals lie within half a step (0.260 mV) and 399 within half a step plus 0.15 mV.

Residual at zero input after trim, offsets inside the DAC's reach, all seeds:

| residual (mV) | runs |
|---|---|
| -0.5 to -0.4 | 0 |
| -0.4 to -0.3 | 0 |
| -0.3 to -0.2 | 27 |
| -0.2 to -0.1 | 79 |
| -0.1 to +0.0 | 75 |
| +0.0 to +0.1 | 74 |
| +0.1 to +0.2 | 80 |
| +0.2 to +0.3 | 60 |
| +0.3 to +0.4 | 4 |
| +0.4 to +0.5 | 0 |

Code and residual against offset, every 2 mV:

| offset (mV) | seed 1: code, residual (mV) | seed 2: code, residual (mV) | seed 3: code, residual (mV) |
|---|---|---|---|
| -20 | 0, -3.338 | 0, -3.381 | 0, -3.376 |
| -18 | 0, -1.323 | 0, -1.366 | 0, -1.361 |
| -16 | 1, +0.168 | 1, +0.125 | 1, +0.130 |
| -14 | 5, +0.086 | 5, +0.044 | 5, +0.049 |
| -12 | 9, +0.005 | 9, -0.037 | 9, -0.032 |
| -10 | 13, -0.076 | 13, -0.119 | 13, -0.114 |
| -8 | 17, -0.157 | 17, -0.200 | 17, -0.195 |
| -6 | 20, +0.285 | 20, +0.243 | 20, +0.248 |
| -4 | 24, +0.204 | 24, +0.162 | 24, +0.167 |
| -2 | 28, +0.123 | 28, +0.080 | 28, +0.085 |
| +0 | 32, +0.042 | 32, -0.001 | 32, +0.004 |
| +2 | 36, -0.039 | 36, -0.082 | 36, -0.077 |
| +4 | 40, -0.121 | 40, -0.163 | 40, -0.158 |
| +6 | 44, -0.202 | 44, -0.244 | 44, -0.239 |
| +8 | 47, +0.241 | 47, +0.198 | 47, +0.203 |
| +10 | 51, +0.160 | 51, +0.117 | 51, +0.122 |
| +12 | 55, +0.078 | 55, +0.036 | 55, +0.041 |
| +14 | 59, -0.003 | 59, -0.045 | 59, -0.040 |
| +16 | 63, -0.084 | 63, -0.127 | 63, -0.122 |
| +18 | 63, +1.931 | 63, +1.888 | 63, +1.893 |
| +20 | 63, +3.946 | 63, +3.903 | 63, +3.908 |

Transfer in range 0 after trim at the corner's offset (seed 1), 0 to 5 µA in ten levels, each the mean of the last 5 µs of 10:

| input (µA) | out (V) | from the end-point line (mV) | from vref + input x Rf (mV) |
|---|---|---|---|
| 0.00 | 0.349887 | +0.0000 | -0.1130 |
| 0.50 | 0.389847 | -0.0661 | -0.2064 |
| 1.00 | 0.429907 | -0.0322 | -0.1999 |
| 1.50 | 0.469971 | +0.0057 | -0.1893 |
| 2.00 | 0.509943 | -0.0484 | -0.2708 |
| 2.50 | 0.550015 | -0.0025 | -0.2522 |
| 3.00 | 0.590047 | +0.0034 | -0.2737 |
| 3.50 | 0.630072 | +0.0023 | -0.3022 |
| 4.00 | 0.670068 | -0.0278 | -0.3596 |
| 4.50 | 0.710109 | -0.0129 | -0.3721 |
| 5.00 | 0.750148 | +0.0000 | -0.3865 |

End-point slope 80.0522 kΩ, best-fit slope 80.0571 kΩ (Rf 80.1069 kΩ). The worst deviation from the end-point line is 0.0661 mV, 0.0165 % of the 0.4003 V span.

Transfer in range 1 after trim at the corner's offset (seed 1), 0 to 1 µA in ten levels, each the mean of the last 5 µs of 10:

| input (µA) | out (V) | from the end-point line (mV) | from vref + input x Rf (mV) |
|---|---|---|---|
| 0.00 | 0.349909 | +0.0000 | -0.0910 |
| 0.10 | 0.389810 | -0.1080 | -0.2156 |
| 0.20 | 0.429876 | -0.0510 | -0.1752 |
| 0.30 | 0.469948 | +0.0120 | -0.1288 |
| 0.40 | 0.509867 | -0.0780 | -0.2354 |
| 0.50 | 0.549951 | -0.0030 | -0.1770 |
| 0.60 | 0.589970 | +0.0070 | -0.1836 |
| 0.70 | 0.629977 | +0.0050 | -0.2022 |
| 0.80 | 0.669937 | -0.0440 | -0.2678 |
| 0.90 | 0.709971 | -0.0190 | -0.2594 |
| 1.00 | 0.749999 | +0.0000 | -0.2570 |

End-point slope 400.0900 kΩ, best-fit slope 400.1307 kΩ (Rf 400.2560 kΩ). The worst deviation from the end-point line is 0.1080 mV, 0.0270 % of the 0.4001 V span.

<!-- end of records -->
