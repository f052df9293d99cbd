# Attempts at the zero-current trip current (zcd_trip_current)

The row holds the inductor current at the zero-current trip between -10 and 15 mA, measured by zcd_trip on a 0.55 mA/ns falling edge after a real low-side turn-on. The trip is the static trip of the comparator less its delay times the slope, so the row moves with zcd_delay, and the slow ss_cold corner sets its low end. The row is now met at every corner with attempt 27.

## Attempts

Figures are trip currents in mA from zcd_trip on the schematic (`signoff sim signoff/appvane.toml zcd_trip`, or the same bench on a copy of the cell under build/var), with the sign-off solver options. The attempt numbers follow doc/attempts/zcd_delay.md, which describes each change.

| Attempt | Change | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| 4 | old cell, in the sign-off run | | -12.3 | | 6.5 |
| 18 | cascoded pair, 48 uA second stage, 2 uA feedback | 1.6 | -7.90 | -2.1 | 8.2 |
| 20 | attempt 18 without feedback | -2.19 | -9.24 | | |
| 21 | feedback steered by a pair, dump gate on pb | -0.08 | -8.79 | | |
| 23 | dump gate on cmp_s | -1.82 | -8.31 | | |
| 26 | attempt 21 with a 60 uA second stage and xnvb 0.75/1 um | 2.32 | -6.71 | -1.81 | 7.76 |
| 27 | attempt 26 without feedback (final) | 0.45 | -7.02 | -2.00 | 5.18 |

Attempt 18 met the row in the block bench but stopped the converter at ss_cold. Removing the feedback alone (attempt 20) kept the converter running but left ss_cold at -9.24 mA and the tt mean too low for the spread row. The wider second stage of attempt 26 raised the static trip at every corner, because xn2a now sinks 4 uA more than its pull-up at cmp = vb. Attempt 27 keeps that stage without the feedback and leaves 3 mA of margin at ss_cold.

## Fault check

The planted fault zcd_replica_width narrows the replica from 8 to 0.8 um. Its patch was regenerated against attempt 27 and applies with `git apply --check`. With it, zcd_trip gives a trip of 63.6 mA at tt, so the row fails as intended.
