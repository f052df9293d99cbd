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
| avin | supply | Controller supply, tied to pvin on the board; its current is the quiescent current |
| pgnd, agnd | ground | Power and analog grounds, one substrate |
| sw | output | Switching node to the inductor |
| vout | input | Output sense for the on-chip divider |
| vref | input | 0.6 V reference from the testbench, fed through 10 kOhm |
| en | input | Enable at avin levels; low turns every block off |

The top level `cells/buck.spice` only wires the eight leaf cells (bias, error_amp, vco, peak_comp, zcd_comp, pwm_logic, driver, power_core). Besides the ports of the plan, the vco has a vout input (foldback), a set output and a spill current output, and peak_comp takes that spill current in place of VE, so that the handover between SFM and PWM comes from one VE-to-current stage. peak_comp also takes pvin, sw and gp, because it holds its inputs near pvin while the high side is off, the bias cell has a ready output that holds the PWM latches reset until the bias is up, and the driver takes vout for the damping switch that joins sw to vout while both switches are off in DCM.

## Results

Every block is simulated from its schematic except power_core, which is simulated as its extracted layout (capacitance only). The figures come from the sign-off run of `signoff/appvane.toml` by the `.ci/run` of commit 4f2835c, on a clean clone with an empty HOME, which ended SIGNOFF OPEN (every miss on the pending list) for the models configuration and SIGNOFF PASS for the power core. The board of that run had a lossless 1 nH in each of pvin, pgnd and sw. Each pin is now a bond wire with its resistance and skin-effect loss, which lowers the efficiency at 30 mA by about 0.5 points (Attempts at the sign-off budget). Rows not met are in `signoff/pending` with their figures and reasons.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| regulates_typical, vout at 30 mA (V) | 1.164 to 1.236 | 1.2019 |  |  |  | met |
| regulates, vout at 30 mA (V) | 1.164 to 1.236 | 1.2019 | 1.2003 | 1.2000 | 1.2024 | met |
| efficiency_30ma (%) | 82 min | 92.44 | 92.48 | 91.14 | 89.80 | met |
| efficiency_30ma_typical, stretch (%) | 90 min | 92.44 |  |  |  | met |
| vout_2ma (V) | 1.164 to 1.236 | 1.2022 | 1.2010 | 1.2015 | 1.2031 | met |
| ripple_2ma (mV) | 25 max | 4.40 | 4.36 | 4.42 | 4.74 | met |
| fsw_2ma (kHz) | 500 max | 121.0 | 112.2 | 119.8 | 144.9 | met |
| iq_controller at 2 mA (uA) | 130 max | 70.6 |  |  |  | met (row at tt) |
| period_spread_2ma (%) | 20 max | 5.9 | 1.7 | 8.8 | 11.1 | met |
| peak_2ma (mA) | 70 to 109 | 102.1 | 91.9 | 91.4 | 93.9 | met |
| vout_50ma (V) | 1.164 to 1.236 | 1.2009 | 1.2001 | 1.1996 | 1.2024 | met |
| ripple_50ma (mV) | 10 max | 2.95 | 2.39 | 3.08 | 3.00 | met |
| fsw_50ma (MHz) | 1.7 to 2.3 | 1.940 | 1.804 | 1.784 | 2.083 | met |
| window drift at 2, 30 and 50 mA (mV) | -3.6 to 3.6 | -0.8, -0.3, 0.2 | -0.6, 0.2, 0.0 | 0.1, 0.9, 0.5 | -1.6, -0.9, -0.6 | met |
| gate_voltage at 50 mA (V) | 3.3 max | 3.25 | 3.03 | 3.07 | 3.59 | not met at ff_hot |
| step_undershoot, 5 to 50 mA (mV) | 40 max | 20.9 | 20.4 | 27.2 | 21.7 | met |
| step_recovery (us) | 30 max | 12.4 | 13.4 | 19.4 | 10.1 | met |
| loop_phase_margin at 50 mA (deg) | 45 min | 56.4 | 68.1 | 56.2 | 76.9 | met |
| loop_phase_margin_5ma (deg) | 45 min | 63.8 |  |  |  | met (row at tt) |
| ccm_vout at 100 mA and 2.2 V (V) | 1.164 to 1.236 | 1.2002 |  |  |  | met (row at tt) |
| ccm_peak_spread at 100 mA and 2.2 V (%) | 5 max | 0.74 |  |  |  | met (row at tt) |
| bias_startup, fast ramp / slow ramp / en (us) | 20 max | 0.45 / 0.02 / 0.70 | 0.58 / 0.02 / 0.78 | 0.55 / 0.02 / 0.76 | 0.28 / 0.02 / 0.59 | met |
| bias_current (uA) | 1.4 to 3.0 | 2.07 | 1.56 | 2.00 | 2.77 | met |
| bias_ready_early | 0 | 0 | 0 | 0 | 0 | met |
| shutdown_current at 85 C, stretch (uA) | 1 max | 0.18 | 0.036 | 0.036 | 0.47 | met |
| sense_ratio_spread, 30 samples (%) | -5 to 5 | -3.6 to 3.8 (3 sigma) | | | | met |
| ea_offset_spread, 30 samples (mV) | -10 to 10 | -4.7 to 5.5 (3 sigma) | | | | met |
| peak_trip_spread, 30 samples (mA) | 60 to 105 | 66.9 to 85.2 (3 sigma) | | | | met |
| vco_clamp_spread, 30 samples (MHz) | 1.7 to 2.3 | 1.874 to 2.010 | | | | met |
| zcd_trip_spread, 30 samples (mA) | -10 to 15 | -9.3 to 11.3 (3 sigma) | | | | met |
| vco_clamp, block (MHz) | 1.7 to 2.3 | 1.942 | 1.804 | 1.763 | 2.082 | met |
| peak_floor, block (mA) | 70 to 95 | 85.4 | 78.1 | 77.1 | 93.6 | met |
| handover_gain_ratio, block | 0.5 to 2 | 1.22 | 0.97 | 1.18 | 1.86 | met |
| peak_delay, block (ns) | 30 max | 21.0 | 21.0 | 23.1 | 19.3 | met |
| peak_false_trip, block | 0 | 0 | 0 | 0 | 0 | met |
| peak_dcm_overshoot, block (mA) | 20 max | 18.2 | 12.8 | 13.6 | 7.1 | met |
| zcd_trip_current, block (mA) | -10 to 15 | 0.4 | -7.0 | -2.0 | 5.2 | met |
| zcd_delay, block (ns) | 20 max | 17.4 | 18.9 | 16.0 | 16.4 | met |
| pwm_logic_sequences, failures | 0 | 0 | 0 | 0 | 0 | met |
| pwm_blanking (ns) | 40 to 60 | 49.2 | 53.9 | 52.3 | 44.8 | met |
| model_efficiency_1ma, model_agreement | | | | | | the model is not built |

