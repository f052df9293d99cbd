# Attempts at the sign-off budget (ci_budget)

The whole sign-off must take at most 30 minutes on 8 cores and 200 CPU minutes. The `.ci/run` of the circuit before this round took 33 min 51 s and 226 CPU minutes. The converter benches hold about 90 % of it, and in them each time point costs 7 to 8 ms of CPU, almost all of it in the evaluation of the PSP devices (about 1.6 ms a Newton iteration for the whole converter, about 3 iterations a point). At 30 mA a 515 ns cycle holds about 2000 points, and about 1700 of them sit in three bursts of 10 to 40 ps steps: the high-side turn-on (600 points in 12 ns), the turn-off (645 in 19 ns) and the zero-current trip (280 in 7 ns).

## Solver tolerances

Every run below is load_30ma at tt on the schematic with the extracted power core, from a copy of the sign-off netlist or through `signoff sim` with a scratch configuration. Tolerance changes were tried first, because a looser truncation error gives fewer points at every edge.

| Attempt | Change from the sign-off options | Result |
|---|---|---|
| 1 | reltol 1e-3 | timestep too small at node bat, 1.05 us (load_step at tt: 1.31 us); 1173 points in that 1.05 us, against about 4000 a microsecond with 1e-4 |
| 2 | reltol 3e-4 | timestep too small at bat, 1.19 us |
| 3 | reltol 1e-3, trapezoidal integration | timestep too small at node cinb, 1.20 us |
| 4 | reltol 1e-3, maximum step 1 ns | timestep too small at bat, 1.57 us |
| 5 | chgtol 1e-13 in the deck | 35 % fewer points and 28 % fewer iterations in the first 1.2 us, then timestep too small at bat, 0.54 us |
| 6 | as 5, with the pvin current probe moved from bat to the die side of the pin inductance | timestep too small at bat, 1.05 us |
| 7 | chgtol 3e-13 | timestep too small at bat, 1.19 us |
| 8 | trtol 10 | 11 % fewer points in the first 1.2 us |
| 9 | abstol 1e-9, or the voltage-based truncation test (newtrunc) | no change in points |

We saved every node of the failing runs. Each stop follows a 2 ns step that lands on a regenerative edge: the reset of the VCO latch in attempts 1 and 2, the output stage of the peak comparator in attempt 7. Newton fails there, the step is cut by eight at each retry, and once it is below a picosecond the 10 uF input capacitor's conductance (C over the step) swamps the matrix, so bat is always the node that is named. The tight reltol of 1e-4 keeps the steps small ahead of every such edge, which is where the points go. A looser tolerance would need every latch and comparator of the controller to survive a 2 ns step, and we did not find a cell change that does it in this round. The sign-off options stay as they were.

## Deck windows

The cost came down instead through the windows of the decks, with every corner and row kept.

| Bench | Before | After | Reason the shorter run holds |
|---|---|---|---|
| loop_gain | tones 50, 100, 150, 200 kHz, 22 us | tones 62.5, 125, 187.5, 250 kHz, 18 us | the crossover lies at 75 to 130 kHz over the corners, so the lowest tone still sits below it and 16 us hold whole periods |
| loop_gain_5ma | tones 20 to 80 kHz, 55 us | tones 25 to 100 kHz, 45 us | the crossover at tt is 36 kHz, above the 25 kHz tone |
| load_30ma | window 6 to 16 us | window 4 to 14 us | started from its settled VE, the cycle-averaged output is within 1 mV of its final value after 4 us at every corner |
| load_50ma | window 6 to 14 us | window 4 to 12 us | as load_30ma |
| vco_clamp_match | VE step at 3 us, 5.4 us | VE step at 1.5 us, 4 us | the bias settles within 0.8 us at every corner and crossing |

load_step kept its 41 us in that round, because the step must come after three SFM cycles (only three edges fall before 11 us at ss_cold) and the record must hold the 30 us that the recovery row allows.

## Package pins

