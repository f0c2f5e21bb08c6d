# Trim sweep on the extracted core

Goal: the project's trim_sweep row, every case's residual within ±(LSB/2 + 0.15 mV), at tt,
ss_cold and ff_hot, now that every channel bench simulates the drawn core's extraction.

On the schematic every case passed at the three corners (doc/trimsweep.md). The cases at a
boundary ±0.2 mV leave the search 0.2 mV of margin at one decision, so an error of that size in
the integration, from a wiring parasitic, moves the code by one.

| attempt | layout | result, `trimsweep` bench |
|---|---|---|
| 1 | first drawn core: vbd's track beside t4's in the DAC rows (63 fF) | tt: code-16 boundary +0.2 mV ends at code 15, 0.461 mV; the other 9 cases pass (`signoff sim signoff/astartrim.toml trimsweep --corner tt`) |
| 2 | vbd's track and trunk between vdd and vss (coupling to any gate line under 4 fF) | code-16 cases pass. The code-48 boundary +0.2 mV ends at code 47 at tt (0.446 mV) and ss_cold (0.397 mV), and the code-48 boundary −0.2 mV at code 48 at ff_hot (−0.490 mV); the whole sign-off run (`make`) |
| 3 | layout of attempt 2; the search's bit slot gets a second cycle of follower preset (eleven cycles a bit, ready 77 cycles after en) | every case passes: worst residual 0.140 mV at tt, 0.305 mV at ff_hot (the fixed +7 mV case); `signoff sim signoff/astartrim.toml trimsweep --corner tt` and `--corner ff_hot` |

Attempt 1's cause was found by probing the bit-4 slot: out settled instead of ramping, and the
same run with the extraction's capacitors removed integrated as on the schematic. The 7 mV kick
on vbd from t4 changed the DAC's 32-unit imbalance while vbd recovered.

Attempt 2's miss is at the bit-4 decision right after bit 5's large residual of the other sign.
A probe of the tt case (code-48 boundary +0.2 mV, the run's own deck with v(out) and X printed
every 0.5 µs, extracted core against the schematic core, the rest alike) shows where:

| time in the bit-4 slot | extracted: out, X | schematic: out, X |
|---|---|---|
| bit 5's integration ends (13.05 µs) | 1.123 V, 0.105 V | 1.124 V, 0.098 V |
| end of the follower preset (14.55 µs) | 0.348 V, 0.627 V | 0.350 V, 0.552 V |
| end of the reset (15.55 µs) | 0.314 V, 0.561 V | 0.337 V, 0.536 V |
| 0.5 µs after the release (16.05 µs) | 0.288 V, 0.533 V | 0.328 V, 0.525 V |
| before the strobe (22.05 µs) | 0.308 V | 0.347 V |
| slope while integrating | 3.3 mV/µs | 3.1 mV/µs |

Both integrate the same +0.2 mV at the same slope. The difference is the step at the reset's
release: X has not come back from bit 5's excursion (0.1 V, where the second stage was off and
out on the rail) by the end of the one-cycle follower preset, 75 mV high on the extraction and
about 25 mV on the schematic, and S3 lets go of out while X is still settling. Out then steps
down by 62 mV on the extraction and 22 mV on the schematic, which the 7 µs integration of
0.2 mV (about 21 mV) cannot make up. The schematic passed with 1.8 mV of out to spare at the
strobe, so this case was marginal there too.

Attempt 3 takes the first of the next steps we listed: two cycles of follower preset. X then
has 2 µs to come back from bit 5's excursion before S3 lets go of out. The search spends 6 µs
more, and ready comes 77 cycles after en (about 77.5 µs at 1 MHz), inside the 80 µs row. The
other two steps (a clamp on out during calibration, a faster follower loop) were not needed.
At tt the code-48 boundary cases end at codes 47 (+0.044 mV) and 48 (−0.077 mV), at ff_hot at
47 (+0.142 mV) and 48 (−0.089 mV). ss_cold is run in the whole sign-off run only.

The specification's trimmed_error row, whole channel on the extracted core over 100 mismatch
runs, holds with 0.370 mV worst (ff_hot, sample 16).
