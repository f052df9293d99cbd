# Long runs

CI holds loop_gain_5ma and ccm_100ma at tt only and startup_en not at all, because of their cost. `make long` runs them at every corner from `benches/long.toml`, which includes the sign-off configuration and so judges the same rows. We ran each bench at each corner that CI does not hold once, one thread a run, on the cells of commit 4f2835c:

    signoff sim benches/long.toml BENCH --corner CORNER -j 1 --out build/long_BENCH_CORNER

Every figure comes from the schematic of the blocks with power_core as its extracted layout (capacitance only). The runs shared the machine with the `.ci/run` of the same commit at the lowest priority, so their seconds are not those of an idle machine.

## Loop gain at 5 mA

| Corner | Phase margin (deg) | Row (45 min) | Time points | CPU (s) |
|---|---|---|---|---|
| tt (CI) | 63.8 | met | 47 186 | 401 (run seconds) |
| ss_cold | 52.0 | met | 46 478 | 453 |
| ss_hot | 62.0 | met | 44 185 | 420 |
| ff_hot | 62.1 | met | 54 871 | 572 |

## 100 mA at 2.2 V

| Corner | vout (V) | Row 1.164 to 1.236 | Peak spread (%) | Row 5 max | Peak (mA) | fsw (MHz) | Drift (mV) | Time points | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt (CI) | 1.2002 | met | 0.74 | met | | | | 39 666 | 432 (run seconds) |
| ss_cold | 1.2007 | met | 0.14 | met | 165.0 | 1.805 | -0.8 | 39 238 | 469 |
| ss_hot | 1.1586 | not met | 0.82 | met | 154.3 | 1.694 | -17.3 | 35 142 | 424 |
| ff_hot | 1.1922 | met | 0.52 | met | 162.8 | 1.967 | 0.7 | 40 127 | 494 |

At ss_hot the converter cannot carry 100 mA from 2.2 V. VE sits at 2.08 V, the top of the error amplifier's range at that corner, and the peak threshold stops near 154 mA. With 335 ns on-times and about 155 mA of ripple the inductor averages only 74 mA, so vout falls through the window (drift -17 mV). The current limit at the top of VE is set by the spill gain of the threshold and by the amplifier's swing, and this corner needs a peak near 177 mA, about 15 % more. This miss is listed in `signoff/pending`.

## Start-up from enable

startup_en runs 150 us of converter from en rising at 2 us, with a 30 mA load, which takes more than an hour of one core a corner. With the cells of commit 4f2835c:

| Corner | startup_regulation (us, 140 max) | startup_peak_current (mA, 300 max) | Largest current | Time points | CPU (s) |
|---|---|---|---|---|---|
| ss_cold | 133.5, met | 242.2, met | at 66.4 us, vout 0.28 V | 352 190 | 4555 |
| ss_hot | 135.3, met | 191.8, met | at 90.5 us, vout 0.35 V | 259 783 | 3242 |
| tt | 95.0, met | 418.0, not met | at 59.4 us, vout 0.38 V | 419 584 | 5400 |
| ff_hot | not finished | not finished | | | |

The ff_hot run had used about 90 CPU minutes and was still running when this note was written, so it has no figure here. At tt the inductor peaks at 418.0 mA at 59.4 us, with vout at 0.38 V, which misses the 300 mA row as the cells before this round did (418.6 mA). At that output the off-time slope is small, so the cause is most likely current that ratchets up over cycles while the frequency foldback is still weak, but we have not traced it.

At ss_hot the converter does not switch until about 50 us, while the soft start brings VE up to the VCO's threshold, and the regulation time of 135.3 us keeps only 4.7 us of margin. A shorter wait before the first pulse would give the soft start more room.

## Loop gain with tones on odd multiples

The loop benches inject four tones on 1, 3, 5 and 7 times a base frequency, so every second-order product of two tones, and every second harmonic, falls on an even multiple between the tones. loop_gain keeps its 62.5 kHz base and its 16 us window after a 2 us settle, one period of the base, so its cost in CI is unchanged. The tones are 62.5, 187.5, 312.5 and 437.5 kHz, and the 75 to 130 kHz crossover lies between the first two. loop_gain_5ma first ran with a 25 kHz base (25 to 175 kHz in 40 us), but the crossover at tt came out at 25.7 kHz, with a loop gain of 1.03 at the lowest tone. It now uses a 20 kHz base (20, 60, 100 and 140 kHz) in a 50 us window after 5 us, which is the 55 us run that the bench had before the budget cut. The extra 10 us cost about 100 CPU seconds in CI (458 against 356 s at tt), where the bench runs at tt only. A 31.25 kHz base at 50 mA would bracket the crossover an octave either side, but it needs a 32 us window, close to twice the CPU time of the bench at each of the four corners, for a gain of about a degree in interpolation.