The lossless 1 nH pins were replaced by a bond wire model (`benches/board.inc`). Each of pvin, pgnd and sw is one gold wire of 25 um diameter and 1.13 mm, which keeps the 1 nH of partial inductance. The wire has 57 mOhm at 27 C (48 mOhm at -20 C, 68 mOhm at 85 C), and two R-L sections across its 51 pH of inner inductance follow the skin-effect resistance of a round wire within 4 % from 0.1 to 5 GHz.

| Frequency | Skin depth in gold | Wire (Bessel) | Model |
|---|---|---|---|
| 100 MHz | 7.9 um | 64 mOhm | 64 mOhm |
| 1 GHz | 2.5 um | 158 mOhm | 155 mOhm |
| 2 GHz | 1.8 um | 216 mOhm | 209 mOhm |
| 5 GHz | 1.1 um | 333 mOhm | 347 mOhm |

pvin and pgnd ring at about 2 GHz against the 3 pF or so of the die between them. There the loop of two wires has about 0.42 ohm against a characteristic impedance near 25 ohm, a Q of about 60.

The figures below are from load_30ma, `signoff sim signoff/appvane.toml load_30ma`, with the schematic cells and the extracted power core. The lossless runs shared the 8 cores with eight other simulations, the bond wire runs with six to seven, so their CPU seconds are not comparable and the time points are the measure.

| Corner | Pins | Commit | Run folder | Time points | CPU (s) | efficiency_pct | gate_max_v (V) |
|---|---|---|---|---|---|---|---|
| tt | lossless 1 nH | e857dcf | runs_board/l30_tt_lossless | 53 451 | about 662 | 92.440 | 3.2285 |
| tt | bond wire | 9057091 | runs_board/l30_tt_bond | 53 985 | 542 | 91.914 | 3.2143 |
| ff_hot | lossless 1 nH | e857dcf | runs_board/l30_ff_lossless | 56 024 | about 690 | 89.800 | 3.5812 |
| ff_hot | bond wire | 9057091 | runs_board/l30_ff_bond | 57 703 | 580 | 89.252 | 3.5586 |

The bond wires add 1.0 % of time points at tt and 3.0 % at ff_hot. The pvin-to-pgnd ring after the high-side turn-on dies within about 4 ns (8 periods at 2.0 GHz) even with the lossless pins, and a cycle holds as many steps under 100 ps (1615 lossless, 1633 with the wires, at tt). The points go to the switching edges themselves, which a physical pin does not shorten. The 25 % of the earlier trial came from 10 ohm across each pin, which is 6.1 ohm in series at 2 GHz, about 30 times the wire's loss.

The efficiency falls by 0.53 points at tt and by 0.55 at ff_hot. The wires' DC resistance, applied to the RMS currents of the lossless runs (45.3 mA in sw, 29.9 mA in pvin and 34.1 mA in pgnd at tt), dissipates 0.234 mW at tt and 0.272 mW at ff_hot, which predicts 0.55 and 0.61 points, so the DC resistance accounts for the whole change. The largest gate voltage falls by 0.014 V at tt and 0.023 V at ff_hot.

With the wire resistance in the supply path, the operating point of load_step at tt failed: gmin and source stepping failed, and the transient operating point stopped with NaN at bat. The board now holds the die's pvin and pgnd at the cell voltage and ground while the operating point is solved, as the lossless pins did, and releases them for the transient. The runs in the table above converged without that hold. With it, each of the seven converter decks, cut to 30 ns, converges at tt, ss_cold, ss_hot and ff_hot (ccm_100ma at 2.2 V) with no gmin or source stepping failure (commit 2a20bb2, runs_board/opfinal and runs_board/opfinal_ccm).

## Load step

The step now starts at 9.5 us and the run ends at 39.5 us. measure/step.py needs three turn-on edges between 1 us and the step for its pre-step level. Scout runs of the first 10 to 12 us put the third edge at 8.2 us at ss_cold (1.9, 5.0 and 8.2 us), at 7.5 us at ss_hot and at 4.9 us at ff_hot, so the step keeps 1.3 us, about 40 % of a period, at the slowest corner. The 30 us after the step are kept.

