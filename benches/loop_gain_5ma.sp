Appvane loop_gain_5ma: loop gain at 5 mA (SFM) from tones injected into the output sense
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
rload load 0 240

* INJECTION
* Four tones on a 25 kHz grid around the 36 kHz crossover at tt, so the 40 us after the
* settle hold whole periods of each.
vtone25k inj1 out sin(0 2m 25k 0 0 0)
vtone50k inj2 inj1 sin(0 2m 50k 0 0 90)
vtone75k inj3 inj2 sin(0 2m 75k 0 0 200)
vtone100k sense inj3 sin(0 2m 100k 0 0 310)

* STARTING STATE
.param ve_tt=0.81 ve_ss_cold=0.80 ve_ss_hot=0.80 ve_ff_hot=0.77
.include start.inc

.control
set wr_singlescale
set wr_vecnames
save v(out) v(sense)
tran 2n 45u 0 2n
wrdata wave.txt v(out) v(sense)
.endc
.end
