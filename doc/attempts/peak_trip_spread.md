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

Each attempt starts from the one named in its change, or else from the one before it. The spread comes from peak_trip_match at tt, 30 samples. The block figures come from vco_peak and peak_delay at tt, ss_cold, ss_hot and ff_hot, in that order, unless the corners are named. Every run used the schematic of peak_comp and the extracted power_core (`signoff sim signoff/appvane.toml BENCH`). Attempts 6 and 8 to 10 were run with a scratch copy of peak_delay that only saves inner nodes of peak_comp and writes their waveforms, so its figures are those of peak_delay.

| Attempt | Change | Trip mean, sigma, mean - 3 sigma (mA) | peak_delay (ns) | peak_dcm_overshoot (mA) | peak_floor (mA) | handover_gain_ratio | Run |
|---|---|---|---|---|---|---|---|
| Start | pair 16/4 um, sinks 6/10 um, 3 uA a branch | 72.5, 5.64, 55.6 | 11.6 to 28.5 (sign-off run) | at most 20 (sign-off run) | 74.0 to 89.2 (sign-off run) | up to 1.96 at ff_hot (sign-off run) | sign-off run |
| 1 | pair 32/4 um, sinks 12/20 um, still 3 uA | 75.7, 2.28, 68.9 | 33.2, 37.8, 43.9, 31.7 | 34.4, 21.5, 23.1, 34.1 | 82.1, 75.5, 73.8, 89.2 | 1.28, 1.01, 1.22, 1.97 | peak_trip_match at tt, vco_peak and peak_delay at the four corners |
| 2 | pair 32/4 um, sinks 12/10 um and their switches doubled, 6 uA a branch | 82.5, 3.08, 73.2 | 15.5, 16.0, 20.7, 13.1 | 21.1, 14.2, 15.1, 16.2 | 85.4, 78.0, 77.0, 93.5 | 1.22, 0.97, 1.18, 1.86 | peak_trip_match at tt, vco_peak and peak_delay at the four corners |
| 3 | as 2, o1 clamp device 6/1 um, so it keeps the same share of the larger branch | not run | 10.9, 13.1, 17.2, -65.4 (early trip) | 17.2, 12.2, 13.0, 5.9 | 85.4, 78.1, 77.1, 93.6 | 1.22, 0.97, 1.18, 1.86 | vco_peak and peak_delay at the four corners |
| 4 | as 2, o1 clamp device 4/1 um | not run | 13.6, 14.9, 19.4, -18.1 (early trip) | 19.7, 13.0, 14.0, 11.1 | 85.4, 78.0, 77.0, 93.6 | 1.22, 0.97, 1.18, 1.86 | vco_peak and peak_delay at the four corners |
| 5 | start design with only the sinks changed to 12/20 um, 3 uA a branch | 72.7, 3.02, 63.6 | 21.1 at tt (others stopped) | 31.6 at tt (others stopped) | 82.0, 75.4, 73.8, 89.2 | 1.28, 1.01, 1.22, 1.96 | peak_trip_match at tt, the rest at the four corners |
| 6 | attempt 2 again, to find its early trip | as 2 | 15.5 at tt, 13.1 at ff_hot with rst at 3.30 V 10 mV under the trip | 21.1 at tt, 16.2 at ff_hot | not run | not run | peak_delay copy at tt and ff_hot |
| 7 | 6 with the hold switch xnoz 2/0.45 um and its dummy xnozd 1/0.45 um | 82.4, 3.06, 73.2 | 15.9, 14.3, 18.7, 15.6 | 21.4, 14.4, 15.4, 16.7 | 85.4, 78.0, 77.0, 93.5 | 1.22, 0.97, 1.18, 1.86 | peak_trip_match at tt, vco_peak and peak_delay at the four corners |
| 8 | 7 with the o1 clamp device xpcl 4/1 um | not run | 14.1 at tt, 13.6 at ff_hot | 20.1 at tt, 12.5 at ff_hot | not run | not run | peak_delay copy at tt and ff_hot |
| 9 | 7 with xpcl 6/1 um | not run | 13.6 at tt, 12.8 at ff_hot with rst at 1.72 V 10 mV under the trip | 17.2 at tt, 6.3 at ff_hot | not run | not run | peak_delay copy at tt and ff_hot |
| 10 | 8 with the dummy xnozd as large as xnoz (2/0.45 um) | not run | 18.9 at ff_hot | 13.1 at ff_hot | not run | not run | peak_delay copy at ff_hot |
| 11 | 9 with the full-size dummy | 75.9, 3.11, 66.6 | 18.0, 17.5, 21.3, 16.7 | 17.6, 12.7, 13.5, 6.8 | 85.4, 78.1, 77.1, 93.6 | 1.22, 0.97, 1.18, 1.86 | peak_trip_match at tt, vco_peak and peak_delay at the four corners |
| 12 | 11 with the gain-stage sink xns2 16/10 um (8 uA) | not run | 25.2 at tt, 29.0 at ss_hot | 20.9 at tt, 15.2 at ss_hot | not run | not run | peak_delay copy at tt, ss_hot and three crossings |
| 13 | 12 with the gain-stage input xps2 4/1 um | not run | 29.0 at x_tt_cold_33 | 32.8 at x_tt_cold_33 | not run | not run | peak_delay copy at x_tt_cold_33 |
| 14 | 11 with a 2 uA sink (4/10 um) on o2 behind a source switch on pgc, on only while o1 is tied to g | not run | 23.0 at tt, 26.7 at ss_hot with rst at 2.20 V 10 mV under the trip | 12.2 at tt, 14.1 at ss_hot | not run | not run | peak_delay copy at tt, ss_hot and two crossings |
| 15 | 14 with the switch on the drain side and the sink 1/2.5 um | not run | 23.0 at ss_hot with rst at 0.72 V 10 mV under the trip | 13.5 at ss_hot | not run | not run | peak_delay copy at ss_hot and x_tt_cold_33 |
| 16 | 15 with the sink 1/5 um (1 uA) | 76.0, 3.04, 66.9 | 21.0, 21.0, 23.1, 19.3 | 18.2, 12.8, 13.6, 7.1 | 85.4, 78.1, 77.1, 93.6 | 1.22, 0.97, 1.18, 1.86 | peak_trip_match at tt, vco_peak and peak_delay at the four corners |

