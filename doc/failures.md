# Design failures met, with cause and fix

Each entry: what failed, the cause found, the fix made. Newest last.

## Benches and tools

- **gain bench: the worst gain stayed at its start value.** The control loop kept its running
  minimum in a variable named `gmin`, which ngspice takes as its simulator option gmin ("bad type
  given for option gmin"). Fix: the variable is `g_worst`; bench state lives in control
  variables, since every analysis opens a new plot and a `let` vector of the previous plot is out
  of reach.
- **Trim sweep as one deck: the co-simulation does not restart.** A second `tran` after `reset`
  in one ngspice process found the d_cosim instance with 0 inputs and 0 outputs ("mismatched
  XSPICE/co-simulator input counts: 3/0"): Icarus is not restarted. Fix: the trim sweep is a
  command bench that runs one ngspice process a case.
- **Margin tool: a missing device was not seen in the log.** In ngspice 45 a `print` of a device
  that does not exist inside `.control` gives a "vector ... is not available" warning and no value
  line, so a check of the values alone could not see it. Fix: `saves` writes an
  `echo margin_expect DEVICE` line before each device's prints, and `report` fails on those
  warnings and on any expected device without its four values.
- **Margin tool: switches counted as saturated devices.** Globs cannot negate, so `*.xota.*`
  took in the DAC's steering switches. Fix: `report -except GLOB`; a glob that matches no device
  is an error, so a renamed instance cannot pass unseen (it caught `*.xota.xuc`, which must be
  `*.xota.xuc.*` because device paths end in `.nsg13_lv_pmos`).
- **Margin tool: the title-line test proved nothing.** It passed with the title skip removed,
  because parentheses in the test title grouped it into one token. Fix: the test title is an
  instance-like line; removing the skip now fails the test.
- **Margins bench: the header holds no cells.** SIGNOFF_HEADER carries the models, temperature and
  parameters only. Fix: the command benches include SIGNOFF_NETLIST themselves.
- **Whole-channel benches: the co-simulation ran once and then refused.** With the margin tool's
  save lines (an `op`) before the transient, every channel and startup run stopped with "This VVP
  simulation has already run and can not be reused". Cause: a d_cosim Icarus instance serves one
  analysis. Fix: `margin.tcl saves -at-end` writes the prints without `op`; the co-simulated decks
  include them after their own `.control` block, so they read the devices at the end of the run
  (trimmed, loop closed).
- **Loop benches stopped after their first point.** With the save lines' `op` before the main
  block, the loop counter was made in the op's plot, and the first `destroy all` removed it.
  Fix: the benches `setplot const` before their loops.
- **Trim sweep on a clean clone: every case without a search.** The first CI run on a clone in
  a temporary folder with capitals in its name gave "Unable to open input file" for the search's
  vvp: ngspice lower-cases the netlist, the d_cosim sim_args string too, so the absolute path
  named a folder that does not exist. The bench then parsed an empty result as a residual and
  counted 8 fails instead of failing. Fix: the vvp is copied into the run folder and named by a
  relative lower-case path; a case that prints no code or residual fails the bench.

## OTA core and trim DAC

- **Plain NMOS mirror load.** Even at L = 16 µm its gds was 0.25 to 1 µS at 2 µA (the halo's
  drain-induced shift): first stage about 38 dB. Fix: a cascoded load.
- **Self-cascode load.** It needs X ≥ 0.35 V; at ff_hot X falls and the gain collapsed to 24 dB.
  Fix: a low-voltage cascode with its own cascode-bias branch.
- **Input pair 160/4 µm.** Its gate capacitance at inn lowers β: ff_hot phase margin at 5 µA was
  37°. Fix: a smaller pair (80/2, then 120/3 µm with the final second stage).
- **Fixed rhigh Rz.** rhigh is 1.44 × typical at ss_cold and 0.65 × at ff_hot, so one length cannot
  centre both extremes (design review R7). Fix for now: l = 20 µm with the final M6; a Rz that
  tracks 1/gm6 is still open.
- **Trim DAC unit current too high.** The first cut gave 16.5 nA (LSB 0.62 mV). Fix: the vbd diode
  resized (a wider diode lowers Iu).
- **DAC bench, 54 s a run.** Every `op` fell back to gmin stepping. Fix: `option noopiter
  gminsteps=0`, 14 s.
- **dc_gain at ff_hot, out 0.75 V: 36 dB with the first second stage.** Cause: Rf 52 kΩ takes
  7.6 µA, M6 keeps 2.3 µA and X falls to about 0.23 V, under the cascoded load's floor. Long-L M6
  (attempt 1) gave 50 to 52 dB and PM 39 to 48°: at the Vgs X needs, a long device is in moderate
  or strong inversion. Fix (attempt 3): a short-channel M6 (0.7/0.3 µm: the halo raises Vth, a
  higher Vgs at the same gm), the second stage at 11.5 µA, wider cascode tops: 57.5 dB at ff_hot.
  See doc/attempts/dc_gain_ff_hot.md.
- **Halved vbp diode to save supply.** The tail ran 11 % low at ss_hot (narrow-width effect).
  Fix: the 4 µm diode kept; the vbd branch saves current by length instead.
- **Mirror bottoms at W/L 2.** xm4b had only +9 mV of saturation margin at ff_hot. Fix: W/L 1.6.
- **M6 0.6/0.3 µm with the 120/3 µm pair.** ss_hot gain fell to 53.1 dB at out 0.35 V: X too
  high for M1. Fix: M6 0.7 µm wide.

## Calibration switches and latch

- **Latch offset depended on the last decision.** With the NOR inputs straight on the StrongARM
  outputs: −1.7 mV systematic and up to 3.4 mV history-dependent offset. Cause: the NOR input on
  the side that would flip q carries extra Miller capacitance. Fix: two inverters a side between
  the StrongARM and the NOR latch; offset 0, hysteresis under 0.05 mV.
- **Latch mismatch σ 5.6 mV (budget 5 mV).** The NMOS cross pair (1/1 µm) gave 5.0 mV of it.
  Fix: NMOS cross pair 3/3 µm, PMOS cross pair 4/1 µm, inputs 8/1 µm: σ 1.83 mV over 30 samples
  at tt (a bisection deck outside the project).
- **Latch transients stalled ("timestep too small" at clkb).** A sharp clock edge kicked the
  internal nodes to −0.5 V through the reset devices. Fix: smaller clock inverter and reset
  devices, gear integration. Still seen in 1 of 30 bisection runs with the input within 10 µV of
  the trip point.
- **Break before make measured −0.3 ns.** The delay chain (L 1 µm) gave about 1 ns, and the fol
  edge coupled a 1.6 µA spike into S2, above the bench's "on" threshold. Fix: the delay chain at
  L 2 µm (3.8 ns); the bench counts "on" above 10 µS with 0.25 V across each switch.
- **S3 at 8 µm held out only within 3.9 mV at ss_cold (386 Ω).** Fix: 10 µm, 292 Ω, 2.9 mV.

## Bias start-up

- **A matched parallel diode as the start-up boost was too slow.** From the 50 ns power-up ramp
  vbd starts near vdd, and a second l 40 diode at two or three times the vbd branch's current
  (0.28 and 0.42 uA more) still left the DAC unit 8.5 % and 5.6 % low at the bit-4 strobe (tt):
  the added current only slews the gate from vdd, and the added gate area slows the approach.
  Fix: the boost diode at l 5 and ten times the W/L, about 1.4 uA, whose level matches the l 40
  diode within 0.6 mV at tt, ss_cold and ff_hot.
- **The boost held vbd 29.5 mV under its level.** Its sink, w 5.6 / l 8 with vbd (0.7 V) on its
  drain, carried 1.99 uA instead of 1.4: the mirror input's bottom runs only 39 mV above its
  Vdsat. Fix: the sink at w 4.1, set from DC runs with the boost held on: the boosted level
  within 2.6 mV of the final one at tt, ss_cold and ff_hot (w 3.9 left it 7 mV high).
- **The boost's release kicked vbd 12 mV low at ff_hot.** The sink's switch took its gate from
  the slow first timer inverter, so the sink still conducted after the second inverter had
  opened the diode's source: the unit 0.8 % off at the bit-4 strobe. Fix: a third inverter, so
  both switches get sharp edges a gate delay apart: 0.27 %.
- **The released boost leaked 4 nA into vbd at ff_hot.** With its switches open, sp and sb
  floated: the top switch's leakage ran through the boost diode into vbd and the bottom switch's
  out of it through the sink, and the unit carried 2.8 % less than without the boost. Fix: sp
  held at vss and sb at vdd once the boost is off, so the leakage goes to the rails and both
  boost devices are reverse-biased: the unit within 0.03 % of its current without the boost.

## Mismatch benches

- **The latch offset bench printed stray figures.** Its first cut read q with `meas`, whose
  `qa = ...` lines signoff took as figures. Fix: q is read from a linearized vector.
- **The offset bench lost 2 of 30 samples at ss_cold.** A fresh op at each code, as in the dac
  bench, failed with "trouble with node iref" once the bias cell had its start-up boost, and a
  second op in the same run failed where the first had passed. Cause: the boost's timer node
  has no DC path but its 30 nA source. Fix: one op and a DC sweep over the codes (mid, 0, 63,
  back to mid, each point starting from the last), a 1 Tohm shunt on every node (under 0.01 uV
  of offset), and the margin prints at the sweep's last point: 30 of 30 at ss_cold.
- **The dac bench fails the same way at ss_cold, sample 19** (source stepping alone, `option
  noopiter gminsteps=0`, "trouble with node iref"). Either the default op for its first op
  (84 s) or `.options rshunt=1e12` (69 s) passed that sample, with a step error of 0.076 and
  0.073 LSB. Fix: `.options rshunt=1e12` in the dac bench.
- **The dac bench's cal_shift_lsb spreads from -0.8 to 1.25 LSB over 20 samples at ss_cold**
  (0.01 LSB at ff_hot). Cause: each code's op stops within the default tolerance, about 0.35 mV
  at a 0.35 V node, against a 0.2 mV cal step. With reltol 1e-6 and vntol 1e-8 the same four
  samples give 0.48 to 0.51 LSB, and lsb_mv 0.400 instead of 0.419, but a run takes 320 s.
  The step error moves little (0.115 against 0.119 LSB), since successive codes' errors agree.
  Not mended here.

## Loop and the drawn core

- **Phase margin on a loop-gain shelf at ss_cold.** With rhigh Rz at 40 kohm there, the loop gain
  flattened above 0 dB past the Miller zero and crossed at 8.7 MHz: 52.7° with estimated wire
  loads. Cause: the shelf is β·gm1·(Rz − 1/gm6), and rhigh spans 2.2 between ss_cold and ff_hot.
  A shorter rhigh put a right-half-plane zero into ff_hot. Fix: the DAC's switch drains on the
  cascode sources, and a PMOS (gate vss, n-well on X) in parallel with a longer rhigh, whose
  resistance falls where rhigh's rises. doc/attempts/phase_margin_shelf.md.
- **The margin tool's class names were cut.** ngspice's echo turns commas into spaces and cuts a
  long line, so a class of 62 unit names came back garbled and the report failed. Fix: classes
  are written as runs, xu[1-62], joined by +, and saves fails on a line over 200 characters.
- **Benches probed devices by schematic name.** The dac bench read XM1's gm and XU0's current,
  and the bias start-up bench XU31's current. On the extraction the devices are X0 to X310, so
  the probes had no value. Fix: the dac bench prints no gm1 or unit current, and the bias
  start-up bench measures a copy of a unit on vbd in the deck.
- **The loop bench's op failed at ss with 1.32 V, −40 °C** ("trouble with node xa1.xlat.qbi").
  The latch's NOR pair is bistable at DC. Fix: a nodeset on each copy's latch.
- **The trim sweep on the extracted core missed one boundary case.** At tt the code-16 boundary
  +0.2 mV ended at code 15 (0.46 mV), where the schematic ended at 16. Its bit-4 integration
  stalled: out settled instead of ramping. Cause: in the layout vbd's track ran beside t4's, 63 fF
  of coupling, so the bit-4 trial kicked vbd by about 7 mV and the DAC's 32-unit imbalance
  carried that error while vbd recovered (about 2.7 µs). Removing the extraction's capacitors
  cured it, which pointed at a coupling. Fix: vbd's track and trunk between vdd and vss; its
  coupling to any gate line is now under 4 fF, and the case ends at code 16 (−0.05 mV).
- **The trim sweep on the extracted core missed the code-48 boundary cases.** At tt and ss_cold
  the +0.2 mV case ended at code 47, at ff_hot the −0.2 mV case at 48. Cause: after bit 5's
  trial drove out to a rail, one cycle of follower preset left X 75 mV from balance (25 mV on the
  schematic), and S3's release stepped out by 62 mV, more than 0.2 mV integrates in 7 µs. Fix:
  two cycles of follower preset in each bit slot (eleven cycles a bit, ready 77 cycles after en);
  every case passes at tt and ff_hot.

## Channel model

- **The model's parameters stopped on a VVP error.** A `case` on a string (the parameter's name)
  ended in "%cmp/u operand width mismatch" under Icarus 13. Fix: an if-else chain of string
  compares.
- **The model's output went to NaN with no second pole.** A second pole left at 1e12 rad/s,
  stepped by forward Euler at 1 ns, is unstable. Fix: each pole is stepped exactly for an input
  held over the step, a factor 1 − e^(−ω·dt), stable for any pole.
- **The OTA's gain-bandwidth came out 2.7 times too low** (found in the first tt run's figures,
  before any comparison). The model took A0 from the closed channel (65.2 dB, the OTA loaded by
  Rf) and the dominant pole from the loop gain (587 Hz), whose 73.3 dB is the OTA loaded by
  Rf + Rs. Fix: the model takes the loaded A0 and the unity-gain frequency from the loop gain at
  10 kHz over β, and its pole is ft/A0.
