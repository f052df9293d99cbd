# Attempts at the zero-current comparator delay (zcd_delay)

The project row holds the delay of the zero-current comparator to the plan's 20 ns, measured by zcd_trip as the trip current on a real low-side turn-off edge against the static trip on a slow ramp. The input is the sw voltage across the low-side switch, which moves only about 0.15 mV/ns near the trip. The row is met at every corner with attempt 27 below, which also runs in the converter at ss_cold.

## First series

The first four attempts come from zcd_trip on the schematic, driven from the bias cell, run while the block was designed (backward-Euler solver options without the node shunt). Each starts from the one before it.

| Attempt | Change | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Start | 48/4 um inputs (R18), cmp held at ground between windows | 41.9 | | | |
| 1 | cmp precharged to vb, input and vb branches kept on between windows | 37.1 | 43.1 | | |
| 2 | load from 200 to 100 kOhm, second stage from 2 to 8 uA | 30.5 | 37.8 | 30.7 | 28.1 |
| 3 | second-stage input from 8/2 to 4/1 um, matched switch in the vb branch, follower clamp removed | 22.0 | 30.9 | 23.6 | 19.8 |
| 4 | cascode removed, PMOS mirrors to 6/6 um for matching | 24.2 | 28.9 | 25.3 | 22.9 |

With the sign-off solver options (gear, 10 fF node shunt) attempt 4 gave 30.4 ns at tt and 28.4 to 35.9 ns over the corners.

## Second series

These figures are from `signoff sim signoff/appvane.toml` with the sign-off options, on the schematic. Most runs used a copy of zcd_trip that also saved the inner nodes, and the last row is zcd_trip itself. Delays are in ns, and an empty cell is a corner that was not run.

| Attempt | Change | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| 5 | first stage from 6 to 12 uA a branch, pair from 48/4 to 96/2 um (same area), replica 6 um, second stage 16 uA, feedback 4 uA | 26.0 | 33.8 | | |
| 6 | cascodes on the pair and the reference, vcas from a 1/4 um diode at 2 uA | 19.8 | 31.5 | | |
| 7 | vcas diode 1/10 um | 21.0 | 32.5 | | |
| 8 | vcas diode 1/1 um | 19.4 | 22.6 | | |
| 9 | vcas diode 1/2 um | 19.7 | 29.0 | 23.2 | 18.7 |
| 10 | attempt 8, second stage 32 uA, vb branch 4 uA, feedback 8 uA | 17.1 | 20.6 | 18.6 | 16.4 |
| 11 | cascode on the second stage from vcas | no trip | no trip | | |
| 12 | attempt 10, feedback device 1 to 3 um | 16.9 | 20.6 | | |
| 13 | attempt 10, load 100 to 80 kOhm | 16.3 | 20.0 | | |
| 14 | load 60 kOhm | 15.8 | 19.7 | | |
| 15 | second stage 48 uA, vb branch 6 uA | 15.0 | 19.1 | 16.1 | 14.0 |
| 16 | cascodes 16 to 8 um, replica 8 um | 16.2 | no static trip | | |
| 17 | attempt 15, replica 8 um (zcd_trip) | 15.4 | 19.3 | 16.3 | 14.4 |
| 18 | feedback back to 2 uA (zcd_trip, final) | 15.9 | 19.5 | 16.5 | 15.1 |

We found two things that the first series had not separated. The reference gate g sat about 1 mV high during the fast ramp of attempt 5, which cost about 8 ns at tt. Most of it is probably cmp, rising at about 3 mV/ns near the trip, coupled into g through the overlap of the wide input device. The cascodes in attempt 6 remove it, and they also take the input drain junction off cmp. The second finding is that the cascode needs headroom that ss_cold does not give. cmp rests at vb, which is only 0.41 V there, so a vcas high enough to keep the pair saturated leaves the cascode in triode. cmp then clips about 140 mV below vb and recovers slowly (attempts 7 and 9). The low vcas of attempt 8 leaves the pair at the edge of triode at ss_cold instead, and the pair's match holds because the reference is cascoded the same way.

The rest of the delay at ss_cold was the second stage slewing out, about 9 ns. That stage runs only while the replica is closed, so its current was raised to 48 uA at little cost in the quiescent figure. A cascode there (attempt 11) starved the second-stage input at the low vcas and never tripped. Narrower cascodes (attempt 16) moved the static trip by 3.5 mA at tt and below zero at ss_cold, so they were dropped.

The final design (attempt 18) takes 35.9 uA idle at tt against 16.8 uA before, which is 19 uA more, inside the 20 uA that the quiescent budget left for it. The trip currents are -7.9 mA at ss_cold, -2.1 mA at ss_hot, 1.6 mA at tt and 8.2 mA at ff_hot. ss_cold keeps only 0.5 ns of margin on the delay. With 8 uA of feedback, load_30ma at tt stopped with timestep too small at bat on a comparator trip at 4.7 us. With 2 uA it runs through (1.1995 V, 92.4 %).

## Open point of attempt 18

