Appvane load_30ma: converter at 30 mA from its steady state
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
rload load 0 40

* STARTING STATE
* The loop starts where it settles at this load and corner (the load_30ma runs of the README), so
* that the window opens in steady state. The corner is told apart by its supply and
* temperature. The state sits on Cz (node nz), and VE itself starts no lower than 1.1 V,
* because below it the operating point failed at ss_cold. At ss_cold it failed at 1.4 V as
* well, so VE starts at 1.2 V there.
.param ve_start=1.36
.param ve_op={max(ve_start, 1.1)}
.csparam supply={vdd}
.ic v(out)=1.2 v(xdut.ve)={ve_op} v(xdut.xamp.nz)={ve_start} v(xdut.ramp)=0 v(xdut.xvco.q)=0 v(xdut.xlogic.hs)=0 v(xdut.xlogic.ls)=0

.control
let celsius = $temp
if supply > 3.15
  alterparam ve_start=1.495
end
if supply < 2.5
  if celsius < 27
    alterparam ve_start=1.4
    alterparam ve_op=1.2
  else
    alterparam ve_start=1.51
  end
end
reset
option klu
set wr_singlescale
set wr_vecnames
save v(out) v(xdut.gp) v(xdut.gn) v(sw) v(pvin) v(pgnd) v(bat) i(vpvin) i(vavin) i(vagnd) i(lout) v(xdut.xpeak.pg) v(xdut.xzero.rg) v(xdut.xdriver.dg) v(xdut.ve)
tran 2n 16u 0 2n
wrdata wave.txt v(out) v(xdut.gp) v(xdut.gn) v(sw) v(pvin) v(pgnd) v(bat) i(vpvin) i(vavin) i(vagnd) i(lout) v(xdut.xpeak.pg) v(xdut.xzero.rg) v(xdut.xdriver.dg) v(xdut.ve)
.endc
.end
