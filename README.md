# astartrim

astartrim is a transimpedance channel on IHP SG13G2 for the light-load current monitor of a
power-management chip. A sense mirror sinks 0 to 5 µA from the summing node `iin`; `out` rises
from 0.35 V to 0.75 V through an 80 kΩ feedback resistor (80 mV/µA at the typical corner). At
enable the channel opens its loop, nulls its own input offset with a 6-bit trim DAC found by a
successive-approximation search, closes the loop and raises `ready`, within 80 µs. It runs from
1.2 V and draws under 19 µA. The amplifier is a two-stage Miller OTA (PMOS pair, NMOS mirror
load, NMOS common-source second stage); the analog blocks are hand-written SPICE on sg13_lv
devices, rhigh and cap_cmim; the trim search is synthesisable SystemVerilog.

## Block diagram

```
                  Rf 80 kOhm rhigh (2 um wide), Cf 8 pF cmim (top plate on iin)
        +-------------------------------/\/\/\ || ------------------------------+
        |                                                                      |
 iin ---+---S1---+--- amp_n ---+                                               |
 (sense |        |             |   +---------------------+                    |
  sinks S5       S2            +---| inn                 |                    |
  0-5uA) |       |                 |  ota_core: Miller   |-- out ---+----------+
        vref    vref    vref ------| inp  OTA + trim DAC |          |
                                   +---------------------+          +--S3-- vref
 S4: out to amp_n (follower preset)   ^ vbp vbd    ^ t[5:0] cal     +--> latch (out vs vref) -- q --+
 bias (iref 500 nA) ------------------+            |                                                |
                                                   +---- sar: cal fol rst lclk t[5:0] ready <-------+
```

| block | file | ports |
|---|---|---|
| OTA core and trim DAC | spice/ota_core.spice | `ota_core vdd vss inp inn out vbp vbd cal t5 t4 t3 t2 t1 t0` |
| bias mirror | spice/bias.spice | `bias vdd vss iref vbp vbd` |
| calibration switches S1-S5 | spice/calsw.spice | `calsw vdd vss iin amp_n vref out cal fol rst` |
| StrongARM latch, NOR SR latch | spice/latch.spice | `latch vdd vss inp inn clk q` |
| feedback network | spice/feedback.spice | `feedback out iin vss` |
| analog top (benches include it) | spice/astartrim_analog.spice | `astartrim_analog vdd vss iref vref iin out cal fol rst lclk t5 t4 t3 t2 t1 t0 q` |
| trim search | rtl/astartrim_sar.sv | `clk en cmp` in; `cal fol rst lclk t[5:0] ready` out |
| margin tool | tools/margin/margin.tcl | `saves`, `report` |

## Results

Every figure below comes from the whole sign-off run, `signoff run signoff/astartrim.toml`
(`make`, as CI runs it), on the schematic netlists (nothing is drawn yet), at the corner named;
the bench is the one in signoff/astartrim.toml. Its verdict is `SIGNOFF OPEN`: everything that
fails is in signoff/pending, and the design is **not signed off**. signoff/pending also lists
what is not built yet.

| row (specification) | limit | worst | where | bench | status |
|---|---|---|---|---|---|
| dc_gain: open-loop DC gain over out 0.35-0.75 V and input 0-5 µA | ≥ 54 dB | 57.51 dB | ff_hot, out 0.75 V | gain | met (schematic) |
| phase_margin, at 0 and 5 µA | ≥ 55° | 57.3° | ss_cold, 0 µA | loop | met (schematic) |
| bandwidth, at 0, 2.5 and 5 µA | ≥ 150 kHz | 157.1 kHz | ss_cold | tz | met (schematic) |
| trimmed_error, 20 mismatch seeds a corner | ≤ 1 mV | 0.380 mV | ss_hot, sample 3 | channel | met |
| ready_time | ≤ 80 µs | 71.5 µs | every corner | startup | met |
| input_noise at 10 kHz, 0 and 5 µA | ≤ 2 pA/√Hz | 1.17 pA/√Hz | ff_hot, 5 µA | noise | met (schematic) |
| supply_current, tt, zero input after ready, iref included | ≤ 19 µA | 17.77 µA | tt | startup | met (the logic is RTL and draws nothing here) |
| dc_gain_stretch (stretch) | ≥ 62 dB | 57.51 dB | ff_hot | gain | missed (stretch, gates nothing) |
| settling to 0.1 % of a 5 µA step (stretch) | ≤ 20 µs | 7.01 µs | ss_cold | step | met (stretch) |

Per corner (same run):

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| gain.dc_gain_db, least | 64.35 | 66.31 | 57.67 | 65.52 | 57.51 |
| loop.pm_deg, 0 / 5 µA | 96.0 / 83.3 | 57.3 / 82.6 | 96.1 / 83.3 | 92.4 / 80.4 | 72.6 / 60.5 |
| loop.pm_follower_deg (follower preset, design review R7) | 69.6 | 81.5 | 71.5 | 65.8 | 53.9 |
| tz.bw_khz, least | 258.0 | 157.1 | 214.9 | 329.4 | 482.8 |
| noise.in_pa, worst | 0.755 | 0.508 | 0.798 | 0.711 | 1.173 |
| channel.error_mv, worst of 20 | 0.316 | 0.215 | 0.380 | 0.314 | 0.327 |
| step.settle_us, worst edge | 4.33 | 7.01 | 5.21 | 3.39 | 2.49 |
| margins.sat_margin_mv | −23.5 | 22.0 | −65.9 | 22.2 | −115.9 |

