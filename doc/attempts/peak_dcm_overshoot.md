# Attempts at the peak comparator's DCM overshoot (peak_dcm_overshoot)

The project row holds the trip of the peak comparator in a DCM pulse to within 20 mA (inductor equivalent) of its static trip, the allowance of the plan. peak_delay drives two 200 mA triangles from zero current through the sense FET and the switch, with blanking until 45 ns after turn-on, and compares their trip with a slow ramp. At zero current the sense difference is about -34 mV, so o1 rails about 0.76 V above g, and the 3 uA branch pulls it back only as the ramp builds overdrive. The 10 mV overdrive delay, measured from a CCM turn-on, is only 15 to 19 ns.

The figures come from peak_delay on the schematic at tt, run while the block was designed (backward-Euler solver options without the node shunt).

| Attempt | Change | Static trip | DCM trip | Result |
|---|---|---|---|---|
| Start | held inputs (R13), 3 uA branches | 88.7 mA | 145.3 mA | overshoot 56.5 mA |
| 1 | 12 uA more in each pair branch and 8 uA more in the gain stage, only while the high side is on | 93.8 mA | 138 mA | a false trip at -10 mV, rejected |
| 2 | 40 kOhm rppd from o1 to g | | | never trips, rejected |
| 3 | the same tie at 100 kOhm | 104 mA | 164 mA | rejected |

A linear tie moves the static trip, and more current on its own makes the stage trip falsely.

## Attempt 4: replica-referenced clamp on o1

A 0.5 uA replica of g on the gain-stage tap (xpcr, xpck) sets the gate of a W/L 3 PMOS (xpcl) that sinks o1 only when o1 is well above its trip level, and it is switched off during the hold. The gain stage now runs on 6 uA, and a half-size dummy of the hold switch (xnozd) cancels part of its release kick, which had caused a false trip at -10 mV at ff_hot. The table holds peak_delay with the sign-off solver options (10 fF node shunt), during block design.

| Corner | DCM overshoot (mA) | Delay at 10 mV (ns) | Static trip (mA) | Comparator current (uA) |
|---|---|---|---|---|
| tt | 17.7 | 11.6 | 73.0 | 24.4 |
| ss_cold | 14.6 | 23.8 | 71.5 | 20.1 |
| ss_hot | 15.5 | 28.5 | 68.7 | 22.6 |
| ff_hot | 10.5 | 21.4 | 73.8 | 30.3 |

The row is met at every corner. The static trip fell by about 18 mA at tt, because about 10 mA of the old figure was the lag of o1 even on the slow ramp, and the clamp adds about 4 mA of early trip. The comparator current rose above the plan's 20 uA, mostly in the larger gain stage.
