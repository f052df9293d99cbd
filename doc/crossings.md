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

bias_startup, pwm_logic, ea_offset and sense_match were rerun on 23 December 2026 with the cells of commit 62ab688 (OTA error amplifier, driver edges, blanking resistor, late slope compensation) and the gate-oxide blanking timer of pwm_logic. zcd_trip, peak_delay and vco_peak keep the figures of the first run of that day (cells/peak_comp.spice as saved at 06:12 UTC). The zcd_comp, peak_comp and vco cells are being changed, so their rows are to be rerun after those changes are merged. Every figure comes from the schematic of the block, with power_core as its extracted layout (capacitance only). Each figure is judged against the limit of its row in signoff/appvane.toml or signoff/appvane.limits.toml. To tell a crossing's own miss from one that CI already shows, the same benches were also run at the four CI corners from the same cells, and the last column gives their range.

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

The rows below are from the first run, with the earlier cells, and are to be rerun by the lead.

| Row | Limit | x_ss_cold_bcs | x_ff_hot_22 | x_ff_hot_wcs | x_ss_hot_33 | x_tt_cold_33 | CI corners |
|---|---|---|---|---|---|---|---|
| zcd_trip_current (mA) | -10 to 15 | -12.0 not met | 3.0 met | -0.9 met | -2.7 met | -1.2 met | -12.3 to 6.5 |
| zcd_delay (ns) | at most 20 | 35.8 not met | 26.9 not met | 32.4 not met | 32.5 not met | 31.0 not met | 28.4 to 35.9 |
| peak_delay (ns) | at most 30 | 20.9 met | 21.2 met | 16.6 met | 37.4 not met | 12.9 met | 11.6 to 28.5 |
| peak_false_trip (count) | at most 0 | 0 met | 0 met | 2 not met | 0 met | 0 met | 0 |
| peak_dcm_overshoot (mA) | at most 20 | 11.9 met | 10.6 met | no figure, not met | 27.1 not met | 19.1 met | 10.5 to 17.7 |
| vco_clamp (MHz) | 1.7 to 2.3 | 2.211 met | 2.041 met | 1.701 met | 1.796 met | 1.951 met | 1.763 to 2.082 |
| peak_floor (mA) | 70 to 95 | 95.1 not met | 87.4 met | 67.9 not met | 76.8 met | 82.8 met | 74.0 to 89.2 |
| handover_gain_ratio | 0.5 to 2 | 1.06 met | 1.40 met | 1.57 met | 1.33 met | 1.21 met | 1.00 to 1.61 |

| Nominal figure (no row) | x_ss_cold_bcs | x_ff_hot_22 | x_ff_hot_wcs | x_ss_hot_33 | x_tt_cold_33 |
|---|---|---|---|---|---|
| ea_offset offset_mv (mV) | 0.11 | 0.26 | 0.55 | 0.47 | 0.38 |
| sense_match ratio_error_pct (%) | 0.0000 | -0.0001 | -0.0001 | 0.0000 | 0.0000 |

The bias cell and the PWM logic hold at every crossing. The blanking now spans 44.8 to 54.3 ns over the crossings and the CI corners together. The cmim RC of commit 62ab688, run at the crossings before the change, read 35.8 ns at x_ss_cold_bcs, 62.4 ns at x_ff_hot_wcs and 60.0 ns at x_ss_hot_33. The OTA's nominal offset is 0.1 to 0.6 mV at the crossings, against -0.35 to -0.63 mV with the earlier amplifier of the first run. The nominal sense ratio is exact because the extraction adds capacitance only and the sense FET is two fingers of the switch's own geometry, so only mismatch can move it.

In the first run the VCO clamp had 0.04 % of margin at x_ff_hot_wcs and 4 % at x_ss_cold_bcs, which are the two crossings that the record of attempts at the 2 MHz clamp names as the worst.

## Misses

The misses below are from the first run and stay open until the lead reruns zcd_trip, peak_delay and vco_peak.

- **Zero-current delay misses everywhere.** The delay of 26.9 to 35.8 ns misses 20 ns at every crossing, as it does at every CI corner. The trip current at x_ss_cold_bcs (-12.0 mA) misses as ss_cold does (-12.3 mA), so the slow cold transistors set it and the passive corner hardly moves it.
- **Peak comparator slow at ss, hot, 3.3 V.** At x_ss_hot_33 the delay is 37.4 ns and a DCM pulse overshoots its static trip by 27.1 mA, against 28.5 ns and 15.5 mA at ss_hot. Both the delay and the faster current slope at 3.3 V add to the overshoot.
- **Peak comparator tripped at idle at ff, hot, wcs.** At x_ff_hot_wcs rst is already high 20 ns before the high side turns on (3.30 V, against 0 V at tt and ff_hot) and stays high through the whole 2.5 us static on-time. The bench therefore finds no static trip and takes the first DCM trip in its place (its ramp formula reads 128 mA), so both DCM pulses (75.6 and 80.2 mA) count as false and the overshoot reads -48 mA, which signoff does not accept as a figure. The state of rst before turn-on was read with a scratch copy of peak_delay that only adds measures, which is not kept.
- **Peak floor follows the passives.** The floor rises with bcs passives and falls with wcs passives more than the transistor corner moves it. It reaches 95.1 mA at x_ss_cold_bcs (0.1 mA over) and 67.9 mA at x_ff_hot_wcs (2.1 mA under), while the CI corners stay within 74.0 to 89.2 mA.

The blanking miss of the first run (38.5 to 67.9 ns, an rppd and cmim RC that followed both passive corners) is closed by the gate-oxide timer, whose attempts are recorded with the pwm_blanking row. The misses stay open for zcd_comp and peak_comp.

## CPU time

The time is the CPU of the whole `signoff sim` command on one thread, including the extraction of power_core.

| Bench | x_ss_cold_bcs (s) | x_ff_hot_22 (s) | x_ff_hot_wcs (s) | x_ss_hot_33 (s) | x_tt_cold_33 (s) |
|---|---|---|---|---|---|
| bias_startup | 15.8 | 15.6 | 16.3 | 16.4 | 17.1 |
| pwm_logic | 13.9 | 13.6 | 14.5 | 13.9 | 14.1 |
| ea_offset | 2.5 | 2.1 | 2.5 | 2.4 | 2.7 |
| sense_match | 18.8 | 18.8 | 18.7 | 18.7 | 18.3 |
| zcd_trip, first run | 53.1 | 47.2 | 44.7 | 53.8 | 59.7 |
| peak_delay, first run | 64.1 | 40.4 | 48.1 | 49.1 | 60.9 |
| vco_peak, first run | 183.8 | 78.0 | 80.5 | 81.9 | 146.6 |
