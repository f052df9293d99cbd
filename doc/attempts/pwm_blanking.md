# Attempts at the leading-edge blanking (pwm_blanking)

The project row holds the blanking of the peak comparator after the high side turns on to 40 to 60 ns at every corner. Blanking must outlast the comparator's settling after turn-on (its delay row allows 30 ns) and stay short enough for the minimum on-time at the clamp. The delay is an rppd and cmim RC charged when hs rises, read by a skewed inverter. The figures come from the pwm_logic bench on the schematic at the four corners.

| Attempt | Change | Node shunt | Range over the four corners (ns) | ss_hot (ns) |
|---|---|---|---|---|
| 1 | RC with a balanced detector | none | 31 to 52 | |
| 2 | detector skewed so that its threshold falls at low avin and at ss | none | 41.7 to 58.7 | 58.7 |
| 2 | the same cell | 10 fF | 51.0 to 64.7 | 64.7 |
| 3 | blanking resistor shortened to 110 um, one estimate a net | 3 fF | 45.3 to 57.4 | 57.4 |
| 3 | the same cell | 10 fF | 47.5 to 61.1 | 61.1 |

The solver's 10 fF shunt on every node lengthens the RC and the detector by 3 to 6 ns, so the row misses at ss_hot by about 1 ns in the sign-off run. A shorter resistor would move the whole band down and take ff_hot toward 45 ns, but the corner crossings already span 38.5 to 67.9 ns, because the RC follows the passive corner and the supply. The next step is a timer built like the VCO's ramp, a MOS-gate capacitor charged from a current and trip level that share one rppd, whose R x Cox dependence holds the VCO clamp within 1.70 to 2.21 MHz at the crossings. Scaled to 50 ns at the typical clamp of 1.99 MHz, that spread would give about 45 to 59 ns. The row stays open in the pending list with its figure from the sign-off run.
