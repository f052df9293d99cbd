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
ven ensrc 0 {vdd}
ren ensrc en 1k
vsense out sense 0
rload load 0 240
istep load 0 pwl(0 0 10u 0 11u 45m)

.ic v(out)=1.2 v(xdut.ve)=1.0 v(xdut.ramp)=0 v(xdut.xvco.q)=0 v(xdut.xlogic.hs)=0 v(xdut.xlogic.ls)=0

.control
set wr_singlescale
set wr_vecnames
save v(out) v(xdut.gp) v(pvin)
tran 1n 40u
wrdata wave.txt v(out) v(xdut.gp) v(pvin)
.endc
.end