With the cascodes, the operating point of load_30ma at ss_cold no longer converged. Gmin and source stepping failed, ngspice fell back to a transient operating point, and the converter never switched. A vcas diode of 1/1.3 um, cascodes of 32 um and vcas taken from agnd all failed the same way. Cascode gates tied to g (a self-cascode) converged, but that moved the static trip below zero at ss_cold and the transient then stopped with timestep too small at bat. The 1 Tohm node shunt of the sign-off options later let the operating point converge, but load_30ma and loop_gain then stopped with timestep too small at bat at 1.55 and 2.15 us.

## Third series

These runs start from attempt 18 rebuilt from its patch. Block figures are trip current in mA and delay in ns from zcd_trip (`signoff sim`, schematic), and the converter column is a copy of load_30ma at ss_cold that also saves the comparator's inner nodes (4 us, or 16 us where noted). Variants were run from copies of the cell under build/var.

| Attempt | Change | tt | ss_cold | ss_hot | ff_hot | load_30ma at ss_cold |
|---|---|---|---|---|---|---|
| 18 | rebuilt | | -7.90 / 19.57 | | | stops at 1.553 us |
| 19 | attempt 18 with a 0.2 ns maximum step (diagnostic only) | | | | | runs to 1.7 us |
| 20 | feedback removed | -2.19 / 18.35 | -9.24 / 19.76 | | | runs 4 us, trips at -9.2 to -9.4 mA |
| 21 | feedback steered between cmp and n2_s by a pair, dump gate on pb | -0.08 / 17.18 | -8.79 / 20.12 | | | runs 4 us |
| 22 | attempt 18 with a 5 by 5 um MIM capacitor on out | | | | | runs 4 us, trips at -10.2 to -10.4 mA |
| 23 | attempt 21, dump gate on cmp_s | -1.82 / 18.59 | -8.31 / 19.80 | | | 16 us, stops at 2.656 us |
| 24 | attempt 21, feedback 4 uA | | -8.62 / 19.95 | | | |
| 25 | attempt 23, MIM capacitor on vb, 18 and 26 um square | | -12.03 / 26.43 and -15.14 / 31.96 | | | |
| 26 | attempt 21, second stage 60 uA, xnvb 0.75/1 um | 2.32 / 16.56 | -6.71 / 19.43 | -1.81 / 16.40 | 7.76 / 14.92 | |
| 27 | attempt 26 without the feedback (final) | 0.45 / 17.38 | -7.02 / 18.86 | -2.00 / 15.95 | 5.18 / 16.35 | 16 us, runs through |

In the stopped run of attempt 18 every node moved smoothly up to the last accepted point, where out had fallen to 1.45 V and the feedback device had just started to conduct. fb_s had sat at avin, because its 2 uA source collapses into triode while the feedback device is off, and it started its 1 V drop just there. The solver had reached that point on 2 ns steps, and after it every step down to 2.5e-21 s failed to converge. The same cell with a 0.2 ns maximum step followed the edge, whose fastest node slews only about 6 V/ns, so the edge itself is not too fast for the models. The stop comes from the regenerative loop of the second stage and the feedback device, with an estimated loop gain of several hundred, being entered on a long step. Without the feedback the converter ran through, while steering the feedback current with a pair only moved the stop from 1.55 to 2.66 us. A capacitor on out also ran through but slowed the trip by 2 mA.

The feedback had served only the delay, so attempt 26 took that back in the second stage instead. Ten 6 uA sources give 60 uA, and xnvb was narrowed to 0.75 um so that xn2a sinks 64 uA at cmp = vb. out therefore starts to fall a little before cmp reaches the trip level. The stage still runs only while the replica is closed, and the idle current is unchanged (35.9 uA at tt). With the feedback removed as well (attempt 27), the cell has no positive feedback loop, and ss_cold keeps 1.1 ns of margin on the delay.

We had expected a stiffer vb to help, because vb rises with cmp through the load resistor during the ramp (about 50 mV while cmp rises 135 mV at ss_cold). A MIM capacitor on vb (attempt 25) made the trip much later instead, so vb is left as it was. We did not trace the cause.

## State

Attempt 27 is the cell in cells/zcd_comp.spice. It meets zcd_trip_current and zcd_delay at the four corners and zcd_trip_spread at tt (mean 0.99 mA, sigma 3.44 mA, -9.34 to 11.31 mA), which keeps only 0.66 mA of margin at its low end. load_30ma runs through in the sign-off configuration:

| Corner | vout_avg (V) | efficiency_pct | diode_ns | drift_mv | gate_max_v | peak_ma | Data rows | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 1.2002 | 92.49 | 18.9 | 0.15 | 3.03 | 91.1 | 61 274 | 535 |
| tt | 1.2011 | 92.40 | 0 | -0.12 | 3.23 | 100.4 | 62 442 | 538 |
| ff_hot | 1.2017 | 89.97 | 0 | -0.36 | 3.58 | 100.1 | 64 539 | 692 |

loop_gain, which had also stopped at ss_cold, now runs through there with 63.7 degrees of phase margin at 86 kHz (80 330 data rows, 806 s).