| Corner | Deck | Commit | Run folder | Undershoot (mV) | Recovery (us) | Time points | CPU (s) |
|---|---|---|---|---|---|---|---|
| ss_cold | 41 us, step at 11 us | 2c7de6e, scratch copy of the deck before it | runs_board/step_old_ss_cold | 20.378 | 13.398 | 113 170 | 1041 |
| ss_cold | 39.5 us, step at 9.5 us | 2c7de6e | runs_board/step_new_ss_cold | 20.417 | 13.301 | 111 884 | 1011 |
| tt | 41 us, step at 11 us, lossless pins | 4f2835c | sign-off run in the README | 20.9 | 12.4 | 127 989 | 1396 (run seconds) |
| tt | 39.5 us, step at 9.5 us | 2a20bb2 | runs_board/step_new_tt | 20.671 | 12.457 | 126 010 | 1185 |

Both decks at ss_cold ran with the bond wire pins. The old deck was not run at tt with them, so the tt row before the change is that of the sign-off run, with the lossless pins. At tt the new deck still has four edges before the step (1.3, 3.4, 5.8 and 8.5 us). The SFM part of the run is cheap, about 500 points a microsecond between pulses and 1500 to 2400 a pulse, so taking 1.5 us off before the step saves only about 1 % of the points.

## Converter benches at tt

Every converter bench was run once at tt with the bond wire pins and the new load_step, through `signoff sim signoff/appvane.toml BENCH --corner tt`, on the schematic cells with the extracted power core. The CPU seconds are those of the ngspice process, which shared the 8 cores with four to seven other simulations.

| Bench | Commit | Run folder | Time points | CPU (s) | Sign-off run of 4f2835c | Points against it | Figure |
|---|---|---|---|---|---|---|---|
| load_2ma | 2a20bb2 | runs_board/t4_load_2ma | 44 935 | 297 | 44 448, 279 s | +1.1 % | fsw 121.06 kHz, period spread 5.88 % |
| load_30ma | 9057091 | runs_board/l30_tt_bond | 53 985 | 542 | 53 451, 515 s | +1.0 % | efficiency 91.914 % |
| load_50ma | 2a20bb2 | runs_board/t4_load_50ma | 47 186 | 436 | 46 647, 461 s | +1.2 % | gate 3.2357 V |
| load_step | 2a20bb2 | runs_board/step_new_tt | 126 010 | 1185 | 127 989, 1396 s | -1.5 % | undershoot 20.671 mV |
| loop_gain | 2a20bb2 | runs_board/t4_loop_gain | 70 700 | 609 | 69 935, 804 s | +1.1 % | phase margin 55.91 deg |
| loop_gain_5ma | 2a20bb2 | runs_board/t4_loop_gain_5ma | 47 767 | 328 | 47 186, 401 s | +1.2 % | phase margin 63.82 deg |
| ccm_100ma, 2.2 V | 2a20bb2 | runs_board/t4_ccm_100ma | 39 047 | 384 | 39 666, 432 s | -1.6 % | peak spread 0.84 % |

The load_30ma run is that of the pin table, before the operating-point hold, which adds about 200 points at the start of a run.

We estimate the whole sign-off from the README table. Each converter bench's run seconds at every corner are scaled by its ratio of time points at tt, the other benches and the mismatch benches are kept, and the 5.8 minutes of the 271-minute run that the table does not hold (faults, power core, tests and layout) are added. That gives about 271 CPU minutes, against 271 for the sign-off run of 4f2835c. ccm_100ma at a second corner adds about 7 minutes, for about 278, and the longer vco_peak is not included, because its new length is not known to us. The aim is 190 CPU minutes, so these changes do not reach it. On 2 cores the same work would take about 140 minutes, over the 120 of CI.

We also looked at the settling of the other decks. load_2ma keeps its 10 us. Measured on its tt waveform cut to 54 us, a window from 4 us would take in the first SFM periods, which grow from 5.0 to 8.5 us, and the period spread would read 12.8 % against 5.9 %.

## Sign-off run of this round

