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
* Four tones on odd multiples of 20 kHz, so every second-order product of two tones falls on an
* even multiple, between the tones. The 50 us after the settle hold one period of the base. The
* crossover sits at 26 to 28 kHz (tt and ss_hot), so the 20 and 60 kHz tones bracket it; a 25 kHz
* base put the lowest tone within 3 % of unity gain at tt.
vtone20k inj1 out sin(0 2m 20k 0 0 0)
vtone60k inj2 inj1 sin(0 2m 60k 0 0 280)
vtone100k inj3 inj2 sin(0 2m 100k 0 0 160)
vtone140k sense inj3 sin(0 2m 140k 0 0 220)

* STARTING STATE
.param ve_tt=0.81 ve_ss_cold=0.80 ve_ss_hot=0.80 ve_ff_hot=0.77
.include start.inc

.control
set wr_singlescale
set wr_vecnames
save v(out) v(sense)
tran 2n 55u 0 2n
wrdata wave.txt v(out) v(sense)
.endc
.end
