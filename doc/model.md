# Real-number model

`model/appvane.sv` is a real-number SystemVerilog model of the converter together with its board: the three 1 nH bond-wire pins (their resistance only), the 2.2 uH inductor with 0.1 ohm DCR and the 4.7 uF capacitor with 10 mOhm ESR. It carries the ports of buck as real values (pvin, avin, pgnd, agnd, vref, sw, vout) and en as a logic input. Three ports are added for the board and the meters: iload (the load current drawn from vout), hs (high side on) and the two energy meters input_energy and output_energy. The model runs unchanged in Icarus (12 and 13) and Verilator 5 from one testbench, `model/appvane_tb.sv`, and both print the same figures to the last digit.

## Equations

The model is an event-driven solver. Each step holds the phase of the power stage (off, idle, high side, dead time, low side, body diode) and ends at the next event: the inductor current reaching the peak or zero-current threshold, the VCO ramp reaching its trip, a comparator delay running out, or at most 10 ns while a switch is on and 50 ns while idle. Within a step the inductor current follows

    L dI/dt = V_drive - vout - R_loop I

exactly (an exponential towards (V_drive - vout) / R_loop), with

| Phase | V_drive | R_loop |
|---|---|---|
| High side | pvin | 2 R_pin + r_hs + DCR |
| Low side | 0 | 2 R_pin + r_ls + DCR |
| Dead time or body diode, I > 0 | -v_diode | 2 R_pin + DCR |
| Body diode, I < 0 | pvin + v_diode | 2 R_pin + DCR |
| Idle (damping switch) | I = 0, sw = vout | |

R_pin is the bond wire's 57 mOhm at 27 C with its 3.4e-3 per K. The output capacitor takes I - iload - vout / 120 kOhm (the divider), and vout = vcap + ESR (I - iload).

Controller:

- **Error amplifier.** A transconductor of 40 uS whose output saturates at its 4.5 uA tail (I_TAIL tanh(gm (ref - vout/2) / I_TAIL)), 50 Mohm output resistance, Rz 1.3 Mohm with Cz 8.7 pF to ground and 0.14 pF on VE, solved by backward Euler in steps of at most 25 ns. VE stays between 0 and avin - 0.12 V. The reference is the lower of vref and the soft start, which rises at 60 nA / 10 pF from en.
- **VCO.** The switching frequency is a table f(VE) from the characterisation, so the clamp and the VE at which the VCO stops (pulse skipping at light load) come from the cells. The foldback subtracts from it a frequency that falls with vout, linear between five levels characterised from 0 to 0.9 V (the foldback deck) and reaching zero above the last. While vout is below v_fold the start-up hold is asserted: the minimum current (1 % of the clamp) runs, VE is tied to the level where the VCO reaches its clamp, the soft start follows vout / 2 and the spill is cut.
- **Peak threshold.** A table ith(VE) from the characterisation, read 30 ns into the on-time, so it holds the floor, the spill gain above the clamp and the spill limit, less the slope compensation (slope times the on-time beyond 30 ns). During the hold the threshold is the floor.
- **Peak comparator.** The high side turns off t_peak after the inductor current crosses the threshold, but not before t_min_on after it turned on (blanking, comparator and driver).
- **Zero-current comparator.** The low side turns off t_zcd after the current falls to i_zcd. What is left runs in the body diode until it reaches zero.
- **Losses and meters.** Gate charge q_gate is drawn from pvin at each high-side turn-on, with the switching energy e_switch (the power stage's loss in a DCM cycle beyond the conduction of both switches and the body diode's share). The controller draws iq_idle from avin, and q_cycle from avin at each VCO trip. The meters integrate pvin and avin power into input_energy and vout times the inductor current into output_energy, the same definition as the transistor benches' efficiency.

## Parameters

`model/characterise.py` runs the decks of `model/decks/` through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so each parameter comes from the cells that the sign-off simulates at that corner, with the power core extracted. The model takes them as plusargs and stops if one is missing. The values below are those of the model bench in the sign-off run of commit 5e3f111.

