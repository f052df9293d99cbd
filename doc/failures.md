# Design failures

Each entry is a failure met while designing, with its symptom, its cause and the fix. Block-level entries come from the block benches and the scratch decks used while sizing, at the corner named.

## bias

- **Slow supply ramp started late.** The start-up time on a 100 us ramp read 20.4 us, and the bias only came up near 2.0 V. The kick node coupled to avin through drain junctions, sat near 0.67 x avin and kept the kick device off. A 0.5 pF cmim from the kick node to agnd holds it low until the loop runs.
- **Negative start-up figure.** The slow-ramp figure read -0.56 us, because the bias was already within 10 % before the supply crossed the drop-out voltage taken as the start. The end of the interval is now the first sample after the start from which every output stays in band.

## error_amp

- **Low phase margin in unity gain.** The amplifier had 20 degrees at tt (GBW 3.4 MHz, 2.9 MHz at ss_cold). The second-stage NMOS was long (gm 29 uS) and ve carries about 0.8 pF, most of it the distributed capacitance of the 3.6 MOhm zero resistor. The second stage is now 16/1 um with a 1 pF Miller capacitor, for 72 to 77 degrees and 3.4 to 5.5 MHz. The cost is a -0.4 mV systematic offset.

- **Loop margin of 12 to 30 degrees with the two-stage amplifier.** At a noise gain of about 31 the amplifier's closed-loop pole fell near 110 to 180 kHz, close to the loop's crossover (loop_gain, 28.1 degrees at tt and 12.2 at ss_hot). The amplifier is now a current-mirror OTA that drives Rz and Cz to ground, so its bandwidth is no longer divided by a noise gain.
- **Output sag at ss_hot with the OTA.** The first OTA had 4/8 um PMOS mirror devices, which need about 0.8 V of overdrive at 4.5 uA, so ve reached only 1.91 V from 2.2 V and vout sat 7 mV low at 50 mA (loop_gain, ss_hot, scratch run). The PMOS mirror is now 16/4 um, and ve reaches 2.08 V at ss_hot.
- **Slow return after the load step at ss_hot.** VE travels about 0.97 V between 5 and 50 mA at ss_hot, most of it through the integrating part of the loop, so the output took about 21 us to return within 1 %. The 31 us deck could show only 20 us after the step and its measure failed. load_step now runs 41 us, which holds the 30 us that the row allows.

## vco

- **Trip at 0.295 V in the block test.** The vco and peak_comp shared one ib node in the test. Each cell now gets its own 2 uA sink.
- **Ramp overshoot of about 0.1 V.** The comparator's second-stage NMOS carried about 160 fF of gate. It is now 4/0.5 um with a 4 uA pull-up.
- **Set pulse of 0.6 ns.** Charge sharing from the inner node of a current-starved inverter. The pulse now comes from an rppd and cmim delay into a NOR.
- **Ramp stuck at 0 V with VE at 0 V.** The minimum current was sourced into the charging mirror node and so subtracted. It now goes straight into the ramp.
- **Spill limit under 200 mA at ss_hot.** With fifteen units in the limit sink the threshold topped out at 196.6 mA at ss_hot (225 mA at tt). The spill limit came to about 0.55 of the floor, where the resistor and device ratios gave 0.6. The sink now has seventeen units, for 212 to 266 mA over the corners.
- **Idle edge count stopped vco_peak.** The first count measured each clock edge with a meas, and a meas that finds no edge makes signoff drop every figure of the bench, so a correct idle VCO read as not measured. The edges are now counted on the samples.
- **Timestep too small at bat in vco_peak.** A 50 ns step of VE from 0 V to 2.88 V in the 50 ns-step idle run stopped at tt, and a 1 us ramp still stopped at ff_hot, both near 131 us. The top of VE is now measured at the end of the third run, which uses a 5 ns maximum step, and the idle run holds VE at 0 V.
- **Start-up step at the release of the spill cut.** With VE at its rail during the cut, the whole spill of a railed VE reached the threshold in one step when the cut opened (418 mA at tt). VE is now held at a replica of the VE-to-current device while the spill is cut, and the spill is limited. The amplifier is still saturated when the hold opens, and its 4.5 uA through Rz takes VE to its top at once, so the first pulses run at the spill limit and above it (280.6 mA at 43.6 us at tt, 37 mA over the 243 mA limit, and 337.3 mA at 54.8 us at ff_hot, 72 mA over its 265 mA limit, in an 80 us scratch copy of startup_en). At ff_hot VE stays at its rail for about 16 us after the release. The threshold does not yet follow the soft start, and the excess over the limit has not been traced.

