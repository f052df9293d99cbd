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
* at every corner.
ven ensrc 0 {vdd}
ren ensrc en 1k
vsense out sense 0
rload load 0 240
istep load 0 pwl(0 0 11u 0 12u 45m)

* STARTING STATE
* The loop starts where it settles at 5 mA and this corner (the loop_gain_5ma runs of the README), so
* that the window opens in steady state. The corner is told apart by its supply and
* temperature. The state sits on Cz (node nz), and VE itself starts no lower than 1.1 V,
* because below it the operating point failed at ss_cold.
.param ve_start=0.88
.param ve_op={max(ve_start, 1.1)}
.csparam supply={vdd}
.ic v(out)=1.2 v(xdut.ve)={ve_op} v(xdut.xamp.nz)={ve_start} v(xdut.ramp)=0 v(xdut.xvco.q)=0 v(xdut.xlogic.hs)=0 v(xdut.xlogic.ls)=0

.control
let celsius = $temp
if supply > 3.15
  alterparam ve_start=0.86
end
if supply < 2.5
  if celsius < 27
    alterparam ve_start=0.86
  else
    alterparam ve_start=0.87
  end
end
reset
option klu
set wr_singlescale
set wr_vecnames
save v(out) v(xdut.gp) v(pvin)
tran 2n 31u 0 2n
wrdata wave.txt v(out) v(xdut.gp) v(pvin)
.endc
.end
