# Attempts at the switch gate voltage (gate_voltage)

The project row holds the largest gate-source or gate-drain voltage of the two switches and of the devices on sw (the peak comparator's pass devices, the zero-current replica and the damping switch) to the process specification's 3.3 V, with 1 nH in each of pvin, pgnd and sw. load_50ma prints it over its window.

## Where the stress comes from

We split the figure of the sign-off run into its pairs. At tt the largest was not the high side's gate but the peak comparator's pass gate pg, which sits at pvin while the high side is off. Two events set the figure:

- At the high side's turn-off, sw fell at about 4 V/ns and rang to -1.2 V before it settled at -0.78 V on the low side's body diode for 5 ns. Every gate held at pvin (gp, pg) then saw pvin plus that dip: 4.32 V for pg and 3.79 V for gp at tt.
- At the high side's turn-on in DCM, the switch charged sw from vout in 0.3 ns. The pin inductance rang pvin to 3.23 V and pgnd to -0.24 V, and the damping switch's gate, held at pgnd, saw 3.41 V to sw.

At ff_hot the supply itself is 3.3 V. While the low side conducts at 130 mA, gp sits at pvin (3.29 V) and sw near -0.03 V, and in the sign-off run this steady state alone gave 3.30 to 3.34 V between gp and sw. While the high side conducts, sw to gn reached 3.32 V. A gate swing from pgnd to pvin therefore can't meet 3.3 V at ff_hot on any device whose drain swings the full supply, whatever the edges do.

## Attempts

Attempts 3 to 8 ran the scratch bench build/scratch/scratch_50ma.sp, a copy of load_50ma with a 4 us transient and the window from 1 us, on the schematic with power_core as its extracted layout. Attempt 8 was confirmed with load_50ma itself.

| Attempt | Change | tt | ss_cold | ss_hot | ff_hot | Run |
|---|---|---|---|---|---|---|
| 1 | 240 um final pull-up of gp, 2 ns turn-off | 5.69 | | | | load_30ma, 30 us, tt |
| 2 | 60 um final pull-up, slower turn-off | 4.32 | 3.23 | 3.08 | 4.68 | load_50ma, sign-off run |
| 3 | no permit delay on the low side, 40 um final pull-down of gp | 4.38 | | | | scratch_50ma |
| 4 | as 3, with a 20 um final pull-up of gp | 3.94 | | | | scratch_50ma |
| 5 | as 4, with the gp sense tripping on the Miller plateau | 3.39 | | | | scratch_50ma |
| 6 | as 5, with the pull-down split into a strong part that stops at the plateau and a weak 6 um part | 3.26 | 3.43 | 3.10 | 3.60 | scratch_50ma |
| 7 | as 6, with a strong hold on gp switched by a sense that tripped near 1 V | 4.36 | 3.24 | | | scratch_50ma |
| 8 | as 7, with the hold sense tripping near pvin - 0.7 V | 3.25 | 3.24 | 3.10 | 3.59 | load_50ma at tt and ff_hot, scratch_50ma at ss_cold and ss_hot |

Attempt 3 moved the low side's turn-on 4 ns earlier. The body-diode interval shrank from 5 to 1.5 ns and efficiency rose by 1 %, but the first ring of sw to -1.24 V was untouched, because it comes within 0.3 ns of the fall. Attempt 4 made gp dwell on its Miller plateau, so sw fell near 2 V/ns. With the sense of attempt 5 tripping on that plateau, the low side's gate rises while sw falls and sw stays above -0.15 V. The weak pull-up let gp kick back above half the supply at turn-on in attempt 5, which doubled the edges that measure.converter counts. Attempt 6 fixed that and halved the turn-on ring, but at ss_cold sw flew to 3.45 V after the zero-current trip (reverse current of 15 mA), because the weak pull-up let gp float 0.6 V above pvin and the high side's reverse channel no longer clamped sw. Attempt 7 added a 40 um hold, but its sense was skewed the wrong way and tripped near 1 V, which brought back the fast turn-off at tt. Attempt 8 trips the hold near pvin - 0.7 V, once sw has fallen.

## State

With attempt 8 the row is met at tt, ss_cold and ss_hot and misses at ff_hot only.

| Corner | gate_max_v (V) | Largest pair | Efficiency at 50 mA (%) |
|---|---|---|---|
| tt | 3.25 | pg to sw at turn-off | 93.4 |
| ss_cold | 3.24 | gn to sw after the zero-current trip | 92.5 |
| ss_hot | 3.10 | pg to sw at turn-off | 91.1 |
| ff_hot | 3.59 | pg to sw at turn-off | 92.4 |

The figures at tt and ff_hot are from load_50ma, the others from scratch_50ma. At 30 mA, load_30ma gives 92.5 % at tt and 90.2 % at ff_hot with no body-diode time (92.4 and 92.0 % before). The cost at ff_hot is the slower turn-off and a small overlap, where the low side takes about 50 pC a cycle from pvin while the high side leaves its plateau. The 2.2 V corners still dip to about -0.9 V at turn-off, because the low side's path is relatively slower there, but pvin plus the dip stays under 3.3 V.

The miss at ff_hot is not an edge effect. In the steady states alone gp to sw is 3.30 to 3.34 V while the low side conducts, and gn to pgnd is 3.31 V while the low side is on, so every pair that swings the full supply reaches 3.3 V before any ringing is added. Meeting the row at ff_hot would need gate levels held inside the rails on the switches and on the peak comparator's pass gate, or the corner's supply below 3.3 V, which is the specification's choice. The row stays open in the pending list at 3.59 V.