- **Frequency above the clamp at the top of VE.** The model's characterisation reads the VCO at ten VE levels up to the error amplifier's top. Above the spill limit the frequency leaves its clamp: 2.23 MHz at 2.37 V, 3.00 MHz at 2.63 V and 4.16 MHz at 2.88 V at tt (3.92 MHz at ff_hot). vco_peak reads the clamp at 1.8 V only, so no row sees it. An operating point of bias and vco at tt with VE from a source (scratch deck, not in the repository) shows the cause: the spill diode pulls x down to 1.19 V at VE = 2.88 V while the charging branch's node z sits at 1.48 V, so both VE-to-current devices run in triode at different drain voltages, and the spill copy that cancels the excess in the charging branch falls short of it. Cascoding both devices, or holding VE under about 2.1 V where the spill limit already tops the threshold, would keep the clamp. Open (signoff/pending, vco_above_clamp).
- **Start-up peak of 321 to 329 mA with the soft start tied.** With VE held at the handover and the soft start tied to the divided output during the hold, VE stayed near 1.1 to 1.4 V after the release, but the inductor still peaked at 328.7 mA at tt and 321.1 mA at ff_hot (80 us runs), in the first cycles after the release. The foldback ended at vout of 0.35 to 0.45 V, where a pulse of the minimum on-time (blanking and comparator delay, about 70 ns) at the 2 MHz clamp adds more current than the off-time removes, so the current ratcheted. The foldback reference is now at 10/12 of the trip level, about 0.5 V.
- **Start-up too slow with the foldback at 0.5 V.** With the foldback reference at about 0.5 V, the peak fell to 121 to 289 mA, but the output climbed only 3 to 4 mV a microsecond during the hold and was still at 0.49 to 0.87 V at 150 us (startup_en at every corner). The foldback pair's wide linear range lowers the frequency at every low output, not only near the reference. Open, with the three attempts recorded.

## peak_comp

- **Threshold stuck at the floor for 0.1 V of VE after the clamp.** The rectifier node collapsed and its 0.8 pF mirror gate recovered slowly. The diode and the x10 mirror are now 1 um long.
- **False trip at the end of blanking (converter, tt).** With the comparator's sinks switched off during blanking, the comparator woke at the end of blanking in a tripped state, so every cycle ran for the minimum on-time (about 53 ns) with inductor peaks near 54 mA, under the 80 mA floor. The sinks and the gain stage now run whenever en is high, and only rst is gated by blank. Cycles then alternate between a short and a long on-time (about 53 ns and 215 ns), with peaks near 175 mA. The comparator still does not settle within the 50 ns of blanking after the high side turns on, and this was open in the first converter. The inputs are now held near pvin through pass devices and pull-ups across the off-time, and the floor and slope sinks run with the high side only, so the delay at 10 mV overdrive is 11.6 to 28.5 ns in peak_delay in the sign-off run.
- **Late trip in DCM pulses.** The comparator tripped 34 to 69 mA above its static trip in a DCM pulse (peak_delay, dcm_overshoot_ma), while its delay at 10 mV overdrive was only 15 to 25 ns. At zero current the sense difference is about -34 mV, so o1 rails about 0.7 V above g, and the 2 uA gain stage slews o2 slowly. More branch current while the high side is on and a resistive tie from o1 to g were rejected (false trips, or a moved static trip). A clamp of o1 referenced to a replica of g, with a 6 uA gain stage, brings it to 10.5 to 17.7 mA.
- **False trip after turn-on at ff_hot.** With the larger gain stage, rst rose 25 ns after turn-on at -10 mV overdrive. The release of the hold switch kicked o1 57 mV below g. A half-size dummy driven by the inverse of pgc halves the kick; a full-size one pushed the ss_hot delay to 32.6 ns.
- **peak_delay stalls at the ss corners.** With the sign-off options the block bench stopped with timestep too small at bat at ss_cold and ss_hot, on the forced switch current meeting the sharp dead-time edge, with the old cell as well. The bench has a 100 pF and 10 ohm snubber on sw; 20 pF still stalled at ss_cold. The converter benches have no snubber.