- **Cf read high.** The feedback cell's input admittance at `out` carries the plates' substrate
  capacitance. Fix: Cf from the transadmittance, the current into the held `iin` end over v(out);
  8.00 pF at tt where the admittance gave 8.03.
- **The model bench's noise run looked for a plot named noise1,** which after op and ac runs in
  the same deck has another number ("no such plot named noise1"). Fix: the spectrum is read from
  the current plot, which the noise analysis leaves on its spectrum.
- **The model bench's code read failed at the run's last time point** ("find(AT): out of
  interval"). Fix: the code is read 1 µs before the end.
- **A model bench run stopped on a syntax error at a line that was correct.** The script was
  edited while signoff ran it, and bash reads a script as it goes. Fix: no edit of a command
  bench while a run of it is going; the corner was run again.

## Datasheet benches

- **Swing sweep: the operating point failed under tight tolerances.** With reltol 1e-7, vntol
  1e-12 and abstol 1e-16 as `.options`, the operating-point prints' `op` fell through every
  stepping method. Cause: the tolerances apply to that first `op` too. Fix: the sweep sets
  reltol 1e-6, vntol 1e-9, abstol 1e-14 with `option` inside its control block, after the prints.
- **Swing sweep: the output folded back and spoiled the least gain.** Past the top of the swing
  the sense current pulls `iin` and the inverting input below ground and `out` falls again, at a
  gain near 0 dB inside 0.35 to 0.75 V. Fix: figures and plot keep the branch up to the highest
  output, and the bench prints the input where it ends.
- **Swing sweep: wrdata wrote garbage after a slice.** `wrdata` of `vo[0,top]` wrote the scale's
  full length, with values like 1e262 past the slice's end. Fix: full vectors and a 0/1 branch
  vector beside them.
- **Swing sweep: the derivative scattered at ss_hot and the sweep stopped at ff_cold.** At
  0.02 µA steps the input difference moves by about 2 µV a step, and points where the solver fell
  back to a transient op scattered the gain by up to 10 dB (47 dB against 58 dB from the gain
  bench's AC point). At ff_cold one point failed outright. Causes: the point-to-point scatter
  against so small a step, and the bias cell's timer node, which has no DC path. Fix: 0.1 µA
  steps (one fallback in the sweep at ss_hot, 57.97 dB at 0.354 V) and `rshunt` 1 TΩ as in the
  offset bench.
- **Control variables that look like numbers.** `set at = 5ua` printed its figures as
  `cmrr_db_5E-06`: ngspice reads the value as 5 µ. Fix: tags `at0`, `at5`, `at2p5`.
- **Noise groups: an extracted rhigh had no group.** The per-device sum met Rz as `x274.nr1` in
  the extraction, a resistor the MOS map did not hold, and stopped. Fix: every ota_core instance
  other than a MOS goes to the rest of the OTA. The sum of all groups must match the total within
  1 %, so a source left out fails the bench.

## Logic bench, flow and gate-level netlist

- **The logic bench did not compile.** Icarus refuses a hierarchical reference (the search's
  STROBE_CYCLE) in a localparam. Fix: the slot length and the ready edge are variables set at
  time 0 from the search's localparams.
- **The gate-level deck's comparator stand-in stopped the run** ("timestep too small, trouble
  with track-instance"). Cause: ngspice's voltage-controlled switch and u() in a B-source switch
  in one step. Fix: a track-and-hold made of smooth steps (tanh) and a 1 TΩ leak on the held node,
  which alone was singular at the operating point.
- **The gate-level deck used 730 MB and crawled.** It saved every node of 178 cells. Fix: save
  only the nodes that the deck measures.
- **The kit's cells at transistor level stop ngspice at a clock or enable edge** ("timestep too
  small", a step of 6e-20 s, about 0.6 ns after the source's edge starts, at a different net each
  run: clk, en, cyc_3_, _089_, net13, and in the whole channel iin, iref and the OTA's tail).
  While vdd ramps from 0 in 50 ns the cells alone stop at 12.8 ns (vdd near 0.3 V), which
  breakpoints every 1 ns over the ramp cure. At the edges no cure was found: gear or trap, reltol
  1e-3 or 1e-4, itl4 = 100, KLU, pivrel, maxord = 1, a maximum step of 10 ns, 0.5 ns edges, a
  smooth (tanh) clock, gmin up to 1e-9, rshunt and the routed nets' capacitance all stop between
  1.5 µs and 61.5 µs. Trap with reltol 5e-3 ran 90 µs, but its counter stopped at the first slot:
  a wrong result, not a cure. The whole-channel startup deck with the cells (benches/gates/) stopped
  at 15.0 µs with the channel decks' options and at 44.5 µs after 19 minutes with trtol = 1
  (`signoff sim benches/gates/astartrim_gates.toml startup_gates --corner tt`). At the speed seen
  one whole run would take about an hour. Under the kit's Verilog models the routed netlist
  matches the RTL output for output (row gates_logic), so the netlist is right and the stop is the
  simulator's. Later closed for tt, see the last entries of this section.
- **Flow with a relative SIGNOFF_DIR ran in the wrong folder.** ORFS ran from $FLOW_HOME, wrote the
  run there, and the script then found no 6_final.odb. Cause: `make -C $FLOW_HOME` with a
  relative work folder. Fix: flow/run.sh makes the folder absolute.
- **RTL bench: the odd-state test set its values with en low.** en was still low from the previous
  search, so the values went in with en low and the en pulse had no falling edge (37 failures).
  Fix: the task raises en before it sets the values.
- **RTL bench: the odd-state test stopped waiting at once.** The set values included ready high, so
  the wait for ready ended at once. Fix: the bench waits for ready to fall in idle first.
- **Gate-level logic bench printed wrong times.** tb_gates printed mismatch times as
  `$time/1000` under `%t`, labelled ns but in µs and cut to whole numbers. Fix: `$timeformat`
  and a plain `%t`.
- **The gate-level idle deck's first figures were void.** v(vdd) was not saved, so every measure
  taken against half the supply failed, and a `>` inside a `let` was taken as an output
  redirect. Fix: save vdd, and compare with `gt`.
- **Looser steps stopped the search alone at transistor level.** trtol 2, trtol 7, chgtol 1e-13
  and breakpoints every 0.5 ns over the supply ramp stopped it at 11 to 17 ns in the ramp. A
  20 MHz search clock and 50 ps edges stopped it at a clock edge. Cause not found. Fix: none.
  The gate-level decks keep trtol 1, the plain ramp and a 10 MHz search clock
  (doc/gate_level.md).
- **The gate-level startup deck stopped in its first three runs at tt**: at 34.5 µs (reltol 1e-4,
  50 ns step limit), 39.0 µs (KLU, 10 ns step limit) and 10.5 µs (reltol 1e-3, 5 ns clock
  edges). Cause not found: the step shrinks through rejected points to delmin, and itl4 = 100
  changed nothing. Fix: gear, reltol 1e-3, trtol 1, cshunt 1e-15, KLU, a 10 ns step limit and
  2 ns clock edges run it whole at tt in about 25 minutes, within 0.7 mV of the RTL run
  (doc/gate_level.md). Other corners were not run.
- **With en tied high, ready came 97.5 µs after the supply was good, against 80.** The search
  waited 20 cycles before bit 5 whenever en was already high as the clear fell, so that its first
  decision came on a settled supply. With en tied high the power-up is the enable, and ready came
  97.46 µs (50 ns ramp) and 97.51 µs (10 µs ramp) after vdd reached 1.08 V at tt. The benches
  held those cases to our own window of 97 to 98.5 µs from the clear's fall, never to 80 µs from
  the supply. Fix: row tied_enable_ready_supply (ready from vdd reaching 1.08 V, at most 80 µs,
  cases 4, 8, 9 and 10), then the wait removed. 77 cycles leave about 3 µs of the 80 µs, so no
  wait fits. The first decision now comes about 12 µs after the clear's fall, and the slowest
  ramp that en tied high supports fell from 163 to about 63 µs (ff_hot). Case 9 ramps in 50 µs
  instead of 100 µs.
- **The routed search at transistor level stopped at 6.65 µs once the wait was gone.** The new
  netlist (197 cells) stopped idle_gates at a falling edge of the 10 MHz clock ("timestep too
  small" at node _104_, 10 ns step limit, reltol 3e-4), alone and in a clean-clone CI run of
  aa1ea03. Of four variants run side by side on a machine loaded about twice over, reltol 1e-4,
  reltol 2e-4 and no KLU had not finished after 60 minutes. Fix: a 5 ns step limit, which ran
  whole in 58 minutes there (0.0492 µA after ready). The bench's time-out is 90 minutes.

## Range 1 and CI time

- **KLU: singular matrix in a whole-channel run.** A startup run at tt with `.options klu` and the
  channel's vref pin behind a 0 V ammeter stopped at 13.5 µs ("singular matrix" at an internal
  node of Rf1's rhigh, then "timestep too small"). Cause: KLU's pivoting on that node, upset by
  the added branch. Fix: the whole-channel decks keep the default solver. KLU saved only 6 %
  there.
- **Startup transfer windows too early.** Moving the transfer windows to 5 to 8 µs after each step
  raised mid_error at ss_cold from 0.321 to 0.359 mV, since the summing node still settles by
  about 40 µV then. Fix: the windows stay 10 to 15 µs after each step.
- **The model's channel deck ran its transient twice.** With a `.tran` line and `run` in the
  control section, ngspice's batch mode ran the analysis once more after the control section,
  with the co-simulated search no longer restarting (no ready, every measure void). Fix: the
  deck keeps its `.tran` line and the control section only sets options.
- **Two channel runs stopped in the supply ramp at trtol 7.** In the first whole sign-off run
  after the whole-channel decks moved to `xtrtol=7`, ss_hot sample 3 and ff_cold sample 1 stopped
  with "timestep too small" at 35 and 26 ns, inside the 50 ns vdd ramp (trimmed_error voided). The
  20 tt samples tried beforehand had all run. Cause: with the looser truncation-error bound a step
  grows across the plain ramp and then collapses. Fix: vdd's ramp in whole_channel.cir has a
  breakpoint every 5 ns. Both runs then completed at trtol 7 in 58 and 63 s, with xtrtol 3 and 5
  also tried by hand on the same two runs (all six completed).

## Drawn blocks

- **Latch decisions wrong on its first layout.** With every trunk on the left, as the core's
  plan draws them, the latch gave five wrong decisions at tt (every +1 mV came out 0). Cause: xb
  carried 44.5 fF against 35.8 on xa, mostly 15 fF of coupling to om from the next trunk. Mirrored
  trunks and tracks of equal length fixed tt and ss_cold, and ff_hot still gave five wrong, with
  op 2.3 fF above om. Fix: the two sides drawn as mirror images with alternating crossings at the
  axis, every twin net equal within 0.05 fF.
- **Calsw's delay lines ten times slow.** With every logic net on the trunks at the left, each
  carried 50 to 60 fF. Fix: the nets that stay inside the logic run on short trunks just left of
  their leftmost terminal, 7 to 12 fF each.
- **Calsw's break before make read negative on the extraction.** The fol edge's displacement
  current through the wiring read as S2 conducting (gap −1.83 ns). Fix: the bench counts a switch
  as conducting only where it stays on from the start of its window or through to its end.
- **DAC unit 5 % high after the bias mirror was drawn.** Splitting the 2 µm bottoms into 1 µm
  halves to interdigitate them needed more Vgs for the same current. Fix: XNB2 l 16 to 17.1.
- **Bias DRC NBL.b.** The well tie under the long vbd diode sat 1.36 µm from the row's nBuLay.
  Fix: the tie 0.4 µm lower.
- **Bias LVS, timer capacitor open.** The Metal5 strip missed its Via4 when the track lay above
  the tab. Fix: the strip spans from the lower point to the higher one.
- **Bias bench operating point.** gmin and source stepping failed at zero supply. Fix: the
  transient starts from zero (uic), as the ramp does anyway.
- **A KLayout probe took 23 GB.** A bare number given to a PCell as a size is read in metres, so
  a ptap1 of w=1 was a one-metre tap. Fix: sizes go to PCells as strings with their unit, as
  layout/wiring.py's pcell does.
- **Range switch resistance written too low.** The comments gave 60 and 150 Ω at ss_cold for SR0
  and SR1, estimates never simulated. An operating point gives 398 and 1,047 Ω. Fix: the comments
  and the design notes corrected. The rows that include the switches held with them.


## Power-on clear and the drawn top

- **poweron drew 14.6 to 18.4 nA at ff_hot once released.** Cause: gate tunnelling in the
  devices that are on at rest (about 0.36 nA/µm² PMOS, 2.6 nA/µm² NMOS), and the kit's off NMOS
  leaks more as it gets longer. Fix: the narrowest long timer PMOS, small on-devices, short
  off-NMOS and long off-PMOS, 2.5 nA.
- **poweron's layout shorted clear, vdd and vss.** Cause: the narrow-finger helper puts the
  gate's Metal2 pad on the source pad when l is under about 0.56 µm. Fix: the short devices drawn
  at w 0.3 with the plain MOS helper.
- **poweron's layout shorted vdd and vss.** Cause: the well tie under the 40 µm PMOS sat where
  its Metal3 stub landed on the gate's stub. Fix: the tie moved 5 µm.
- **The RTL bench's odd-state cases failed with the new gate enable.** Cause: the enable follows
  en, so en's rise overwrote the deposited closed gate latch in the same time step. Fix: the
  deposit comes 1 ns after en rises.
- **The logic bench's flops stayed unknown.** Cause: a clear high from time 0 is no edge in
  Icarus, so the asynchronous clear never fired. Fix: clear rises at 1 ns, as it rises with the
  supply.
- **poweron's bench voided every release.** Cause: its droop window held the release edge
  itself. Fix: the window ends 10 ns before the release.
- **One idle_gates run stopped at 1.75 µs** ("timestep too small" at a net of the search) on an
  intermediate 205-cell netlist. The final 203-cell netlist ran through twice. Cause not found.
- **The top's first draw failed DRC.** V4.b1 on 4 × 4 via arrays at the ring corners, and the
  tie ring's via stacks off the 5 nm grid. Fix: 3 × 3 arrays at 0.6 µm pitch, positions rounded.
- **q beside vref in the top, 2.64 fF.** Cause: vref reached the latch's inn down past q's trunk.
  Fix: the latch turned half round, so its inputs leave downward and q upward, 0.00 fF.
- **cal beside vref in the top, 4.40 fF.** Cause: the two Metal4 lines ran 2.5 µm apart for
  110 µm. Fix: out's line runs between them, 1.57 fF left.
- **The feedback fault broke the block's LVS.** With Cf0 typed 151.6 µm, the capacitor row grew
  left past f0's riser and shorted f0 to out, so the fault's build failed instead of the
  bandwidth row. Fix: f0's route passes the capacitor row on the left whatever its size.
- **biasstart and margins stopped on the extracted bias.** biasstart probed the start-up devices
  by schematic name and the margins bench gave the margin tool the core's schematic alone. Fix:
  make saves writes the start-up probe from the margin tool's names, and the margins bench gives
  every block's schematic.
- **AC benches at ss_cold took ngspice's transient op** (gain, tz and noise in range 1, the loop).
  Cause: nodes with no DC path but leakage at −40 °C, on which gmin stepping failed, and the
  fallback's 10 µs end was not settled (up to 40 µV at out). Fix: `.options rshunt=1e12
  gminsteps=0`.
- **Channel cases 1, 2, 3 and 7 at ss_cold fell back at t = 0.** Cause: the sense current was
  sunk while vdd was 0, so only Rs and the junctions could carry it. Fix: the current scales with
  v(vdd).
- **The margin tool matched nothing on the flat top.** Cause: it compared each extracted
  subcircuit with the schematic subcircuit of the same name, and the top's schematic holds no MOS.
  Fix: the schematic is flattened the way signoff flattens the drawn top.
- **The Cf fault can't be built into the drawn top.** With Cf0's plates typed 151.6 µm the feedback
  block grows 200 µm left and 100 µm up, and the top's script, which places the blocks at fixed
  coordinates, stops on its check that every block lies inside the rings. Even a 53.6 µm slip
  (4 µm wider) shorted vref to out through the top's fixed tracks. Fix: the top places its blocks
  from their sizes. With the patch the top draws 425.6 × 613.6 µm, its LVS matches, and tz at
  ss_cold gives 18.0 kHz in range 0, so the bandwidth row fails as planted.
- **A fault's build lost the kit's PCell library.** In a whole CI run one of the channel's fault
  builds stopped with FileNotFoundError on /tmp/bondpad_code_pre.py, then drew no PCell. Cause:
  the kit's PCell library writes a module to the temporary folder, runs it and deletes it as it
  loads, so KLayouts that start together in several copies lose each other's file. Fix: our
  KLayout runs take the copy's own build/tmp, and each block's sign-off run its own temporary
  folder.
- **The top's script stopped and make went on.** Under `klayout -zz -r`, `sys.exit("message")`
  ends with status 0 and prints nothing, so a stopped script looked like a drawn top. Fix: the
  script prints its message to stderr and exits with `sys.exit(1)`.
- **vbp took 3.52 fF from cal in the placed top.** vbp's and cal's tracks under the core ran side
  by side 0.6 µm apart for 15 µm. Fix: cal reaches its trunk from below and vbp its pad from the
  side on the highest free track under it, 0.25 fF left.
- **The placed top failed DRC with 11,136 contacts off the 5 nm grid.** The ring edges follow the
  blocks' sizes, so the tie ring's contacts fell between grid points. Fix: the ring edges are
  rounded outwards to 50 nm.
- **out took 18.4 fF from cal.** The out lane ran beside the cal lane for 330 µm. Fix: the vss lane
  runs between the analog lanes and the search's, 2.45 fF left (most of it the band tracks under
  the core, kept a blank track apart).

## Power-on clear by level

- **A threshold detector with a PTAT term still spanned 1.32 to 1 over the corners.** Cause: the
  thresholds move with process and temperature together, and every honest combination of Vth and
  PTAT terms we tried left a ratio of at least 1.32 between the highest and lowest level. Fix: a
  ratio detector in strong inversion (a PMOS mirror against two long NMOS of different length),
  whose overdrive's rise with temperature takes back the thresholds' fall.
- **A detector on vref released at 0.5 to 0.65 V while vref ramped with vdd.** Cause: it compares
  a PMOS current on vdd − vref with an NMOS current on vref, and reads vref at 0 as a supply far
  above the level. Fix: no vref; the ports stay `poweron vdd vss clear`.
- **An always-on detector could not meet 10 nA at ff_hot.** Cause: gate tunnelling at 1.32 V (about
  4.8 nA/µm² NMOS, 0.43 nA/µm² PMOS) and the kit's long off NMOS (1.7 nA for 0.15 / 10) leave no
  room for any device in strong inversion. Fix: the detector sleeps once released; a trigger on a
  held peak of the supply wakes it when vdd falls.
- **The state latch powered up released at ff_hot on slow ramps.** Cause: leakage set the latch
  before the detector could. Fix: XCS from state to vdd and the weak high keeper XKH.
- **A woken detector set the clear for a moment above the level.** Cause: sense starts low and the
  reset path acted before the mirror settled. Fix: the reset path takes its current from XR0, a
  copy of the detector's, so it can act only once the detector runs.
- **A dip to 0.5 V at ss_cold did not clear within its 5 µs.** Cause: at 0.5 V and −40 °C the
  copy's current charges state too slowly. Fix: the deep path (XPD, XR3, XR4) for a large, fast
  fall.
- **ngspice stopped with "timestep too small" at internal nodes.** Cause: mirror and sense floated
  while disabled. Fix: the clamps XCH and XCL, and `trtol=1 chgtol=1e-16` in the benches.
- **The rising level's measure found a crossing below 0.1 V.** Cause: there the output stage is
  all leakage and clear can sit under half of vdd. Fix: the search starts at 0.3 V.
- **Drawn with every net on trunks left of the rows, the block failed the dip at tt and the holds
  (10 to 26 %).** Cause: 850 fF of wiring, 50 to 100 fF a net, with ok beside state (35 fF) and
  peak beside refresh (25 fF), which left peak 0.1 V below vdd after each refresh. Fix: rows by
  function with short local trunks, tracks ordered so that low nets lie beside vss and high nets
  beside vdd: 526 fF.
- **On the extraction clear held only 84 to 90 % of vdd at 0.2 to 0.4 V.** Cause: below about
  0.35 V at −40 °C nodes follow their capacitors for microseconds; drive leaked high (short PMOS
  against stacked NMOS) and turned XON on, and clear's wiring diluted XCC. Fix: XCC 600 fF, XCD
  from drive to vss, XDRP long and XDRN single: 6.8 % at worst.
- **Making XAN long for the same purpose added about 1.5 nA at ff_hot.** Cause: gate tunnelling of an
  NMOS that is on at rest. Fix: the devices on at rest stay short; only XDRP, off at power-up and
  on at rest, went long (PMOS tunnelling is a tenth of NMOS). The kit's off NMOS at ff_hot leaks
  0.53 nA at l 0.13 but 3.7 to 5.6 nA at l 0.3 to 1 (w 0.3), so parallel pull-downs stay short.
- **The falling level was 0.594 V at ss_cold after a 1 ms ramp.** Cause: peak keeps the supply at
  the release (0.99 V); XPK does not follow the last 0.1 V at −40 °C, and XPS (0.3 / 2) needed
  0.35 V below peak. Fix: XPS 1 / 1, 0.29 V: 0.638 V.
- **The dip at ss_cold failed on the extraction.** Cause: deep carried 78 fF and its coupling to
  deepb pushed it to −0.3 V as vdd fell, so the weak XPD (0.15 / 10) was late. Fix: deep in one row,
  XPD 0.15 / 3.3 with its keeper three times wider, the ratio kept.
- **The 20 µm MIM failed TM1.a.** Cause: the PCell insets TopMetal1 by 0.55 µm at that size (0.22
  µm at 16 µm and under), and the top plate's tab stepped over the plate's edge. Fix: the tab lies
  within the plate.
- **The top's bandwidth bench and the step bench failed their operating point at ss_cold once the
  level-detecting clear was in the top.** Cause: the clear's held nodes (peak, the state latch,
  deep and fall) have little but leakage at DC, and gmin stepping, source stepping and the
  transient op all failed, with NaN on every node. The channel's AC decks already carried shunts
  and so ran. Fix: `.options rshunt=1e12 gminsteps=0` in the top, step and the datasheet's AC and
  step decks, as in gain, tz and noise. The figures are those of before (158.35 kHz, 6.99 µs at
  ss_cold).
- **In CI's whole run of 18b9375, 6 of the channel bench's 40 mismatch samples at ss_cold and
  ss_hot gave no trimmed error: the search never started.** Cause: the level detector's rising
  level follows its sinks' threshold mismatch about twelve times over, σ about 80 mV with one
  sink of 0.15 / 10 and one copy, and in those samples it lay above the 1.08 V supply, so clear
  never fell. The poweron configuration simulates no mismatch. Fix: eight copies of the sinks,
  the copies and the mirror's units in parallel (the current densities and so the corners' levels
  kept), σ 32 mV at ss_cold on the extraction. Single devices four or eight times larger moved the
  levels by up to 0.1 V or stopped the detector.
- **The channel case with a dip of vdd stopped at ff_hot** with "timestep too small" at 116.6 µs,
  as vdd came back through 1.02 V. Fix: that case runs at xtrtol 1. At reltol 1e-4 it also ran
  through, with the same figures.
- **The model bench's closed decks ran for over 25 minutes at ss_cold and timed out.** Cause: the
  op failed with the level-detecting clear in both tops and fell back to a slow transient op.
  First fix: 1 TΩ shunts and source stepping without gmin stepping. With the eight-copy detector
  that fell back again at ss_cold and ss_hot and timed out in CI's run of 050f936. Fix: 10 GΩ
  shunts and the clear started at rest in both tops, as the AC decks; then no op fell back at any
  corner (`signoff sim -j 5 signoff/astartrim.toml model`).
