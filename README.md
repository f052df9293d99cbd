# Appvane

Appvane is a 1.2 V synchronous buck converter IP on IHP SG13G2 for a wearable health patch. It runs from a lithium primary cell at 2.2 to 3.3 V over -20 to 85 C, with a 2.2 uH inductor (0.1 ohm DCR) and a 4.7 uF output capacitor (10 mOhm ESR) off chip. One VCO, driven by the error voltage VE, sets the switching frequency, so the controller needs no mode detector. At light load the peak-current threshold sits at its floor and the frequency rises with load (SFM). Once the VCO clamps at 2 MHz, the current above the clamp spills into the peak threshold and the converter runs in peak current-mode PWM. Every block is a hand-written SPICE subcircuit of sg13_hv MOS, rppd and cap_cmim.

## Block diagram

```
            vref (0.6 V, 10 kOhm)
              |
 vout --+--[ error_amp ]--ve--+--[ vco ]--clk, set--+--[ pwm_logic ]--hs_on, ls_on--[ driver ]--gp, gn--+
        |   OTA, Rz Cz to gnd |    square law,      |   reset-dominant        |                        |
        |   soft start        |    clamp, foldback  |   latch, blanking      blank                [ power_core ]--sw--L--+-- vout
        |                     |                     |                         |                  12 mm PMOS |           |
        |                   spill, ramp             +--rst--[ peak_comp ]--sns+------------------ 12 um sense|          Cout
        |                                                  floor + spill - slope                  6 mm NMOS  |
        |                                           zc--[ zcd_comp ]--------------- sw, pgnd ----------------+
        |                                                 replica offset
   [ bias ] -- ib_ea, ib_vco, ib_pk, ib_zc (2 uA sinks), ready, beta multiplier with start-up, en
```

## Ports

| Port | Direction | Description |
|---|---|---|
| pvin | supply | Power input of drivers and switches, 2.2 to 3.3 V |
| avin | supply | Controller supply, tied to pvin on the board |
| pgnd, agnd | ground | Power and analog grounds, one substrate |
| sw | output | Switching node to the inductor |
| vout | input | Output sense for the on-chip divider |
| vref | input | 0.6 V reference from the testbench, fed through 10 kOhm |
| en | input | Enable at avin levels; low turns every block off |

The top level `cells/buck.spice` only wires the eight leaf cells (bias, error_amp, vco, peak_comp, zcd_comp, pwm_logic, driver, power_core). Besides the ports of the plan, the vco has a vout input (foldback), a set output and a spill current output, and peak_comp takes that spill current in place of VE, so that the handover between SFM and PWM comes from one VE-to-current stage. peak_comp also takes pvin, sw and gp, because it holds its inputs near pvin while the high side is off, the bias cell has a ready output that holds the PWM latches reset until the bias is up, and the driver takes vout for the damping switch that joins sw to vout while both switches are off in DCM.

## Logic

The IP has no synthesised logic, so it has no synthesis, place-and-route or timing flow. The PWM latch, blanking and gates (pwm_logic) are hv gates drawn as transistors on the 2.2 to 3.3 V domain, because the kit's standard cells need a 1.2 V supply, and the only 1.2 V rail is the converter's own output, which is absent until the converter runs. The only SystemVerilog is the real-number model (`model/`).

## Results