- **Subharmonic at 100 mA and 2.2 V.** The duty is about 0.57 there, and the old 0.055 A/us of slope left mc D' near 0.49, under the 0.5 that current-mode control needs. A slope of 0.2 to 0.3 A/us from the start of the ramp would cost 60 to 90 mA of threshold at turn-off, more than VE can give at 2.2 V, so the slope now starts at a knee at 5/12 of the ramp, set in the current domain by a rectifier (kp, kd).
- **Slope started about 100 ns early.** A knee set in the voltage domain cost 31 mA of threshold. The knee is now a current-domain rectifier against a replica from an rppd string.
- **Handover moved by -0.07 V at tt.** The slope sink pulled the floating spill node down and drew a 0.8 uA spike from the VCO. A small sink now holds spill at agnd below the handover.
- **Gain ratio of 2.8 to 3.2 at ff_hot.** kd kept sinking early in each cycle, so the level just above the handover read 4 to 6 mA low. A 0.25 uA sink empties kd after each ramp reset.
- **Comparator delay up from 11.6 to 18.9 ns at tt.** The new sinks' gates on nb coupled kd and spill edges into the comparator's bias. The sinks now have their own reference (bl).
- **Trip spread at 3 sigma under 60 mA.** The common-gate pair and its sinks set most of the sigma of the trip current (5.6 mA). The pair is now 32/4 um and the sinks 12/10 um at 6 uA a branch, for a sigma of 3.0 mA and a low end of 66.9 mA.
- **Early trip after the hold at ff_hot.** With the doubled pair, o1 drifted up to 15 mV below g through the 1 um hold switch, and the release kick carried o2 over. The hold switch and its dummy are now 2 um.
- **Idle trip at 3.3 V.** With about 3 V across it the gain-stage load carried about 6 uA with o1 at g, which cancels its margin to the 6 uA sink. A 1 uA sink on o2 that runs only during the hold cures it at tt, -20 C and at ss, 85 C, 3.3 V, but not at ff, 85 C, wcs (open at that crossing).

## Converter benches