Attempt 1 met the spread but not the speed. The doubled pair at the same current doubled the load on o1 and g and raised gm by only about a third, so the delay at ss_hot went from 28.5 to 43.9 ns and the DCM trip overshoot went up with it.

Attempt 2 keeps the current density of the first design, so the comparator is as fast as before and faster at ss_hot. Twice the area halves the offset variance of the pair and of the sinks. The higher gain at the trip lowers the systematic offset, so the mean moves up by about 10 mA. The floor reads 3 mA higher, because the sense FET also carries the larger branch current. At tt the o1 clamp, still sized for a 3 uA branch, let o1 rise further at zero current, so the DCM overshoot rose to 21.1 mA.

In attempt 2 at ff_hot, in attempt 3 at every corner and in attempt 4 at tt and ff_hot, rst was already high in the 300 ns on-time at 10 mV under the trip after a low-side interval. peak_delay then reads a negative delay (rst rose before the high side turned on), which the row does not catch. The start design shows no such trip at tt or ff_hot (peak_delay run for this check: delay 11.5 and 22.6 ns, overshoot 17.2 and 15.2 mA). A clamp that sinks more of the branch current puts its knee at or below the level where o1 trips, so these three attempts were rejected.

Attempt 5 changes only the sinks. It met the spread (63.6 mA) but doubled the delay at tt (21.1 against 11.5 ns) and raised the DCM overshoot to 31.6 mA. In a DCM pulse o1 swings far enough that the o1 sink leaves saturation, and the gate capacitance of a 20 um channel then loads o1. The long sinks of attempt 1 most likely cost part of its delay for the same reason.

Attempt 6 showed that the early trip of attempt 2 did not come from the clamp knee. During the hold o1 is tied to g through xnoz, and with the doubled pair and sinks o1 drifted up to 15 mV below g before turn-on at ff_hot (8 mV at tt), against less than 0.1 mV in the start design. The gain stage sits close to its own trip while o1 equals g at ff_hot, so o2 already stood at 0.74 V when the high side turned on, and the release kick of about 45 mV carried it over. A hold switch of twice the width keeps o1 within 0.3 mV of g through the hold (attempt 7), and no corner then shows rst above 0.1 mV at 10 mV under the trip.

