# Attempts at the phase margin at 50 mA (loop_phase_margin)

The specification's row holds the phase margin of the regulation loop to 45 degrees at every corner. loop_gain injects four tones of 2 mV between the output and the sense input of the error amplifier at 50 mA and takes the loop gain from whole periods of each tone after a 2 us settle. The loop is a type-II error amplifier over an on-chip divider, driving the VCO and peak threshold, into the output capacitor.

## Attempt 1: type-II network of the first converter

Rz of 3.6 MOhm over a 300 kOhm divider half (midband gain 12) with the first peak comparator, whose modulator gain was about five times today's. The review of the first converter estimated 44 to 49 degrees at a crossover near 85 kHz, because the amplifier runs at a noise gain of about 25. It was never measured, because the bench took about an hour a corner.

## Attempt 2: the review's values

Rz 1.8 MOhm, Cz 28 pF and Cp 0.3 pF over the same 300 kOhm divider half, estimated at about 66 degrees with the first modulator. With the repaired peak comparator the modulator gives 55 to 65 mA/V of output current per volt of VE, so these values would cross near 13 kHz at 50 mA, where the load step of the specification (45 mA) would sag by about 120 mV against 40 mV. Not run.

## Attempt 3: midband gain of 30

The divider units are 15 kOhm, so the same 1.8 MOhm gives a midband gain of 30, with Cz 6.8 pF (zero near 13 kHz) and Cp 0.22 pF (pole near 400 kHz), for an estimated crossover near 65 kHz. The sign-off run gives the figures below (schematic, power core extracted).

| Corner | Phase margin (deg) | Crossover (kHz) |
|---|---|---|
| tt | 28.1 | 71.9 |
| ss_hot | 12.2 | 62.0 |

The load step meets its rows at tt (33.6 mV, 11.4 us), but the margin is far below 45 degrees. The estimate left out the error amplifier's own closed loop: with a GBW of 3.4 to 5.5 MHz and a noise gain of about 31, its pole sits near 110 to 180 kHz and costs about 30 degrees at the crossover, and the Cp pole costs 10 more.

## Attempt 4: transconductance amplifier into Rz and Cz to ground

The two-stage amplifier became a current-mirror OTA: the same input pair on a 4.5 uA tail, each side copied to ve at unity ratio, with Rz and Cz from ve to ground. Its bandwidth is no longer divided by a noise gain, so the only poles left near the crossover are Rz with the capacitance at ve and the modulator. gm is about 40 uS at tt, and Rz of 1.43 MOhm gives a midband gain from vout to ve of about 27 (ea_ac scratch bench, AC at tt). Cz was 10 pF (zero near 11 kHz) and Cp 0.15 pF to ground. The loop_gain tones moved to a 50 kHz grid (22 us run).

| Corner | Phase margin (deg) | Crossover (kHz) |
|---|---|---|
| tt | 56.1 | 96.8 |
| ss_cold | 50.4 | 101.8 |
| ss_hot | 40.4 | 75.9 |
| ff_hot | 57.1 | 118.2 |

The first ss_hot run also showed that the mirror's PMOS pair (4/8 um) left ve about 1.9 V at most from 2.2 V, below the 1.84 V that 50 mA needs plus margin, so the output sagged 7 mV. The PMOS pair is now 16/4 um, and ve reaches 2.08 V at ss_hot. Against the ideal type-II phase, the modulator loses about 15 degrees at tt and about 32 degrees at ss_hot, so ss_hot sets the design.

## Attempt 5: lower midband gain, zero at 14 kHz, no added Cp

Rz is 1.3 MOhm (midband gain near 26) and Cz 8.7 pF, for a zero near 14 kHz. The added Cp is gone, so the pole of Rz with the ve node's own capacitance (about 0.12 pF, VCO gates and wire) sits near 1 MHz, half the clamp frequency. The figures below are from the loop_gain bench on the schematic (power core extracted), scratch runs of the session.

| Corner | Phase margin (deg) | Crossover (kHz) |
|---|---|---|
| tt | 59.2 | 92.9 |
| ss_cold | 60.9 | 104.8 |
| ss_hot | 46.2 | 71.4 |
| ff_hot | 64.5 | 118.9 |

The row is met at every corner, with ss_hot closest to its limit. At 5 mA, loop_gain_5ma gives 57.9 degrees at 33.8 kHz at tt. The load step gives 22.1 mV and 12.6 us at tt. At ss_hot the undershoot is about 31 mV, but the output returns slowly, because VE has to travel about 0.97 V between 5 and 50 mA and the integrating part of the loop (Rz Cz near 11 us) carries most of it. The recovery there takes longer than the 20 us that the 31 us deck could show, so load_step now runs for 41 us, which holds the 30 us that the row allows. In that run ss_hot gives 30.6 mV and 21.2 us.

## Sign-off run

With the driver, blanking and slope changes of the same session and each deck's VE start taken from the load_50ma runs, the sign-off run (.ci/run on a clean clone, schematic with the power core extracted) gives 60.5 degrees at tt, 59.6 at ss_cold, 59.2 at ss_hot and 65.7 at ff_hot, and 60.5 degrees at 5 mA and tt. The load step gives 20.6 to 27.5 mV of undershoot and 10.0 to 19.4 us of recovery over the corners. The row is met.
