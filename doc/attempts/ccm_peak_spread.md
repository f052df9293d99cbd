# Attempts at the peak spread in continuous conduction (ccm_peak_spread)

At 2.2 V and 100 mA the converter runs at the 2 MHz clamp with a duty near 0.57. The inductor rises at about 0.43 A/us and falls at about 0.56 A/us, so with the 0.055 A/us of the first threshold the product mc D' is about 0.49, below the 0.5 that stable current-mode control needs. A local slope of 0.2 to 0.3 A/us gives a cycle-to-cycle gain of -0.6 to -0.4. A slope that large taken from the start of the ramp would cost 60 to 90 mA of threshold at the turn-off, which VE can't supply at 2.2 V, so the slope now starts at a knee and only the part of the ramp near the turn-off is paid for.

The comparator delay is constant from cycle to cycle in steady state and does not change the gain above. The VCO period stays within 1 % over the window.

Each attempt below starts from the one before it. The figures come from ccm_100ma at tt and 2.2 V on the schematic (`signoff sim`, sign-off options). The slope is the inductor equivalent from vco_peak at tt. The spread in brackets leaves out the false cycles that a second gp crossing near the Miller plateau adds (see below).

| Attempt | Change | Slope at tt | peak_spread_pct | drift_mv | VE start |
|---|---|---|---|---|---|
| Start | slope linear from the ramp start, 15 uA/V | 0.055 A/us | 22.3 (5.9) | -1.8 | 1.9 V |
| 1 | knee replica at 0.25 V feeding the degeneration node, 61 uA/V, legs switched with the high side | 0.22 A/us, soft knee from 80 ns | 41.6 (6.8) | 3.0 | 1.9 V |
| 2 | rectifier at kp and kd, knee at 5/12 of the ramp, 23 uA/V times three, spill held at agnd below the handover | 0.29 A/us from about 250 ns | 46.4 (6.6) | -2.8 | 1.95 V |
| 3 | start-up source on the output | same | 2.87 | 5.7 | 1.95 V |
| 4 | VE start raised | same | 0.32 | -0.51 | 2.1 V |
| 5 | kd emptied by a 0.25 uA sink after each ramp, both sinks biased from their own reference instead of nb | same | 0.25 | -1.66 | 2.1 V |

From attempt 1 on, the on-time no longer alternates (301 to 309 ns against 290 and 320 ns before). What was left in attempts 1 and 2 was the loop's own start-up ring. VE starts about 0.17 V below its .ic value, the first pulse comes one VCO period late and the inductor starts empty, so the output drooped by 8 to 15 mV and the loop (28 degrees of margin) rang through the window. The deck now carries the load from a source that falls to zero by 1.6 us, and starts Cz at 2.1 V.

The measure takes a cycle edge at every falling crossing of gp through half the supply. At 2.2 V the high side's Miller plateau sits at that level, and in some cycles gp crosses it twice within 0.1 ns. The extra cycle holds only the valley current, so a single one lifts the spread from about 6 % to 22 %. The runs above show two to five such cycles in the window, and the final run shows none, so the row can still fail on an edge that is not a subharmonic until the measure ignores edges closer than a few tens of nanoseconds.

At 100 mA and 2.2 V the steady VE moves from about 1.90 V to 1.96 V (mean over the window of attempt 5), because the threshold at the turn-off is about 9 mA lower for the same VE (vco_peak at 2.2 V, 280 ns after set: 21.5 mA below the early threshold against 12.5 mA before). At 50 mA and 3.0 V the turn-off (about 190 ns into the ramp) comes before the knee, so the 10 mA that the old slope took there is no longer subtracted, and VE should settle about 0.06 V lower. This is an estimate from the block bench and has not been run in load_50ma. The VE-to-threshold gain at the clamp (VE near 1.9 V) stays at 162 mA/V at 2.2 V and 176 mA/V at 3.0 V, since the slope does not depend on VE.
