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
* Four tones on odd multiples of 25 kHz, so every second-order product of two tones falls on an
* even multiple, between the tones. The 40 us after the settle hold one period of the base, and
* 25 and 75 kHz bracket the 36 kHz crossover at tt.
vtone25k inj1 out sin(0 2m 25k 0 0 0)
vtone75k inj2 inj1 sin(0 2m 75k 0 0 280)
vtone125k inj3 inj2 sin(0 2m 125k 0 0 160)
vtone175k sense inj3 sin(0 2m 175k 0 0 220)

* STARTING STATE
.param ve_tt=0.88 ve_ss_cold=0.86 ve_ss_hot=0.87 ve_ff_hot=0.86
.include start.inc

.control
set wr_singlescale
set wr_vecnames
save v(out) v(sense)
tran 2n 45u 0 2n
wrdata wave.txt v(out) v(sense)
.endc
.end
