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

RESULTS_TABLE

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
