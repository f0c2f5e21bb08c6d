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

Attempt 1's cause was found by probing the bit-4 slot: out settled instead of ramping, and the
same run with the extraction's capacitors removed integrated as on the schematic. The 7 mV kick
on vbd from t4 changed the DAC's 32-unit imbalance while vbd recovered.

Attempt 2's miss is at the bit-4 decision right after bit 5's large residual of the other sign
(about 8 mV), and its sign differs between corners. It is not found yet. The next steps are a
probe of X, out, mx and md through the bit-4 slot against the schematic, and the couplings
left on mx and md (t4 33 fF and t5 27 fF onto md, t5b 19 fF onto mx), which the follower
preset should absorb.

The specification's trimmed_error row, whole channel on the extracted core over 100 mismatch
runs, holds with 0.370 mV worst (ff_hot, sample 16).