- **No operating point.** The transient operating point of the whole converter failed (gmin and source stepping, then the transient fallback), because the VCO is a relaxation oscillator with no clean DC state and the PWM latches have two. The decks now set the state at the start of a DCM period with .ic (ramp at 0 V, the VCO latch and both PWM latches reset, besides vout and VE), and signoff runs ngspice with itl1=500 and itl2=500.
- **Timestep too small at comparator edges.** With the review repairs in place, load_30ma at tt stopped at 0.6 to 4.8 us with "timestep too small" at node bat (sometimes pvin or vagnd#branch), with a 20 ns maximum step and the 10 fF node shunt. The stops fell on regenerative edges: the zero-current comparator's feedback and the VCO comparator, each reached on a long step while its node grew exponentially. Looser tolerances (reltol 1e-3 or 3e-4, abstol 1e-8, trtol 30) stopped earlier, and chgtol 1e-16 or 1e-17, newtrunc, 0.5 nH of ESL on the board capacitors, 15 ohm across the pin inductances and ideal resistors in place of rppd did not cure it. Backward Euler (maxord=1) ran through but at more than twice the CPU time. A 2 ns maximum step runs 30 us through (63 117 time points, 582 s at tt), and its figures agree with a 1 ns step within 0.5 % (vout 1.2348 V both, efficiency 93.97 % both, fsw 0.742 against 0.740 MHz). The converter decks now use 2 ns. Without the node shunt, or with 3 fF, the 2 ns runs still stopped (at 5.0 and 27.3 us), so the 10 fF shunt stays, with its reason in the configuration.
- **Operating point lost after reset.** The decks choose VE for the corner with alterparam and reset. After reset ngspice solves with SPARSE, whose operating point failed at ss_cold for every VE tried but 1.3 V, and the transient fallback then started the converter from 0 V. The decks select KLU again after reset. KLU still failed at ss_cold with VE at 0.99 V (load_30ma), while 1.1 to 1.3 V converged, so VE itself starts no lower than 1.1 V and the loop's state is set on Cz (node nz), which VE follows within a few hundred nanoseconds.
- **Switch gates over their limit with 1 nH pins.** With 1 nH in each of pvin, pgnd and sw, the high side's 2 ns turn-off rang sw to -2.35 V and pvin to 3.77 V at tt, so the high side's gate saw 5.7 V to its drain. A quarter of the final pull-up (60 um) slows the turn-off, and sw now dips to -1.28 V (gate to drain 3.8 V). What is left is the body-diode and third-quadrant drop of the low side during dead time, added to pvin.
- **Loop crossover fell with the new modulator.** The repaired threshold gives 55 to 65 mA/V of output current per volt of VE at the handover, about a fifth of the first converter's, so the type-II values of the review (1.8 MOhm, 28 pF, 0.3 pF over a 300 kOhm divider half) would cross near 13 kHz at 50 mA, too low for the load-step rows. The divider units are now 15 kOhm (10 uA from vout), for a midband gain of 30 with the same 1.8 MOhm, and Cz and Cp are 6.8 pF and 0.22 pF.
- **Loop margin far below 45 degrees.** loop_gain gives 28.1 degrees at tt (crossover 71.9 kHz) and 12.2 at ss_hot. The estimate behind the retune left out the error amplifier's own closed loop: at a noise gain of about 31 its pole falls near 110 to 180 kHz. The OTA below closes it.
- **loop_gain stops at ss_cold.** The 50 mA tone run stops with timestep too small at 1.6 us at ss_cold, with the 2 ns step and the 10 fF shunt that carry every other converter run through. With the OTA and a converged operating point (below) it runs through.
- **Operating point erratic with VE at ss_cold.** With KLU the operating point at ss_cold converged for VE of 1.1 to 1.3 V and 1.55 to 1.62 V, and failed at 0.99, 1.4 and 1.57 V, in decks that differ only in VE. The decks keep values that converge (load_30ma starts VE at 1.2 V there, with the loop state on Cz), and every converter run of the sign-off run starts from a converged operating point. The cause is not found.
- **Subharmonic at 100 mA.** ccm_100ma at 2.2 V and tt gives a cycle-to-cycle peak spread of 22.3 %. The slope compensation of the repaired threshold is 0.039 to 0.077 A/us in the block bench, against about 0.1 A/us planned. Part of the figure was the edge count below, and the rest a real alternation (on-times of 290 and 320 ns). The slope now starts at a knee late in the ramp (peak_comp).
- **Efficiency above 100 %.** At 30 mA the first figure was 102 %, because the output power was taken from the load current, and the output capacitor was discharging during the window. The output power is now the output voltage times the inductor current.

- **Operating point failed at ss_cold in the loop decks.** With VE started at 1.2 V, the operating point of loop_gain and loop_gain_5ma failed at ss_cold (gmin and source stepping), while load_50ma with the same starting state converged. The transient fallback started the converter from 0 V, and a 22 us run gave a phase margin of 0.8 degrees on an output that never rose. A 1 Tohm shunt from every node to ground (rshunt, 1 pA a volt) makes every converter deck converge at every corner, so the 1.1 V floor on VE and the ss_cold exception in load_30ma are gone. The starting state is now one file, benches/start.inc, fed by each deck's four VE values.
- **Pin ring held the time step near 20 ps.** With 1 nH in pvin and pgnd, the die's few pF between them rang near 2 GHz through the whole on-time, and the dead time alone took about 340 time points a cycle (load_30ma, tt, scratch run of 6 us: 22 875 points). A damped on-die decoupling of 50 pF in series with about 8 ohm cut the points by 13 % and lowered the largest gate voltage of that run from 4.42 to 4.26 V. With the new driver, though, the low side no longer turned on at ff_hot (load_30ma: 37 ns of body-diode time a cycle, efficiency 85.8 % against 90.3 % without it), so the decoupling is not in the design. The cost fell instead with the driver's slower edges.
- **Looser tolerances still stop at bat.** In this round reltol 1e-3 or 3e-4, trapezoidal integration, a 1 ns maximum step with reltol 1e-3 and chgtol 1e-13 or 3e-13 stopped load_30ma at tt within 0.5 to 1.6 us. With every node saved, each stop followed a 2 ns step onto a regenerative edge (the VCO reset latch, the peak comparator's output stage). Newton failed there, the step was cut by eight at each retry, and below a picosecond the 10 uF input capacitor (C over the step) swamped the matrix, so bat is named. The tolerances stay (Attempts at the sign-off budget).
- **Switching edges counted twice.** With the slower gate edges of the driver, gp can cross half the supply twice within 0.1 ns on its Miller plateau, and the measure counted a short extra cycle that held only the valley current. At 100 mA one such edge turned a peak spread of about 6 % into 22.3 %. The edge finder now needs the gate to leave a band of a quarter of the supply on both sides before it counts another edge.
- **Output sags at 100 mA, 2.2 V and ss_hot.** make long gave 1.1586 V with VE at the 2.08 V top of the amplifier's range and the peak threshold near 154 mA, so the inductor averages only 74 mA. The current limit at the top of VE must rise by about 15 % at that corner. Open.
- **Operating point failed with resistive pins.** With each pin a bond wire (57 mOhm and two skin-effect sections), the operating point of load_step at tt failed: gmin and source stepping failed, and the transient operating point stopped with NaN at bat. A one-section variant failed the same way in load_2ma at tt, while the other decks converged. The board now holds the die's pvin and pgnd at the cell voltage and ground with `.ic` while the operating point is solved, as the lossless pins did, and the transient starts from that state.

- **Too few SFM edges before the load step.** With the doubled VE-to-current K, the 5 mA period at ss_cold and ss_hot grew to 3.0 to 3.5 us, and only two turn-on edges fell between 1 us and the step at 9.5 us, so the measure stopped. The pre-step level now starts at 0.5 us, which holds three edges at every corner.
- **Driver overlap with doubled device capacitance.** With pre_layout=1 on the extracted core, the low side was released while gp sat near 1.9 V on its Miller plateau, both switches conducted for about 5 ns, and the zero-current comparator tripped with 113 mA flowing (efficiency 72.3 % at tt). The sign-off view does not show it. Open.

## pwm_logic

- **Blanking spread.** The blanking time spread from 31 to 52 ns over the corners, from the RC corners and a balanced detector. The detector is now skewed so that its threshold falls at low avin and at ss, which cancels the RC spread (41.7 to 58.7 ns).
- **Blanking of 61.1 ns at ss_hot.** With the 10 fF solver shunt the RC band sat about 4 ns high. The blanking resistor is now 100 um, for 43.8 to 56.7 ns over the corners.
- **Blanking outside its window at the crossings.** rppd and cmim each move about 10 % in the same direction with the passive corner, so the RC alone nearly filled the 40 to 60 ns window, and the crossings read 35.8 to 62.4 ns. The capacitor is now the gate of a 10/12 um hv NMOS, whose oxide follows the transistor corner, and a near-balanced detector trips at 0.45 to 0.48 of avin at every supply (44.8 to 54.3 ns at the four corners and the five crossings).

## driver

- **Non-overlap too short.** The sensing inverters alone gave 1.1 to 1.8 ns at tt. An RC delay now acts on the permit edge only.
- **Non-overlap too long.** Weak sensing inverters driving that RC then gave 13 to 30 ns. Normal-strength sensing inverters, skewed by ratio, bring it to 3.0 to 7.8 ns.

- **Gate stress set by the comparator's pass gate.** The largest gate voltage in load_50ma at tt (4.32 V) was pg to sw: at the high side's turn-off sw fell at about 4 V/ns, rang to -1.2 V and then sat 5 ns on the low side's body diode. A weaker 20 um pull-up holds gp on its Miller plateau, the gp sense trips on that plateau and the low side has no permit delay, so the low side takes the current as sw falls and sw stays above -0.15 V at tt.
- **pvin ring at turn-on.** The high side charged sw in 0.3 ns, the pins rang pvin to 3.23 V and pgnd to -0.24 V, and the damping switch's gate saw 3.41 V to sw. The pull-down is split into a strong part that stops at the plateau and a weak 6 um part that carries gp through it.
- **sw flew to 3.45 V at ss_cold after the zero-current trip.** The weak pull-up let gp float 0.6 V above pvin, so the high side's reverse channel no longer clamped sw. A 40 um hold joins once gp is within about 0.7 V of pvin. Its sense was first skewed the wrong way and tripped near 1 V, which brought back the fast turn-off.
- **Gate voltage at ff_hot.** At 3.3 V every pair that swings the full supply reaches 3.3 V in its steady state (gp to sw 3.30 to 3.34 V while the low side conducts), so the row misses at ff_hot at 3.59 V whatever the edges do. This is open, with its attempts recorded.

## zcd_comp

- **Offset larger than the signal (R18).** The 4/1 um input devices gave about 4 mV of offset sigma against 5.6 mV of signal at the trip. They are now 48/4 um, and the PMOS mirrors 6/6 um, which set most of the remaining offset (trip sigma 4.26 mA before the mirrors grew, 3.27 mA after).
- **Delay of 33 to 45 ns.** cmp was held at ground and vb was unbiased between windows, so both climbed to the trip level through 200 kOhm in every window. The input and vb branches now stay on, and cmp is tied to vb until the replica closes.
- **Idle current up 8 uA after the precharge.** The second stage conducted through its pull-up while cmp waited at the trip level. A source switch gated by the replica gate stops it.
- **Static trip moving with the corner.** The follower clamp, gated from the cascode bias, most likely conducted near the trip level, and the second-stage source switch had no match in the vb branch. The clamp is removed and a quarter-size switch sits in series with the vb device.
- **Slow first stage.** The cascode was in triode at the trip level, so its source capacitance loaded cmp. The cascode is removed.

- **Slow wake-up.** The comparator took about 70 ns to start, because the gated mirror node was charged only by the 2 uA bias sink. The diode and reference branch now stay on while en is high, and only the 8 uA branch and the second stage are gated by ls_on.
- **False trip at 75 mA.** sw is still at pvin when ls_on rises, which kicked the common-gate source and gate nodes. The replica gate is now delayed, its source clamped to pgnd, and zc held low a few ns longer.
- **Late trip.** zc came 25 mA late, because the first stage had too little gain and speed for an input that moves 0.14 mV/ns. The second stage now copies the reference device, the branch carries 8 uA and the anticipation offset is larger (about 23 mA).
- **Converter stopped at ss_cold with the fast cell.** load_30ma stopped with timestep too small at 1.55 us on a comparator trip. The second stage and its feedback device formed a high-gain positive loop, which the solver entered on a 2 ns step. The feedback is removed, and a 60 uA second stage that sinks slightly more than its pull-up at the trip level wins the delay back (16.0 to 18.9 ns).

## power_core

- **TopMetal2 stripes too close for their width.** The fifteen TopMetal2 stripes were 6.27 um wide and 2.2 um apart, over a parallel run of about 111 um, and the kit asks for 5 um beside a TopMetal2 line wider than 5 um over a run of more than 50 um (TM2.bR), so all 14 gaps broke the rule. The sign-off's drc, which runs the kit's deck, passed the drawing: run as the deck writes it, with KLayout's default shielding, the rule finds no pair there, and run without shielding it finds all of them. The stripes are now nineteen, 4.67 um wide and 2.0 um apart (the plain TM2.b space). The layout script's resistance estimate rose from 20.0 to 21.0 mOhm in pvin and from 23.2 to 24.0 mOhm in sw; among the drawings we tried, 17 stripes 2.5 um apart or 21 stripes 2.0 um apart gave 0.2 to 1.0 mOhm more in each net, and seven 13.5 um stripes 5 um apart about the same sum (19.6 and 24.8 mOhm). The extraction went from 5967 to 6009 fF of wiring, 42 fF of it on sw. `layout/tm2_wide_space.drc` checks the rule without shielding in `make layout` (signoff/pending, tm2_wide_space).
- **Extracted netlist changed from one build to the next.** Magic writes a coupling capacitor's two nodes in either order, and the extraction kept that order, so two builds of the same drawing gave the same values in different lines (4 different netlists in 4 clean builds). The model bench at tt then stopped in one build and ran in another, because the solver's arithmetic follows the order of the lines (see the model's vco_table and timing decks below). Each pair is now kept in name order and summed, and the devices are sorted, so every build writes the same netlist.

## model

- **Icarus and Verilator disagreed in the fourth digit.** The first model stepped with real-valued delays in a 1 ns time unit, and the testbench sampled on the same grid. The two simulators rounded the delays differently (78.087 against 78.116 kHz at 1 mA) and ordered same-time events differently. The solver now steps in whole picoseconds ending on odd ones, and the testbench acts on even ones, so both print the same figures to the last digit.
- **Icarus 12 could not build the model.** break, return from a task and a whole-array initial value are Icarus 13 only. They are rewritten, so Debian's Icarus 12 builds the same model as the image's Icarus 13.
- **Verilator 5.032 could not build the model.** The testbench ended its wait for the first switching edge with a named disable of a fork, which Debian's Verilator 5.032 rejects ('disable isn't underneath a begin with name'), and the build asked for `--no-sched-zero-delay`, an option that 5.032 does not have. .ci/run installs Debian's Verilator where the image has none, so on such a machine the model bench would fail at every corner. The wait now ends with `disable fork` (the bench forks nowhere else), and the option is gone. With Debian's Icarus 12 and Verilator 5.032 first on the path, tests/test_model.py passes, and the bench prints the same figures as with the image's Icarus 13 and Verilator 5.046 from the characterised tt parameters.
- **Model 2.3 points above the transistors at 30 mA.** With conduction, gate charge and the controller current alone, the model read 94.11 % at tt against 91.86 %. The transistor stage (load_30ma of the sign-off run) loses 2.44 mW between pvin and sw, against 1.40 mW of conduction and gate charge in the model, so about 0.55 nJ a cycle went in switching. The gate-charge deck now also measures the stage's loss in its DCM cycle, and what is left after both switches' conduction is the switching energy e_switch that the model draws at each turn-on (720 pJ at tt). The model then read 90.83 % at tt.
- **Body diode counted twice.** The first switching energy held the dead-time diode loss, which the model also runs in its own dead time (760 pJ at ss_hot, 0.65 mW of diode loss on top). The deck now integrates the diode's share and the characterisation takes it out (497 pJ at ss_hot).
- **Model start-up two to three times slower than the transistors.** The first model took the foldback as a logistic of 50 mV width about the hold level, taking up to 90 % of the clamp. Its output was at 0.31 V at tt 140 us after en, against 0.72 V 148 us after en in startup_en. The foldback pair has a wide linear range, so the cell folds the frequency back nearly in proportion to vout (83 kHz at 0 V, 0.27, 0.77, 1.30 and 1.73 MHz at 0.15, 0.4, 0.65 and 0.9 V at tt). A foldback deck now reads the frequency at those five levels, and the model interpolates them. The model then gave 0.372, 0.513 and 0.720 V at 98, 130.6 and 148 us after en at tt (make transients on the clean clone of commit 5e3f111), against 0.37, 0.513 and 0.719 V in startup_en.
- **Planted fault stopped the characterisation.** The first quiescent-mirror fault widened the peak comparator's nb reference tenfold. The comparator then never reached its static trip on the timing deck's slow ramp, and the bench failed with no figure, so the fault would have been caught by the bench's failure and not by the model's efficiency. The fault is now a slip in the bias cell's ib_zc output, which raises the zero-current comparator's current and leaves every deck running (controller current 217 uA at idle and model efficiency 59.5 % at 1 mA, tt, in a signoff sim of a patched copy).
- **Characterisation stopped with 'timestep too small' in some netlist orders.** CI's sign-off failed at tt with every model row unmeasured, while our own .ci/run of the same commit passed: vco_table stopped at 1.479 us on node bat, just as the VCO's trip comparator fired. Runs of the characterisation with the power core's capacitor lines shuffled (the same values in another order) stopped in 2 of 8 orders at tt (vco_table) and 1 of 8 at ss_hot (timing, at the peak comparator's static trip on the slow ramp), and in none of 8 at ss_cold or ff_hot. Both decks met a regenerative edge from a 7 to 10 ns step. Their maximum step is now 5 ns, and the characterisation then ran through 12 orders at each corner, among them the 7 that had stopped in these trials (5 at tt, 2 at ss_hot; four of them stopped in a trial with gmin raised to 1e-11, which did not help). The two decks write about 1 400 more time points at a corner, against some 28 000 in the characterisation.
