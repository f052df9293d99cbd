# Attempts at the leading-edge blanking (pwm_blanking)

The project row holds the blanking of the peak comparator after the high side turns on to 40 to 60 ns at every corner. Blanking must outlast the comparator's settling after turn-on (its delay row allows 30 ns) and stay short enough for the minimum on-time at the clamp. We hold it at the five crossings of the specification ranges as well (see the crossings record), because the supply and temperature ranges allow them.

The delay is now a gate-oxide capacitor (a 10/12 um hv NMOS, about 0.5 pF) that is precharged to avin while hs is low and discharged through a 225 um rppd when hs rises. A near-balanced inverter reads it at about half of avin. The figures come from the pwm_logic bench on the schematic unless the table says otherwise.

## RC charged into cmim

Attempts 1 to 4 charged a cmim capacitor through rppd from agnd and read it with an inverter skewed to a high threshold. Their figures are at the four CI corners.

| Attempt | Change | Node shunt | Range over the four corners (ns) | ss_hot (ns) |
|---|---|---|---|---|
| 1 | RC with a balanced detector | none | 31 to 52 | |
| 2 | detector skewed so that its threshold falls at low avin and at ss | none | 41.7 to 58.7 | 58.7 |
| 2 | the same cell | 10 fF | 51.0 to 64.7 | 64.7 |
| 3 | blanking resistor shortened to 110 um, one estimate a net | 3 fF | 45.3 to 57.4 | 57.4 |
| 3 | the same cell | 10 fF | 47.5 to 61.1 | 61.1 |
| 4 | blanking resistor shortened to 100 um, an estimate on the timing node | 10 fF | 43.8 to 56.7 | 56.7 |

The solver's 10 fF shunt on every node lengthens the RC and the detector by 3 to 6 ns, so attempt 3 missed at ss_hot by about 1 ns. Attempt 4 met the row at the four CI corners (tt 47.0, ss_cold 49.4, ss_hot 56.7 and ff_hot 43.8 ns).

The kit moves rppd and cmim by 10 % each in the same direction (bcs low, wcs high), and every corner and crossing takes res and cap from the same column. The RC therefore spans 0.81 to 1.21 of its typical value, a ratio of 1.49 against the 1.5 of the window, before supply, temperature and the detector add theirs. The CI corners hide this because ss comes with wcs and ff with bcs, where the skewed detector cancels part of the RC. The crossings pair them the other way.

## Gate-oxide timer

The cmim is replaced by the gate of an hv NMOS. Its oxide follows the transistor corner (4 % thicker at ss and 4 % thinner at ff), so in the CI corners it moves against rppd and at the crossings it adds 4 % instead of 10 %. The capacitor is discharged from avin rather than charged from agnd because the NMOS gate then stays in inversion down to the trip level, where a gate charged from agnd would spend the start of its swing below threshold, in depletion. Attempts 5 to 7 were sized with a scratch deck that runs only the first turn-on of the pwm_logic bench through `signoff sim` at each corner. For attempt 8 it gave the same figure as the bench at every corner (49.25 ns at tt in both).

| Attempt | Change | tt | ss_cold | ss_hot | ff_hot | x_ss_cold_bcs | x_ff_hot_22 | x_ff_hot_wcs | x_ss_hot_33 | x_tt_cold_33 | Run |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 4 | cmim RC of the sign-off run | 47.0 | 49.4 | 56.7 | 43.8 | 35.8 | 42.4 | 62.4 | 60.0 | 45.3 | pwm_logic, schematic (CI corners from the sign-off run) |
| 5 | 10/12 um NMOS gate discharged through 190 um, detector NMOS 2/0.45 um and PMOS 1.2/0.4 um | 55.7 | 53.7 | 54.2 | 53.7 | 44.6 | 49.7 | 65.0 | 59.5 | 57.2 | scratch deck, schematic |
| 6 | detector NMOS 1/0.45 um and PMOS 2.4/0.4 um | 41.8 | 46.0 | 44.7 | 38.1 | 38.2 | 39.0 | 46.1 | 43.8 | 42.0 | scratch deck, schematic |
| 7 | detector PMOS 4/0.4 um | 37.4 | 43.2 | 41.4 | 33.3 | 35.9 | 35.4 | 40.3 | 38.9 | 37.2 | scratch deck, schematic |
| 8 | detector of attempt 6, resistor 225 um | 49.2 | 53.9 | 52.3 | 44.8 | 44.8 | 45.7 | 54.3 | 51.5 | 49.5 | pwm_logic, schematic |

Attempt 5 already brought the CI corners within 53.7 to 55.7 ns, but the NMOS-heavy detector tripped at 0.35 of avin at 3.3 V and 0.39 at 2.2 V, so every 3.3 V corner ran about 9 % long and x_ff_hot_wcs reached 65.0 ns. With the near-balanced detector of attempt 6 the trip sits at 0.45 to 0.48 of avin at every corner, and the spread falls to a ratio of 1.21. A stronger PMOS (attempt 7) lifts the trip above half at ff and 3.3 V and widens the spread again. Attempt 8 scales the resistor of attempt 6 to centre the band.

Attempt 8 holds 44.8 to 54.3 ns over the four CI corners and the five crossings, with about 5 ns of margin at each end. What is left is mostly the rppd corner itself. The pwm_logic_sequences row stays at 0 failures at all nine, and the planted set_dominant_latch fault, which still applies to the new cell, gives 2 failures at tt.

The timer has no static current. It draws the charge of about 0.5 pF from avin once a cycle, as the cmim did, and the balanced detector conducts only while the gate crosses half of avin. Note that the precharge and discharge switches are now on hs rather than hsb, which adds about 4 um of gate to hs.
