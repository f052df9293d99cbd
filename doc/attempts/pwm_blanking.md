# Attempts at the leading-edge blanking (pwm_blanking)

The project row holds the blanking of the peak comparator after the high side turns on to 40 to 60 ns at every corner. Blanking must outlast the comparator's settling after turn-on (its delay row allows 30 ns) and stay short enough for the minimum on-time at the clamp. The delay is an rppd and cmim RC charged when hs rises, read by a skewed inverter. The figures come from the pwm_logic bench on the schematic at the four corners.

| Attempt | Change | Node shunt | Range over the four corners (ns) | ss_hot (ns) |
|---|---|---|---|---|
| 1 | RC with a balanced detector | none | 31 to 52 | |
| 2 | detector skewed so that its threshold falls at low avin and at ss | none | 41.7 to 58.7 | 58.7 |
| 2 | the same cell | 10 fF | 51.0 to 64.7 | 64.7 |
| 3 | blanking resistor shortened to 110 um, one estimate a net | 3 fF | 45.3 to 57.4 | 57.4 |
| 3 | the same cell | 10 fF | 47.5 to 61.1 | 61.1 |
| 4 | blanking resistor shortened to 100 um, an estimate on the timing node | 10 fF | 43.8 to 56.7 | 56.7 |

The solver's 10 fF shunt on every node lengthens the RC and the detector by 3 to 6 ns, so attempt 3 missed at ss_hot by about 1 ns in the sign-off run. Attempt 4 moves the whole band down by 9 %, which centres it at 50 ns with more than 3 ns of margin at each end. The pwm_logic_sequences row stays at 0 failures at every corner, and the planted set_dominant_latch fault still gives 2 failures at tt.

| Corner | Blanking (ns) |
|---|---|
| tt | 47.0 |
| ss_cold | 49.4 |
| ss_hot | 56.7 |
| ff_hot | 43.8 |

The spread is still that of a passive RC. At the five crossings the band of attempt 3 spanned 38.5 to 67.9 ns, so attempt 4 would give roughly 35 to 62 ns there. A timer built like the VCO's ramp, a MOS-gate capacitor charged from a current and a trip level that share one rppd, would track better, but the cell has no bias input, so it needs a local current reference of its own. Note that the peak_delay bench blanks its DCM pulses to 45 ns, and ff_hot now ends blanking at 43.8 ns. The comparator's delay row allows 30 ns, so it is settled well before then.
