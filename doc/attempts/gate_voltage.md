# Attempts at the switch gate voltage (gate_voltage)

The project row holds the largest gate-source or gate-drain voltage of the two switches and of the devices on sw (the peak comparator's pass devices, the zero-current replica and the damping switch) to the process specification's 3.3 V, with 1 nH in each of pvin, pgnd and sw. load_50ma prints it over its window.

| Attempt | Change | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| 1 | 240 um final pull-up of gp, 2 ns turn-off (load_30ma, 30 us, tt) | 5.69 | | | |
| 2 | 60 um final pull-up, slower turn-off (load_50ma, sign-off run) | 4.32 | 3.23 | 3.08 | 4.68 |

In attempt 1 the high side's 2 ns turn-off drove the pins' di/dt, sw rang to -2.35 V and pvin to 3.77 V, and the high side's gate sat 5.7 V above its drain. In attempt 2 sw dips to about -1.3 V during the dead time, where the low side's body diode and its third-quadrant channel carry the inductor current; the kit's junction model turns linear above 2 mA, so the body diode alone does not clamp near -0.7 V. The high side's gate then sees pvin plus that drop, which meets 3.3 V only at the 2.2 V corners. A shorter dead time at the high side's turn-off, or a gate drive referred to sw, would be the next attempts. The row stays open in the pending list.
