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
