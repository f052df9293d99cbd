Appvane load_50ma: converter at 50 mA from its steady state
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
rload load 0 24

* STARTING STATE
.param ve_tt=1.24 ve_ss_cold=1.254 ve_ss_hot=1.346 ve_ff_hot=1.257
.include start.inc

.control
set wr_singlescale
set wr_vecnames
save v(out) v(xdut.gp) v(xdut.gn) v(sw) v(pvin) v(pgnd) v(bat) i(vpvin) i(vavin) i(vagnd) i(lout) v(xdut.xpeak.pg) v(xdut.xzero.rg) v(xdut.xdriver.dg) v(xdut.ve)
tran 2n 12u 0 2n
wrdata wave.txt v(out) v(xdut.gp) v(xdut.gn) v(sw) v(pvin) v(pgnd) v(bat) i(vpvin) i(vavin) i(vagnd) i(lout) v(xdut.xpeak.pg) v(xdut.xzero.rg) v(xdut.xdriver.dg) v(xdut.ve)
.endc
.end