| Parameter | Deck | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| r_hs (mOhm) | switch: driver and core, 100 mA | 417.3 | 602.2 | 721.4 | 350.0 |
| r_ls (mOhm) | switch | 243.9 | 274.3 | 407.3 | 260.2 |
| v_diode (V) | switch, both gates off | 0.744 | 0.790 | 0.832 | 0.711 |
| t_dead (ns) | switch, sw on the diode after the high side | 0 | 3.76 | 4.78 | 0 |
| q_gate (pC) | gate_charge: driver supply over one DCM cycle | 91.7 | 55.5 | 56.1 | 109.2 |
| e_switch (pJ) | gate_charge: stage loss less conduction and diode | 598.0 | 385.8 | 497.1 | 822.4 |
| f_clamp (MHz) | vco_table: bias, vco, peak_comp, core | 1.950 | 1.843 | 1.759 | 1.974 |
| threshold at low VE, at the top of VE (mA) | vco_table | 85.5, 244.0 | 78.5, 218.6 | 77.4, 212.3 | 93.6, 266.1 |
| f at the top of VE (MHz) | vco_table | 4.164 | 2.729 | 1.985 | 3.921 |
| slope (A/us) | vco_table | 0.299 | 0.212 | 0.243 | 0.390 |
| v_fold (V) | vco_table, hold output | 0.489 | 0.391 | 0.509 | 0.600 |
| f at vout 0 V and 0.4 V (MHz) | foldback | 0.083, 0.765 | 0.128, 0.950 | 0.201, 0.746 | 0.115, 0.672 |
| t_peak (ns) | timing: peak_comp, pwm_logic, driver, core | 33.2 | 42.4 | 46.2 | 17.9 |
| t_min_on (ns) | timing | 52.5 | 59.8 | 58.4 | 49.2 |
| i_zcd (mA) | zero_current: slow-ramp trip | 10.06 | 3.37 | 6.83 | 14.26 |
| t_zcd (ns) | zero_current and timing | 20.1 | 22.6 | 20.5 | 18.9 |
| iq_idle (uA) | supply: buck with vout at 1.3 V | 71.6 | 49.4 | 67.4 | 94.4 |
| q_cycle (pC) | supply: first clamp cycle | 75.3 | 55.9 | 44.9 | 82.0 |

The vco_table and timing decks step at most 5 ns since commit 4817809 (Design failures, model). In the sign-off run of that commit, whose power core also has the TopMetal2 stripes of commit 05abe64, these entries of the table read, at tt, ss_cold, ss_hot and ff_hot: f_clamp 1.949, 1.842, 1.758 and 1.974 MHz, t_peak 33.7, 42.6, 46.6 and 18.5 ns, e_switch 597.9, 386.0, 495.9 and 822.5 pJ, f at the top of VE 4.164, 2.727, 1.984 and 3.921 MHz, the threshold at the top of VE 212.4 mA at ss_hot and q_cycle 81.9 pC at ff_hot. Every other entry is the same at the digits given.

The VCO table reads ten VE levels from 0.6 V to the amplifier's top. Above the spill limit the frequency leaves its clamp (4.16 MHz at the top of VE at tt), which is carried into the model as it is and stands in `signoff/pending` (vco_above_clamp).

## Model bench

