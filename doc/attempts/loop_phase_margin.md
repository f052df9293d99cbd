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

The load step meets its rows at tt (33.6 mV, 11.4 us), but the margin is far below 45 degrees. The estimate left out the error amplifier's own closed loop: with a GBW of 3.4 to 5.5 MHz and a noise gain of about 31, its pole sits near 110 to 180 kHz and costs about 30 degrees at the crossover, and the Cp pole costs 10 more. The next attempt keeps the midband gain but moves the gain out of the amplifier's feedback, for example a transconductance stage driving Rz and Cz to ground, whose bandwidth is not divided by the noise gain, or raises the amplifier's GBW to about 15 MHz. The row stays open in the pending list with these figures.
