# Attempts at the dc_gain row at ff_hot (specification: open-loop DC gain >= 54 dB over out 0.35 to 0.75 V)

The worst point is ff_hot at out 0.75 V: Rf is 52 kΩ there, so 7.6 µA of the second stage's
current flows into Rf and the NMOS of the second stage (M6) keeps about 2.3 µA; its gate, the
first-stage output X, falls to about 0.23 V, where the first stage's NMOS load leaves saturation.
Figures are the worst gain over the bench's points. "ota_ol" is the core's characterisation
deck (the closed channel's loop and gain, the same definition as the gain bench), run in a
development configuration of the OTA block while designing; it is not in the sign-off flow (the
gain and loop benches measure the same) and stays in the project's history. "gain" is the row's
bench.

| # | change | ff_hot worst gain | tt | other | run |
|---|---|---|---|---|---|
| 1 | plain NMOS mirror load, L 16 µm | first stage about 38 dB (gds 0.25 to 1 µS at 2 µA from the halo's drain-induced shift) | - | - | ota_ol, tt, `signoff sim signoff/dev_ota.toml ota_ol --corner tt` (development configuration of the OTA block) |
| 2 | self-cascode NMOS load | 24 dB (needs X >= 0.35 V; X falls at ff_hot) | - | - | ota_ol, ff_hot, same command at `--corner ff_hot` |
| 3 | low-voltage cascode load with its own cascode-bias branch; pair 80/2 µm; second stage 10 µA | 36.2 dB at out 0.749 V (52.5 dB at 0.61 V, 60.4 dB at 0.35 V) | 63.1 dB | a 12 µA second stage tried beside it: 53.8 dB at ff_hot, PM 62°, but tt supply about 18.2 µA and crossover 3.6 MHz | gain, ff_hot, `signoff sim signoff/astartrim.toml gain --corner ff_hot` |
| 4 | M6 at a longer L or lower W/L (2/3, 3/3 µm), second stage 11.1 to 11.4 µA, cascode tops 32 µm, vcn raised, then Rz l 20 µm | 50.4 to 52.4 dB, PM 39 to 55° | not run (failed at ff_hot) | ss_cold 65.7 dB, PM 65 to 93° | ota_ol, ff_hot and ss_cold, development configuration of the OTA block |
| 5 | short-channel M6 0.6/0.3 µm, second stage 11.4 µA, cascode tops 32/64 µm, wide bias tops, Rz l 20 µm | 55.7 dB, PM 65 to 78° (with the 120/3 µm pair: 56.9 dB but ss_hot 53.1 dB at out 0.35 V) | 61.2 dB, PM 90 to 105°, idd 17.65 µA | ss_cold 63.2 dB | ota_ol, as above |
| 6 | M6 0.7/0.3 µm, pair 120/3 µm, mirror bottoms 8/5 µm, second stage 11.5 µA, vbd branch at l 16 µm: the design now in spice/ota_core.spice | 57.87 dB at out 0.743 V (ota_ol); the row's bench: see the README | 64.35 dB | ss_hot 57.67 dB at out 0.35 V, the least of the other corners | ota_ol at each corner; the gain bench in the whole sign-off run |

Attempts 1 to 3 are the first cut's, 4 to 6 the second round's. The row (54 dB) is met at every
corner with attempt 6; the architecture's 58 dB design target is missed by 0.1 to 0.3 dB at
ff_hot and ss_hot: X's window is used up at both ends (at ff_hot at high output, at ss_hot at
low output), and more second-stage current would pass the 18 µA that the supply row leaves.
