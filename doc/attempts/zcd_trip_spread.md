# Attempts at the zero-current trip spread (zcd_trip_spread)

The row holds the mean and 3 sigma of the trip current over 30 fixed-seed samples at tt between -10 and 15 mA. The comparator sees only 5 to 6 mV across the low side at the trip, so the offset of the input pair and of its mirrors sets the sigma, and the tt mean from zcd_trip sets where the window sits. The row is met with attempt 27, with 0.66 mA of margin at the low end.

## Attempts

Figures come from zcd_trip_match at tt (`signoff sim ... zcd_trip_match --corner tt`, 30 samples, schematic). Attempt numbers follow doc/attempts/zcd_delay.md.

| Attempt | Change | Mean (mA) | Sigma (mA) | Mean - 3 sigma to mean + 3 sigma (mA) |
|---|---|---|---|---|
| 4 | old cell, in the sign-off run | -0.5 | 3.3 | -10.4 to 9.4 |
| 18 | cascoded pair with 96/2 um devices, 48 uA second stage, 2 uA feedback | 1.6 (zcd_trip) | 3.34 | about -8.4 to 11.6 |
| 27 | attempt 18 with a 60 uA second stage and no feedback (final) | 0.99 | 3.44 | -9.34 to 11.31 |

The sigma hardly changed between the cells, because the 6/6 um PMOS mirrors and the replica were kept. The margin comes from the mean, which the 64 uA to 60 uA skew of the second stage raised by about 2.6 mA at tt over attempt 20. A further gain at the low end would need a mean near 2.5 mA, which a slightly narrower replica could give at the cost of ss_cold trip margin. We did not try it.
