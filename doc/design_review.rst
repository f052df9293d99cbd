Design review
=============

The plan was reviewed by reading and hand calculation before any circuit existed, and a second reading of the plan and the specification added three cases (S1 to S3). Each row gives the failing case, its severity, the fix that is now in the circuit, and the run that covers it. The status is that of the runs named in the README results, on the schematic at the typical corner unless said otherwise.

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
     - loop_gain at 5 mA (phase_margin_5ma_deg) and load_2ma (period_spread_pct), both with project rows. Open: neither figure is measured yet (see the pending list).
   * - R2
     - The slope ramp from the VCO pulls the threshold below the floor near the clamp, and the gain below the clamp collapses.
     - Serious
     - The threshold is 10 x (floor + max(0, spill - slope)), built as a current rectifier, so it never falls below the floor.
     - vco_peak (floor_ma, slope_a_per_us) at every corner. Floor 80 to 82 mA in the block bench at every corner, slope 0.16 to 0.19 A/us.
   * - R3
     - The floor and the clamp onset come from references that do not track, which opens a dead band or doubles the gain at the handover.
     - Serious
     - One VE-to-current stage feeds the ramp, and the current above the clamp spills 1:1 into the threshold branch, so the handover happens at one VE.
     - vco_peak (handover_ve, gain_ratio) at every corner. Handover at VE of 1.23 to 1.36 V. The gain ratio is 4.0 to 5.3 against the project limit of 0.5 to 2, open.
   * - R4
     - An rppd and cap_cmim clamp spans 0.83 to 1.23 of nominal, more than the 15 % window.
     - Serious
     - The ramp capacitor is a PMOS gate in inversion, its current and trip level set by one bias current through rppd, so the clamp follows R x Cox.
     - vco_peak (fclamp_mhz) at every corner, the crossings in the attempt record, and load_50ma (fsw_mhz). Block clamp 1.77 to 2.06 MHz at the corners in the sign-off run and 1.74 to 2.27 MHz at the crossings (attempt 1). In the converter 1.94 MHz at tt, 1.80 at ss_cold, 1.79 at ss_hot and 0.67 at ff_hot, where the late peak trip keeps the VCO below its clamp. Open.
   * - R5
     - One clock pulse both sets and clears a reset-dominant latch, and a gate race decides each cycle.
     - Serious
     - The VCO reset pulse (clk) clears the latch, and a separate 5 to 10 ns set pulse is taken from its falling edge.
     - pwm_logic bench (failures, every order of events) at every corner, and the set-dominant latch fault. No failures at any corner. The planted set-dominant latch gives failures.
   * - R6
     - An inductor initial current needs uic, which starts every other node at 0 V.
     - Serious
     - Every converter bench starts from the DC operating point with .ic on vout, VE, the ramp and the two latches (the state at the start of a DCM period), without uic. The inductor starts at zero current.
     - Every converter bench. A transient fallback is flagged by signoff. Every converter bench starts from its operating point. Some runs stop later with timestep too small, listed as pending.
   * - R7
     - At the floor the sense signal is about 32 mV, so comparator offset and metal resistance in the sense path decide the trip current.
     - Serious
     - Common-gate comparator inputs of 40/4 um (about 2.4 mV at 3 sigma from the kit coefficients). Kelvin taps and the layout resistance estimate wait for the layout.
     - sense_match (30 samples). The trip-current mismatch row and the layout report are not built yet (pending).
   * - R8
     - One 150 us converter transient may take 9 minutes, and CI may miss 30 minutes.
     - Serious
     - Loaded benches start from their steady state and run 30 to 40 us. The CPU time of each bench is recorded in the README.
     - The CI log. Converter runs take 6 to 11 minutes at tt and about four times that at ss_cold. The loop-gain bench is outside CI.
   * - R9
     - The gate-charge and body-diode lines of the loss budget were too low.
     - Minor
     - Switches of 12 mm (PMOS) and 6 mm (NMOS), about 106 pC of gate charge at 3 V, drivers sized for it, non-overlap of 3 to 8 ns.
     - load_30ma (efficiency_pct, diode_ns). Efficiency 93.5 % at tt, 92.1 % at ss_cold, 91.9 % at ss_hot and 93.0 % at ff_hot.
   * - R10
     - A 3.4 to 5.5 MOhm zero resistor loses up to 26 degrees to its own capacitance.
     - Minor
     - Amplifier GBW of 3.4 to 5.5 MHz, zero resistor of 3.6 MOhm with its capacitance counted in the amplifier's own phase margin (72 to 77 degrees).
     - loop_gain at 50 mA. Open: neither figure is measured yet (see the pending list).0
   * - R11
     - A fixed zero-current offset does not track Rn and leaves long body-diode conduction at tt.
     - Minor
     - The offset is the comparator's bias current through a replica of the low-side switch, gated by ls_on.
     - load_30ma (diode_ns, efficiency_pct). Open: neither figure is measured yet (see the pending list).1
   * - R12
     - Start-up from enable with VE at its rail ratchets the inductor current while vout is low.
     - Minor
     - Soft start of the effective reference (about 100 us) and frequency foldback while vout is below about 0.35 V.
     - startup_en (startup_vout_us, peak_il_ma). Open: neither figure is measured yet (see the pending list).2
   * - S1
     - No transistor run enabled the converter from 0 V with the cell steady, so an IP that never starts could pass.
     - Serious
     - The bias start-up is reset by en, so every rising en restarts it. The VCO has a vout port, a minimum frequency near 16 kHz and foldback.
     - bias_startup (third case, en rising with the supply steady) and startup_en at every corner. Bias restarts from en in under 0.7 us at every corner. The converter start-up row is at tt in CI.
   * - S2
     - CCM is never run on transistors, and the planned 0.1 A/us slope has almost no margin at 100 mA, 2.2 V and ss_hot.
     - Serious
     - Slope compensation raised to about 0.19 A/us at tt (0.16 at ss_hot).
     - ccm_100ma at 2.2 V (ccm_vout, ccm_peak_spread) at every corner. The slope is not yet a model parameter, because the model is not built. ccm_100ma at tt and 2.2 V: 1.190 V and 1.4 % peak spread (met). Other corners by make long, not run.
   * - S3
     - Pulse bunching in SFM meets every locked row at 2 mA.
     - Serious
     - Binding project rows on period_spread_pct at 2 mA and on the 5 mA phase margin.
     - load_2ma and loop_gain at every corner. Rows in place. Neither figure is measured yet.
