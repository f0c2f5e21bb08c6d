# astartrim: design notes

These notes hold the reasoning behind the netlists' sizes, the operating point and the budgets.
The netlists carry only short reasons beside the devices. Figures name the run that made them.
`signoff sim signoff/astartrim.toml BENCH --corner C` repeats any single bench run named here.

## The channel

A sense mirror sinks 0 to 5 µA from the summing node `iin`. The OTA holds `iin` at vref
(0.35 V) through Rf, so `out` = vref + I·Rf, 0.35 to 0.75 V with Rf = 80 kΩ at tt. Cf (8 pF)
across Rf sets the transimpedance pole, 249 kHz at tt and 155 kHz at ss_cold, where rhigh is
about 116 kΩ and cmim 8.8 pF.

At enable the search opens the loop (S1 off, S5 ties `iin` to vref), trims the OTA's input
offset with a 6-bit current DAC, closes the loop and raises `ready` 77 µs after `en`.

| block | file | what it holds |
|---|---|---|
| OTA core and trim DAC | spice/ota_core.spice | Miller OTA, 63 DAC units and the cal unit, switch drivers |
| bias | spice/bias.spice | self-cascoded NMOS mirror from iref, vbp and vbd diodes, vbd start-up boost |
| calibration switches | spice/calsw.spice | S1 to S5 and their gate logic |
| latch | spice/latch.spice | PMOS StrongARM and NOR set-reset latch |
| feedback | spice/feedback.spice | Rf (rhigh) and Cf (cmim) |
| analog top | spice/astartrim_analog.spice | the blocks and estimated wire loads between them, no source |
| trim search | rtl/astartrim_sar.sv | synthesisable SystemVerilog |

All five analog blocks are drawn (the layout notes), and every bench of the channel simulates
their extractions.

## OTA core

