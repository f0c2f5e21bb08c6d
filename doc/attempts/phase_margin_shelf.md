# Loop-gain shelf at ss_cold (design review R9)

Goal: the loop gain's shelf above the Miller zero below 0 dB at every corner, with phase margin
at or above 60° designed, 55° in the phase_margin row.

All runs: the `loop` bench on a copy of ota_core with estimated wire loads (x 30 fF, d 30 fF,
mx 80 fF, md 80 fF, out 50 fF, s 20 fF, cz 10 fF, vbd 100 fF, vbp 50 fF to vss), through
`signoff sim` at the corner named, schematic.

| attempt | change | ss_cold PM at 0 µA (crossover) | ff_hot PM at 5 µA | follower, ff_hot |
|---|---|---|---|---|
| first cut | rhigh Rz l 20, Cc 3 pF, DAC switches on X and D | 52.7° (8.7 MHz) | 59.0° | 52.7° |
| 1 | DAC switches on mx and md | 62.4° (9.1 MHz) | 60.2° | 54.0° |
| 2 | as 1, Rz l 16 | 92.1° (5.5 MHz) | 54.4° | 48.6° |
| 3 | as 1, Rz l 14, Cc 48 × 48 µm | 106.2° (3.5 MHz) | 54.8° | 50.7° |
| 4 | as 1, Rz l 12, Cc 52 × 52 µm | 107.8° (2.2 MHz) | 54.3° | 52.0° |
| 5 | as 1, Rz l 24 with a PMOS w 1 / l 1 in parallel (gate vss, n-well on X) | 94.5° (2.7 MHz) | 59.7° | 50.5° |
| 6 | as 5, Rz l 30 | 98.0° (3.0 MHz) | 65.1° | 54.5° |
| 7 | as 5, Rz l 36 | 99.7° (3.4 MHz) | 70.0° | 57.8° |
| 8 | as 5, Rz l 40 | 100.0° (3.6 MHz) | 72.9° | 59.7° |

A shorter Rz removes the shelf at ss_cold and puts a right-half-plane zero into ff_hot at 5 µA,
where 1/gm6 is 14.9 kΩ and rhigh is 0.65 of its tt value. The window for a fixed resistor exists
(about 15 to 29 kΩ at every corner, doc/design.md, Compensation) but rhigh spans a factor 2.2
between those corners.

Triode NMOS for Rz, checked by a dc sweep of an NMOS w 1 / l 1 with its source at X and 10 mV
across it: the gate voltage for 20 kΩ is 0.96 to 1.14 V at ss_cold (X 0.44 to 0.60 V) against a
1.08 V supply, before a current source's headroom. A replica stack (M6 replica under a Rz replica)
needs the same gate voltage. In weak inversion the stack no longer needs the headroom, but Rz
then follows exp((vr − X)/UT), and X moves by 76 mV between zero and full-scale input at tt, so
Rz·gm6 would change by about 4 over the input range.

The PMOS in parallel (attempts 5 to 8) conducts with Vsg = X and no body effect. Its
resistance is lowest where rhigh is highest, so the pair spans much less than rhigh alone over
the corners. At l 40 the crossover at ss_cold and 5 µA moves to 5.0 MHz, a start of the shelf.

Kept: attempt 7, rhigh l 36 with the PMOS. Every corner has 70° or more at both inputs with the
estimated loads, the loop gain is at or below −5.5 dB at 10 MHz everywhere, and the follower
preset has 57.8° at ff_hot. On the drawn core's extraction (`loop` with the layout key, ss_cold
and ff_hot) it gave 88.3° at ss_cold with the crossover at 3.3 MHz and 67.4° at ff_hot.
