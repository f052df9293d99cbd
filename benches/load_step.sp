Appvane load_step: 5 to 50 mA load step with a 1 us edge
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
* The load steps from 5 to 50 mA with a 1 us edge at 9.5 us. Three SFM turn-on edges must fall
* between 0.5 us and the step for the pre-step level. At ss_cold, the slowest SFM corner, they
* fall at 0.89, 4.22 and 7.75 us (0.93, 3.34 and 6.30 us at ss_hot). The run ends 24 us after
* the step, and the measure wants the output back in its band for the last 4 us, so a recovery
* longer than 20 us reads as a miss although 30 us are allowed.
ven ensrc 0 {vdd}
ren ensrc en 1k
vsense out sense 0
rload load 0 240
istep load 0 pwl(0 0 9.5u 0 10.5u 45m)

* STARTING STATE
.param ve_tt=0.81 ve_ss_cold=0.80 ve_ss_hot=0.80 ve_ff_hot=0.77
.include start.inc

.control
set wr_singlescale
set wr_vecnames
save v(out) v(xdut.gp) v(pvin)
tran 2n 33.5u 0 2n
wrdata wave.txt v(out) v(xdut.gp) v(pvin)
.endc
.end
