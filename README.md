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

Every block is simulated from its schematic except power_core, which is simulated as its extracted layout (capacitance only). The figures come from the sign-off run of `signoff/appvane.toml` by the `.ci/run` of commit 5f6a042, on a clean clone with an empty HOME, which ended SIGNOFF OPEN (every miss on the pending list) for the models configuration and SIGNOFF PASS for the power core. The board has 1 nH in each of pvin, pgnd and sw. Rows not met are in `signoff/pending` with their figures and reasons.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| regulates_typical, vout at 30 mA (V) | 1.164 to 1.236 | 1.2011 | | | | met |
| regulates, vout at 30 mA (V) | 1.164 to 1.236 | 1.2011 | 1.2000 | 1.1998 | 1.2017 | met |
| efficiency_30ma (%) | 82 min | 92.49 | 92.22 | 91.11 | 90.29 | met |
| efficiency_30ma_typical, stretch (%) | 90 min | 92.49 | | | | met |
| vout_2ma (V) | 1.164 to 1.236 | 1.2021 | 1.2010 | 1.2014 | 1.2030 | met |
| ripple_2ma (mV) | 25 max | 3.99 | 4.21 | 4.37 | 4.31 | met |
| fsw_2ma (kHz) | 500 max | 133.3 | 116.0 | 122.5 | 161.3 | met |
| iq_controller at 2 mA (uA) | 130 max | 61.3 | | | | met (row at tt) |
| period_spread_2ma (%) | 20 max | 6.6 | 1.5 | 8.2 | 12.1 | met |
| peak_2ma (mA) | 70 to 109 | 98.2 | 91.1 | 90.5 | 90.3 | met |
| vout_50ma (V) | 1.164 to 1.236 | 1.2010 | 1.1999 | 1.1993 | 1.2013 | met |
| ripple_50ma (mV) | 10 max | 2.48 | 2.38 | 2.67 | 2.45 | met |
| fsw_50ma (MHz) | 1.7 to 2.3 | 1.940 | 1.803 | 1.781 | 2.083 | met |
| window drift at 2, 30 and 50 mA (mV) | -3.6 to 3.6 | -0.6, -0.1, 0.0 | -0.5, 0.1, -0.1 | -0.1, 0.3, 0.3 | -1.4, -0.4, -0.1 | met |
| gate_voltage at 50 mA (V) | 3.3 max | 3.24 | 3.24 | 3.07 | 3.59 | not met at ff_hot |
| step_undershoot, 5 to 50 mA (mV) | 40 max | 20.9 | 20.6 | 27.5 | 22.4 | met |
| step_recovery (us) | 30 max | 12.1 | 13.7 | 19.4 | 10.0 | met |
| loop_phase_margin at 50 mA (deg) | 45 min | 60.5 | 59.6 | 59.2 | 65.7 | met |
| loop_phase_margin_5ma (deg) | 45 min | 60.5 | | | | met (row at tt) |
| ccm_vout at 100 mA and 2.2 V (V) | 1.164 to 1.236 | 1.2004 | | | | met (row at tt) |
| ccm_peak_spread at 100 mA and 2.2 V (%) | 5 max | 0.76 | | | | met (row at tt) |
| bias_startup, fast ramp / slow ramp / en (us) | 20 max | 0.45 / 0.02 / 0.70 | 0.58 / 0.02 / 0.78 | 0.55 / 0.02 / 0.76 | 0.28 / 0.02 / 0.59 | met |
| bias_current (uA) | 1.4 to 3.0 | 2.07 | 1.56 | 2.00 | 2.77 | met |
| bias_ready_early | 0 | 0 | 0 | 0 | 0 | met |
| shutdown_current at 85 C, stretch (uA) | 1 max | 0.28 | 0.053 | 0.053 | 0.66 | met |
| sense_ratio_spread, 30 samples (%) | -5 to 5 | -3.6 to 3.8 (3 sigma) | | | | met |
| ea_offset_spread, 30 samples (mV) | -10 to 10 | -4.7 to 5.5 (3 sigma) | | | | met |
| peak_trip_spread, 30 samples (mA) | 60 to 105 | 55.6 to 89.4 (3 sigma) | | | | not met |
| vco_clamp_spread, 30 samples (MHz) | 1.7 to 2.3 | 1.875 to 2.012 | | | | met |
| zcd_trip_spread, 30 samples (mA) | -10 to 15 | -10.4 to 9.4 (3 sigma) | | | | not met |
| vco_clamp, block (MHz) | 1.7 to 2.3 | 1.942 | 1.804 | 1.763 | 2.082 | met |
| peak_floor, block (mA) | 70 to 95 | 82.0 | 75.5 | 74.0 | 89.2 | met |
| handover_gain_ratio, block | 0.5 to 2 | 1.28 | 1.01 | 1.23 | 1.96 | met |
| peak_delay, block (ns) | 30 max | 11.5 | 23.7 | 28.5 | 22.6 | met |
| peak_false_trip, block | 0 | 0 | 0 | 0 | 0 | met |
| peak_dcm_overshoot, block (mA) | 20 max | 17.2 | 14.6 | 15.5 | 15.2 | met |
| zcd_trip_current, block (mA) | -10 to 15 | -1.5 | -12.3 | -5.8 | 6.5 | not met at ss_cold |
| zcd_delay, block (ns) | 20 max | 30.4 | 35.9 | 31.6 | 28.4 | not met |
| pwm_logic_sequences, failures | 0 | 0 | 0 | 0 | 0 | met |
| pwm_blanking (ns) | 40 to 60 | 47.0 | 49.4 | 56.7 | 43.8 | met |
| model_efficiency_1ma, model_agreement | | | | | | the model is not built |

