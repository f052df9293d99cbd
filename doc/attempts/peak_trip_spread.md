# Peak trip spread at the floor (peak_trip_spread)

The row takes the trip current of the sense FET and the peak comparator at the floor, at tt, over 30 fixed-seed mismatch samples, and needs the mean and 3 sigma inside 60 to 105 mA. After the slope path was added the low end read 55.6 mA (mean 72.5 mA, sigma 5.64 mA). The sample order changed with the new devices, so the figure before the change (60.7 mA) was another draw of the same spread and not a better design.

## Where the spread comes from

We ran peak_trip_match at tt with mismatch on one group of devices at a time. Every other device in every cell carried `mm_ok=0`, which the kit's model cards take to switch their mismatch off. These runs used scratch copies of the cells and the schematic of power_core. A group's share is the sigma of its 30 samples.

| Group | Devices | Sigma (mA) |
|---|---|---|
| Comparator input, all | xpca, xpcb, xnca, xncb, xnsa, xnsb | 4.11 |
| Common-gate pair | xpca, xpcb | 3.12 |
| Branch sinks | xnca, xncb, xnsa, xnsb | 2.96 |
| Sense ratio | xsense, xhs in power_core | 1.17 |
| Rest of peak_comp | gain stage, o1 clamp, bias mirror, spill, slope, logic | 0.93 |
| Bias cell | all of bias | 0.85 |
| Floor reference and floor device | xpvt, xnvt, xnfr, xnrs, xnfloor, xnfsw and the rppd strings | 0.51 |
| Input pass and hold | xpas, xpbs, xpcs, the pull-ups, xpeq, xnoz, xnozd | 0.13 |

The comparator input dominates. Its offset costs about 3.9 mA per mV, more than the 2.4 mA per mV that the 0.42 ohm of the high side gives, because the first stage has a gain of only about 10 at the trip (the o1 clamp conducts there) and o1 sits about 40 mV below g when the comparator trips. A sample whose o1 starts below that level after the hold trips at about 61.5 mA, 410 ns after turn-on, whatever its offset, so the low tail bunches there. The sink mismatch enters as a current error divided by the gm of the pair, and the pair ran at a low gm/I, so the sinks weighed as much as the pair itself.

## Attempts

Each attempt starts from the one before it. The spread comes from peak_trip_match at tt, 30 samples. The block figures come from vco_peak and peak_delay at tt, ss_cold, ss_hot and ff_hot, in that order. Every run used the schematic of peak_comp and the extracted power_core (`signoff sim signoff/appvane.toml BENCH`).

| Attempt | Change | Trip mean, sigma, mean - 3 sigma (mA) | peak_delay (ns) | peak_dcm_overshoot (mA) | peak_floor (mA) | handover_gain_ratio |
|---|---|---|---|---|---|---|
| Start | pair 16/4 um, sinks 6/10 um, 3 uA a branch | 72.5, 5.64, 55.6 | 11.6 to 28.5 (sign-off run) | at most 20 (sign-off run) | 74.0 to 89.2 (sign-off run) | up to 1.96 at ff_hot (sign-off run) |
| 1 | pair 32/4 um, sinks 12/20 um, still 3 uA | 75.7, 2.28, 68.9 | 33.2, 37.8, 43.9, 31.7 | 34.4, 21.5, 23.1, 34.1 | 82.1, 75.5, 73.8, 89.2 | 1.28, 1.01, 1.22, 1.97 |
| 2 | pair 32/4 um, sinks 12/10 um and their switches doubled, 6 uA a branch | 82.5, 3.08, 73.2 | 15.5, 16.0, 20.7, 13.1 | 21.1, 14.2, 15.1, 16.2 | 85.4, 78.0, 77.0, 93.5 | 1.22, 0.97, 1.18, 1.86 |
| 3 | as 2, o1 clamp device 6/1 um, so it keeps the same share of the larger branch | not run | 10.9, 13.1, 17.2, -65.4 (early trip) | 17.2, 12.2, 13.0, 5.9 | 85.4, 78.1, 77.1, 93.6 | 1.22, 0.97, 1.18, 1.86 |
| 4 | as 2, o1 clamp device 4/1 um | not run | 13.6, 14.9, 19.4, -18.1 (early trip) | 19.7, 13.0, 14.0, 11.1 | 85.4, 78.0, 77.0, 93.6 | 1.22, 0.97, 1.18, 1.86 |
| 5 | start design with only the sinks changed to 12/20 um, 3 uA a branch | 72.7, 3.02, 63.6 | 21.1 at tt (others stopped) | 31.6 at tt (others stopped) | 82.0, 75.4, 73.8, 89.2 | 1.28, 1.01, 1.22, 1.96 |

Attempt 1 met the spread but not the speed. The doubled pair at the same current doubled the load on o1 and g and raised gm by only about a third, so the delay at ss_hot went from 28.5 to 43.9 ns and the DCM trip overshoot went up with it.

Attempt 2 keeps the current density of the first design, so the comparator is as fast as before and faster at ss_hot. Twice the area halves the offset variance of the pair and of the sinks. The higher gain at the trip lowers the systematic offset, so the mean moves up by about 10 mA. The floor reads 3 mA higher, because the sense FET also carries the larger branch current. At tt the o1 clamp, still sized for a 3 uA branch, let o1 rise further at zero current, so the DCM overshoot rose to 21.1 mA.

In attempt 2 at ff_hot, in attempt 3 at every corner and in attempt 4 at tt and ff_hot, rst was already high in the 300 ns on-time at 10 mV under the trip after a low-side interval. peak_delay then reads a negative delay (rst rose before the high side turned on), which the row does not catch. The start design shows no such trip at tt or ff_hot (peak_delay run for this check: delay 11.5 and 22.6 ns, overshoot 17.2 and 15.2 mA). A clamp that sinks more of the branch current puts its knee at or below the level where o1 trips, so these three attempts were rejected.

Attempt 5 changes only the sinks. It met the spread (63.6 mA) but doubled the delay at tt (21.1 against 11.5 ns) and raised the DCM overshoot to 31.6 mA. In a DCM pulse o1 swings far enough that the o1 sink leaves saturation, and the gate capacitance of a 20 um channel then loads o1. The long sinks of attempt 1 most likely cost part of its delay for the same reason.

The cell is left as it was at the start, because every attempt that met the spread broke peak_delay, peak_dcm_overshoot or the trip at 10 mV under. The most promising way on is attempt 2 (6 uA a branch, which is also faster) with the o1 clamp replica retuned so that its knee stays above the trip level at ff_hot. The check for that is under_rst_v in peak_delay at every corner, next to the rows.
