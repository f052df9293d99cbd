Appvane loop_gain: loop gain at 50 mA from tones injected into the output sense
.include ../cells/bias.spice
.include ../cells/error_amp.spice
.include ../cells/vco.spice
.include ../cells/peak_comp.spice
.include ../cells/zcd_comp.spice
.include ../cells/pwm_logic.spice
.include ../cells/driver.spice
.include ../cells/power_core.spice
.include ../cells/buck.spice
.include board.inc

* ENABLE AND LOAD
ven ensrc 0 {vdd}
ren ensrc en 1k
rload load 0 24

* INJECTION
* Four tones on odd multiples of 62.5 kHz, so every second-order product of two tones (and every
* second harmonic) falls on an even multiple, between the tones. The 16 us after the settle hold
* one period of the base, and 62.5 and 187.5 kHz bracket the 75 to 130 kHz crossover. The phases
* keep the summed peak near twice one tone.
vtone62k inj1 out sin(0 2m 62.5k 0 0 0)
vtone188k inj2 inj1 sin(0 2m 187.5k 0 0 280)
vtone312k inj3 inj2 sin(0 2m 312.5k 0 0 160)
vtone438k sense inj3 sin(0 2m 437.5k 0 0 220)

* STARTING STATE
.param ve_tt=1.24 ve_ss_cold=1.254 ve_ss_hot=1.346 ve_ff_hot=1.257
.include start.inc

.control
set wr_singlescale
set wr_vecnames
save v(out) v(sense)
tran 2n 18u 0 2n
wrdata wave.txt v(out) v(sense)
.endc
.end
