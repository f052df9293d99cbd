# Design failures

Each entry is a failure met while designing, with its symptom, its cause and the fix. Block-level entries come from the block benches and the scratch decks used while sizing, at the corner named.

## bias

- **Slow supply ramp started late.** The start-up time on a 100 us ramp read 20.4 us, and the bias only came up near 2.0 V. The kick node coupled to avin through drain junctions, sat near 0.67 x avin and kept the kick device off. A 0.5 pF cmim from the kick node to agnd holds it low until the loop runs.
- **Negative start-up figure.** The slow-ramp figure read -0.56 us, because the bias was already within 10 % before the supply crossed the drop-out voltage taken as the start. The end of the interval is now the first sample after the start from which every output stays in band.

## error_amp

- **Low phase margin in unity gain.** The amplifier had 20 degrees at tt (GBW 3.4 MHz, 2.9 MHz at ss_cold). The second-stage NMOS was long (gm 29 uS) and ve carries about 0.8 pF, most of it the distributed capacitance of the 3.6 MOhm zero resistor. The second stage is now 16/1 um with a 1 pF Miller capacitor, for 72 to 77 degrees and 3.4 to 5.5 MHz. The cost is a -0.4 mV systematic offset.

## vco

- **Trip at 0.295 V in the block test.** The vco and peak_comp shared one ib node in the test. Each cell now gets its own 2 uA sink.
- **Ramp overshoot of about 0.1 V.** The comparator's second-stage NMOS carried about 160 fF of gate. It is now 4/0.5 um with a 4 uA pull-up.
- **Set pulse of 0.6 ns.** Charge sharing from the inner node of a current-starved inverter. The pulse now comes from an rppd and cmim delay into a NOR.
- **Ramp stuck at 0 V with VE at 0 V.** The minimum current was sourced into the charging mirror node and so subtracted. It now goes straight into the ramp.

## peak_comp

- **Threshold stuck at the floor for 0.1 V of VE after the clamp.** The rectifier node collapsed and its 0.8 pF mirror gate recovered slowly. The diode and the x10 mirror are now 1 um long.
- **False trip at the end of blanking (converter, tt).** With the comparator's sinks switched off during blanking, the comparator woke at the end of blanking in a tripped state, so every cycle ran for the minimum on-time (about 53 ns) with inductor peaks near 54 mA, under the 80 mA floor. The sinks and the gain stage now run whenever en is high, and only rst is gated by blank. Cycles then alternate between a short and a long on-time (about 53 ns and 215 ns), with peaks near 175 mA. The comparator still does not settle within the 50 ns of blanking after the high side turns on, and this is open (the converter rows that it moves are listed as pending).

## Converter benches

- **No operating point.** The transient operating point of the whole converter failed (gmin and source stepping, then the transient fallback), because the VCO is a relaxation oscillator with no clean DC state and the PWM latches have two. The decks now set the state at the start of a DCM period with .ic (ramp at 0 V, the VCO latch and both PWM latches reset, besides vout and VE), and signoff runs ngspice with itl1=500 and itl2=500.
- **Timestep too small at the zero-current trip.** Transients stopped at random at the moment the zero-current comparator switched, with ngspice reporting trouble at the input node. A 1 fF shunt capacitance on every node (cshunt), and then a gmin of 1e-11 S, got some runs through but stopped others at other places. A 10 fF shunt on every node, taken as the wire-load estimate of every net, got load_50ma at tt through the event where it had stopped before. Runs that still stop are listed as pending.
- **Blanking too long at ss_hot.** With the 10 fF shunt on every node, the blanking delay of pwm_logic reads 64.7 ns at ss_hot against the 40 to 60 ns window (58.7 ns in the block bench without it). This is open.
- **Efficiency above 100 %.** At 30 mA the first figure was 102 %, because the output power was taken from the load current, and the output capacitor was discharging during the window. The output power is now the output voltage times the inductor current.

## pwm_logic

- **Blanking spread.** The blanking time spread from 31 to 52 ns over the corners, from the RC corners and a balanced detector. The detector is now skewed so that its threshold falls at low avin and at ss, which cancels the RC spread (41.7 to 58.7 ns).

## driver

- **Non-overlap too short.** The sensing inverters alone gave 1.1 to 1.8 ns at tt. An RC delay now acts on the permit edge only.
- **Non-overlap too long.** Weak sensing inverters driving that RC then gave 13 to 30 ns. Normal-strength sensing inverters, skewed by ratio, bring it to 3.0 to 7.8 ns.

## zcd_comp

- **Slow wake-up.** The comparator took about 70 ns to start, because the gated mirror node was charged only by the 2 uA bias sink. The diode and reference branch now stay on while en is high, and only the 8 uA branch and the second stage are gated by ls_on.
- **False trip at 75 mA.** sw is still at pvin when ls_on rises, which kicked the common-gate source and gate nodes. The replica gate is now delayed, its source clamped to pgnd, and zc held low a few ns longer.
- **Late trip.** zc came 25 mA late, because the first stage had too little gain and speed for an input that moves 0.14 mV/ns. The second stage now copies the reference device, the branch carries 8 uA and the anticipation offset is larger (about 23 mA).