The SFM-to-PWM handover shows in the switching frequency: 116 to 161 kHz at 2 mA and 1.78 to 2.08 MHz at 50 mA, where the VCO is clamped. With the repaired peak comparator a pulse at the floor carries about 12 nC, so 30 mA already runs at the clamp (1.79 to 2.08 MHz). The planted faults set_dominant_latch and floor_mirror_slip are caught. zcd_replica_width can catch nothing while zcd_trip_current misses at ss_cold, and it is listed in pending.

The power core in its own configuration (`signoff/power_core.toml`) passes: no DRC error, an LVS match, the sense ratio on the extracted core at every corner, and the broken sense-finger gate contact caught by LVS. The core measures 132.8 by 174.0 um. Its extraction adds 4.4 pF on sw (2.7 pF of it to pvin), 1.4 pF on gp, 0.67 pF on gn and 49 fF on sns. At 30 mA and tt (load_30ma, `signoff sim` with and without `--schematic`), the extracted core gives an efficiency of 92.35 % against 91.43 % with the core's schematic, which carries only its junctions, a diode time of 5.14 against 4.93 ns a cycle, and a worst gate voltage of 4.42 against 4.17 V. We have not traced why the efficiency rises with the extracted capacitance.

![Power core layout](doc/power_core_layout.png)

![load_30ma at tt](doc/load_30ma_tt.png)

The plot shows the last 4 us of load_30ma at tt, from a `signoff sim` run of the earlier session (schematic, power core extracted), not redrawn for this circuit. The converter runs at the 2 MHz clamp with pulses near 100 mA, and between pulses the damping switch holds sw at vout.

The whole of CI (`.ci/run` on a clean clone of the commit that changed the circuit, with an empty HOME, on the idle 8-core machine) took 33 min 51 s and 226 CPU minutes, over the aim of 30 minutes and 200 CPU minutes (listed in `signoff/pending`). The ss_cold loop_gain run, which now runs through, and the 41 us load step added about 35 CPU minutes, and the driver's slower edges took some back. The bench table below is from the earlier session's run and has not been redone for this one.

| Bench | Converter time | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| load_2ma | 60 us | 46 487 rows, 302 s | 45 782, 305 s | 43 856, 278 s | 48 263, 334 s |
| load_30ma | 16 us | 63 125, 610 s | 60 172, 573 s | 55 703, 521 s | 61 859, 591 s |
| load_50ma | 14 us | 55 661, 535 s | 48 718, 453 s | 44 753, 425 s | 54 201, 523 s |
| load_step | 31 us | 84 969, 767 s | 76 422, 665 s | 67 776, 592 s | 83 871, 764 s |
| loop_gain | 27 us | 107 499, 1021 s | stops at 1.6 us (4 250, 54 s) | 87 995, 792 s | 104 880, 953 s |
| loop_gain_5ma | 55 us | 66 799, 495 s | | | |
| ccm_100ma, 2.2 V | 12 us | 39 024, 358 s | | | |
| shutdown | 4 us | 408, 5 s | 408, 5 s | 408, 4 s | 408, 6 s |
| vco_peak | 2 runs | 11 454, 52 s | 11 000, 137 s | 10 292, 45 s | 11 806, 50 s |
| peak_delay | 2 runs | 6 627, 18 s | 6 381, 37 s | 6 136, 16 s | 6 782, 16 s |
| zcd_trip | 7.6 us | 9 414, 18 s | 9 853, 28 s | 9 373, 17 s | 9 007, 16 s |
| bias_startup | 3 runs | 10 368, 18 s | 10 356, 17 s | 10 323, 16 s | 10 352, 18 s |
| pwm_logic | 2 us | 21 380, 17 s | 21 127, 17 s | 20 938, 16 s | 21 395, 18 s |

The 30-sample mismatch benches at tt took 8 s (sense_match), 52 s (ea_offset), 123 s (peak_trip_match), 237 s (zcd_trip_match) and 470 s (vco_clamp_match) in all. A converter run writes about 4000 time points a microsecond at the 2 MHz clamp and about 800 at 2 mA, at roughly 10 ms a point.

## Using it

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. Anything not met is listed in `signoff/pending`, which `make test` prints.

| Command | What it does |
|---|---|
| `make sim` | Runs load_30ma at the typical corner and writes `doc/load_30ma_tt.png` (vout, inductor current and sw) |
| `make layout` | Draws the power-stage core from the kit's PCells into `build/layout/power_core.gds` and extracts it (Magic, capacitance only) into `build/layout/power_core.spice` |
| `make test` | Runs the measurement tests (pytest), `make layout`, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make long` | Runs what CI holds at tt only, or not at all, at every corner: loop_gain_5ma, ccm_100ma and startup_en (`benches/long.toml`) |
| `make crossings` | Runs one bench a block at the five crossings of the specification ranges (`benches/crossings.toml`), as recorded in `doc/crossings.md` |

`.ci/run` installs make, rsync and a Python virtual environment with numpy, scipy, matplotlib and pytest, checks that ngspice, signoff, KLayout and Magic are on the path, and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block, and the top level buck |
| benches/ | ngspice decks, one a figure group; `board.inc` holds the cell, input capacitor, reference and output filter shared by the converter decks |
| measure/ | Python measurements called by the benches' post step (efficiency, frequency, ripple, step response, loop gain, start-up) |
| layout/ | KLayout Python scripts of the power-stage core: the drawing, the extraction and the snapshot in `doc/power_core_layout.png` |
| tests/ | pytest tests of the measurements on synthetic waveforms (`tests/cases/`) and the planted fault patches (`tests/faults/`) |
| signoff/ | The models configuration, the power core's analog configuration, the locked limits and the pending list |
| doc/ | Design review table, design failures and the recorded attempts |
