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
- **Losses and meters.** Gate charge q_gate is drawn from pvin at each high-side turn-on, with the switching energy e_switch (the power stage's loss in a DCM cycle beyond the conduction of both switches). The controller draws iq_idle from avin, and q_cycle from avin at each VCO trip. The meters integrate pvin and avin power into input_energy and vout times the inductor current into output_energy, the same definition as the transistor benches' efficiency.

## Parameters

`model/characterise.py` runs the decks of `model/decks/` through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so each parameter comes from the cells that the sign-off simulates at that corner, with the power core extracted. It writes them as plusargs for the model.

## Model bench

The `model` command bench of `signoff/appvane.toml` characterises the blocks at each corner, builds and runs the model in both simulators at 30 mA and then 1 mA (from 1.2 V and VE at 1.1 V, 200 and 300 us of settling, then at least 16 cycles and 40 us), runs the reset test (en low for 5 us, then high for 20 us, every 10 ns sample checked for unknown or non-finite outputs), and runs the transistors at 30 mA (`model/decks/converter_30ma.sp`, the load_30ma circuit and board over 9 us, measured from 3 us by the load benches' measure). It prints efficiency_1ma_pct, agreement_points, simulator_mismatches and testbench_failures, with every model figure and loss term.