The `.ci/run` of commit f78365e, on a clean clone with an empty HOME, exited 0 after 63 min 51 s and 307 CPU minutes. Four 150 us start-up runs of `make long` shared the 8 cores for all of it, so twelve simulations ran on eight cores, and the CPU minutes are inflated by the sharing as well as the wall time. The time points are the fairer measure: 2.34 million against 2.12 million in the run of commit 4f2835c.

| Change in this round | Time points |
|---|---|
| load_step starts the step at 9.5 us and ends 24 us after it, with the output held in band for the last 4 us | 102 641 at tt against 127 989 (-20 %) |
| ccm_100ma also at ss_hot, for the spill limit | +36 016 |
| vco_peak counts idle clock edges over 120 us, in the bench and in the floor fault's rerun | about +9 000 a run, eight runs |
| loop_gain_5ma holds five periods of its 20 kHz base | 59 653 at tt against 47 186 |
| bond-wire pins in every converter deck | +1 to +3 % a run |

The load-step record ends 24 us after the step because every corner recovered within 14.6 us in the runs of this round; a recovery beyond 20 us reads as a miss, which is stricter than the row's 30 us.

## Sign-off run with the model bench

The `.ci/run` of commit 5e3f111, on a clean clone with an empty HOME and an otherwise idle machine after its first two minutes, exited 0 after 58 min 26 s and 383 CPU minutes. The model bench ran at every corner and again at tt for the quiescent-mirror fault.

| Part of the model bench at tt | Cost |
|---|---|
| Characterisation, seven decks | 145.5 CPU seconds, 45 826 time points (foldback 56.6 s, vco_table 28.2 s, timing 27.6 s, supply 25.1 s) |
| Model in Icarus and Verilator, build and runs | Verilator build 14.8 s and Icarus bench run 4.0 s, timed alone on a hand-written parameter set; the Verilator run takes well under a second |
| Transistors at 30 mA, 9 us from the steady state | about 38 000 time points |
| Whole bench, run seconds with eight simulations on eight cores | 592 s |

The transistor run at 30 mA is 9 us long against load_30ma's 14 us, and its efficiency came within 0.001 point of load_30ma's at tt (91.8592 against 91.8601 %), so its window is not the lever. The lever named in the design review, the model bench taking over load_30ma's run, is closed by the locked rows: regulates, regulates_typical and efficiency_30ma name load_30ma's figures, and benches share no results. The lock has since moved those three rows to the model bench's transistor run, so the lever is open once drift_30ma, gate_voltage_30ma and the zcd_comp and driver cells are judged on that run too. The remaining levers are in the circuits and decks: the 1 nH pins still ring at every edge, and the foldback deck reads its 0 V level over 25 us.

## Sign-off run with the 30 mA rows on the model bench

The `.ci/run` of commit 8846b06, on a clean clone with an empty HOME and an otherwise idle 8-core machine, exited 0 after 94 min 57 s and 636 CPU minutes (`/usr/bin/time` over the whole run). Its cells, benches and model are those of commit 5e3f111; only the locked limits changed, so that regulates, regulates_typical and efficiency_30ma read the model bench's transistor run, while load_30ma still runs for drift_30ma, gate_voltage_30ma and the zcd_comp and driver cells. No bench was removed, so the work is the same as in the run of 5e3f111, and the machine was slower: load_30ma at tt wrote 54 113 time points in 1220 s against 54 090 in 774 s, and the characterisation decks recorded 255.6 CPU seconds at tt against 145.5. The README gives each bench's time points and run seconds from this run. Its model row counts the rows in the bench's runs.txt plus those of the transistor run (64 385 at tt); the 83 801 of the run of 5e3f111 and the 45 826 characterisation points above were counted another way, which we did not reproduce, so the two model rows are not comparable.

## Sign-off run with the power core's TopMetal2 redrawn

