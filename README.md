# Appvane

Appvane is a 1.2 V synchronous buck converter IP on IHP SG13G2 for a wearable health patch. It runs from a lithium primary cell at 2.2 to 3.3 V over -20 to 85 C, with a 2.2 uH inductor (0.1 ohm DCR) and a 4.7 uF output capacitor (10 mOhm ESR) off chip. One VCO, driven by the error voltage VE, sets the switching frequency, so the controller needs no mode detector. At light load the peak-current threshold sits at its floor and the frequency rises with load (SFM). Once the VCO clamps at 2 MHz, the current above the clamp spills into the peak threshold and the converter runs in peak current-mode PWM. Every block is a hand-written SPICE subcircuit of sg13_hv MOS, rppd and cap_cmim.

## Block diagram

```
            vref (0.6 V, 10 kOhm)
              |
 vout --+--[ error_amp ]--ve--+--[ vco ]--clk, set--+--[ pwm_logic ]--hs_on, ls_on--[ driver ]--gp, gn--+
        |   divider, type II  |    square law,      |   reset-dominant        |                        |
        |   soft start        |    clamp, foldback  |   latch, blanking      blank                [ power_core ]--sw--L--+-- vout
        |                     |                     |                         |                  12 mm PMOS |           |
        |                   spill, ramp             +--rst--[ peak_comp ]--sns+------------------ 12 um sense|          Cout
        |                                                  floor + spill - slope                  6 mm NMOS  |
        |                                           zc--[ zcd_comp ]--------------- sw, pgnd ----------------+
        |                                                 replica offset
   [ bias ] -- ib_ea, ib_vco, ib_pk, ib_zc (2 uA sinks), beta multiplier with start-up, en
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

The top level `cells/buck.spice` only wires the eight leaf cells (bias, error_amp, vco, peak_comp, zcd_comp, pwm_logic, driver, power_core). Besides the ports of the plan, the vco has a vout input (foldback), a set output and a spill current output, and peak_comp takes that spill current in place of VE, so that the handover between SFM and PWM comes from one VE-to-current stage.

## Results

All figures come from the schematic (no block is drawn yet), from the full sign-off run of `signoff/appvane.toml` (`signoff run` in `.ci/run`, on a clean clone at the end of the session). Block figures marked *block* come from the block benches run while the blocks were designed (`signoff sim` at each corner). Rows not met are in `signoff/pending` with their figures.

| Row | Limit | tt | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|
| regulates_typical, vout at 30 mA (V) | 1.164 to 1.236 | 1.2119 | | | met |
| regulates, vout at 30 mA (V) | 1.164 to 1.236 | 1.2119 | 1.2102 | 1.2131 | met (1.2021 at ss_cold) |
| efficiency_30ma (%) | 82 min | 93.5 | 91.9 | 93.0 | met (92.1 at ss_cold) |
| efficiency_30ma_typical, stretch (%) | 90 min | 93.5 | | | met at tt |
| vout_50ma (V) | 1.164 to 1.236 | 1.2006 | 1.1886 | 1.2141 | met (1.1955 at ss_cold) |
| ripple_50ma (mV) | 10 max | 6.4 | 10.2 | 19.4 | not met (7.2 at ss_cold) |
| fsw_50ma (MHz) | 1.7 to 2.3 | 1.94 | 1.79 | 0.67 | not met at ff_hot (1.80 at ss_cold) |
| vout_2ma, ripple_2ma, fsw_2ma, iq_controller, period_spread_2ma | | no figure | no figure | no figure | fewer than three cycles in the window; ss_cold gives 1.2044 V, 16.4 mV, 37.4 kHz, 3.2 % |
| step_undershoot, step_recovery | | no figure | no figure | no figure | two cycles before the step |
| loop_phase_margin, 50 and 5 mA | 45 deg min | | | | bench outside CI, not run to its end |
| sense_ratio_spread, 30 samples (%) | -5 to 5 | -3.5 to 2.8 (3 sigma) | | | met |
| ea_offset_spread, 30 samples (mV) | -10 to 10 | -4.3 to 3.5 (3 sigma) | | | met |
| bias_startup, fast ramp / slow ramp / en (us) | 20 max | 0.39 / 0.02 / 0.63 | 0.48 / 0.02 / 0.68 | 0.25 / 0.02 / 0.52 | met (0.50 / 0.02 / 0.68 at ss_cold) |
| shutdown_current at 85 C, stretch (uA) | 1 max | 0.061 | | | met at tt |
| vco_clamp, block bench (MHz) | 1.7 to 2.3 | 1.940 | 1.765 | 2.062 | met (1.827 at ss_cold) |
| peak_floor, block bench (mA) | 70 to 95 | 82.0 | 80.1 | 81.3 | met (80.2 at ss_cold) |
| handover_gain_ratio, block bench | 0.5 to 2 | 4.93 | 4.67 | 3.47 | not met (4.96 at ss_cold) |
| ccm_vout at 100 mA and 2.2 V (V) | 1.164 to 1.236 | 1.1902 | | | met at tt (other corners by make long) |
| ccm_peak_spread at 100 mA and 2.2 V (%) | 5 max | 1.4 | | | met at tt |
| startup_regulation, startup_peak_current | 140 us, 300 mA | stopped at 42.6 us | | | open |
| pwm_logic_sequences, failures | 0 | 0 | 0 | 0 | met (0 at ss_cold too) |
| pwm_blanking (ns) | 40 to 60 | 54.6 | 64.7 | 51.0 | not met at ss_hot (with the 10 fF node shunt of the sign-off runs) |

The SFM-to-PWM handover shows in the switching frequency: 0.57 MHz at 30 mA and 1.94 MHz at 50 mA at tt, where the VCO is clamped. The 2 mA figure in kHz is not yet measured, because the late peak trip makes each pulse carry about 48 nC, so the converter switches near 40 kHz and too few cycles fall in the window.

| Bench | Converter time | CPU time at tt | Note |
|---|---|---|---|
| load_2ma | 100 us | 373 s | about 1350 s at ss_cold |
| load_30ma | 30 us | 383 s | |
| load_50ma | 30 us | 688 s | |
| load_step | 40 us | 545 s | |
| loop_gain | 2 x 70 us | not finished | outside CI (make long) |
| startup_en | 150 us | not finished | |

![load_30ma at tt](doc/load_30ma_tt.png)

The plot (from the tt run of load_30ma above, schematic) shows the main open issue. The peak comparator does not settle within the 50 ns of blanking, so the inductor peaks near 180 mA instead of the planned 100 mA near the clamp, and the converter switches at 0.57 MHz at 30 mA. The DCM ringing of sw after the zero-current trip is not damped.

## Using it

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. Anything not met is listed in `signoff/pending`, which `make test` prints.

| Command | What it does |
|---|---|
| `make sim` | Runs load_30ma at the typical corner and writes `doc/load_30ma_tt.png` (vout, inductor current and sw) |
| `make test` | Runs the measurement tests (pytest), then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

`.ci/run` installs make, rsync and a Python virtual environment with numpy, scipy, matplotlib and pytest, and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block, and the top level buck |
| benches/ | ngspice decks, one a figure group; `board.inc` holds the cell, input capacitor, reference and output filter shared by the converter decks |
| measure/ | Python measurements called by the benches' post step (efficiency, frequency, ripple, step response, loop gain, start-up) |
| tests/ | pytest tests of the measurements on synthetic waveforms (`tests/cases/`) and the planted fault patches (`tests/faults/`) |
| signoff/ | The models configuration, the locked limits and the pending list |
| doc/ | Design review table, design failures and the recorded attempts |