The `model` command bench of `signoff/appvane.toml` characterises the blocks at each corner, builds and runs the model in both simulators at 30 mA and then 1 mA (from 1.2 V and VE at 1.1 V, 200 and 300 us of settling, then at least 16 cycles and 40 us), runs the reset test (en low for 5 us, then high for 20 us, every 10 ns sample checked for unknown or non-finite outputs), and runs the transistors at 30 mA (`model/decks/converter_30ma.sp`, the load_30ma circuit and board over 9 us, measured from 3 us by the load benches' measure). It prints efficiency_1ma_pct, agreement_points, simulator_mismatches and testbench_failures, with every model figure and loss term, and the transistor run's figures under a transistor_ prefix: the output, efficiency, frequency, controller current, peak current and body-diode time, and the window drift and gate stress that window_drift_30ma and gate_voltage_30ma read.

Sign-off run of commit 5e3f111 (`.ci/run` on a clean clone), model against the transistors (schematic, power core extracted):

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Efficiency at 30 mA, model (%) | 91.37 | 92.36 | 91.02 | 89.38 |
| Efficiency at 30 mA, transistors (%) | 91.86 | 92.04 | 90.54 | 89.37 |
| agreement_points (3 max) | 0.49 | 0.31 | 0.48 | 0.01 |
| Switching frequency at 30 mA, model / transistors (MHz) | 1.924 / 1.879 | 1.792 / 1.765 | 1.768 / 1.768 | 1.965 / 1.969 |
| Peak current at 30 mA, model / transistors (mA) | 101.4 / 102.4 | 91.2 / 93.6 | 91.7 / 94.3 | 103.5 / 102.6 |
| Loss at 30 mA, model: high side, low side, pins, DCR (mW) | 0.35, 0.29, 0.23, 0.20 | 0.64, 0.20, 0.18, 0.18 | 0.77, 0.28, 0.25, 0.18 | 0.27, 0.34, 0.28, 0.21 |
| Loss at 30 mA, model: diode, gate, switching, controller (mW) | 0.00, 0.53, 1.15, 0.65 | 0.55, 0.22, 0.69, 0.33 | 0.65, 0.22, 0.88, 0.32 | 0.01, 0.71, 1.62, 0.84 |
| efficiency_1ma_pct (70 min at tt) | 78.65 | 84.60 | 81.17 | 72.13 |
| Switching frequency at 1 mA, model (kHz) | 73.2 | 88.2 | 91.1 | 85.0 |
| Controller loss at 1 mA, model (mW) | 0.231 | 0.120 | 0.157 | 0.335 |
| simulator_mismatches, testbench_failures | 0, 0 | 0, 0 | 0, 0 | 0, 0 |

At 1 mA the controller's current is three quarters of the loss, so the model's light-load efficiency follows iq_idle. The planted quiescent-mirror fault raises it to 217 uA at tt (a `signoff sim` of a patched copy of commit a7afa57), and in the sign-off run of commit 5e3f111 the model read 59.51 % at 1 mA with the fault, so the fault was caught by model_efficiency_1ma.

## What the model leaves out

- The error amplifier (gm, output resistance, Rz, Cz, soft start) and the bias start-up time are design values, not characterised.
- The switching energy is read at one DCM pulse of about 120 mA (70 mA at 2.2 V) and drawn at every turn-on, so it does not grow with the peak current at heavy load.
- q_cycle is read over the first VCO period after the output steps below regulation, while VE is still rising. It holds bias that the VCO and peak_comp draw as VE rises, so the model's controller draws more at the clamp than the transistors (0.65 mW against 0.43 mW at 30 mA and tt, the avin power of load_30ma in the sign-off run of commit f78365e).
- The threshold table is read as vco_peak reads the floor (85.5 mA at tt), while the comparator's slow-ramp trip is about 10 mA lower (75.6 mA at tt), and t_peak runs from the slow-ramp trip. The model's turn-off therefore comes a little late. Its peak at 30 mA was 101.4 mA at tt against 102.4 mA on transistors.
- The body diode's share is taken out of the switching energy (122 pJ at tt, 215 pJ at ss_cold, 264 pJ at ss_hot and 123 pJ at ff_hot), and the model puts it back through its own dead time. At tt and ff_hot the switch deck finds no time on the diode, so there the model leaves that share out, about 0.23 mW at 30 mA and tt.
- iq_idle and q_cycle are read at the avin pin alone (supply deck). peak_comp also draws its input-stage current from pvin while the high side is off, and the model leaves that current out.
- Every parameter is read at the corner's supply. The line step from 2.2 to 3.3 V keeps the switch resistance, gate charge and delays of that supply.
- The load is a current sink, except in the start-up, where it is a resistor as in startup_en.

## Long records

`make sweep` and `make transients` characterise the blocks at each corner (the same decks as the model bench) and run the model in Icarus and Verilator. The records below come from both targets on the clean clone of commit 5e3f111, after its `.ci/run`. At every corner the Verilator records were byte for byte those of Icarus. The curves are in the datasheet.

Efficiency sweep, 25 loads from 0.1 to 100 mA spaced evenly in log, each after 150 us of settling (400 us for the first) and over at least 16 cycles and 40 us, at the corner's supply:

| Load (mA) | tt (%) | ss_cold (%) | ss_hot (%) | ff_hot (%) | Switching frequency at tt (kHz) |
|---|---|---|---|---|---|
| 0.1 | 37.5 | 53.9 | 46.1 | 29.6 | 8.3 |
| 1.0 | 78.7 | 84.6 | 81.2 | 72.1 | 73.2 |
| 2.37 | 85.5 | 88.5 | 86.1 | 80.8 | 172.6 |
| 10 | 89.9 | 90.8 | 89.1 | 86.6 | 725.5 |
| 31.6 | 91.6 | 92.5 | 91.1 | 89.7 | 1923.8 |
| 100 | 93.1 | 92.4 | 90.7 | 92.4 | 1936.2 |

Every point regulated within 1.1981 to 1.1995 V, with its drift within 0.27 mV. The frequency rises with the load in SFM and flattens at the clamp near 25 mA, where the spill takes over. Below about 0.5 mA the controller's 50 to 95 uA outweighs the output, which the specification sets no limit for. The transistor points of load_2ma, load_30ma and load_50ma lie on the curves (datasheet, Efficiency).

Start-up from enable, 30 mA resistive load as in startup_en, output from 0 V, 1.2 ms:

| Corner | Time to stay within 3 % of 1.2 V after en (us) | Largest inductor current (mA) |
|---|---|---|
| tt | 185.2 | 223.1 |
| ss_cold | 147.6 | 198.4 |
| ss_hot | 192.7 | 175.8 |
| ff_hot | 278.4 | 187.3 |

The start-up regulates at every corner, but later than the 140 us of the project's startup_regulation row, as the transistors do (startup_from_enable in `signoff/pending`). At tt the model's output is 0.372, 0.513 and 0.720 V at 98, 130.6 and 148 us after en, where startup_en on transistors reads 0.37, 0.513 and 0.719 V. The model's peak stays under the 300 mA of startup_peak_current at every corner, below the transistors' 289 mA at tt, because the model does not ratchet the current at the minimum on-time when the hold releases.

Load step from 0.1 to 100 mA with a 1 us edge after 400 us at 0.1 mA, and back after 400 us:

| Corner | Undershoot (mV) | Overshoot at the release (mV) | Within 3 % of 1.2 V |
|---|---|---|---|
| tt | 61.2 | 27.7 | not met at the step |
| ss_cold | 60.9 | 27.8 | not met at the step |
| ss_hot | 69.7 | 32.8 | not met at the step |
| ff_hot | 65.4 | 30.3 | not met at the step |

From 0.1 mA, VE sits below the VCO's start and the converter is idle, so the full step lands on the output capacitor until VE climbs through the SFM range to the clamp. The output falls 61 to 70 mV, out of the 3 % band (36 mV). The specification's step row is 5 to 50 mA, which the transistors meet (17.4 to 22.0 mV), and sets no limit for this deeper step. We record it as a finding of the model, not as a row.

Line step from 2.2 to 3.3 V with a 10 us edge at 30 mA, and back:

| Corner | Overshoot on the rise (mV) | Undershoot on the fall (mV) |
|---|---|---|
| tt | 4.3 | 6.3 |
| ss_cold | 4.7 | 6.6 |
| ss_hot | 5.5 | 7.5 |
| ff_hot | 3.9 | 6.1 |
