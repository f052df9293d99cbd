# Attempts at the start-up peak current (startup_peak_current)

The row holds the largest inductor current from en rising, with the output at 0 V and a 30 mA load, to at most 300 mA (startup_en, 150 us, by `make long`). With the cells of commit 4f2835c the converter peaked at 418 mA at tt, because VE integrated to its rail while the spill was cut and the whole spill of a railed VE reached the threshold when the cut opened.

Each attempt below ran an 80 us copy of startup_en (`signoff sim` with a scratch configuration that includes `signoff/appvane.toml`), on the schematic cells with the extracted power core and the bond-wire pins. The 80 us cover the release of the spill cut, where every peak fell.

| Attempt | Change | Corner | Peak (mA) | At (us) | vout there (V) | Time points |
|---|---|---|---|---|---|---|
| 1 | VE held at a replica of the VE-to-current device at the clamp current while the spill is cut, spill limited (commit 26fc0a6 at tt, f3475e9 at ff_hot) | tt | 280.6 | 43.6 | 0.395 | 193 767 |
| 1 | as above | ff_hot | 337.3 | 54.8 | 0.498 | 232 789 |
| 2 | as 1, and the soft-start capacitor tied to the divided output during the hold (commit 293f7e7) | tt | 328.7 | 44.0 | 0.382 | 183 126 |
| 2 | as above | ff_hot | 321.1 | 57.6 | 0.447 | 160 135 |
| 3 | as 2, and the foldback reference raised from 7/12 to 10/12 of the VCO trip level, about 0.5 V (commit 97996f9, full 150 us runs) | tt | 289.1 | 132.6 | 0.513 | 231 830 |
| 3 | as above | ss_hot | 197.2 | 134.5 | 0.512 | 217 142 |
| 3 | as above | ff_hot | 121.1 | 14.8 | 0.002 | 189 678 |
| 3 | as above | ss_cold | 218.3 | 97.6 | 0.400 | 269 540 |

In attempt 1 the amplifier was still saturated when the hold opened, and its 4.5 uA through Rz took VE to its top within a microsecond, so the first pulses ran at the spill limit and above it. Attempt 2 removed that: VE stays between 1.1 and 1.4 V after the release at both corners, and the soft start continues from the divided output. The peak stayed, though, and it falls in the first cycles after the release, while VE is still near the handover. There the foldback ends at vout of about 0.35 to 0.45 V and the VCO returns to its 2 MHz clamp. A pulse can't be shorter than the blanking and the comparator delay (about 70 ns), and at 3.0 V that adds about 80 mA a cycle, while the off-time at 0.4 V of output takes away only about 75 mA. The current ratchets up until vout has risen. The off-time outruns the minimum on-time at the clamp only above about 0.44 V at tt and 3.0 V, and about 0.45 V at ff_hot and 3.3 V, so attempt 3 keeps the foldback until vout is near 0.5 V.

Attempt 3 keeps the peak under 300 mA at every corner (218.3 mA at ss_cold), but the longer and deeper foldback slows the start-up so much that the output is still at 0.49 to 0.87 V at 150 us, and startup_regulation, which the cells before this round met at three corners, now misses at every corner. Neither the hold nor the foldback level alone can give both rows: a release below about 0.45 V ratchets the current, and the foldback that keeps the frequency down until then starves the output. The next step is to start each cycle during the start-up only once the zero-current comparator has seen the inductor empty (a valley-current start-up), so that the minimum on-time can't accumulate current at any output voltage and the foldback can be weak. It was not tried in this round.
