# Trim sweep at three corners

The trim sweep (design review R1 and R10) runs the whole channel, RTL search in co-simulation,
from vdd, vref and iref ramped from zero in 50 ns with en at 1.05 us, against a forced input
offset. The offset is a source in series with the core's inp in a copy of the analog top that
the bench writes in its run folder; the product's top holds no source.

- Boundaries: the core as a follower at cal = 1 gives Vos(c) for c = 0, 63, 48, 16, 24, 37.
  The search keeps trial code c when the forced offset plus Vos(c) is above zero, so c's
  boundary is at -Vos(c). LSB is (Vos(0) - Vos(63)) / 63.
- Cases: each boundary -0.2 and +0.2 mV (48 and 16 decided right after the mid code's residual
  of about 8 mV of the other sign, 24 after +-4 mV, 37 the review's +2.7 mV case), and +7 and
  -7 mV, the review's R10 cases.
- Pass: the residual, v(out) - vref over 10 us from 10 us after ready, within +-(LSB/2 + 0.15 mV).

Row trim_sweep (fails = 0) binds at tt, ss_cold and ff_hot in CI. One corner takes 383 to 426 s
with two runs at once (TRIMSWEEP_JOBS=2); the bench runs four at once unless told otherwise.

## Results on the extracted core

CI's whole sign-off run (`bash .ci/run` on a clean clone, `make`), the drawn core from its
extraction, the other blocks from their schematics, no mismatch, the search with two cycles of
follower preset a bit. Every case lies inside at each corner. The search before that change (one
preset cycle) left one case of ten outside at each corner (doc/attempts/trim_sweep_extracted.md).

| case | tt | ss_cold | ff_hot |
|---|---|---|---|
| code 48 boundary -0.2 mV | 47, +0.044 | 47, -0.007 | 47, +0.142 |
| code 48 boundary +0.2 mV | 48, -0.077 | 48, -0.026 | 48, -0.089 |
| code 16 boundary -0.2 mV | 15, +0.067 | 15, +0.018 | 15, +0.171 |
| code 16 boundary +0.2 mV | 16, -0.053 | 16, -0.001 | 16, -0.062 |
| code 24 boundary -0.2 mV | 23, +0.061 | 23, +0.012 | 23, +0.162 |
| code 24 boundary +0.2 mV | 24, -0.055 | 24, -0.003 | 24, -0.065 |
| code 37 boundary -0.2 mV | 36, +0.051 | 36, +0.002 | 36, +0.150 |
| code 37 boundary +0.2 mV | 37, -0.064 | 37, -0.013 | 37, -0.075 |
| +7 mV | 45, +0.140 | 49, +0.137 | 44, -0.305 |
| -7 mV | 18, +0.052 | 16, -0.140 | 21, +0.067 |
| limit | ±0.410 | ±0.359 | ±0.466 |

## Results on the schematic

Command, one corner at a time: `signoff sim signoff/astartrim.toml trimsweep --corner CORNER`,
schematic netlists before the core's layout key, no mismatch, the search with its earlier ten-cycle slot.

| corner | LSB (mV) | limit (mV) | worst residual (mV) | cases outside |
|---|---|---|---|---|
| tt | 0.520 | 0.410 | 0.180 | 0 of 10 |
| ss_cold | 0.422 | 0.361 | 0.255 | 0 of 10 |
| ff_hot | 0.632 | 0.466 | 0.326 | 0 of 10 |

Final code and residual (mV) of each case:

| case | tt | ss_cold | ff_hot |
|---|---|---|---|
| code 48 boundary -0.2 mV | 47, +0.045 | 47, +0.091 | 47, +0.141 |
| code 48 boundary +0.2 mV | 48, -0.076 | 48, +0.072 | 48, -0.091 |
| code 16 boundary -0.2 mV | 15, +0.067 | 15, -0.079 | 15, +0.172 |
| code 16 boundary +0.2 mV | 16, -0.052 | 16, -0.097 | 16, -0.061 |
| code 24 boundary -0.2 mV | 23, +0.061 | 23, -0.036 | 23, +0.162 |
| code 24 boundary +0.2 mV | 24, -0.055 | 24, -0.051 | 24, -0.065 |
| code 37 boundary -0.2 mV | 36, +0.050 | 36, +0.002 | 36, +0.149 |
| code 37 boundary +0.2 mV | 37, -0.065 | 37, -0.013 | 37, -0.076 |
| +7 mV | 45, +0.180 | 50, -0.255 | 44, -0.078 |
| -7 mV | 18, +0.096 | 16, -0.109 | 22, -0.326 |

Every boundary pair lands on both codes at every corner: the bias start-up boost has the DAC
unit within 0.4 % of its current at the bit-4 strobe (bench biasstart), so the trial codes see
the units' final step. Before the boost, from the same ramp at tt, +7 mV ended at code 48 with
1.56 mV of error and -7 mV at code 15 with 1.79 mV (design review R10).