Operating point at tt, zero input, mid code (op of the gain bench's circuit): s 0.75 V,
X 0.52 V, D 0.27 V, mx 0.17 V, md 0.18 V, gm1 53.8 µS, gm6 106 µS at 11.5 µA.

| group | devices | why |
|---|---|---|
| tail | XMT w 32 / l 2, 8 fingers, 4 µA | 8 × the vbp diode. Vsd − Vdsat 170 mV at ss_cold with the inputs at 0.35 V. Slew 4 µA / 3 pF = 1.3 V/µs. |
| input pair | XM1, XM2 w 120 / l 3, 2 µA each | Weak inversion, gm1 53.8 µS (sets the DAC step and the noise). l 3 for gds (0.14 µS at tt, 0.26 µS at ss_hot where X is highest). Area 360 µm², σ(Vth) about 0.11 mV a device. Not larger, since its gate capacitance lowers β. Bulk on vdd lifts s by about 80 mV, which gives X room above the cascoded load. |
| mirror bottoms | XM3B, XM4B w 8 / l 5 at 2.4 µA | Weak to moderate inversion, gm3 39.5 µS, l 5 for low gds. W/L 1.6 keeps D 38 to 125 mV above Vdsat, so XM4B stays saturated under XM4T. |
| cascode, D side | XM4T w 64 / l 1 | In triode at tt and the hot corners. Wide and short, so its drop leaves XM4B saturated. It only sets md. md − mx stays within −8 to +13 mV, a systematic offset under 1 LSB that the trim removes. |
| cascode, X side | XM3T w 32 / l 2 | Weak inversion, Vdsat 0.11 V at tt, 0.13 V at ff_hot. X may fall to about 0.31 V. |
| cascode bias | XMCP (0.125 µA), XMCN w 0.5 / l 18 | vcn 0.36 V at tt. The long diode's Vgs exceeds the cascode's by the bottoms' Vds and tracks it over corners. l 18 puts the bottoms at Vdsat + 22 to 31 mV. |
| second stage | XM6 w 0.7 / l 0.3, XM7 w 94 / l 2 at 11.5 µA | Short M6, whose halo Vth keeps X inside its window at every corner with the most gm6 for that Vgs (106 µS at tt, 48 µS at ff_hot and 0.75 V). XM7 sources the full 5 µA into Rf and leaves M6 4 µA at ff_hot, 0.75 V (Rf 52 kΩ takes 7.6 µA). |
| compensation | Cc 3 pF cmim 44 × 44 µm, Rz rhigh w 1 / l 36 with a PMOS w 1 / l 1 in parallel | See the next section. |

The window for X: X must stay above the cascode's Vds(bottom) + Vdsat(top), about 0.31 V at
ff_hot, and about 0.17 V below s, 0.57 V at ss_hot. M6's current runs from 11.6 µA at
out 0.35 V down to 4 µA at ff_hot and 0.75 V. M6, M7 and the cascode are sized for that window.

### Compensation and the loop-gain shelf

The loop gain above the Miller zero flattens at β·gm1·(Rz − 1/gm6). Where that shelf is above
0 dB, the crossover moves out to where parasitic poles set the phase. The shelf stays below 0 dB
while Rz < 1/gm6 + 1/(β·gm1), and the zero stays in the left half plane while Rz > 1/gm6.
From op runs of the closed channel (schematic, zero and 5 µA):

| corner | gm6 at 0 / 5 µA | gm1 | window for Rz | rhigh l 20 |
|---|---|---|---|---|
| tt | 106 / 74 µS | 54 µS | 13.5 to 34 kΩ | 27 kΩ |
| ss_cold | 119 / 80 µS | 65 µS | 12.5 to 29 kΩ | 40 kΩ |
| ff_hot | 95 / 67 µS | 48 µS | 15 to 38 kΩ | 17 kΩ |

The windows take β = 0.75. The gm figures are from op runs of the first cut's closed channel at
zero and 5 µA input (schematic); rhigh l 20 is the first cut's Rz.

A resistor near 20 kΩ at every corner fits every window. rhigh moves by 2.2 between ss_cold and
ff_hot, so a fixed rhigh cannot: l 14 removes the shelf at ss_cold but leaves ff_hot at 5 µA with
a right-half-plane zero and 54.8° of margin. A triode NMOS that holds its overdrive fits the
windows, but its gate must sit a threshold and an overdrive above X, which is 0.6 V at ss_cold:
1.14 V for 20 kΩ at W/L 1 against a 1.08 V supply.

Rz is rhigh (w 1 / l 36) in parallel with a PMOS XRZP (w 1 / l 1) whose gate is on vss and whose
n-well is on X, so it conducts with Vsg = X and no body effect. X follows M6's threshold, so the
PMOS's overdrive stays near 0.1 to 0.2 V at every corner, and its mobility is highest where
rhigh is highest (cold). The pair spans far less than rhigh alone between ss_cold and ff_hot,
and the PMOS's resistance rises at full-scale input, where X falls and 1/gm6 rises.

The DAC's switch drains go to the cascode sources mx and md, not X and D. A set bit steers its
unit from md into mx. At DC this is the same as steering from D into X (the cascode passes the
current), and the DAC's output resistance is multiplied by the cascode's gain. X carries only
M1's and XM3T's drains, Rz and M6's gate.

Loop runs with estimated wire loads added to a copy of ota_core (x 30 fF, d 30 fF, mx 80 fF,
md 80 fF, out 50 fF, s 20 fF, cz 10 fF, vbd 100 fF, vbp 50 fF), `loop` bench at each corner
through `signoff sim` on a scratch configuration that pointed ota_core at that copy (a design
run, not kept in the repository):

| corner | PM at 0 / 5 µA | crossover at 0 / 5 µA | loop gain at 10 MHz, 0 µA | follower preset PM |
|---|---|---|---|---|
| tt | 93.9 / 90.9° | 2.30 / 2.37 MHz | −9.2 dB | 68.6° |
| ss_cold | 99.7 / 90.3° | 3.36 / 4.38 MHz | −5.6 dB | 76.0° |
| ss_hot | 92.5 / 90.1° | 1.69 / 1.73 MHz | −12.6 dB | 69.2° |
| ff_cold | 90.8 / 86.7° | 3.17 / 3.22 MHz | −6.8 dB | 65.0° |
| ff_hot | 76.6 / 70.0° | 1.80 / 1.73 MHz | −16.1 dB | 57.8° |

The first cut (rhigh l 20, switch drains on X and D) gave 52.7° at ss_cold with the same loads,
and a crossover at 8.7 MHz on the shelf. The attempts are in doc/attempts/phase_margin_shelf.md.
The drawn core's extraction replaces the estimates: its mx and md carry 245 and 298 fF, and the
phase_margin row is judged on it.

## Trim DAC

| item | value | why |
|---|---|---|
| unit | PMOS w 0.5 / l 40 from vbd, 14.2 nA | Moderate inversion, gm/Id 11.7. σ(Iu)/Iu = 0.6 % (area 20 µm²), so the mid-code step has σ 0.05 LSB. gds 0.06 nS. |
| step | LSB = 2·Iu/gm1 = 0.52 mV at tt (`dac`, tt) | The vbd diode (w 6.3 / l 40, 12.6 units) is set from the dac bench. |
| switches | PMOS w 1 / l 0.13, gate 0 V on, vdd off | Minimum size. Bit k set turns on the switch into mx. |
| cal unit | one full unit into md while cal = 1 | Half a step up, so the kept code rounds to the nearest. |

Code c puts c units into mx and 63 − c into md: offset(c) = (31.5 − c) LSB, symmetric about the
31/32 boundary. Units are separate instances, each with its own mismatch draw.

## Bias

A self-cascoded NMOS mirror takes iref (500 nA) and sinks copies from two PMOS diodes: vbp
(tail, second-stage load and cascode bias, l 2) and vbd (DAC units, l 40). Each NMOS is a long
bottom device under a wide short top device sharing its gate, so the top holds the bottom just
above Vdsat with no separate cascode bias branch. iref forces the only operating point.

| branch | devices | why |
|---|---|---|
| input | XNB0 as two halves w 1 / l 8, XNT0 w 64 / l 1 | strong inversion for matching of the copies; the top in deep weak inversion |
| vbp, 0.5 µA | XNB1 as two halves w 1 / l 8, XNT1, diode XPVP w 4 / l 2 | the tail and the second-stage load run at the same density (w 2 ran the tail 11 % low at ss_hot) |
| vbd, 0.14 µA | XNB2 w 1 / l 17.1, XNT2 w 48 / l 1, diode XPVD w 6.3 / l 40 | 12.6 units wide, so a unit carries 14.2 nA |

The input and vbp bottoms were w 2 / l 8 until the block was drawn. To interdigitate them with
XNB2 we split each into two w 1 halves, and a 1 µm finger needs more Vgs for its current, which
raised the unit by 5 %. XNB2 went from l 16 to l 17.1, which brings the unit back to 14.2 nA at
tt. The unit now moves less over corners: 15.12 / 14.22 / 14.20 nA at ss_cold / tt / ff_hot,
where it was 13.85 / 14.23 / 15.10 nA (the block's own bias bench, extracted). The DAC step
follows it, 6 % larger at ss_cold and 6 % smaller at ff_hot than before.

### Start-up boost

From a 50 ns supply ramp, vbd starts near vdd, since the DAC's gates couple to vdd. The 0.14 µA
branch alone slews 1530 µm² of DAC gate down and then settles it with a time constant near 7 µs.
A unit then carried 28 %, 77 % and 94 % of its current at the strobes of bits 5, 4 and 3, and
trial code 48 corrected too little.

- A second diode XSD at ten times the vbd diode's W/L, at l 5, sits at the same level within
  0.6 mV. Its sink XSK is ten times the vbd branch (1.3 to 1.4 µA).
- A timer, a 1/16 copy of the vbp diode (about 30 nA) into 0.34 pF of cmim and three inverters,
  opens both ends of the boost branch 4.1 to 5.3 µs after power-up. After that the branch draws
  leakage only (13 nA at ff_hot, under 1 nA at tt).
- Once off, the switches' middle nodes are held at the rails, so their leakage does not reach
  vbd.
- Nothing discharges the timer node but the supply's fall, so a supply that drops and returns
  within microseconds gets a shorter boost or none. The channel has no power-on reset.

Unit current error at the strobes of bits 5, 4 and 3 (12.5, 22.5 and 32.5 µs), `biasstart`,
`signoff sim signoff/astartrim.toml biasstart --corner C`:

| corner | bit 5 | bit 4 | bit 3 | without the boost, bit 4 |
|---|---|---|---|---|
| tt | 0.06 % | 0.013 % | 0.002 % | 25.1 % |
| ss_cold | 1.03 % | 0.17 % | 0.03 % | 27.8 % |
| ff_hot | 1.22 % | 0.31 % | 0.08 % | 23.6 % |

## Calibration switches

| switch | nodes | on when | size | why |
|---|---|---|---|---|
| S1 | iin, amp_n | cal = 0 | NMOS 2 / 0.13, PMOS 1 / 0.13 | In series with the OTA's inverting input. 1.5 kΩ at 0.35 V, under 5 kΩ for noise. |
| S2 | amp_n, vref | cal = 1, fol = 0 | 0.5 / 0.13 each | Holds amp_n, carries no current. Small for little capacitance on amp_n. |
| S3 | out, vref | rst = 1 | NMOS 10 / 0.13, PMOS 2 / 0.13 | Holds out within 5 mV of vref while the second stage pushes up to 10 µA. 310 Ω at ss_cold (8 µm gave 386 Ω). Its 10 fC on opening is the one injection that lands on a decision, a few µV at the input. |
| S4 | out, amp_n | fol = 1 | 1 / 0.13 each | Follower preset. A pole in the GHz with amp_n's 0.1 pF. |
| S5 | iin, vref | cal = 1 | NMOS 2 / 0.13, PMOS 1 / 0.13 | Takes the sense current (up to 10 µA) to vref during calibration, so no input can pull iin below ground and leak into amp_n. |

S4 and S2 break before make both ways. Each enable is a NOR that waits for the other's copy,
delayed by three l 2 inverters (about 1 ns a stage) taken after the PMOS gate driver. Off-state
leakage into amp_n is pA class, against 12.5 nA for 1 mV.

Drawn, the gate lines carry 50 to 70 fF and the gaps grow from about 4 ns to 7 to 14 ns
(the calsw bench in `signoff run signoff/calsw.toml`, tt to ss_cold). The bench counts a switch as
conducting only where its conductance stays above 10 µS from the start of its window or through to
its end. On the extraction, the fol edge's displacement current through the wiring crossed that
level for a moment and read as S2 turning on before S4 was off (−1.83 ns).

## Latch

A PMOS StrongARM (inputs at 0.35 V) rests its outputs low while clk = 0, so a NOR set-reset latch
holds q between strobes. q = 1 when out > vref. Decision in about 11 ns at tt for 1 mV.

| group | size | why |
|---|---|---|
| input pair | w 8 / l 1, bodies on tail | 8 µm², 1.1 mV σ for the pair (delvto 2.2 mV·µm) |
| PMOS cross pair | w 4 / l 1 | 1.1 mV at the input, divided by the pair's gain |
| NMOS cross pair | w 3 / l 3 | It engages while the pair's signal is small, so its mismatch reaches the input nearly whole. 9 µm², 1.8 mV. |
| tail | w 1 / l 0.5 | Limits the pair's current, so the pair works near weak inversion with high gm/Id |
| reset devices | w 0.3 / l 0.13 | Near minimum, little charge into xa and xb as clk rises |
| output buffers | minimum | Driven directly, the NOR inputs loaded om and op with state-dependent capacitance, up to 3.4 mV of offset |

No static current in either phase. Offset σ 1.8 mV at tt in the first cut's mismatch run,
against a 5 mV budget.

The latch is sensitive to its wiring. On the extracted latch its offset moves by 2 to 4.5 mV for
each fF of imbalance between om and op (3.5 mV per fF on xa at ff_hot). At ff_hot xa and xb reach
the tail early and om and op wait near 0.47 V for about 10 ns before they regenerate, when the
pair has little gain left. So the two sides are drawn as mirror images (the layout notes), equal
within 0.05 fF on every twin net.

## Feedback network

The block holds two R‖C paths from out, each switched at its summing-node end:

| path | resistor | capacitor | switch | selected by |
|---|---|---|---|---|
| range 0 | Rf0, five rhigh segments 2 × 22.44 µm in series, 80.0 kΩ at tt with their heads | Cf0, two 4.0 pF cmim plates, 51.6 µm square | SR0, NMOS 10/0.13 µm | rng = 0 |
| range 1 | Rf1, 25 of the same segments in series, 400 kΩ | Cf1, one cmim plate 32.6 µm square, 1.58 pF | SR1, NMOS 4/0.13 µm | rng = 1 |

- Rf is 2 µm wide for its 1/f noise. At 0.5 µm it would be about 0.7 pA/√Hz at 10 kHz and 5 µA,
  at 2 µm about 0.18. Rf1 is built from Rf0's own segment, so the two ranges track to 5.000 over
  sheet resistance and temperature (582.4 against 116.6 kΩ at ss_cold, feedback bench, before
  the block was drawn).
- One segment is 708.3 Ω/µm × l plus 80 Ω of heads at w 2. Drawn as serpentines of 22.44 µm
  segments, each range lands within 0.1 % of its value at tt with its switch. The kit's LVS
  merges series segments and compares the summed length (112.2 and 561 µm), so the schematic
  lists the segments as drawn and simulates each one's heads.
- The plates' top is on the summing side, so the bottom plate's substrate capacitance loads out,
  which the OTA drives.
- Both terminals of an on switch sit at vref, so a lone NMOS gets Vgs of 0.73 V at 1.08 V. SR0
  adds 151, 398 and 104 Ω at tt, ss_cold and ff_hot (about 2 mV at 5 µA at ss_cold), SR1 390,
  1,047 and 266 Ω (an ngspice operating point at 0.35 V). Both sit inside the range resistance
  and the transfer rows, which hold with them. The off path's far end follows out through its
  resistor, so its switch sees up to 0.4 V and its leakage flows through the other path. At zero
  input every switch terminal sits at vref.
- The driver is two minimum inverters from rng. rng is a static CMOS level. The search runs once
  after en in whichever range is set, since the trim nulls the OTA's offset, and rng may change
  at any time after ready.

Each range's resistance from out to the summing node, switch included, is the feedback bench's
figure (row range_resistance at tt: 80.05 and 400.5 kΩ, 0.062 and 0.133 %, before the block was
drawn; the drawn block alone gives 80.026 and 399.759 kΩ, 0.032 and 0.060 %, in `signoff run
signoff/feedback.toml`). A planted fault swaps the switches' gates between the driver's two lines,
in the schematic and the layout alike, and the row fails at 400 %.

### Stray across Rf

The layout keeps out away from the summing side: out enters each serpentine at its top, f0 and
f1 leave at the bottom, and the plates' top plates face the summing side. From the block's
extraction (the layout notes give each pair), the stray across Rf0 in range 0 is 14.9 fF and
across Rf1 in range 1 8.5 fF, against the 50 fF that the block allows. Against Cf0 (8 pF) and
Cf1 (1.6 pF) that is 0.2 % and 0.5 % of the transimpedance pole.

The bandwidth moved by less than that. tz at tt gave 259.3 kHz in range 0 and 287.9 kHz in range 1
on the five extractions (`signoff sim signoff/astartrim.toml tz --corner tt`), against 259.2 and
288.0 kHz with only the core extracted. The OTA sets the bandwidth at ss_cold, where the channel's
whole run gives its figure (the README's results).

### Range 1

Figures from `signoff sim signoff/astartrim.toml BENCH --corner C --at rng=1` (the core from its
extraction, the other blocks from their schematics), worst of each bench's points:

| figure | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| gain.dc_gain_db | ≥ 54 | 70.80 | 71.63 | 63.77 | 72.87 | 68.73 |
| loop.pm_deg, 0 and 1 µA | ≥ 55 | 86.4 | 96.7 | 85.0 | 85.5 | 69.0 |
| loop.pm_follower_deg | ≥ 45 | 85.6 | 82.0 | 86.1 | 78.7 | 71.0 |
| tz.bw_khz, 0, 0.5 and 1 µA | ≥ 150 | 288.0 | 170.1 | 238.6 | 371.7 | 531.9 |
| noise.in_pa, 10 kHz | ≤ 0.4 | 0.240 | 0.170 | 0.253 | 0.225 | 0.343 |
| step.settle_us (stretch) | ≤ 20 | 3.29 | 6.33 | 4.01 | 2.55 | 2.19 |
| startup.mid_error_mv, 0.5 µA | ≤ 2 | 0.204 | 0.264 | 0.052 | 0.178 | 0.457 |
| startup.fs_out_v, 1 µA | 0.746 to 0.754 at tt | 0.74997 | 0.9320 | 0.7872 | 0.6990 | 0.6117 |
| startup.idd_ua | ≤ 19 at tt | 17.775 | 17.590 | 17.671 | 17.941 | 18.103 |

- The summing node carries Cs, the OTA's input and the switches' drains, about 4.5 pF, so the
  loop's feedback factor at high frequency falls from about 0.64 to 0.26. The crossover drops to
  0.75 to 1.23 MHz and the margin rises. The transimpedance shows no peaking at any corner (tz's
  peaking_db is 0).
- The search in range 1 ends in the same code as in range 0 at tt and ss_cold. At ff_hot it ends
  one code higher (33 against 32) in range 1, 0.549 mV against 0.167 mV at zero input (channelcases 6 and
  7 at ff_hot). An operating point at ff_hot gives 0.092 mV for code 32 in range 1, so bit 0's
  decision moves with the load on out during calibration, where S5 ties iin to vref and Rf1
  rather than Rf0 loads out. It stays inside the 1 mV rows.
- Range changes after ready with 0.5 µA in settle to 0.1 % of the final output in 3.08, 5.63 and
  2.01 µs (tt, ss_cold, ff_hot), with the code unchanged (channelcases 6).
- Overload in range 1. Once out clips, Rf1 carries at most (Vout,clip − 0.1 V)/Rf1, so a 5 µA
  sink drives iin below ground until the off switches and the drain junctions conduct. The
  lowest v(iin) is −0.241, −0.376 and +0.002 V (tt, ss_cold, ff_hot), the peak current from
  vref 0.30, 0.29 and 0.32 µA, and out is back within 0.1 % of its final value 4.18, 8.58 and
  3.58 µs after the input returns to 0.5 µA, code unchanged (channelcases 7). We added no clamp
  and no automatic return to range 0, since recovery holds the 20 µs with margin.

## Wire loads and extraction coverage

No schematic carries a wire load: each block's wiring and the top's wiring between them come from
the extractions (an ideal capacitor would also fail LVS). The channel's configuration lists the
drawn top and the six drawn blocks. Every deck that instantiates the analog top (gain, tz, noise,
step, channel, startup, channelcases, margins, the model's closed and channel runs) simulates the
top's flat extraction, 6,235 fF of wiring. The decks that build their own top from the blocks
simulate the blocks' extractions without the top's wires between them:

- loop and the model's loop run break the loop at the OTA's output. They carry estimated loads on
  the nets between blocks at 0.1 fF/µm (out 20 fF, vref 20 fF, iin, amp_n, vbp and vbd 10 fF each,
  iref 5 fF).
- dac, offset, biasstart and the trim sweep carry none. The top's own wiring on those nets is
  small against the blocks' (vbd takes 0.06 fF from any search line in the top against 3.61 fF in
  the core), and the trim sweep's top is the top's schematic with Vos in series with the core's
  inp.

The margin tool reads the top's flat extraction and names each device by its hierarchical
schematic device (xota.xm4t, xbias.xnt0) with from=extracted.

## What the drawn blocks and the top moved

Worst figures before (CI on 74512ca: the core extracted, the other blocks from their schematics
with estimated wire loads) and after (CI on 8935e39: the drawn top's flat extraction, or the six
blocks' extractions where a deck builds its own top). No row moved by more than its margin.

| row | limit | before | after | where |
|---|---|---|---|---|
| dc_gain | ≥ 54 dB | 57.42 | 57.46 | ff_hot |
| phase_margin | ≥ 55° | 66.2 | 65.2 | ff_hot |
| follower_phase_margin | ≥ 45° | 55.5 | 55.1 | ff_hot |
| bandwidth, range 0 / range 1 | ≥ 150 kHz | 158.2 / 170.1 | 158.4 / 170.0 | ss_cold |
| input_noise | ≤ 2 pA/√Hz | 1.169 | 1.165 | ff_hot |
| trimmed_error | ≤ 1 mV | 0.415 | 0.357 | ff_hot |
| transfer_error | ≤ 2 mV | 0.321 | 0.381 | ss_cold |
| supply_current | ≤ 19 µA | 17.77 | 17.77 | tt |
| saturation_margin | ≥ 0 mV | −113.01 | −113.36 | ff_hot, pending |

The stray across Rf0 and Rf1 (18.1 and 12.8 fF in the top, the layout notes) moves the
transimpedance pole by 0.2 % and 0.8 %. The transfer error at ss_cold grew by 60 µV. We have not
split that between the wiring and the bias's new mirror bottoms, which move the DAC step at the
corners (Bias).

## Operating points and solver settings

Every op of the channel's benches converges by itself. In the run of the landed range, gain, tz
and noise at ss_cold in range 1, the loop at ss_cold and channel cases 1, 2, 3 and 7 at ss_cold
fell back to ngspice's transient op, a 10 µs run from zero whose end stands for the op. That end
is not settled: it left out up to 40 µV off the converged value, a different amount at each
input.

- gain, tz, noise and loop take `.options rshunt=1e12 gminsteps=0`. At −40 °C some nodes have no
  DC path but leakage, so gmin stepping failed. The shunts give each node 1 TΩ to ground, and the
  op goes from the plain Newton step straight to source stepping, which converged every time.
  The loop bench runs in half the time.
- channelcases sinks its sense current in proportion to vdd. At the unpowered t = 0 point only Rs
  and the junctions could carry it. From 50 ns on the current is unchanged.

| bench, ss_cold | figure, fallback op | figure, converged op |
|---|---|---|
| gain, range 1 | 71.6159 dB | 71.6157 dB |
| tz, range 1 | 170.1119 kHz | 170.1161 kHz |
| noise, range 1 | 0.1702057 pA/√Hz | 0.1702057 pA/√Hz |
| loop, range 0 (zero, full scale, follower) | 95.947°, 89.215°, 75.788° | 95.987°, 89.207°, 75.817° |
| channelcases 1, 2, 3 | 0.2602, 0.2563, 0.2642 mV, code 33 | 0.2611, 0.2572, 0.2651 mV, code 33 |
| channelcases 7 | 0.2742 mV, code 33 | 0.2849 mV, code 33 |

Figures from `signoff sim -j 1 signoff/astartrim.toml BENCH --corner ss_cold` (with `--at rng=1`
for gain, tz and noise, `--at chcase=N` for channelcases), on the five blocks' extractions with the
clear tied low, before the top was drawn. The shunts move out by 12 µV at ss_cold in range 1, and
their noise, 1.1e-4 pA/√Hz at iin, is under a thousandth of the floor. All four benches at the
five corners and both ranges (40 runs) converged without the fallback. Case 7 moved by 10.7 µV
against about 1 µV for cases 1 to 3, which we have not traced; the fallback's start state was no
physical one.

With the level-detecting clear in the top, the first whole run (CI on 18b9375) saw source
stepping fail at many inputs of gain, tz, noise, step and margins, and ngspice's transient op
stand in. At tt in gain and tz, and at ss_hot in range 1, the transient op failed as well and the
rows got no value; the model bench's closed decks ran into their time-out at ss_cold. The
clear's held nodes (peak, fall, deep and the stacks under them) have little but leakage at DC.
gain, tz, noise, step and the top's bandwidth deck now keep the shunts, go back to gmin stepping
and start the clear at its rest (benches/poweron_rest.inc, a .nodeset of each of the clear's nets
as a share of vdd, from the op of the top at tt). With that gain at tt gave 64.534 dB, as before
the clear, in 126 s against 863 s, with no fallback (`signoff sim -j 1 build/optest/cfg.toml
gain_V1 --corner tt`, a copy of the deck). The model bench's closed decks keep gminsteps=0, which
ran at ss_cold with no fallback.

## Transient tolerance of the whole-channel runs

XSPICE sets trtol to 1 for the whole circuit. The channel, channelcases and startup decks set
xtrtol 3. At 7 a channel run with other seeds than CI's stopped at ss_hot with "timestep too
small" at iin on bit 0's latch strobe (68.5 µs). At 3 it ran through with the same code and
error within 1 µV, in about 15 % more time (figures of an earlier run whose deck is not kept; we
did not rerun xtrtol 7 on the seeds below).

We ran the channel bench at xtrtol 3 with seeds of our own, six samples a seed in both ranges, one
ngspice thread a run, six runs at once (`signoff sim -j 6 signoff/astartrim.toml channel --corner
C --samples 6 --seed S`, on the five blocks' extractions with the clear tied low):

| corner | seeds (6 samples each, ranges 0 and 1) | runs | stops | mean | longest | error, highest |
|---|---|---|---|---|---|---|
| tt | 301, 311, 321, 331 | 48 | 0 | 69 s | 82 s | 0.400 mV |
| ss_cold | 302, 312, 322 | 36 | 0 | 86 s | 137 s | 0.315 mV |
| ss_hot | 300, 310, 320, 330 | 48 | 0 | 71 s | 124 s | 0.454 mV |
| ff_cold | 303, 313, 323 | 36 | 0 | 70 s | 75 s | 0.390 mV |
| ff_hot | 304, 314, 324 | 36 | 0 | 67 s | 75 s | 0.516 mV |

204 runs, no stop, every error inside the 1 mV of trimmed_error. An eighteenth call (ss_cold,
seed 332) was stopped by hand once the count passed 200 and is not counted.

### Run time

The whole sign-off took 50.3 minutes on a clean clone, against an aim of 30. Four changes took
time out with no row, corner or sample dropped:

- The whole-channel decks run at reltol 3e-4 (from 1e-4), and channel and startup allow steps up
  to 200 ns (from 50 ns). Between clock edges the step limit, not the error, had set the step.
  About a quarter less time a run.
- The offset bench's op skips the direct Newton start, which always failed, and goes straight to
  source stepping: half the time a run.
- The latch offset bench allows steps up to 50 ns between its strobes.
- make starts the seven block configurations when the channel's longest run (idle_gates) starts,
  in the cores that the channel's queue leaves free, and not before the channel.

Run side by side with the old settings (`signoff sim` of each bench at the CI seeds at tt, ss_cold
and ff_hot), the channelcases, startup, offset and latch offset benches gave the same codes and
the same errors to 0.1 µV. The largest move among the other figures was 0.8 %, in the peak
current drawn from vref during the overload case, and the latch's hysteresis moved by one step of
its 0.03 mV search. Channel runs with other seeds at reltol 3e-4 (`signoff sim
-j 1 signoff/astartrim.toml channel --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 6 --at
rng=0 --seed 3`, and `--corner ss_cold,ss_hot --samples 6 --at rng=1 --seed 4`) ran all 42 runs
with no stop and a highest error of 0.431 mV (ss_hot). A DAC bench that walks the 64 codes in one
DC sweep was tried and left out: its DNL differed from the 66 separate operating points by up to
0.02 LSB at tt, and we could not tell which was right in the time.

## Supply at tt

| part | µA |
|---|---|
| iref | 0.50 |
| bias branches | 0.64 |
| tail | 4.04 |
| second stage | 11.55 |
| cascode bias | 0.13 |
| DAC, 63 units (one more while cal = 1) | 0.90 |
| total, the analog blocks | 17.8 |
| trim search after ready, its clock gated (idle_gates) | 0.05 |

The second stage runs 1.5 µA over the 10 µA budget line to keep gain at ff_hot. The search at
transistor level in the whole startup deck at tt gives 17.818 µA in all (`make gates-startup`,
doc/gate_level.md). Range 1 draws the same (startup at rng = 1, 17.77 µA at tt), since at zero
input no current flows in either path.

## Trim search

Cycles count from the first rising edge after `en` is synchronised.

| cycles | cal | fol | rst | what happens |
|---|---|---|---|---|
| 2 | 0 | 0 | 0 | en through two flops |
| per bit, cycles 0 and 1 | 1 | 1 | 0 | trial code, follower preset balances the integrator |
| cycle 2 | 1 | 0 | 1 | S3 resets out to vref |
| cycles 3 to 9 | 1 | 0 | 0 | out integrates the residual for 7 µs |
| cycle 10 | 1 | 0 | 0 | strobe for the clock's high half, decision at the next edge |
| final, 1 | 1 | 1 | 0 | final code, follower preset |
| final, 8 | 0 | 0 | 0 | loop closed, then ready |

en low or the power-on clear clears every flop asynchronously (code 100000). A state out of
sequence returns to idle.

The search starts from whichever comes last, en's rise or the clear's fall, and runs the same
77 cycles from either. With en tied high (or rising with vdd) the power-up is the enable, so
ready must come within 80 µs of the supply reaching 1.08 V. The clear falls 0.25 to 0.68 µs
after a fast ramp has passed that level, and on a slower ramp before it, so ready comes at most
about 79 µs after the supply is good. We keep no wait between the synchroniser and bit 5, since
77 cycles leave only 3 µs of the 80 µs.

| start | cycles to ready | rows |
|---|---|---|
| en rises after the clear's fall | 77 from en | ready_time, enable_cases_ready |
| en high as the clear falls (en tied high, en with vdd, a dip of vdd) | 77 from the clear's fall | tied_enable_ready, tied_enable_ready_supply |

The first strobe then comes about 12 µs after the clear's fall (12.05 µs in channelcases case 9
at tt, `signoff sim signoff/astartrim.toml channelcases --corner tt --at chcase=9`). We want it to
come after vdd has reached 1.08 V (or 0.999 vdd where vdd is 1.08 V), so that bit 5 is decided
on a supply that has arrived. On a ramp from 0 to vdd in T, the clear falls at the share L/vdd
of T, L being its rising level, and vdd reaches that level at the share g. The first decision
comes after it for any ramp up to T = 12 µs / (g − L/vdd). The lowest level, 0.80 V at ff_hot on
1.32 V, sets the slowest ramp, about 63 µs (case 9, a 50 µs ramp, gives the first strobe 2.60 µs
after vdd reached 1.08 V at ff_hot; row tied_enable_first_decision at tt, ss_cold and ff_hot). The
datasheet derives it from case 9 at each corner run. A supply slower than that should drive en
from its own good signal.

On the 50 µs ramp at tt bit 5's integration starts while vref and iref are still rising, and
that bit came out 0 where the 10 µs ramp gives 1: code 31 and 0.355 mV against code 32 and
0.162 mV. The error row holds (tied_enable_error, 1 mV).

lclk = gated clock & strobe with the strobe changed on the falling edge, so lclk has no runt.

The search stops its own clock once done and while en is low. A latch-and-AND gate (the kit's
`sg13g2_lgcp_1` in the routed netlist, a behavioural latch and AND in simulation) is enabled by
(en or a state other than idle) and not (done with ready high and cal, fol and rst low). With en
low the search sits in idle, so the gate closes and the logic draws leakage only, as after ready.
en rising opens the gate at once through the latch's transparent low half, so the synchroniser
sees the next edge and the sequence keeps its 77 cycles. Any other state met at power-up keeps its
clock and returns to idle at the next edge, and a done state with ready low starts a new search.
The strobe flop sees one falling edge after ready (the end of ready's own cycle) and no edge after
that. The RTL bench counts the gated clock's edges while en is low and the clear released: 0
(row rtl_gated_edges_en_low).

### Power-on clear

The flops come up at random. One state in 128 (done, ready high, switches off) closes the clock
gate for good, and with en tied high or rising with vdd nothing would clear it. The block
`poweron` (spice/poweron.spice, drawn) gives the search an asynchronous clear, `clear`, a port of
the analog top. It detects the supply's level: clear is high from the first tens of millivolts of
vdd until vdd passes a rising level, and high again once vdd falls below a falling level, for any
ramp from 50 ns to 1 ms. The ports stay `poweron vdd vss clear`, so the top needs no new wire.

The block has five parts.

- **Level detector.** A PMOS diode (XMD1 to XMD16) is loaded by long, narrow NMOS (XSD1 to XSD8)
  whose gates are the supply, and its 3:2 mirror (XMO1 to XMO24) works against copies of that
  NMOS 0.6 µm shorter (XSO1 to XSO8). Each branch is eight copies of one cut's devices in
  parallel, for matching (below). At a low supply XSD sits in triode under the diode's drop, and XSO wins: sense is
  low. Once XSD saturates, the mirror's 1.5 times its current beats XSO's 6 % more, and sense goes
  high. The level is near Vtn + |Vtp| plus both overdrives. The narrow, long devices run at a large
  overdrive there, and its rise with temperature (mobility) takes back much of the thresholds'
  fall: 0.80 to 1.00 V over the five corners, against 0.71 to 1.11 V for a plain Vtn + |Vtp|.
  Once released, XHF adds a copy of the diode current to sense through XHS, which lowers the level
  for the falling supply (the hysteresis).
- **State and release timer.** state high is clear. Below the level, with the detector on, the
  reset path charges state through XR0, a copy of the detector's current, so that a detector woken
  from sleep settles before it can set the clear. Above the level, ok discharges state through the
  timer (XT3 on XCS): clear falls 0.26 to 0.73 µs after the level is passed. Two keepers hold state
  at rest (XKL low, XKH high, weak enough for the timer to override).
- **Enable.** The detector runs in strong inversion and draws microamperes, so it is on only while clear is high or the fall
  trigger has fired (enable = not released or fall). At rest the block draws leakage only.
- **Fall trigger.** peak holds the supply's last value on XCP through the diode XPK. A fall of vdd
  0.03 V (ff_hot) to 0.29 V (ss_cold) below peak turns XPS on, fall rises and wakes the detector.
  If vdd is still above the falling level, ok rises, refresh sets peak to vdd through XPR and
  clears fall, and the detector sleeps again. Below the level the reset path sets the clear. A
  larger, fast fall also turns on XPD, some 20 times weaker than XPS, and deep then charges state
  through XR3 and XR4 at once, past the copy, so that a dip to 0.5 V clears within its 5 µs at
  ss_cold.
- **Output.** released, sharp, drive, clear: three inverters make a falling edge of 2.5 to 6.3 ns
  into 30 fF and XCC. Below about 0.35 V at −40 °C no device conducts in 10 µs, so capacitors set
  the nodes: XCC (600 fF) holds clear at vdd, XCD holds drive low against XOP's gate, XCR holds
  released low and XCS state high. The drive inverter's long PMOS and short NMOS make it leak low
  as well.

We kept the ports. The window holds without the reference, and a detector that compares the
supply with vref (a PMOS current on vdd − vref against an NMOS current on vref) reads a missing
vref as a supply far above its level; with vref ramping in proportion to vdd it released at 0.5
to 0.65 V. It could not keep clear high while vref is absent or ramping.

| device | size | why |
|---|---|---|
| XMD1 to XMD16 (diode), XMO1 to XMO24 (mirror), PMOS | 0.72 / 8 each | matched units; 24:16 sets the level |
| XSD1 to XSD8, XSO1 to XSO8, NMOS, gate on enable | 0.15 / 10, 0.15 / 9.4 each | narrow and long: square law near 1 V; the 0.6 µm difference centres the level |
| XSW, NMOS | 2.4 / 0.13, two fingers | stacks the sinks' leak once disabled; wide for eight sinks |
| XHF1 to XHF8, XHS, PMOS | 0.15 / 15 each, 2.4 / 0.13 | hysteresis, the detector's own 80 to 160 mV |
| XCH, XCL | 0.3 / 0.13 | mirror and sense at rest rails while disabled, no floating node |
| XBP, XBN1, XBN2, XOKP, XOKN | 0.3 / 0.13, XOKP 0.15 / 1 | sense buffer; the off devices at rest stacked or long |
| XR0, PMOS, gate on mirror | 0.15 / 2.5 | copy of the detector current: the woken detector settles first |
| XR1, XR2 | 0.3 / 0.13, 0.3 / 1 | reset path's switches; XR2 long, off at rest |
| XR3, XR4, PMOS | 1 / 1, 1 / 0.13 | deep bypass, wide for 0.5 V at ss_cold |
| XT0 to XT2, XT3, NMOS | 0.3 / 0.13, 0.15 / 8 | release path; XT3 the timer current |
| XCS, cap_cmim, state to vdd | 12 × 12 µm, 216 fF | timer capacitor; state rises with vdd at power-up |
| XKL1, XKL2, XKH | 0.3 / 0.13, XKH 0.15 / 10 | keepers; XKH weak |
| XRP, XRN1, XRN2 | 0.15 / 2, 1 / 0.13 | released: weak pull-up, stacked wide pull-down for 0.5 V |
| XCR, cap_cmim, released to vss | 8 × 8 µm, 96 fF | released low at power-up |
| XFP, XFN1, XFN2, XEP1, XEP2, XEN1 to XEN3, XDP, XDN1, XDN2 | 0.3 / 0.13; XFP 0.15 / 1, XEP 0.3 / 0.3 | fallb, the enable NAND, disable |
| XPK, PMOS diode | 0.15 / 4 | peak follows a rising supply and leaks little back |
| XCP, cap_cmim, peak to vss | 16 × 16 µm, 384 fF | holds peak through a 1 ms fall at ff_hot |
| XPS, PMOS in peak's well | 1 / 1 | fall sensor; wide for a small drop at −40 °C |
| XFK1 to XFK4, NMOS, gates on vss | 0.3 / 0.13 | fall's leak keeper, four stacked |
| XPD, PMOS in peak's well; XDK | 0.15 / 3.3; 0.9 / 0.13 | deep sensor and its single, wide keeper: a higher threshold |
| XDBP, XDBN1, XDBN2 | 0.3 / 0.13 | deepb |
| XGP1, XGP2, XGN1, XGN2, XGIP, XGIN | 0.15 / 1, 0.3 / 0.13 | refresh = enable and ok |
| XPP, XPN1 to XPN4, XPR | 0.3 / 0.13; XPR 0.15 / 1 | peakgate supplied from peak, so XPR stays off with peak above vdd; four stacked NMOS drain little from peak |
| XFR1, XFR2, XDR1, XDR2 | 0.3 / 0.13 | refresh clears fall and deep |
| XAP, XAN | 0.3 / 1, 0.3 / 0.13 | sharp; XAP long, off at rest |
| XDRP, XDRN | 0.3 / 1, 0.3 / 0.13 | drive; long PMOS and short NMOS: drive leaks low at power-up |
| XCD, cap_cmim, drive to vss | 5 × 5 µm, 37 fF | drive starts low, against XOP's gate |
| XOP, XON | 1 / 1, 1 / 0.13 | XOP long, leaks little at rest; XON the falling edge |
| XCC, cap_cmim, clear to vdd | 20 × 20 µm, 600 fF | clear follows vdd below about 0.35 V |

On the extraction (`signoff run signoff/poweron.toml`, SIGNOFF PASS, each row at the five
corners):

| figure | row, bound | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| rising level, 1 ms ramp | poweron_rise_level, 0.75 to 1.05 V | 0.956 | 0.985 | 0.889 | 0.995 | 0.803 |
| falling level, 1 ms fall | poweron_fall_level, ≥ 0.6 V | 0.876 | 0.634 | 0.813 | 0.794 | 0.692 |
| hysteresis (mV) | poweron_hysteresis, ≥ 30 mV | 80 | 351 | 76 | 201 | 112 |
| hold, 1 ms ramp, 0.2 to 0.7 V (%) | poweron_hold_1ms, ≤ 10 % | 3.1 | 5.7 | 1.5 | 6.0 | 0.4 |
| hold, 10 µs ramp, 0.2 to 0.7 V (%) | poweron_hold_10us, ≤ 10 % | 6.2 | 5.7 | 5.7 | 6.8 | 6.7 |
| release after a 50 ns ramp (µs) | poweron_release, 0.1 to 0.9 µs | 0.406 | 0.556 | 0.682 | 0.253 | 0.351 |
| falling edge of clear (ns) | | 3.9 | 5.1 | 6.3 | 2.5 | 3.3 |
| idle, 9 to 10 µs (nA) | poweron_idle, ≤ 10 nA | 0.39 | 0.12 | 0.47 | 0.69 | 6.08 |
| dip to 0.5 V: clear short of vdd (%) | poweron_dip_clear, ≤ 10 % | 0.0002 | 0.06 | 0.0003 | 0.00004 | 0.009 |
| dip: clear falls after the return (µs) | poweron_dip_release, 0.1 to 2 µs | 1.10 | 1.34 | 1.39 | 0.90 | 0.86 |

The hysteresis row's bound, 30 mV, keeps a supply that stops at the level from chattering on its
noise. The hold rows start at 0.2 V: below that the output stage is all leakage and clear sits a
little under vdd by capacitive division, where no flop holds a state yet. The four benches take 5, 8, 5 and
9 s at tt (`signoff sim signoff/poweron.toml BENCH --corner tt`); they save only v(vdd) and
v(clear).

Limits we know of:

- The falling level at ss_cold is set by the trigger, not the detector: peak holds the supply at
  the release (near the rising level, 0.99 V), since XPK does not follow a supply that rises a
  further 0.1 V at −40 °C, and XPS needs 0.29 V below peak. It is 0.73 V after a fast ramp, where
  refresh sets peak at the full supply.
- Mismatch moves the level: it follows the NMOS sinks' threshold mismatch with a gain of about
  12. With one sink and one copy of 1.5 µm² each, the level's σ was about 80 mV, and in the
  channel bench 6 of the 40 mismatch samples at ss_cold and ss_hot (CI's whole run of 18b9375)
  never saw clear fall at 1.08 V, so the search never started. At ss_cold 5 of 20 samples of
  `signoff sim signoff/poweron.toml poweron_levels --corner ss_cold --samples 20 --seed 11`
  stayed above 1.08 V. Each branch is now eight copies of those devices in parallel, which keeps
  every current density and so the levels at the corners (within 4 mV), and divides σ by 2.8.
  Wider single devices moved the levels by up to 0.1 V through the narrow-width effect, and
  longer ones stopped the detector. On the extraction, 40 samples a corner (`signoff sim
  signoff/poweron.toml poweron_levels --corner ss_cold,ss_hot,ff_hot --samples 40 --seed 11`)
  gave rising levels of 0.931 to 1.062 V at ss_cold (σ 32 mV), 0.836 to 0.948 V at ss_hot and
  0.750 to 0.868 V at ff_hot, and falling levels down to 0.575 V at ss_cold. The highest level at
  ss_cold lies 2.9 σ under 1.08 V. The five corners' rows hold the nominal levels. The detector
  draws eight times its first cut's current while clear is high (not measured here).
- The skewed process corners move the level further than the five corners do, since the detector
  weighs a PMOS mirror against NMOS sinks: sf 0.72 to 0.81 V, fs 0.94 to 1.13 V, and at fs, 1.08 V
  and −40 °C clear does not release (`poweron_levels` at sf and fs, 1.08 and 1.32 V, −40 and
  85 °C, a copy of the configuration with those corners, run on the single-sink cut; the
  eight-copy detector keeps its corner levels within 4 mV and was not rerun there). The
  specification's corners are the five; a part at fs and −40 °C on the lowest supply would hold
  its search cleared.
- A fast drop of about 0.4 V from a supply above the level can clear through the deep path even
  where the falling level is lower (seen at ff_cold, 1.32 to 0.92 V); drops of 0.3 V do not clear
  at any corner.

When the clear releases, only the synchroniser's first flop takes a new value, so a release near
a clock edge is as safe as en's. The flow bounds en and clear the same way.

- The RTL bench deposits the done state with ready high and the switches off at power-up, en tied
  high. It holds for three cycles, a clear pulse then brings idle, and ready comes at edge 78 with
  the right code. A clear mid-search clears at once and a full search follows.
- The RTL bench checks that no rising edge of the gated clock reaches a flop after ready, that
  every high half of the gated clock has its full width, and each odd power-up state (unused
  states 5 to 7, done with ready low, done with a switch on, a bit slot at cycle 14 or bit 6,
  settle at cycle 9) with and without an en pulse, and the clear cases above (1,360 checks, no
  failure, `make test-rtl`). The logic bench runs one odd state per offset around the model (4,038 checks, no
  failure, `SIGNOFF_DIR=build/logic bash benches/logic/run.sh`).

The bit slot has eleven cycles, one more than the architecture's ten. After a trial whose
residual drove out to a rail (bit 5 always does), one cycle of follower preset left X 75 mV from
balance on the extracted core, and the reset's release then stepped out by 62 mV, more than a
0.2 mV residual integrates in 7 µs. A second preset cycle lets X settle. Ready moves from 71 to
77 cycles after en (doc/attempts/trim_sweep_extracted.md, attempt 3).

## Trim search in gates

We run the search through the kit's stock OpenROAD flow (flow/run.sh, ORFS platform ihp-sg13g2)
with the slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) Liberty corners, a 5 % derate in the
SDC and a 1 MHz clock. The flow bench times the routed block with OpenSTA, one corner loaded at a
time, and takes the routing DRC count from the detailed router's last iteration.

| figure | value |
|---|---|
| cells | 197: 24 flops, one clock gate (sg13g2_lgcp_1), the clock tree behind it, the rest logic |
| cell area | 2,783.3 µm² |
| die | 14,533.5 µm² (most of it the platform's margin for the power rings) |
| setup slack, worse corner | 198.418 ns (slow, the en and clear paths' 200 ns bound) |
| hold slack, worse corner | 0.127 ns (fast) |
| routing DRC | 0 |
| flow wall time | 77 s for the flow, 1 minute 33 s for `make gates` |

Figures from `make gates` on the present search. The state register is three binary flops,
since the gate's enable reads it. The en and clear paths' bound sets the setup slack. The rest of this paragraph is from the run before the clear. The RTL instantiates the kit's clock gate under SYNTHESIS,
which the platform lists as dont_use: that only keeps the tools from adding one, and the instance
stays. OpenSTA times the gate's enable (setup slack 998.2 ns, hold 1.03 ns at slow). lclk (the
gated clock and the strobe, an and2 after synthesis) gets no gating check from OpenSTA, and
neither `set_clock_gating_check` nor its gated-clock checks made it check one. The SDC leaves
lclk without an output budget and the RTL changes the strobe on the falling edge only. From
OpenSTA's unconstrained arrivals the strobe changes 0.41 ns (slow) and 0.18 ns (fast) after the
AND's clock falls. The clocked paths alone would meet a 2.71 ns period at slow.

flow/gates_to_spice.py types the routed netlist into a SPICE subcircuit of the kit's cells,
each routed net with its extracted capacitance to vss. The flow bench types it again and
compares it with the committed file (row gates_current). It also runs the routed netlist beside
the RTL, both around the channel model in Icarus under the kit's cell models, and compares every
output each half cycle at nine offsets and through an en drop mid-search (row gates_logic, 5,481
checks, no mismatch).

At transistor level the routed search runs whole with gear, reltol 3e-4, trtol 1, cshunt 1e-15
and KLU (doc/gate_level.md, which also records every stop met on the way). Alone, clocked at
10 MHz through the search and 1 MHz after ready, it draws 0.049 µA after ready with its clock
gated, against 0.995 µA with the clock running before the gate (idle_gates at tt, row
logic_idle_current of signoff/astartrim_gates.toml, its run B in doc/gate_level.md). In the whole
startup deck with the search as cells and the level-detecting clear (`make gates-startup`,
outside CI, 81 minutes at tt on a machine loaded about twice over) ready comes 77.451 µs after en
and the supply at tt is 17.818 µA with the logic on transistors. Only tt was run: in CI the
startup bench keeps the RTL in co-simulation at every corner.

## Channel model

model/astartrim_model.sv holds the search's RTL and a real-number analog part that reads like
its equations (doc/model.md). The command bench `model` measures the parameters from block runs
at each corner, then puts the model and the transistor channel through the same steps, 5 µA in
range 0 and 1 µA in range 1. The settled outputs agree within 0.41 mV at every corner in both
ranges (row model_agreement, 5 mV, worst at ss_cold in range 1, model bench in CI's whole run,
`bash .ci/run`). Records too long for CI, such as 483 trims over offsets and noise seeds and the
transfer's linearity in each range, run on the model with `make model-records`.

The logic bench (benches/logic/) runs the search around the model at 22 offsets over the DAC's
range and beyond both ends. It checks every edge of the sequence, the final code, out after ready
and a reset test that compares every output with === against 0 and 1, that no clock edge reaches
a flop after ready, and one odd power-up state a run (4,038 checks, no failure, logic bench in
CI's whole run).

## Mismatch runs

Fixed seeds at tt, ss_cold and ff_hot. The counts follow run time (CPU time of one corner's runs
on this machine):

| bench | samples | one run (tt / ss_cold / ff_hot) | what it shows |
|---|---|---|---|
| offset | 30 | 2 / 10 / 3 s | the OTA's offset before trim, σ and every sample inside the DAC's range at that corner |
| dac | 20 | 32 / 77 / 9 s | every sample monotonic, step error within 0.25 LSB |
| latch_offset | 20 | about 9 s | the latch's offset σ, bisected from both prior states |
| channel | 20 a corner, five corners | about 90 s | trimmed_error on the whole channel |

The offset bench takes one op and then a DC sweep over the codes (mid, 0, 63, mid), since a fresh
op on some ss_cold samples failed once the bias had its start-up timer. Its σ is about the
sample mean; the systematic offset (+0.14 mV at tt, +0.45 mV at ss_cold) is inside every
sample's range check.