Every block is simulated from its schematic except power_core, which is simulated as its extracted layout (capacitance only, pre_layout=0). The figures come from the sign-off run of `signoff/appvane.toml` by the `.ci/run` of commit 4817809, on a clean clone with an empty HOME and CI=true, which ended SIGNOFF OPEN (every miss on the pending list, 47 of 50 rows met) for the models configuration and SIGNOFF PASS for the power core. Its cells are those of the run of commit 05abe64 (the power core with nineteen 4.67 um TopMetal2 stripes, Design failures, power_core). Every row at 30 mA reads the model bench's transistor run (9 us, measured from 3 us): regulates, regulates_typical and efficiency_30ma as the locked limits name them, and window_drift_30ma and gate_voltage_30ma; load_30ma runs only for `make sim`. The extraction now writes the same netlist in every build (the same values as before in a fixed order, Design failures, power_core), and the model's vco_table and timing decks step at most 5 ns (Design failures, model). Against the run of commit 8838f0e, 121 of the 199 figures of values.csv are the same to the last digit, and the rest moved by less than the last digit that the table below gives, but for four: model_efficiency_1ma reads 78.68 % against 78.66 %, the 30-sample benches drew a sense ratio of -3.7 to 3.6 % against -3.6 to 3.8 % and a peak trip of 66.4 to 85.1 mA against 66.9 to 85.2 mA at 3 sigma (these benches see only the new extraction, which also writes the sense device before the high side now), and the shutdown current at ss_cold and ss_hot reads 0.039 against 0.036 uA. In the model bench table (Model, below) the model's own efficiencies moved by up to 0.05 points, with its VCO table now read at a 5 ns step. The datasheet (`doc/datasheet.md`, generated from the same run) gives every row with its minimum, typical and maximum. Each package pin (pvin, pgnd, sw) is a 1 nH gold bond wire with its DC resistance and skin effect (`benches/board.inc`). Rows not met are in `signoff/pending` with their figures and reasons.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| regulates_typical, vout at 30 mA, model bench's transistor run (V) | 1.164 to 1.236 | 1.2015 |  |  |  | met |
| regulates, vout at 30 mA, model bench's transistor run (V) | 1.164 to 1.236 | 1.2015 | 1.2006 | 1.2004 | 1.2029 | met |
| efficiency_30ma, model bench's transistor run (%) | 82 min | 91.86 | 92.04 | 90.54 | 89.37 | met |
| efficiency_30ma_typical, stretch, model bench's transistor run (%) | 90 min | 91.86 |  |  |  | met |
| vout_2ma (V) | 1.164 to 1.236 | 1.2020 | 1.2008 | 1.2013 | 1.2026 | met |
| ripple_2ma (mV) | 25 max | 3.85 | 3.79 | 3.72 | 3.51 | met |
| fsw_2ma (kHz) | 500 max | 123.3 | 118.4 | 117.7 | 153.9 | met |
| iq_controller at 2 mA (uA) | 130 max | 78.1 |  |  |  | met (row at tt); the avin pin alone, without peak_comp's input-stage current from pvin |
| period_spread_2ma (%) | 20 max | 1.9 | 0.6 | 0.7 | 4.6 | met |
| peak_2ma (mA) | 70 to 109 | 102.1 | 91.8 | 91.1 | 94.0 | met |
| vout_50ma (V) | 1.164 to 1.236 | 1.2013 | 1.2002 | 1.2003 | 1.2024 | met |
| ripple_50ma (mV) | 10 max | 2.60 | 2.32 | 2.34 | 3.13 | met |
| fsw_50ma (MHz) | 1.7 to 2.3 | 1.925 | 1.791 | 1.769 | 1.971 | met |
| window drift at 2, 30 and 50 mA (mV; 30 mA: model bench's transistor run) | -3.6 to 3.6 | -0.4, 0.0, -0.1 | 0.1, 0.3, -0.1 | -0.1, 0.5, 0.0 | -0.5, -0.7, -0.5 | met |
| gate voltage at 2, 30 and 50 mA (V; 30 mA: model bench's transistor run) | 3.3 max | 3.22, 3.22, 3.23 | 3.02, 3.02, 3.02 | 3.04, 3.04, 3.08 | 3.56, 3.56, 3.57 | not met at ff_hot |
| step_undershoot, 5 to 50 mA (mV) | 40 max | 17.8 | 17.4 | 22.0 | 17.4 | met |
| step_recovery (us) | 30 max, measured to 20 | 9.2 | 9.7 | 14.5 | 7.0 | met |
| loop_phase_margin at 50 mA (deg) | 45 min | 67.2 | 64.9 | 64.8 | 69.7 | met |
| loop_phase_margin_5ma (deg) | 45 min | 74.9 |  |  |  | met (row at tt), an estimate (pending) |
| ccm_vout at 100 mA and 2.2 V (V) | 1.164 to 1.236 | 1.1997 |  | 1.1993 |  | met (rows at tt and ss_hot) |
| ccm_peak_spread at 100 mA and 2.2 V (%) | 5 max | 0.37 |  | 0.17 |  | met |
| window drift and gate voltage at 100 mA and 2.2 V (mV, V) | 3.6, 3.3 max | 0.0, 3.05 |  | -0.1, 3.07 |  | met |
| bias_startup, fast ramp / slow ramp / en (us) | 20 max | 0.70 | 0.78 | 0.76 | 0.59 | met (worst of the three cases) |
| bias_current (uA) | 1.4 to 3.0 | 2.07 | 1.56 | 2.00 | 2.77 | met |
| bias_ready_early | 0 | 0 | 0 | 0 | 0 | met |
| shutdown_current at 85 C, stretch (uA) | 1 max | 0.18 | 0.039 | 0.039 | 0.48 | met |
| sense_ratio_spread, 30 samples (%) | -5 to 5 | -3.7 to 3.6 (3 sigma) | | | | met |
| ea_offset_spread, 30 samples (mV) | -10 to 10 | -4.7 to 5.5 (3 sigma) | | | | met |
| peak_trip_spread, 30 samples (mA) | 60 to 105 | 66.4 to 85.1 (3 sigma) | | | | met |
| vco_clamp_spread, 30 samples (MHz) | 1.7 to 2.3 | 1.825 to 2.061 | | | | met |
| zcd_trip_spread, 30 samples (mA) | -10 to 15 | -9.3 to 11.3 (3 sigma) | | | | met |
| vco_clamp, block (MHz) | 1.7 to 2.3 | 1.943 | 1.877 | 1.764 | 1.979 | met |
| peak_floor, block (mA) | 70 to 95 | 85.4 | 78.1 | 77.1 | 93.6 | met |
| peak_limit, block (mA) | 200 to 300 | 243.1 | 218.4 | 212.1 | 265.1 | met |
| idle_edges, block | 0 | 0 | 0 | 0 | 0 | met |
| handover_gain_ratio, block | 0.5 to 2 | 1.28 | 1.05 | 1.21 | 1.43 | met |
| peak_delay, block (ns) | 30 max | 21.0 | 21.0 | 23.1 | 19.3 | met |
| peak_false_trip, block | 0 | 0 | 0 | 0 | 0 | met |
| peak_dcm_overshoot, block (mA) | 20 max | 18.2 | 12.8 | 13.6 | 7.1 | met |
| zcd_trip_current, block (mA) | -10 to 15 | 0.5 | -7.0 | -2.0 | 5.2 | met |
| zcd_delay, block (ns) | 20 max | 17.4 | 18.9 | 16.0 | 16.4 | met |
| pwm_logic_sequences, failures | 0 | 0 | 0 | 0 | 0 | met |
| pwm_blanking (ns) | 40 to 60 | 49.2 | 53.9 | 52.3 | 44.8 | met |
| model_efficiency_1ma, from the model (%) | 70 min | 78.68 |  |  |  | met (row at tt) |
| model_agreement, efficiency at 30 mA, model against transistors (points) | 3 max | 0.49 | 0.31 | 0.48 | 0.01 | met |
| model_simulator_mismatches, Icarus against Verilator | 0 | 0 | 0 | 0 | 0 | met |
| model_testbench_failures | 0 | 0 | 0 | 0 | 0 | met |

The SFM-to-PWM handover shows in the switching frequency: 118 to 154 kHz at 2 mA and 1.77 to 1.97 MHz at 50 mA, where the VCO is clamped. A pulse at the floor carries about 12 nC, so 30 mA already runs near the clamp (1.75 to 1.97 MHz). Above the clamp the threshold rises with VE until the spill limit, which tops the threshold at 212 to 265 mA over the corners, so 100 mA from 2.2 V is carried at ss_hot. With VE at its bottom and the output above the foldback level the VCO stops (idle_edges), so a load below one floor pulse per VCO period no longer pumps the output up. The planted faults set_dominant_latch, floor_mirror_slip, zcd_replica_width and quiescent_mirror are caught in this configuration, and sense_gate_contact by LVS in the power core's. quiescent_mirror raises the zero-current comparator's bias eightfold, and the model bench, which takes the controller current from its characterisation, then read 59.54 % at 1 mA at tt in the sign-off run.

The phase margin at 50 mA reads 64.8 to 69.7 degrees with the crossover at 112 to 131 kHz, with tones on odd multiples of 62.5 kHz (62.5, 187.5, 312.5 and 437.5 kHz), so second-order products of the tones fall between them. The margin is interpolated between tones three times apart, which the measure's tests put within about 1.4 degrees on known loops. At 5 mA and tt the margin is 74.9 degrees at 26.9 kHz, but the half-amplitude runs in Long runs show that figure moving with the tone amplitude, so it stands as an estimate in `signoff/pending`.

The power core in its own configuration (`signoff/power_core.toml`) passes: no DRC error, an LVS match, the sense ratio on the extracted core at every corner, and the broken sense-finger gate contact caught by LVS. Beside the sign-off's drc, `make layout` checks the kit's TM2.bR rule (5 um beside a TopMetal2 line wider than 5 um over more than 50 um) without KLayout's shielding, because the kit's deck as the sign-off runs it found no pair on an earlier drawing that broke it (`signoff/pending`, tm2_wide_space). The TopMetal2 stripes are 4.67 um wide and 2.0 um apart. The core measures 132.8 by 174.0 um. Its extraction adds 4.4 pF on sw (2.7 pF of it to pvin), 1.4 pF on gp, 0.67 pF on gn and 49 fF on sns.

The sign-off simulates the extracted core with the kit's pre_layout=0. The kit's hv MOS cards add, with pre_layout=1 (their default), an estimate of the overlap and gate-to-contact fringe capacitance that a layout brings (the hv PMOS overlap length rises from about 11 to 35 nm). The extraction already carries the wiring and contact capacitance, so pre_layout=1 on the extracted netlist counts that capacitance twice. We ran load_30ma once at tt each way on the cells of commit e857dcf (`signoff sim`, the merged extraction copied with pre_layout=1 for the second run):

| load_30ma at tt, extracted core | pre_layout=0 (sign-off) | pre_layout=1 |
|---|---|---|
| efficiency (%) | 92.44 | 72.34 |
| body-diode time a cycle (ns) | 0 | 128.5 |
| largest gate voltage (V) | 3.23 | 4.01 |
| time points in 14 us | 53 451 | 57 580 |

With the doubled capacitance the high side's gate stays longer on its Miller plateau at turn-off. The driver's gp sense releases the low side while gp is still near 1.9 V, so both switches conduct for about 5 ns and pull sw up to about 0 V with 113 mA flowing. The zero-current comparator reads that as zero current and turns the low side off, and the inductor current returns through the body diode for the rest of the off-time. The schematic core (pre_layout=1, junctions only) does not show it. This dependence of the non-overlap on the high side's gate capacitance is listed in `signoff/pending` (driver_overlap_margin).

![Power core layout](doc/power_core_layout.png)

![load_30ma at tt](doc/load_30ma_tt.png)

The plot shows the last 4 us of load_30ma at tt, from `make sim` on a fresh clone of commit f78365e with nothing built before it (10 min 14 s, schematic with the power core extracted, the circuit of the sign-off run). The converter runs near the 2 MHz clamp (1.87 MHz) with pulses near 102 mA, and between pulses the damping switch holds sw at vout.

The whole of CI (`.ci/run` on a clean clone of commit 4817809, with an empty HOME, CI=true and no standard input, on an 8-core machine where nothing else ran) exited 0 after 44 min 29 s and 279 CPU minutes (user and system time of the whole run, from `/usr/bin/time`). Against the run of commit 8838f0e (49 min 51 s, 306 CPU minutes) the benches wrote nearly the same time points (the model bench about 1 400 more at each corner, from its two decks now stepping at most 5 ns), and each time point cost about 13 % less in this session (load_step at tt: 102 673 points in 1058 s against 102 665 in 1219 s). The cost of a time point has varied between sessions by up to about 1.6 times (load_30ma at tt: 54 156 points in 942 s, 54 113 in 1220 s and 54 090 in 774 s in earlier runs). The aim is 30 minutes and 200 CPU minutes with the model bench, and a 2-core machine can't finish more than about 220 CPU minutes within CI's 120 minutes, so the miss stands in `signoff/pending` (ci_budget). The model bench runs its 9 us transistor run at 30 mA and its characterisation at every corner, and again at tt for its fault. The run wrote 2.16 million time points in the rows and 0.29 million in the four faults, counted as in the table below.

| Bench | Converter time | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| load_2ma | 60 us | 44 959, 452 s | 43 533, 376 s | 41 903, 324 s | 48 648, 414 s |
| load_50ma | 12 us | 47 222, 560 s | 41 391, 487 s | 38 841, 441 s | 47 072, 578 s |
| load_step | 33.5 us | 102 673, 1058 s | 91 688, 989 s | 85 211, 860 s | 104 521, 1043 s |
| loop_gain | 18 us | 69 981, 727 s | 63 072, 700 s | 58 315, 620 s | 69 962, 670 s |
| loop_gain_5ma | 55 us | 59 666, 433 s |  |  |  |
| ccm_100ma, 2.2 V | 12 us | 39 956, 388 s |  | 36 021, 331 s |  |
| model | 9 us and 7 decks | 65 799, 580 s | 65 222, 567 s | 59 571, 524 s | 64 421, 602 s |
| shutdown | 4 us | 414, 5 s | 409, 18 s | 409, 19 s | 419, 20 s |
| vco_peak | 4 runs | 28 440, 134 s | 25 572, 117 s | 23 320, 107 s | 27 288, 125 s |
| peak_delay | 2 runs | 6 495, 15 s | 6 356, 15 s | 6 134, 14 s | 6 420, 15 s |
| zcd_trip | 7.6 us | 9 319, 18 s | 9 738, 19 s | 9 298, 18 s | 8 979, 17 s |
| bias_startup | 3 runs | 10 373, 15 s | 10 353, 14 s | 10 323, 16 s | 10 354, 15 s |
| pwm_logic | 2 us | 21 383, 13 s | 21 127, 13 s | 20 910, 12 s | 21 375, 13 s |

Each cell gives the time points ("No. of Data Rows" of the run logs; for the model bench the rows that its characterisation decks record in its runs.txt, plus those of its transistor run) and the run seconds, from the start of the deck (for the model bench, of its command) to the end of its log, with eight simulations sharing the eight cores. The run logs carry no CPU time of their own. The model bench's characterisation decks recorded 126.4 CPU seconds at tt (foldback 53.2, vco_table 26.1, timing 22.6, supply 18.1, gate_charge 2.3, zero_current 2.2, switch 1.9), and its transistor run took 437 s at tt. The 30-sample mismatch benches at tt wrote 72 000 (ea_offset), 60 030 (sense_match), 50 868 (peak_trip_match), 190 566 (zcd_trip_match) and 99 100 (vco_clamp_match) time points.

## Model

`model/appvane.sv` is a real-number SystemVerilog model of the converter and its board, described in the Real-number model note (`doc/model.md`). At each corner the model bench characterises the blocks through the sign-off's own netlists (switch resistances, gate charge, switching energy, the VCO and threshold table, the foldback, the comparator delays and offsets, and the controller current), runs the model at 30 and 1 mA in Icarus and in Verilator, and runs the transistors at 30 mA itself. In the sign-off run of commit 4817809:

| Model bench | tt | ss_cold | ss_hot | ff_hot | Row |
|---|---|---|---|---|---|
| Efficiency at 30 mA, model (%) | 91.37 | 92.36 | 91.03 | 89.38 | |
| Efficiency at 30 mA, transistors (%) | 91.86 | 92.04 | 90.54 | 89.37 | |
| model_agreement (points) | 0.49 | 0.31 | 0.48 | 0.01 | 3 max, met |
| model_efficiency_1ma (%) | 78.68 | 84.60 | 81.19 | 72.18 | 70 min at tt, met |
| model_simulator_mismatches | 0 | 0 | 0 | 0 | 0, met |
| model_testbench_failures | 0 | 0 | 0 | 0 | 0, met |

`make sweep` and `make transients` run the model over 0.1 to 100 mA and through 1.2 ms start-up, load-step and line-step records at every corner, and `make datasheet` writes `doc/datasheet.md` from the sign-off run and those records.

## Using it

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. Anything not met is listed in `signoff/pending`, which `make test` prints.

| Command | What it does |
|---|---|
| `make sim` | Builds `build/venv` and the extracted core if they are missing, runs load_30ma (`benches/long.toml`, 14 us at 30 mA, read by no row) at the typical corner and writes `doc/load_30ma_tt.png` (vout, inductor current and sw) |
| `make layout` | Draws the power-stage core from the kit's PCells into `build/layout/power_core.gds`, extracts it (Magic, capacitance only) into `build/layout/power_core.spice` and checks the kit's TopMetal2 rule TM2.bR, which the sign-off's drc does not report (`layout/tm2_wide_space.drc`) |
| `make test` | Builds `build/venv` (numpy, scipy, matplotlib, pytest) and the layout, runs the measurement tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make long` | Runs at every corner what CI holds at fewer corners, or not at all: loop_gain_5ma, ccm_100ma and startup_en (`benches/long.toml`), as recorded in `doc/long_runs.md` |
| `make crossings` | Runs one bench a block at the five crossings of the specification ranges (`benches/crossings.toml`), as recorded in `doc/crossings.md` |
| `make sweep` | Characterises the blocks at each corner and runs the model from 0.1 to 100 mA (25 loads) in Icarus and Verilator (`benches/model.toml`), into `build/model/` |
| `make transients` | The same characterisation, then 1.2 ms start-up from enable, a 0.1 to 100 mA load step and a 2.2 to 3.3 V line step on the model, into `build/model/` |
| `make datasheet` | Writes `doc/datasheet.md` and its plots from the sign-off run in `build/signoff/` and the records in `build/model/` (`RUN_NAME` names the sign-off run) |

`.ci/run` installs make, rsync and python3-venv from Debian (and Icarus and Verilator where the image lacks them; the model builds with Debian's Icarus 12 and Verilator 5.032 as with the image's Icarus 13 and Verilator 5.046), checks that ngspice, signoff, KLayout, Magic, Icarus and Verilator are on the path, and calls `make test`. The benches' post steps run on `build/venv/bin/python3`, so nothing is taken from the system Python.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block, and the top level buck |
| benches/ | ngspice decks, one a figure group; `board.inc` holds the cell, input capacitor, package pins, reference and output filter shared by the converter decks |
| measure/ | Python measurements called by the benches' post step (efficiency, frequency, ripple, step response, loop gain, start-up) |
| model/ | The real-number SystemVerilog model and its testbench, the characterisation decks and scripts, the model bench and the long records on the model |
| layout/ | KLayout scripts of the power-stage core: the drawing, the extraction, the TM2.bR check and the snapshot in `doc/power_core_layout.png` |
| tests/ | pytest tests of the measurements on synthetic waveforms (`tests/cases/`), of the model's testbench on a hand-written parameter set and of the TM2.bR check on pairs of drawn lines, and the planted fault patches (`tests/faults/`) |
| signoff/ | The models configuration, the power core's analog configuration, the locked limits and the pending list |
| doc/ | Design review table, design failures, the recorded attempts, the corner crossings, the long runs, the real-number model note and the datasheet (`doc/datasheet.md`, written by `doc/datasheet.py`) |
