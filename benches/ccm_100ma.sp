Appvane ccm_100ma: continuous conduction at 100 mA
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
rload load 0 12

.ic v(out)=1.2 v(xdut.ve)=1.6 v(xdut.ramp)=0 v(xdut.xvco.q)=0 v(xdut.xlogic.hs)=0 v(xdut.xlogic.ls)=0

.control
set wr_singlescale
set wr_vecnames
save v(out) v(xdut.gp) v(sw) v(pvin) v(avin) i(vpvin) i(vavin) i(vload) i(lout)
tran 1n 30u
wrdata wave.txt v(out) v(xdut.gp) v(sw) v(pvin) v(avin) i(vpvin) i(vavin) i(vload) i(lout)
.endc
.end
