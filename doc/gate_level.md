# Gate-level runs of the trim search

The routed search (flow/astartrim_sar_gates.spice, the kit's standard cells with the routed
nets' capacitance from the flow's SPEF) runs at transistor level in two decks of benches/gates/.
This note records every run of them: figures, ngspice's stops, wall times and commands.
Their configuration is signoff/astartrim_gates.toml. make runs it in CI beside the channel's
from the start, since idle_gates is the longest single run. Commands below from before that move
name its earlier place, benches/gates/astartrim_gates.toml.

| bench | deck | what runs | figures | where |
|---|---|---|---|---|
| idle_gates | benches/gates/idle_gates.sp | the search alone | ready_us, code, idd_search_ua, idd_ready_ua | CI row logic_idle_current of signoff/astartrim_gates.toml (tt, idd_ready_ua ≤ 0.1 µA) |
| startup_gates | benches/gates/startup_gates.sp with whole_channel_gates.cir | the whole channel with the search as cells | ready_us, idd_ua, mid_error_mv, fs_out_v | outside CI, `make gates-startup` |

All runs are at tt (1.2 V, 27 °C), one thread each, with at most two of ours at once beside the
other helpers' runs on the shared machine. Wall times are therefore loaded ones.

## The idle bench

- Supply from 0 to 1.2 V in 50 ns. en rises at 1.25 µs through 1 kΩ, after the power-on clear
  has released (0.26 to 0.73 µs), so the search runs its 77 cycles from en.
- Clock through 1 kΩ with 2 ns edges: 84 cycles at 10 MHz from 1.5 µs, then 1 MHz from 10.4 µs.
  The routed logic needs under 2 ns at the slow corner (the flow's setup slack is 199.0 ns on the
  200 ns en budget and 498.6 ns on the 500 ns half-cycle path), so 10 MHz is far inside it.
- The comparator line (through 1 kΩ) is high over the strobes of bits 5, 3 and 1 and low over
  4, 2 and 0, then stays low. The search sets and clears bits and must end at code 42.
- Outputs carry 10 fF each, the flow's port load.
- Figures: ready_us from en, the search current from 5 to 65 cycles after en (at 10 MHz), the
  current after ready over ten 1 MHz cycles from 3 µs after the clock falls to 1 MHz (12.4 to
  22.4 µs, ready being at 8.2 µs). A ready after the clock change or a code other than 42 voids
  the figure.

### Results

| run | netlist | ready_us | code | idd_search_ua (10 MHz) | idd_ready_ua | wall |
|---|---|---|---|---|---|---|
| after | 5f1bc98, clock gate (md5 95f88bae) | 7.951 | 42 | 12.943 | 0.0492 | 797 s, 853 s |
| before | dd019fb, clock runs after ready | 7.951 | 42 | 12.530 | 0.9949 | 727 s |
| wait state, level clear | 305500e's netlist (227 cells), the level-detecting clear, reltol 3e-4 | 7.951 | 42 | 12.884 | 0.0531 | 1561 s |
| no wait, level clear | aa1ea03's netlist (197 cells), the level-detecting clear, reltol 3e-4, 5 ns step limit | 7.951 | 42 | 12.352 | 0.0492 | 3469 s, loaded about twice over |

Row logic_idle_current (≤ 0.1 µA) passes after and fails before. The last row is the deck as
committed now (run B below). The 227-cell netlist's deck with reltol
1e-4 (run A1, 1569 s) gave 12.913 and 0.0490 µA, so reltol 1e-3 moves the figures by 0.2 and
0.4 %. The before figure is 4 % under the review's 1.04 µA (1 MHz throughout, reltol 1e-4).
While searching at 10 MHz the cells draw 1.29 µA a MHz with the gate and 1.25 without (the
review's 1 MHz run: 1.32 µA). cshunt's 1 fF a node is part of every figure here.

Commands: after, twice, `signoff sim benches/gates/astartrim_gates.toml idle_gates --corner tt
--out build/gatelevel/idle_after_N` (the second with the deck as committed, whose comments and
one message alone changed, and the row in that configuration: "row logic_idle_current, met ... 0.04915873 uA";
`make gates-idle` runs the same); before, the same deck including the netlist of dd019fb (`git
show dd019fb:flow/astartrim_sar_gates.spice`) from a copy of the configuration under build/.

## Solver options

Every stop below is ngspice's "timestep too small", with the step at delmin/8 (delmin is 1e-11
of the largest step). All stops but the supply ramp's come within 2.4 ns of the start of a
clock edge at the source, about when the clock input crosses its first stage's threshold.
ngspice counts 1,200 to 1,400 transient iterations for the last time point, and itl4 = 100 gave
the same counts and the same stop: the step does not shrink through Newton's iteration limit but
through rejected points, down to a last failure at delmin.

We kept `method=gear trtol=1 cshunt=1e-15` (the set that ran the search alone in the review)
and timed the looser reltol 1e-3 with KLU and a 10 ns step limit. Each row is one run of the
idle deck as signoff composes it, with the change named, on the netlist named.

