# Corner crossings

The four CI corners pair each transistor corner with the passive corner that moves the same way, so ss runs with wcs rppd, cmim and HBT at 2.2 V and ff runs with bcs passives at 3.3 V. The specification's ranges (2.2 to 3.3 V, -20 to 85 C) also allow the crossings below, where the transistors, the passives, the supply and the temperature pull against each other. We ran the shortest bench of each block once at each crossing, outside CI.

| Crossing | Process | Supply (V) | Temperature (C) | rppd, cmim and HBT |
|---|---|---|---|---|
| x_ss_cold_bcs | ss | 2.2 | -20 | bcs |
| x_ff_hot_22 | ff | 2.2 | 85 | bcs |
| x_ff_hot_wcs | ff | 3.3 | 85 | wcs |
| x_ss_hot_33 | ss | 3.3 | 85 | wcs |
| x_tt_cold_33 | tt | 3.3 | -20 | typical |

## How they were run

The configuration benches/crossings.toml (named appvane_crossings) includes signoff/appvane.toml and adds the five crossings as `[[corner]]` entries with the keys of the table. The typical crossing gives no res, cap or hbt key, as the tt corner of signoff/appvane.limits.toml does. Signoff accepts extra corners in an including file, so no full copy of the configuration was needed. The `[spice]` options are those of signoff/appvane.toml. Every run was one bench at one crossing on one thread, at most two at a time:

    signoff sim benches/crossings.toml BENCH --corner CROSSING -j 1 --out build/x/BENCH_CROSSING

bias_startup, pwm_logic, ea_offset and sense_match were rerun on 23 December 2026 with the cells of commit 62ab688 (OTA error amplifier, driver edges, blanking resistor, late slope compensation) and the gate-oxide blanking timer of pwm_logic. peak_delay and vco_peak were rerun with the peak_comp of commit 4f2835c, and zcd_trip with its zcd_comp. Every figure comes from the schematic of the block, with power_core as its extracted layout (capacitance only). Each figure is judged against the limit of its row in signoff/appvane.toml or signoff/appvane.limits.toml. To tell a crossing's own miss from one that CI already shows, the same benches were also run at the four CI corners from the same cells, and the last column gives their range.

| Block | Bench |
|---|---|
| bias | bias_startup |
| pwm_logic | pwm_logic |
| zcd_comp | zcd_trip |
| peak_comp | peak_delay |
| vco and peak_comp floor | vco_peak |
| error_amp | ea_offset, nominal devices |
| power_core | sense_match, nominal devices |

The error amplifier and the sense FET are judged only by 30-sample mismatch rows (3 sigma). Their benches were run with `--samples 0`, which simulates nominal devices, so signoff judges no row for them and their figures are the systematic part alone.

## Results

| Row | Limit | x_ss_cold_bcs | x_ff_hot_22 | x_ff_hot_wcs | x_ss_hot_33 | x_tt_cold_33 | CI corners |
|---|---|---|---|---|---|---|---|
| bias_startup (us) | at most 20 | 0.60 met | 0.58 met | 0.80 met | 0.80 met | 0.72 met | 0.59 to 0.78 |
| bias_current (uA) | 1.4 to 3.0 | 2.13 met | 2.64 met | 2.04 met | 2.10 met | 1.90 met | 1.56 to 2.77 |
| bias_ready_early (flag) | at most 0 | 0 met | 0 met | 0 met | 0 met | 0 met | 0 |
| pwm_logic_sequences (count) | at most 0 | 0 met | 0 met | 0 met | 0 met | 0 met | 0 |
| pwm_blanking (ns) | 40 to 60 | 44.8 met | 45.7 met | 54.3 met | 51.5 met | 49.5 met | 44.8 to 53.9 |

The comparator rows below come from the cells of commit 4f2835c (peak_comp at 6 uA a branch, zcd_comp without its feedback loop). peak_delay and vco_peak were run at the crossings with that peak_comp, and the CI-corner column is from the same cell's block runs.