The margin is interpolated between tones three times apart instead of an octave. On synthetic loops (an integrator and one pole) that cross at 75 to 130 kHz, the 62.5 kHz odd grid reads within 1.4 degrees and 5 % of the crossover, against 0.6 degrees for the octave grid (tests/test_measure.py). On the measured tones, a quadratic in log frequency through the lowest three tones gives 1 to 2.5 degrees more margin at 50 mA than the interpolation.

We ran each bench once at tt and ss_hot, and again with every tone at 1 mV instead of 2 mV from scratch copies of the decks (not in the repository), one thread a run:

    signoff sim signoff/appvane.toml BENCH --corner CORNER --out /work/runs_loop/NAME

The figures come from the schematic of the blocks with power_core as its extracted layout (capacitance only), with the cells of commit 4f2835c (unchanged since) and the decks of commits aa1e00a (odd tones, 25 kHz base at 5 mA) and f8dff0a (20 kHz base). The half-amplitude runs at 5 mA used the 20 kHz base. Another change of the peak threshold's gain was in progress at the same time, so these margins are those of the present cells. The runs shared the 8 cores with other work, so their seconds are not those of an idle machine. Where the CPU seconds were not sampled, the table gives the wall seconds of the run.

| Bench | Corner | Tone (mV) | Phase margin (deg) | Crossover (kHz) | Run | Time points | CPU (s) |
|---|---|---|---|---|---|---|---|
| loop_gain | tt | 2 | 68.4 | 108.6 | lg_tt | 69 782 | 887 (wall) |
| loop_gain | ss_hot | 2 | 66.7 | 104.7 | lg_ss_hot | 60 040 | 743 (wall) |
| loop_gain | tt | 1 | 66.4 | 128.4 | lgh_tt | 70 127 | 646 |
| loop_gain | ss_hot | 1 | 62.2 | 128.0 | lgh_ss_hot | 60 521 | 569 |
| loop_gain_5ma, 25 kHz base | tt | 2 | 78.3 | 25.7 | lg5_tt | 48 943 | 356 |
| loop_gain_5ma, 25 kHz base | ss_hot | 2 | 70.8 | 27.6 | lg5_ss_hot | 45 830 | 343 |
| loop_gain_5ma | tt | 2 | 74.1 | 26.0 | lg5n_tt | 59 243 | 458 |
| loop_gain_5ma | ss_hot | 2 | 72.2 | 26.1 | lg5n_ss_hot | 55 741 | 401 |
| loop_gain_5ma | tt | 1 | no crossing, loop gain 0.83 at 20 kHz | | lg5h_tt | 59 385 | 435 |
| loop_gain_5ma | ss_hot | 1 | 87.1 | 26.7 | lg5h_ss_hot | 55 763 | 394 |

Every margin is above 45 degrees, but lg5h_tt has no crossing to measure. Halving the tones moved the 50 mA margin by 2.0 degrees at tt and 4.5 degrees at ss_hot, and the crossover from about 105 to 128 kHz. The content at the even multiples did not change with the amplitude (0.32 mV at 125 kHz at tt in both runs, 0.55 and 0.50 mV at ss_hot), so it is not intermodulation. It is the converter's own response from its starting state, which is the same in both runs. With the tones fitted out, the output is 0.8 to 1.2 mV low at 2.5 us and still moves by about 0.3 mV at 10 us. That part also falls into the tones' bins and weighs twice as much at half amplitude, so at 50 mA the accuracy is now set by the settle and not by the products. At 5 mA the SFM pulses leave about 1 mV on the output that is not synchronous with the tones, and at 1 mV a tone the 20 kHz tone reads a loop gain of 0.83 at tt, where 2 mV gave 1.34. At ss_hot the margin rose from 72.2 to 87.1 degrees at half amplitude. The 5 mA figure therefore depends on the tone amplitude, and we take it as an estimate. A pair of runs with the tones in antiphase, subtracted, would cancel both the starting response and the even-order products, at twice the CPU time, and was not tried.

With the present cells, the previous grid (62.5, 125, 187.5 and 250 kHz, run lgold_tt, 69 935 points, 666 CPU s) reads 56.4 degrees at 97.9 kHz at tt, the figure of the last sign-off run, against 68.4 degrees with the odd grid. The same run measured with its 62.5 and 187.5 kHz tones alone gives 64.1 degrees, so about 8 of the 12 degrees came from the 125 kHz tone. That bin holds the products of 62.5 kHz with itself and with 187.5 kHz, but also the 0.3 mV of starting response that the odd-grid runs show at 125 kHz at either amplitude, so we cannot say how much of the 8 degrees was intermodulation.