| run | netlist | clock | options (gear, cshunt 1e-15 in all) | step limit | result | wall |
|---|---|---|---|---|---|---|
| s_ref | dd019fb | 10 MHz | reltol 1e-4, trtol 1 | 1 ns | to 2.5 µs by design, 20 s a cycle | 500 s |
| F1 | dd019fb | 10 MHz | reltol 1e-3, trtol 1, KLU | 1 ns | stop at 2.5507 µs, node cyc_3_ | 242 s |
| R2 | dd019fb | 10 MHz | F1 and itl4 = 100 | 1 ns | the same stop, the same iterations | 232 s |
| F2, F3 | dd019fb | 10 MHz | reltol 1e-3, trtol 1, KLU | 10 ns | whole run (F2's measures void, v(vdd) not saved) | 790 to 830 s |
| F4 | dd019fb | 10 MHz | reltol 1e-3, KLU (trtol 7) | 10 ns | stop at 17.3 ns in the supply ramp, node en | 17 s |
| G1 | 5f1bc98 | 10 MHz | reltol 1e-3, trtol 1, KLU | 10 ns | whole run, 17,600 points | 914 s |
| G2 | 5f1bc98 | 10 MHz | reltol 1e-3, trtol 2, KLU | 10 ns | stop at 12.8 ns in the ramp, node clk | 18 s |
| G3 | 5f1bc98 | 10 MHz | G2 and breakpoints every 0.5 ns over the ramp | 10 ns | stop at 6.001 µs, node _090_, 10 iterations a point | 504 s |
| T3 | 5f1bc98 | 10 MHz | G1 and the ramp's breakpoints (also with 0.5 and 5 ns edges) | 10 ns | stop at 11.0 ns in the ramp, node en | 15 s |
| E1 | 5f1bc98 | 10 MHz | G1 and chgtol 1e-13 | 10 ns | stop at 12.8 ns in the ramp, node clk | 12 s |
| V20 | 5f1bc98 | 20 MHz | as G1 | 10 ns | ready at 4.10 µs, stop at 4.3756 µs, node clk | 656 s |
| Q2 | 5f1bc98 | 10 MHz | G1 with 50 ps edges | 10 ns | stop at 3.500 µs, node _090_ | 258 s |
| A1 | 5f1bc98 | 10 MHz | reltol 1e-4, trtol 1, KLU | 10 ns | whole run, 37,050 points | 1569 s |

- The search's cost is in its edges: about 180 accepted points a 10 MHz cycle, 4 Newton
  iterations a point, 8.5 ms a load of the 2,000 PSP devices. A faster clock saves only the
  quiet steps, and 20 MHz stopped.
- reltol 1e-3 takes half of reltol 1e-4's points (G1 against A1) and half its time, with the
  figures within 0.4 %. A looser trtol or chgtol, or breakpoints over the ramp, stopped the run.
- Breakpoints every 1 ns over the ramp had cured the ramp's stop under the channel decks' options
  (doc/failures.md). Ours, every 0.5 ns, caused one under trtol 1 (T3).
- ngspice is deterministic here: a deck run again gives the same figures or the same stop (after
  1 and 2, startup runs 4 and 5, F1 and its repeat). A change to the netlist, the deck or the
  options is a new draw that may stop at another edge.

The search's wait state (25 flops, 227 cells) and the level-detecting clear in Xpor were new
draws. Each row is one run of the idle deck at tt, from copies under build/gatelevel/ with the
change named (`signoff sim build/gatelevel/gates.toml idle_vN --corner tt --out
build/gatelevel/vN`):

| run | netlist, clear | options (gear, trtol 1, cshunt 1e-15, KLU) | step limit | result | wall |
|---|---|---|---|---|---|
| v1 | 227 cells, first clear | reltol 1e-3 | 5 ns | stop at 3.85 µs | not recorded |
| v3 | 227 cells, first clear | reltol 1e-3, no KLU | 10 ns | stop at 8.75 µs, node xpor.ta | not recorded |
| v2 | 227 cells, first clear | reltol 1e-4 | 10 ns | whole run: ready 7.951 µs, code 42, 12.883 and 0.0527 µA | about 36 minutes |
| v0 | 227 cells, level clear | reltol 1e-3 (the deck as it was) | 10 ns | stop at 12.8 ns in the ramp, node clk | 18 s |
| v4 | 227 cells, level clear | reltol 3e-4 | 10 ns | whole run: ready 7.951 µs, code 42, 12.884 and 0.0531 µA | 1561 s |
| v2 | 227 cells, level clear | reltol 1e-4 | 10 ns | stopped by hand after 31 minutes, once v4 had run | 31 minutes, unfinished |

The search without its wait state (24 flops, 197 cells) was a new draw again. Runs A to D ran
side by side beside a whole CI run, from copies of the deck and the configuration under
build/var/ (`signoff sim build/var/gates_N.toml idle_gates --corner tt --out /tmp/runs/var_N`);
n0 is the committed deck of aa1ea03, alone and in that CI run:

| run | netlist, clear | options (gear, trtol 1, cshunt 1e-15, KLU) | step limit | result | wall |
|---|---|---|---|---|---|
| n0 | 197 cells, level clear | reltol 3e-4 | 10 ns | stop at 6.65 µs, node xsar._104_ (a falling clock edge) | 1038 s |
| A | 197 cells, level clear | reltol 1e-4 | 10 ns | time-out at 60 minutes | 60 minutes, unfinished |
| C | 197 cells, level clear | reltol 3e-4, no KLU | 10 ns | time-out at 60 minutes | 60 minutes, unfinished |
| D | 197 cells, level clear | reltol 2e-4 | 10 ns | time-out at 60 minutes | 60 minutes, unfinished |
| B | 197 cells, level clear | reltol 3e-4 | 5 ns | whole run: ready 7.951 µs, code 42, 12.352 and 0.0492 µA | 3469 s |

The CI bench now keeps B's set: `.options method=gear reltol=3e-4 trtol=1 cshunt=1e-15 klu` and
`tran 5n`, with the run's time-out at 90 minutes. Before the wait state went it kept v4's set
with `tran 10n`, and before the wait state came G1's set (reltol 1e-3). cshunt adds C·V·f at each node that toggles: after ready the clock still moves the
clock gate's input and its latch, about 1 nA a node at 1 MHz.

## The startup deck with the search as cells

The whole channel (extracted core, the other blocks from schematics) and the routed search as
cells, range 0 (rng grounded), from vdd, vref and iref ramped in 50 ns, en at 1.05 µs, 1 MHz
clock through 1 kΩ, then 2.5 and 5 µA after the idle window, 132 µs in all. Each run is on
netlist 5f1bc98 at tt.

| run | options (gear, trtol 1, cshunt 1e-15) | step limit, clock edges | result | wall |
|---|---|---|---|---|
| 1 | reltol 1e-4 | 50 ns, 5 ns | stop at 34.5 µs, node rst | 1066 s |
| 2 | reltol 1e-4, KLU | 10 ns, 5 ns | stop at 39.0015 µs, node iref | 1065 s |
| 3 | reltol 1e-3, KLU | 10 ns, 5 ns | stop at 10.5024 µs, node xa.xbias.sp | 175 s |
| 4 | reltol 1e-3, KLU | 10 ns, 2 ns | whole run | 1521 s |
| 5 | as 4, the committed deck | 10 ns, 2 ns | whole run, the same figures | 1513 s |

The search's wait state and the level-detecting clear were a new draw. Runs from copies under
build/gatelevel/ (`signoff sim build/gatelevel/gates.toml startup_sN --corner tt --out
build/gatelevel/sN`), and `make gates-startup` with the deck as it was:

| run | netlist, clear | options (gear, trtol 1, cshunt 1e-15, KLU) | step limit, clock edges | result | wall |
|---|---|---|---|---|---|
| 6 | 227 cells, level clear | reltol 1e-3 (`make gates-startup`) | 10 ns, 2 ns | stop at 44.5 µs, node t3 | 993 s |
| s2 | 227 cells, level clear | reltol 1e-3 | 5 ns, 2 ns | stop at 79.0 µs, node clk | 2108 s |
| s1 | 227 cells, level clear | reltol 3e-4 | 10 ns, 2 ns | whole run | 3247 s |
| g1 | 197 cells (no wait state), level clear | reltol 3e-4 (`make gates-startup`) | 10 ns, 2 ns | whole run | 4885 s, loaded about twice over |

Run s1's options are now the committed deck's. Its figures: ready 77.451 µs after en, 17.821 µA
after ready with iref, 0.264 mV at 2.5 µA and 0.7498 V at 5 µA. Run g1, the same deck on the
present netlist: ready 77.451 µs, 17.818 µA, 0.264 mV and 0.7498 V. The startup bench with the RTL
at tt in the whole sign-off run of 18b9375 gave 77.45 µs, 17.769 µA, 0.264 mV and 0.7497 V: the
logic on transistors adds 0.052 µA, its idle current. Runs 6, s1 and s2 ran at once beside each other and the sign-off's
benches, so their walls are loaded ones.

Before the wait state and the level clear the committed deck was run 4's. Its figures beside the startup bench's, which runs the RTL in
co-simulation with reltol 1e-4 (README, tt):

| figure | gates (run 4 and 5) | RTL |
|---|---|---|
| ready_us | 77.451 | 77.45 |
| idd_ua, iref included | 17.824 | 17.77 (the logic draws nothing there) |
| mid_error_mv | 0.264 | 0.264 |
| fs_out_v | 0.7502 | 0.7495 |

The logic after ready adds about 0.05 µA, as the idle bench has it. The transfer agrees with the
RTL run to 0.7 mV at full scale, so reltol 1e-3 leaves the analog figures within their rows.

Commands: runs 1, 2 and 5 `signoff sim benches/gates/astartrim_gates.toml startup_gates --corner
tt --out build/gatelevel/startup_gates_N` with the deck as committed at the time (`make
gates-startup` runs the same into build/gates-startup); runs 3 and 4 from copies of the deck
under build/gatelevel/ with the options and edges named. Other corners were not run: each is a
new draw at every edge and may stop.
