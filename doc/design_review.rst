Design review
=============

The plan was reviewed by reading and hand calculation before any circuit existed, and a second reading of the plan and the specification added three cases (S1 to S3). Each row gives the failing case, its severity, the fix that is now in the circuit, and the run that covers it. The status is that of the sign-off run named in the README results (commit 4817809, on the cells of commit 05abe64, with the 30 mA drift and gate-voltage rows on the model bench's transistor run and the extracted netlist written in a fixed order), on the schematic of every block with the power core extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R1
     - A linear VCO gives the same SFM modulator gain at every load, so the crossover at 2 mA sits near the 130 kHz switching frequency and pulses bunch.
     - Serious
     - The VE-to-current stage is one NMOS in saturation (square law), so the SFM gain rises with frequency.
     - loop_gain_5ma (phase_margin_5ma_deg) at tt and load_2ma (period_spread_pct) at every corner, with project rows. Period spread 0.6 to 4.6 % (met); 5 mA phase margin 74.9 degrees at tt (met, but it moves with the tone amplitude, so it stands as an estimate in pending).
   * - R2
     - The slope ramp from the VCO pulls the threshold below the floor near the clamp, and the gain below the clamp collapses.
     - Serious
     - The threshold is 10 x (floor + max(0, spill - slope)), built as a current rectifier, so it never falls below the floor.
     - vco_peak (floor_ma, slope_a_per_us) at every corner. Floor 77.1 to 93.6 mA (met), slope 0.22 to 0.39 A/us.
   * - R3
     - The floor and the clamp onset come from references that do not track, which opens a dead band or doubles the gain at the handover.
     - Serious
     - One VE-to-current stage feeds the ramp, and the current above the clamp spills 1:1 into the threshold branch, so the handover happens at one VE.
     - vco_peak (handover_ve, gain_ratio) at every corner. Gain ratio 1.05 to 1.43 (met).
   * - R4
     - An rppd and cap_cmim clamp spans 0.83 to 1.23 of nominal, more than the 15 % window.
     - Serious
     - The ramp capacitor is a PMOS gate in inversion, its current and trip level set by one bias current through rppd, so the clamp follows R x Cox.
     - vco_peak (fclamp_mhz) at every corner, vco_clamp_match (30 samples) and load_50ma (fsw_mhz). Block clamp 1.76 to 1.98 MHz, 1.83 to 2.06 MHz over the samples, converter 1.77 to 1.97 MHz at 50 mA (all met).
   * - R5
     - One clock pulse both sets and clears a reset-dominant latch, and a gate race decides each cycle.
     - Serious
     - The VCO reset pulse (clk) clears the latch, and a separate 5 to 10 ns set pulse is taken from its falling edge.
     - pwm_logic bench (failures, every order of events) at every corner, and the set-dominant latch fault. No failures at any corner. The planted set-dominant latch gives failures.
   * - R6
     - An inductor initial current needs uic, which starts every other node at 0 V.
     - Serious
     - Every converter bench starts from the DC operating point with .ic on vout, VE, the ramp and the two latches (the state at the start of a DCM period), without uic. The inductor starts at zero current.
     - Every converter bench. The decks start VE and the loop state per corner (R24), and every converter operating point of the sign-off run converges without the transient fallback. vco_peak and peak_delay, which start with en low, converge only by the fallback, which signoff notes.
   * - R7
     - At the floor the sense signal is about 32 mV, so comparator offset and metal resistance in the sense path decide the trip current.
     - Serious
     - Common-gate comparator inputs of 40/4 um (about 2.4 mV at 3 sigma from the kit coefficients). Kelvin taps and the layout resistance estimate wait for the layout.
     - sense_match and peak_trip_match (30 samples each). Sense ratio -3.7 to 3.6 % and trip current 66.4 to 85.1 mA at 3 sigma (both met). The layout script reports 21 mOhm in pvin, 24 mOhm in sw and 3.5 Ohm in the sense path.
   * - R8
     - One 150 us converter transient may take 9 minutes, and CI may miss 30 minutes.
     - Serious
     - Loaded benches start from their steady state and run 30 to 40 us. The CPU time of each bench is recorded in the README.
     - The CI log. See R14: the whole of CI took 40 min 0 s and 271 CPU minutes with other runs sharing the cores (open, pending).
   * - R9
     - The gate-charge and body-diode lines of the loss budget were too low.
     - Minor
     - Switches of 12 mm (PMOS) and 6 mm (NMOS), about 106 pC of gate charge at 3 V, drivers sized for it, non-overlap of 3 to 8 ns.
     - The model bench's transistor run at 30 mA (transistor_efficiency_pct, transistor_diode_ns). Efficiency 91.9 % at tt, 92.0 % at ss_cold, 90.5 % at ss_hot and 89.4 % at ff_hot with the bond-wire pins (met). Diode time 0 to 18.5 ns a cycle.
   * - R10
     - A 3.4 to 5.5 MOhm zero resistor loses up to 26 degrees to its own capacitance.
     - Minor
     - Amplifier GBW of 3.4 to 5.5 MHz, zero resistor of 3.6 MOhm with its capacitance counted in the amplifier's own phase margin (72 to 77 degrees).
     - loop_gain at 50 mA at every corner. 64.8 to 69.7 degrees (met).
   * - R11
     - A fixed zero-current offset does not track Rn and leaves long body-diode conduction at tt.
     - Minor
     - The offset is the comparator's bias current through a replica of the low-side switch, gated by ls_on.
     - The model bench's transistor run at 30 mA (transistor_diode_ns) and zcd_trip. Diode time 0 to 18.5 ns a cycle, zero-current trip -7.0 to 5.2 mA and delay 16.0 to 18.9 ns at every corner (met).
   * - R12
     - Start-up from enable with VE at its rail ratchets the inductor current while vout is low.
     - Minor
     - Soft start of the effective reference (about 100 us) and frequency foldback while vout is below about 0.35 V.
     - startup_en (startup_regulation, startup_peak_current) by make long at every corner. With the cells of the sign-off run the output is still at 0.49 to 0.72 V at 150 us, so the start-up misses its regulation row (pending, R26). The model's start-up from enable (make transients, 1.2 ms) follows startup_en at tt within 0.003 V at 98, 130.6 and 148 us after en (0.372, 0.513 and 0.720 V against 0.37, 0.513 and 0.719 V), and gives the time to regulation that the 150 us transistor run cannot: 185 us after en at tt (Real-number model, Long records).
   * - S1
     - No transistor run enabled the converter from 0 V with the cell steady, so an IP that never starts could pass.
     - Serious
     - The bias start-up is reset by en, so every rising en restarts it. The VCO has a vout port, a minimum frequency near 16 kHz and foldback.
     - bias_startup (third case, en rising with the supply steady) at every corner, 0.59 to 0.78 us (met). startup_en by make long, open (R26, pending).
   * - S2
     - CCM is never run on transistors, and the planned 0.1 A/us slope has almost no margin at 100 mA, 2.2 V and ss_hot.
     - Serious
     - Slope compensation raised to about 0.19 A/us at tt (0.16 at ss_hot).
     - ccm_100ma at 2.2 V (ccm_vout, ccm_peak_spread) at tt and ss_hot in CI: 1.1997 and 1.1993 V, peak spread 0.37 and 0.16 % (met). The slope in the block bench is 0.22 to 0.39 A/us.
   * - S3
     - Pulse bunching in SFM meets every locked row at 2 mA.
     - Serious
     - Binding project rows on period_spread_pct at 2 mA and on the 5 mA phase margin.
     - load_2ma at every corner and loop_gain_5ma at tt. Period spread 0.6 to 4.6 % (met), 5 mA margin 74.9 degrees at tt (met, an estimate, pending).

Review of the first converter
-----------------------------

The first converter on transistors was reviewed the same way, with its runs at hand (R13 to R24). The status is that of the sign-off run named in the README results, with the power core extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R13
     - The peak comparator left its operating point while the high side was off and needed about 95 ns after turn-on at ss_cold, against 50 ns of blanking, so the inductor peaked at 175 to 180 mA instead of the 80 mA floor.
     - Serious
     - Both inputs are held near pvin by pass devices from sw and the sense-FET drain and by pull-ups while the high side is off, and the floor and slope sinks run with the high side only. A clamp of o1 referenced to a replica of g keeps DCM pulses from lagging.
     - peak_delay (delay_ns, false_trips, dcm_overshoot_ma) at every corner and load_2ma (peak_ma), with project rows. Met in the block bench at every corner: delay 19.3 to 23.1 ns, no false trip, DCM overshoot 7.1 to 18.2 mA. At 2 mA the inductor peaks at 91.4 to 102.1 mA (row 70 to 109 mA). At the crossings the comparator trips at idle at ff, 85 C, wcs and overshoots by 23.8 mA at ss, 85 C, 3.3 V (Corner crossings, pending).
   * - R14
     - load_30ma wrote 61 500 time points in 30 us, held near 1 ns by the undamped sw ring, and a longer maximum step or reltol=1e-3 stopped with timestep too small.
     - Serious
     - A damping switch (100/0.45 um NMOS and about 200 ohm of rppd) joins sw to vout while both switches are off. The stops came from regenerative comparator edges reached on long steps, so the converter decks use a 2 ns maximum step, checked against 1 ns (Design failures, converter benches).
     - Every converter bench, time points and run seconds in the README. The damping holds sw at vout between pulses. Looser tolerances stop the converter at regenerative edges, so the cost came down through shorter loop and load windows (Attempts at the sign-off budget). The CI of commit 4f2835c took 40 min 0 s and 271 CPU minutes with other runs sharing the cores, over 30 minutes and 200 CPU minutes. Open (pending).
   * - R15
     - The loop-gain bench sat outside CI, and the type-II values gave an estimated 44 to 49 degrees at 50 mA.
     - Serious
     - loop_gain (50 mA, tones at 40 to 160 kHz, 25 us window) runs at every corner and loop_gain_5ma (10 to 40 kHz, 100 us) at tt. The repaired threshold has about a fifth of the old modulator gain, so the network is retuned to a midband gain of 30 (15 kOhm divider units, Rz 1.8 MOhm, Cz 6.8 pF, Cp 0.22 pF) instead of the review's 1.8 MOhm, 28 pF and 0.3 pF over 300 kOhm, which would cross near 13 kHz.
     - loop_gain (phase_margin_deg, tones on a 62.5 kHz grid, 16 us window) at every corner and loop_gain_5ma (25 kHz grid, 40 us) at tt, the other corners by make long. The amplifier is an OTA driving Rz (1.3 MOhm) and Cz (8.7 pF) to ground. Met in the sign-off run: 56.2 to 76.9 degrees at 50 mA, 63.8 degrees at 5 mA and tt, and 52.0 to 62.1 degrees at 5 mA at the other corners by make long (Attempts at the phase margin at 50 mA).
   * - R16
     - The foldback sink stole current from the spill mirror's input, so the peak threshold rose while vout was low (an estimated 380 mA first pulse).
     - Serious
     - The foldback current is returned into the charging node only, and the spill output is cut while more than half of the foldback current flows.
     - startup_en (startup_vout_us, peak_il_ma) by make long. With the cells of commit 4f2835c, tt gave 95.0 us and a 418.0 mA peak against the 300 mA row, ss_cold 133.5 us and 242.2 mA and ss_hot 135.3 us and 191.8 mA. ff_hot had not finished. Open (pending).
   * - R17
     - The floor followed the beta-multiplier current, an estimated 62 mA at ss_cold and 107 mA at ff_hot.
     - Serious
     - The floor reference is a gate-source voltage over rppd, copied forty times, and the block benches take their bias from the bias cell.
     - vco_peak (floor_ma) and bias_startup (ib_ua), with project rows at every corner. Met at every corner: floor 77.1 to 93.6 mA, bias current 1.56 to 2.77 uA. The floor misses at the ss, -20 C, bcs crossing (98.5 mA), because it follows the passive corner (pending).
   * - R18
     - The zero-current comparator's 4/1 um inputs had about 12 mV of offset at 3 sigma against a 5.6 mV signal.
     - Serious
     - A 96/2 um input pair and reference with cascodes and 6/6 um mirrors, the input and reference branches kept on and cmp precharged to the trip level.
     - zcd_trip (trip_ma, delay_ns) at every corner and zcd_trip_match (30 samples). The cell is now cascoded, with a 60 uA second stage that runs only while the replica is closed and no positive feedback. Met: trip -7.0 to 5.2 mA, delay 16.0 to 18.9 ns, -9.3 to 11.3 mA at 3 sigma, and both rows at every crossing. The narrow-replica fault is caught.
   * - R19
     - The 10 fF solver shunt on every node added to the cells' own estimates and moved the blanking at ss_hot from 58.7 to 64.7 ns.
     - Minor
     - Every net has one estimate in its cell. The shunt stays as the solver's, with its written reason, because the converter transients stop without it or with 3 fF. The blanking delay is a 225 um rppd into the gate of a 10/12 um hv NMOS, read by a near-balanced inverter.
     - pwm_logic (blank_ns) at every corner, with the shunt. The blanking capacitor is now hv NMOS gate oxide, precharged to avin and discharged through rppd, so the passive corner moves only the resistor. Met: 44.8 to 53.9 ns at the corners and 44.8 to 54.3 ns at the crossings.
   * - R20
     - sw fell to -1.75 V at each high-side turn-off with no pin inductance on the board, and the gates already sat at the 3.3 V limit at 3.3 V.
     - Serious
     - 1 nH in each of pvin, pgnd and sw on the board. The converter benches print the largest gate voltage of the switches and of the devices on sw (pass gates, replica, damping switch). The high side turns off through a quarter of its old pull-up.
     - load_50ma, load_2ma and the model bench's transistor run at 30 mA (gate_max_v), project rows at 3.3 V. 3.01 to 3.23 V at tt, ss_cold and ss_hot, and 3.56 to 3.57 V at ff_hot, where every pair that swings the full 3.3 V supply reaches it in steady state. Open (pending).
   * - R21
     - With en tied to avin the latches were never reset while the supply rose.
     - Serious
     - The bias cell has a ready output that holds the PWM latches reset until the bias current is near its value and the supply high enough.
     - bias_startup (ready_us, ready_early), fast and slow ramps with en tied to the supply. Met at every corner: ready rises 1.8 to 3.3 us after the fast ramp and the enable edge and 11.1 to 32.8 us into the 100 us ramp, never before the bias outputs are within 10 %.
   * - R22
     - iq_ua counted only avin, not what the peak comparator draws from pvin and sw.
     - Minor
     - The controller current is the larger of what avin supplies and what returns through agnd.
     - load_2ma and the model bench's transistor run at 30 mA (iq_ua). Met: 78.1 uA at 2 mA and tt (row 130 uA). The zero-current comparator's faster stage added about 9 uA.
   * - R23
     - A stray log file at the root, stray characters after three status cells here, no title line in ea_offset, and no ss_cold column in the README.
     - Minor
     - All removed or added.
     - Met.
   * - R24
     - Every deck started VE from one guessed value, and the output drifted by 25 mV over a 45 us window.
     - Serious
     - Each deck starts VE from the value that its load settles to at the corner, chosen by alterparam from the supply and temperature, and prints the drift of the cycle-averaged output across its window.
     - load_2ma, load_50ma and the model bench's transistor run at 30 mA (drift_mv), project rows of 3.6 mV. Met at every corner with windows from 10, 4 and 3 us: drift -0.5 to 0.1 mV at 2 mA, -0.7 to 0.5 mV at 30 mA, -0.5 to 0.0 mV at 50 mA.

Review of the corner runs
-------------------------

The netlists and the sign-off run of the corners issue were read again for cases that lie outside the loads that the rows run at (R25 to R33). The status is that of the sign-off run named in the README results, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R25
     - The peak threshold had no designed maximum. It was the floor plus three times the VE-to-current stage's excess over the clamp, so it stopped wherever VE ran out: about 154 mA at 2.2 V and ss_hot, where ccm_100ma sagged to 1.1586 V, and about 400 mA at 3.0 V and tt.
     - Serious
     - The spill is limited by a current built as the floor reference is (a gate-source voltage over rppd, seventeen units), so limit and floor track over the corners, and the VE-to-current K is doubled so that the limit is reached below VE's top at ss_hot.
     - vco_peak (peak_limit_ma, row 200 to 300 mA) at every corner, ccm_100ma (ccm_vout, ccm_peak_spread, window_drift_100ma, gate_voltage_ccm) at tt and ss_hot in CI. Met: peak_limit_ma 212.1 to 265.1 mA over the corners, and ccm_100ma at 2.2 V gives 1.1997 V at tt and 1.1993 V at ss_hot.
   * - R26
     - While the foldback held the threshold at its floor, vout lagged the soft start and VE integrated to its rail, so the whole spill arrived in one step when the spill cut closed: 418 mA at tt against the 300 mA start-up row.
     - Serious
     - While the spill is cut, ve is held at a replica of the VE-to-current device at the clamp current, and the soft-start capacitor is tied to the divided output, so the amplifier leaves the hold balanced and the threshold rises with the soft start. The limit of R25 stands behind it.
     - startup_en (startup_regulation, startup_peak_current) at every corner by make long, and vco_peak (peak_limit_ma) in CI. Open after three attempts (Attempts at the start-up peak current, Long runs). With the cells of the sign-off run the peak is 121 to 289 mA, but the output is still at 0.49 to 0.87 V at 150 us, so startup_regulation misses at every corner (pending).
   * - R27
     - The VCO's minimum current ran whatever VE did, about 16 kHz with pulses of about 16.5 nC at tt, so the converter delivered at least 0.26 mA and vout rose at 0.1 mA.
     - Serious
     - The minimum current passes only while vout is below the foldback level, so a VE at its bottom stops the VCO.
     - vco_peak (idle_edges, VE at 0 V and vout at 1.2 V for 120 us, row 0) at every corner. Met: no clock edge at any corner.
   * - R28
     - The loop-gain tones sat on 1 to 4 times a base frequency, so every second-order product of two tones fell on a tone.
     - Minor
     - The tones sit on odd multiples of a base (62.5 kHz at 50 mA, 20 kHz at 5 mA) in windows of whole base periods, so products fall on even multiples, and the loop measure refuses a tone set that a product lands on.
     - loop_gain at every corner and loop_gain_5ma at tt, with the half-amplitude runs in Long runs. Met at 50 mA, 64.8 to 69.7 degrees over the corners. The 5 mA figure (74.9 degrees at tt) moves with the tone amplitude and is an estimate (pending).
   * - R29
     - Only load_50ma was held to the gate-voltage row, while load_2ma and load_30ma printed the same figure.
     - Minor
     - Every converter load has the row, the measure names the pair and the time that set the figure, and gp to pgnd is among the pairs.
     - gate_voltage, gate_voltage_2ma, gate_voltage_30ma (on the model bench's transistor run) and gate_voltage_ccm. Met at tt, ss_cold and ss_hot. 3.56 to 3.57 V at ff_hot at every load, open (pending).
   * - R30
     - The sign-off took 272 CPU minutes, which a 2-core machine can't finish within CI's 120 minutes, and the pins were lossless inductors.
     - Serious
     - Each pin is a gold bond wire with its DC resistance and skin-effect sections, the load step starts at 9.5 us and its record ends 24 us after the step, and the bench cost is recorded in the README.
     - The CI run in the README and Attempts at the sign-off budget. Open (pending). The bond wires added 1 to 3 % of time points, because the pvin ring already died within 4 ns. With the model bench the CI run of commit 5e3f111 took 58 min 26 s and 383 CPU minutes, that of commit 8846b06, on the same cells and a slower machine, 94 min 57 s and 636 CPU minutes, and that of commit 05abe64, with the power core's TopMetal2 redrawn, 73 min 58 s and 488 CPU minutes. Every 30 mA row now reads the model bench's transistor run and load_30ma has left the sign-off (9 % fewer time points): the CI run of commit 8838f0e took 49 min 51 s and 306 CPU minutes, most of the fall from a time point costing about a quarter less in that session, and that of commit 4817809, with nearly the same time points, 44 min 29 s and 279 CPU minutes.
   * - R31
     - The extracted core was simulated with pre_layout=0 and the schematic core with pre_layout=1, so the two views differed in device capacitance as well as in wiring, and the README did not say which view signs off.
     - Minor
     - The sign-off keeps pre_layout=0 on the extracted netlist, because the extraction carries the capacitance that pre_layout=1 estimates. load_30ma was run once each way at tt (README).
     - With pre_layout=1 on the extracted netlist the efficiency is 72.34 % against 92.44 %, because the driver releases the low side while the high side is still on. Open as driver_overlap_margin (pending).
   * - R32
     - Several status cells named rows as open that the sign-off run showed met, the README kept a gate figure of an earlier circuit, and blanking and comparator delay were measured from different edges.
     - Minor
     - Status cells refreshed from the sign-off run, the old figure removed, and the driver's delay from hs_on to gp (2.9 to 4.7 ns over the corners, 41.6 to 50.5 ns of blanking left after gp falls) stated in the peak_delay row.
     - This table and the README. Met.
   * - R33
     - make sim stopped on a fresh clone, because the extracted core and the Python packages came only from other targets.
     - Minor
     - make sim and make test build the layout and build/venv themselves, and the benches' post steps use that interpreter.
     - .ci/run calls make test on a clean clone. Met.
   * - D1
     - The port tables gave avin's current as the quiescent current, but peak_comp's input stage also draws from pvin.
     - Minor
     - avin described as a supply; the iq_controller figure marked as the avin pin alone.
     - README and datasheet. Met.
   * - D2
     - The TopMetal2 stripes of the power core were 6.27 um wide and 2.2 um apart, against 5 um beside a line wider than 5 um (TM2.bR), and the sign-off's drc did not report it.
     - Minor
     - Nineteen stripes 4.67 um wide and 2.0 um apart.
     - layout/tm2_wide_space.drc in make layout, without shielding, finds no pair. Met; the tool gap stays in pending (tm2_wide_space).
   * - D3
     - The model testbench did not build with Debian's Verilator 5.032, which .ci/run installs where the image has none, so the model bench would fail at every corner there.
     - Minor
     - The testbench ends its wait with disable fork in place of a named disable, and the build drops --no-sched-zero-delay.
     - tests/test_model.py with Debian's Icarus 12 and Verilator 5.032 first on the path: 9 passed, and the figures of both simulators agree. Met.