The SFM-to-PWM handover shows in the switching frequency: 112 to 145 kHz at 2 mA and 1.78 to 2.08 MHz at 50 mA, where the VCO is clamped. With the repaired peak comparator a pulse at the floor carries about 12 nC, so 30 mA already runs near the clamp (1.76 to 2.08 MHz). The planted faults set_dominant_latch, floor_mirror_slip and zcd_replica_width are caught.

The phase margin at 50 mA reads 56.2 to 76.9 degrees with the tones on the 62.5 kHz grid, against 59.2 to 65.7 degrees with the 50 kHz grid of the run before. Both the tone grid and the comparators changed between the two runs, and the margin is interpolated between tones an octave apart, so we take the figures as good to several degrees. Every corner keeps at least 11 degrees over the 45-degree row.

The power core in its own configuration (`signoff/power_core.toml`) passes: no DRC error, an LVS match, the sense ratio on the extracted core at every corner, and the broken sense-finger gate contact caught by LVS. The core measures 132.8 by 174.0 um. Its extraction adds 4.4 pF on sw (2.7 pF of it to pvin), 1.4 pF on gp, 0.67 pF on gn and 49 fF on sns.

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

The plot shows the last 4 us of load_30ma at tt, from `make sim` on commit 997f537 (schematic, power core extracted, the same circuit as the sign-off run). The converter runs near the 2 MHz clamp (1.87 MHz) with pulses near 100 mA, and between pulses the damping switch holds sw at vout.

