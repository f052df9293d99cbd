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

load_step keeps its 41 us, because the step must come after three SFM cycles (only three edges fall before 11 us at ss_cold) and the record must hold the 30 us that the recovery row allows.