| Row | Limit | x_ss_cold_bcs | x_ff_hot_22 | x_ff_hot_wcs | x_ss_hot_33 | x_tt_cold_33 | CI corners |
|---|---|---|---|---|---|---|---|
| zcd_trip_current (mA) | -10 to 15 | -6.7 met | 4.7 met | 0.1 met | -1.8 met | -0.4 met | -7.0 to 5.2 |
| zcd_delay (ns) | at most 20 | 19.0 met | 13.1 met | 19.1 met | 18.7 met | 18.7 met | 16.0 to 18.9 |
| peak_delay (ns) | at most 30 | 17.3 met | 18.3 met | 16.7 met | 25.3 met | 21.5 met | 19.3 to 23.1 |
| peak_false_trip (count) | at most 0 | 0 met | 0 met | 2 not met | 0 met | 0 met | 0 |
| peak_dcm_overshoot (mA) | at most 20 | 10.9 met | 9.6 met | no figure, not met | 23.8 not met | 16.5 met | 7.1 to 18.2 |
| vco_clamp (MHz) | 1.7 to 2.3 | 2.211 met | 2.041 met | 1.701 met | 1.796 met | 1.951 met | 1.763 to 2.082 |
| peak_floor (mA) | 70 to 95 | 98.5 not met | 91.5 met | 71.2 met | 80.1 met | 86.0 met | 77.1 to 93.6 |
| handover_gain_ratio | 0.5 to 2 | 1.02 met | 1.48 met | 1.52 met | 1.31 met | 1.16 met | 0.97 to 1.86 |

| Nominal figure (no row) | x_ss_cold_bcs | x_ff_hot_22 | x_ff_hot_wcs | x_ss_hot_33 | x_tt_cold_33 |
|---|---|---|---|---|---|
| ea_offset offset_mv (mV) | 0.11 | 0.26 | 0.55 | 0.47 | 0.38 |
| sense_match ratio_error_pct (%) | 0.0000 | -0.0001 | -0.0001 | 0.0000 | 0.0000 |

The bias cell and the PWM logic hold at every crossing. The blanking now spans 44.8 to 54.3 ns over the crossings and the CI corners together. The cmim RC of commit 62ab688, run at the crossings before the change, read 35.8 ns at x_ss_cold_bcs, 62.4 ns at x_ff_hot_wcs and 60.0 ns at x_ss_hot_33. The OTA's nominal offset is 0.1 to 0.6 mV at the crossings, against -0.35 to -0.63 mV with the earlier amplifier of the first run. The nominal sense ratio is exact because the extraction adds capacitance only and the sense FET is two fingers of the switch's own geometry, so only mismatch can move it.

The VCO clamp keeps only 0.06 % of margin at x_ff_hot_wcs (1.701 MHz) and 4 % at x_ss_cold_bcs (2.211 MHz), which are the two crossings that the record of attempts at the 2 MHz clamp names as the worst.

## Misses

- **Peak comparator tripped at idle at ff, hot, wcs.** At x_ff_hot_wcs the gain stage trips with o1 close to g during the on-time as well, and the o1 clamp holds o1 there about 6 mV under the trip, so the bench finds no static trip and counts both DCM pulses as false. The 1 uA sink on o2 during the hold cured the same idle trip at x_tt_cold_33 and x_ss_hot_33. A larger gain-stage sink or a smaller xps2 also cures it but slows the stage for the whole on-time (DCM overshoot 20.9 mA at tt). A cascode on xps2 was not tried.
- **DCM overshoot at ss, hot, 3.3 V.** 23.8 mA against 20 (27.1 mA with the previous cell), from the delay and the faster current slope at 3.3 V.
- **Peak floor follows the passives.** The floor spans 71.2 mA (x_ff_hot_wcs) to 98.5 mA (x_ss_cold_bcs) over the crossings, wider than the 70 to 95 mA window, so no shift of its nominal value holds both ends. The 6 uA branches raised it by about 3 mA everywhere, which closed x_ff_hot_wcs and widened the miss at x_ss_cold_bcs.

The zero-current comparator now holds both of its rows at every crossing, with 0.9 ns of margin on the delay at x_ff_hot_wcs and x_ss_cold_bcs.

The blanking miss of the first run (38.5 to 67.9 ns, an rppd and cmim RC that followed both passive corners) is closed by the gate-oxide timer, whose attempts are recorded with the pwm_blanking row. The peak comparator's misses stay open in the pending list.

## CPU time

The time is the CPU of the whole `signoff sim` command on one thread, including the extraction of power_core.

| Bench | x_ss_cold_bcs (s) | x_ff_hot_22 (s) | x_ff_hot_wcs (s) | x_ss_hot_33 (s) | x_tt_cold_33 (s) |
|---|---|---|---|---|---|
| bias_startup | 15.8 | 15.6 | 16.3 | 16.4 | 17.1 |
| pwm_logic | 13.9 | 13.6 | 14.5 | 13.9 | 14.1 |
| ea_offset | 2.5 | 2.1 | 2.5 | 2.4 | 2.7 |
| sense_match | 18.8 | 18.8 | 18.7 | 18.7 | 18.3 |
| zcd_trip | 51.7 | 49.1 | 49.3 | 49.6 | 52.8 |

The peak_delay runs with the new peak_comp took 37 to 42 s each and the vco_peak runs 101 to 125 s each. The figure of each crossing was not kept.