The project's own rows (design review and architecture budgets), same run:

| row | limit | figure | corner | bench |
|---|---|---|---|---|
| rtl_failures (sequence, codes, reset, restart, en glitch, out-of-sequence state; 1200 checks) | 0 | 0 | - | rtl |
| dac_lsb / dac_span / dac_dnl / dac_monotonic / dac_cal_shift (R4) | 0.45-0.55 mV / ≥ 31 mV / ≤ 0.25 LSB / 0 / 0.45-0.55 LSB | 0.529 mV / 33.36 mV / 0.041 LSB / 0 / 0.461 LSB | tt | dac |
| latch_decisions at ±1 mV, held through the reset half (R2) | 0 wrong | 0 (decision 11.1 ns) | tt | latch |
| trim_sweep: 8 forced offsets 0.2 mV either side of the boundaries of codes 48, 16, 24, 37 (R1) | 0 outside ±(LSB/2 + 0.15 mV) | 0; worst residual 0.083 mV; each pair lands on both codes | tt | trimsweep |
| rhigh_thermal_noise / rhigh_flicker_noise (R8) | 0.95-1.05 / ≥ 2 | 1.001 / 9.05 (Rf flicker 0.177 pA/√Hz at 10 kHz, 5 µA) | tt | rnoise |
| s1_on_resistance | ≤ 5 kΩ | 2.09 kΩ | ss_cold | calsw |
| s3_reset_hold against 10 µA | ≤ 5 mV | 2.92 mV | ss_cold | calsw |
| break_before_make, fol falling / rising | ≥ 1 ns | 2.56 / 2.42 ns | ff_cold | calsw |
| saturation_margin (every MOS meant to be saturated) | ≥ 0 mV | −115.9 mV (xota.xm4t) | ff_hot | margins: **unmet, pending** |

Design targets of the architecture (Budgets) against this run: the DC gain design target of
58 dB is missed by 0.3 to 0.5 dB at ff_hot and ss_hot; the 60° phase-margin target is missed at
ss_cold (57.3° at 0 µA) and the follower preset's loop has 53.9° at ff_hot; the supply is
17.77 µA at tt against the 17.0 µA budget line (the second stage runs 11.5 µA instead of 10 µA
to keep the gain at ff_hot). Run times on this machine's 8 cores, from CI (`bash .ci/run` on a clean
clone, verdict SIGNOFF OPEN): 21 min 35 s in all, of which the spec check 1293 s; a channel run
54 to 87 s, median 62 s, against the architecture's 90 s budget (an earlier CI run saw one run of
93 s, at ss_hot).


## Set-up and use

Two commands do all of it on a fresh machine with the tools below (each installs what the
project needs and the machine lacks, through `tools/deps.sh`):

    make            # the main job: compiles the search for co-simulation, then signoff run signoff/astartrim.toml
    make test       # the project's tests: margin tool (make test-margin), RTL bench and lint, save lines up to date

`bash .ci/run` is CI: `make test`, then `make`, and it prints `signoff/pending`. One bench at one
corner while working: `signoff sim signoff/astartrim.toml BENCH --corner tt`.

## Tools

- **signoff**, the project's sign-off command (`signoff help`); it is needed, and its last line
  is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
  failed is listed in `signoff/pending` with its reason: the design is not signed off.
- ngspice 45 with XSPICE d_cosim and ngspice's Icarus bridge (ivlng), Icarus Verilog 13,
  Verilator (lint), tclsh 8.6, GNU make, and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.

## Layout of the repository

- `spice/`: one block a file, with the reason for each size beside the device.
- `rtl/`: the trim search. `benches/rtl/`: its RTL bench (Icarus), run by `benches/rtl_sar.sh`.
- `benches/`: plain ngspice decks, one a figure family, and the command benches `trimsweep.sh`
  (design review R1) and `margins.tcl`. `benches/whole_channel.cir` is the whole channel with the
  search in co-simulation, shared by `channel`, `startup` and the trim sweep.
  `benches/saves/`: the margin tool's operating-point prints for each deck, generated by
  `make saves` (and checked by `make test`). `rnoise` holds no MOS, so it has no save lines.
- `tools/margin/`: the margin tool and its tests.
- `signoff/`: `astartrim.limits.toml` (the specification's rows, a byte copy of the locked file),
  `astartrim.toml` (cells, benches, the project's own rows), `pending` (every unmet or unbuilt item).
- `docs/`: `review.md` (the design review's findings and their tests), `failures.md` (design
  failures met, cause and fix), `attempts/` (recorded attempts at unmet limits).
