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
* The load steps from 5 to 50 mA with a 1 us edge at 11 us, after at least three SFM cycles
* at every corner, and the run holds the 30 us that the recovery may take.
ven ensrc 0 {vdd}
ren ensrc en 1k
vsense out sense 0
rload load 0 240
istep load 0 pwl(0 0 11u 0 12u 45m)

* STARTING STATE
.param ve_tt=0.81 ve_ss_cold=0.80 ve_ss_hot=0.80 ve_ff_hot=0.77
.include start.inc

.control
set wr_singlescale
set wr_vecnames
save v(out) v(xdut.gp) v(pvin)
tran 2n 41u 0 2n
wrdata wave.txt v(out) v(xdut.gp) v(pvin)
.endc
.end
