# Long runs

CI holds loop_gain_5ma at tt only, ccm_100ma at tt and ss_hot, and startup_en not at all, because of their cost. `make long` runs them at every corner from `benches/long.toml`, which includes the sign-off configuration and so judges the same rows. We ran each bench once at each corner that CI does not hold, one thread a run, on the cells of commit 97996f9, which are those of the sign-off run of commit f78365e:

    signoff sim benches/long.toml BENCH --corner CORNER --out build/long_BENCH_CORNER

Every figure comes from the schematic of the blocks with power_core as its extracted layout (capacitance only) and the bond-wire pins. The CI figures are those of the sign-off run. The long runs shared the 8 cores with the sign-off run or with each other, so their seconds are run seconds (from the start of the deck to the end of its log), not those of an idle machine.

## Loop gain at 5 mA

Tones at 20, 60, 100 and 140 kHz in a 50 us window after 5 us.

| Corner | Phase margin (deg) | Crossover (kHz) | Row (45 min) | Time points | Run seconds |
|---|---|---|---|---|---|
| tt (CI) | 74.9 | 26.9 | met | 59 653 | 898 |
| ss_cold | 65.5 | 36.0 | met | 59 126 | 477 |
| ss_hot | 66.9 | 25.8 | met | 55 515 | 433 |
| ff_hot | 59.3 | 35.9 | met | 67 106 | 589 |

The 5 mA figure moves with the tone amplitude (Loop gain with tones on odd multiples, below), so these margins are estimates.

## 100 mA at 2.2 V

| Corner | vout (V) | Row 1.164 to 1.236 | Peak spread (%) | Row 5 max | Peak (mA) | fsw (MHz) | Drift (mV) | Gate (V) | Time points | Run seconds |
|---|---|---|---|---|---|---|---|---|---|---|
| tt (CI) | 1.1997 | met | 0.37 | met | | | 0.0 | 3.05 | 39 932 | 801 |
| ss_cold | 1.2004 | met | 0.34 | met | 166.5 | 1.799 | -0.2 | 3.15 | 38 667 | 385 |
| ss_hot (CI) | 1.1993 | met | 0.16 | met | | | -0.1 | 3.07 | 36 016 | 710 |
| ff_hot | 1.2034 | met | 0.62 | met | 157.6 | 2.014 | -2.1 | 3.04 | 40 192 | 416 |

With the spill limit (212 to 265 mA at the top of VE) the converter now carries 100 mA from 2.2 V at every corner, where the cells of commit 4f2835c sagged to 1.1586 V at ss_hot with the threshold stopped near 154 mA.

## Start-up from enable

startup_en runs 150 us of converter from en rising at 2 us, with a 30 mA load and the output at 0 V. We ran it at every corner by `signoff sim benches/long.toml startup_en --corner CORNER`, on the cells of commit 97996f9 (the cells of the sign-off run of f78365e), one thread a run, while the sign-off run shared the 8 cores. The figures come from the schematic of the blocks with power_core as its extracted layout (capacitance only) and the bond-wire pins.

In every run the output was still below 1.164 V at 150 us, so the start-up measure stopped on an unregulated output and signoff printed neither row (not measured, so not met). The peak and the output at 150 us below were read from each run's wave.txt with numpy.

| Corner | startup_regulation (us, 140 max) | vout at 150 us (V) | Largest inductor current (mA, 300 max) | At (us), vout there (V) | Time points | Run seconds |
|---|---|---|---|---|---|---|
| tt | not met, over 150 | 0.719 | 289.1 | 132.6, 0.513 | 231 830 | 3843 |
| ss_hot | not met, over 150 | 0.624 | 197.2 | 134.5, 0.512 | 217 142 | 3686 |
| ff_hot | not met, over 150 | 0.494 | 121.1 | 14.8, 0.002 | 189 678 | 3159 |
| ss_cold | not met, over 150 | 0.871 | 218.3 | 97.6, 0.400 | 269 540 | 4306 |

With the foldback reference at about 0.5 V, the start-up hold lasts until vout nears 0.5 V, and the output climbs only 3 to 4 mV a microsecond while it does (0.37 V at 100 us at tt). The foldback pair has a wide linear range, so the frequency at a given low output is now well below what it was with the reference at 0.35 V, where vout reached 0.31 V by 40 us at tt. The peak at tt still falls at the release, at 0.51 V of output, where the clamp frequency with the minimum on-time still adds current each cycle. The three attempts at this row are in Attempts at the start-up peak current. The cells before this round (commit 4f2835c) met startup_regulation at tt, ss_cold and ss_hot (95.0, 133.5 and 135.3 us) and missed the peak at tt (418.0 mA).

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