The `.ci/run` of commit 05abe64, on a clean clone with an empty HOME and an otherwise idle 8-core machine, exited 0 after 73 min 58 s and 488 CPU minutes (`/usr/bin/time` over the whole run). Against the run of 8846b06 only the power core's TopMetal2 stripes changed (42 fF more on sw in the extraction), and every bench wrote nearly the same time points (load_30ma at tt: 54 156 against 54 113; the model bench 64 391 against 64 385 at tt, counted the same way). Each time point took less time in this session: load_30ma at tt ran 942 s against 1220 s, and the characterisation decks recorded 177.0 CPU seconds at tt against 255.6. Nothing in the work came down, so the miss stands as before; the cost of a time point moved by about a quarter between the two sessions, so a budget judged by CPU minutes needs margin for that too. The `.ci/run` of commit cce514b, whose only change is a renamed constant in the layout script (identical GDS), gave the same figures to the last digit and took 79 min 56 s and 527 CPU minutes, 8 % more than the run before it on the same work.

## load_30ma out of the sign-off

Once the locked rows at 30 mA read the model bench's transistor run, load_30ma's own 14 us at every corner served only window_drift_30ma, gate_voltage_30ma and the cell entries of zcd_comp and driver. The model bench now prints the transistor run's drift, gate stress and body-diode time, and the two project rows read them (window from 3 to 9 us, 11 cycles near the clamp, against 4 to 14 us). zcd_comp is judged by its trip bench and the driver by the model bench. load_30ma stays in `benches/long.toml` for `make sim`'s plot, and no row reads it.

The `.ci/run` of commit 8838f0e, on a clean clone with an empty HOME and an otherwise idle 8-core machine, exited 0 after 49 min 51 s and 306 CPU minutes (`/usr/bin/time` over the whole run). Every other bench wrote the same time points as in the run of commit 05abe64, and every figure of values.csv but the two moved rows is the same to the last digit.

| Figure | Run of 05abe64 | Run of 8838f0e |
|---|---|---|
| Time points in the rows | 2.36 million | 2.15 million |
| Time points in the faults | 0.29 million | 0.29 million |
| load_step at tt | 102 665 points, 1631 s | 102 665 points, 1219 s |
| loop_gain at tt | 69 989 points, 1163 s | 69 989 points, 817 s |
| Model bench at tt, transistor run | 623 s | 447 s |
| window_drift_30ma, tt / ss_cold / ss_hot / ff_hot (mV) | -0.14 / -0.09 / 0.20 / -0.68 (load_30ma) | 0.01 / 0.26 / 0.51 / -0.71 (model bench) |
| gate_voltage_30ma, tt / ss_cold / ss_hot / ff_hot (V) | 3.214 / 3.016 / 3.040 / 3.559 (load_30ma) | 3.215 / 3.016 / 3.044 / 3.559 (model bench) |
| Whole `.ci/run` | 73 min 58 s, 488 CPU minutes | 49 min 51 s, 306 CPU minutes |

The time points of the rows fell by 9 % (208 000 of load_30ma, which held 3521 of the 25 843 run seconds of the README's table in the run of 05abe64, 14 %), but a time point cost about a quarter less in this session, so about a third of the fall in CPU minutes is the work and the rest is the machine. At the cost of a time point in the run of 05abe64 it would have taken about 410 to 450 CPU minutes (306 scaled by the ratios of run seconds above, or 488 scaled by the time points). The miss stands. The converter benches hold almost all of what is left, led by load_step (384 000 points over the four corners) and loop_gain (261 000).

## One netlist for one drawing

This is no attempt at the budget, but it measured it again. The extraction now writes the power core's netlist in a fixed order, and the model's vco_table and timing decks step at most 5 ns (Design failures, power_core and model). The `.ci/run` of commit 4817809, on a clean clone with an empty HOME and an otherwise idle 8-core machine, exited 0 after 44 min 29 s and 279 CPU minutes (`/usr/bin/time` over the whole run). The rows wrote 2.16 million time points against 2.15 million in the run of commit 8838f0e, about 1 400 more in the model bench at each corner, and a time point cost about 13 % less (load_step at tt: 102 673 points in 1058 s against 102 665 in 1219 s). The work did not change, so the miss stands.