The whole of CI (`.ci/run` on a clean clone of commit 4f2835c, with an empty HOME) took 40 min 0 s and 271 CPU minutes, over the aim of 30 minutes and 200 CPU minutes (listed in `signoff/pending`). Fifteen runs of the long benches (`benches/long.toml`) and of the crossings shared the 8 cores at the lowest priority during that run, so the figures are not from an idle machine. The shorter windows of the loop and load decks cut the time points of the whole run by 7 % (2.12 million against 2.28 million), while the run seconds a point rose from 5.7 to 7.5 ms against the idle run of commit 5f6a042 (33 min 51 s, 226 CPU minutes). At the idle rate the same points would cost about 200 CPU minutes before the work outside the simulator. The looser solver tolerances that would cut the points further stop the converter at regenerative edges (Attempts at the sign-off budget).

| Bench | Converter time | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| load_2ma | 60 us | 44 448, 279 s | 43 281, 269 s | 41 897, 243 s | 47 243, 330 s |
| load_30ma | 14 us | 53 451, 515 s | 51 656, 502 s | 47 690, 460 s | 56 024, 554 s |
| load_50ma | 12 us | 46 647, 461 s | 42 435, 417 s | 39 396, 377 s | 47 792, 486 s |
| load_step | 41 us | 127 989, 1396 s | 114 293, 1229 s | 107 422, 1177 s | 132 385, 1469 s |
| loop_gain | 18 us | 69 935, 804 s | 64 157, 739 s | 60 438, 711 s | 72 609, 878 s |
| loop_gain_5ma | 45 us | 47 186, 401 s |  |  |  |
| ccm_100ma, 2.2 V | 12 us | 39 666, 432 s |  |  |  |
| shutdown | 4 us | 408, 6 s | 408, 7 s | 408, 5 s | 408, 8 s |
| vco_peak | 3 runs | 18 200, 105 s | 17 081, 103 s | 16 145, 77 s | 18 650, 99 s |
| peak_delay | 2 runs | 6 497, 18 s | 6 358, 16 s | 6 141, 15 s | 6 424, 16 s |
| zcd_trip | 7.6 us | 9 308, 24 s | 9 733, 25 s | 9 289, 25 s | 8 978, 25 s |
| bias_startup | 3 runs | 10 373, 22 s | 10 353, 18 s | 10 323, 17 s | 10 354, 17 s |
| pwm_logic | 2 us | 21 383, 16 s | 21 127, 17 s | 20 910, 16 s | 21 375, 17 s |

The seconds are those of each run in the sign-off run above, from the start of its deck to the end of its log. load_step now runs 39.5 us with the step at 9.5 us, and `doc/attempts/ci_budget.md` gives the cost at tt of every converter bench with the bond wire pins. The 30-sample mismatch benches at tt took 9 s (sense_match), 54 s (ea_offset), 133 s (peak_trip_match), 296 s (zcd_trip_match) and 577 s (vco_clamp_match) in all.

## Using it

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. Anything not met is listed in `signoff/pending`, which `make test` prints.

| Command | What it does |
|---|---|
| `make sim` | Runs load_30ma at the typical corner and writes `doc/load_30ma_tt.png` (vout, inductor current and sw) |
| `make layout` | Draws the power-stage core from the kit's PCells into `build/layout/power_core.gds` and extracts it (Magic, capacitance only) into `build/layout/power_core.spice` |
| `make test` | Runs the measurement tests (pytest), `make layout`, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make long` | Runs what CI holds at tt only, or not at all, at every corner: loop_gain_5ma, ccm_100ma and startup_en (`benches/long.toml`), as recorded in `doc/long_runs.md` |
| `make crossings` | Runs one bench a block at the five crossings of the specification ranges (`benches/crossings.toml`), as recorded in `doc/crossings.md` |

`.ci/run` installs make, rsync and a Python virtual environment with numpy, scipy, matplotlib and pytest, checks that ngspice, signoff, KLayout and Magic are on the path, and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block, and the top level buck |
| benches/ | ngspice decks, one a figure group; `board.inc` holds the cell, input capacitor, package pins, reference and output filter shared by the converter decks |
| measure/ | Python measurements called by the benches' post step (efficiency, frequency, ripple, step response, loop gain, start-up) |
| layout/ | KLayout Python scripts of the power-stage core: the drawing, the extraction and the snapshot in `doc/power_core_layout.png` |
| tests/ | pytest tests of the measurements on synthetic waveforms (`tests/cases/`) and the planted fault patches (`tests/faults/`) |
| signoff/ | The models configuration, the power core's analog configuration, the locked limits and the pending list |
| doc/ | Design review table, design failures, the recorded attempts, the corner crossings and the long runs |