Attempt 7 still misses the DCM overshoot at tt (21.4 mA), as attempt 2 did. The knee itself tracks the trip over the corners: at the static trip o1 sits 21 to 24 mV under cref at tt and at ff_hot, with either clamp size. A stronger clamp lowers o1 at zero current and shortens the DCM trip, but it also lowers the static trip, and it holds o1 down longer after the release kick, which leaves o1 about 44 mV under g in the first 5 ns. With xpcl at 6/1 um that gave the early trip of attempt 9 at ff_hot. A dummy as large as xnoz cancels the kick (attempt 11), and the early trip is gone at every corner. The failure log records that a full-size dummy once pushed the ss_hot delay to 32.6 ns. With the 6 uA branches it reads 21.3 ns.

Attempt 11 meets the spread with a low end of 66.6 mA and every block row at the four corners. The stronger clamp lowers the gain at the trip again, so the mean falls by 6.5 mA against attempt 7 and the sigma stays near 3.1 mA. Each branch now carries 3 uA more while en is high. That raised the idle current in peak_delay at ff_hot from 28.5 to 37.7 uA, and it adds about 3 mA to the floor through the sense FET. The floor at ff_hot (93.6 mA) has 1.4 mA of margin under its limit.

## Idle trip at 3.3 V

Run at the crossings, attempt 11 left rst high at idle at x_tt_cold_33 and x_ff_hot_wcs. At x_ss_hot_33 rst rose 30 ns into the on-time at 10 mV under the trip and stayed high, so peak_delay found no delay at either 3.3 V crossing of the slow or typical transistors. While o1 is tied to g the gain stage is balanced only by the 25 % that xps2 (6/1 um) gives away to the 6 uA sink. At 3.3 V the short xps2 sees about 3 V from source to drain and its current rises enough to cancel that margin, so o2 sat at 1.8 V at x_tt_cold_33 with o1 at g. The start design has the same ratio and showed the idle trip at x_ff_hot_wcs.

A larger sink or a smaller xps2 (attempts 12 and 13) restores the margin but slows the stage for the whole on-time, and with the larger sink the DCM overshoot at tt went over 20 mA. Attempts 14 to 16 add a sink on o2 only while o1 is tied to g, through pgc. Its first form, a 4/10 um device switched at its source, most likely kicked nb through its 40 um2 gate when it opened, and o1 fell after turn-on and rst rose at 10 mV under the trip at ss_hot. With the switch on the drain side and a 1 uA device of 1/5 um, the idle state holds o2 near 0.17 V at x_tt_cold_33 and no corner trips early. Attempt 16 is the cell as it stands. It keeps the spread of attempt 11 (low end 66.9 mA) and every block row at the four corners, and the delay at 10 mV rises by 3 to 4 ns because o2 now starts lower.

At x_ff_hot_wcs this is not enough. There the stage trips with o1 close to g during the on-time as well, and the o1 clamp holds o1 at that level 6 mV under the trip, so the static trip is lost. The cure is a gain stage whose trip level does not move with the drain voltage of xps2 (a cascode, or a longer xps2 with more current), which we have not tried.

With attempt 16 the crossings give the figures below (peak_delay and vco_peak from benches/crossings.toml, schematic of peak_comp, extracted power_core).

| Row | x_ss_cold_bcs | x_ff_hot_22 | x_ff_hot_wcs | x_ss_hot_33 | x_tt_cold_33 |
|---|---|---|---|---|---|
| peak_delay (ns) | 17.3 | 18.3 | 16.7, rst high at idle | 25.3 | 21.5 |
| peak_false_trip (count) | 0 | 0 | 2 | 0 | 0 |
| peak_dcm_overshoot (mA) | 10.9 | 9.6 | no figure (-53.0) | 23.8 | 16.5 |
| peak_floor (mA) | 98.5 | 91.5 | 71.2 | 80.1 | 86.0 |
| vco_clamp (MHz) | 2.211 | 2.041 | 1.701 | 1.796 | 1.951 |
| handover_gain_ratio | 1.02 | 1.48 | 1.52 | 1.31 | 1.16 |
