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
* The load steps from 5 to 50 mA with a 1 us edge at 8 us.
ven ensrc 0 {vdd}
ren ensrc en 1k
vsense out sense 0
rload load 0 240
istep load 0 pwl(0 0 8u 0 9u 45m)

* STARTING STATE
* VE starts where the loop settles at 5 mA and this corner (the loop_gain_5ma runs of the
* README), so that the cycles before the step are steady. The corner is told apart by its
* supply and temperature.
.param ve_start=0.77
.csparam supply={vdd}
.ic v(out)=1.2 v(xdut.ve)={ve_start} v(xdut.ramp)=0 v(xdut.xvco.q)=0 v(xdut.xlogic.hs)=0 v(xdut.xlogic.ls)=0

.control
let celsius = $temp
if supply > 3.15
  alterparam ve_start=0.83
end
if supply < 2.5
  if celsius < 27
    alterparam ve_start=0.75
  else
    alterparam ve_start=0.85
  end
end
reset
option klu
set wr_singlescale
set wr_vecnames
save v(out) v(xdut.gp) v(pvin)
tran 2n 28u 0 2n
wrdata wave.txt v(out) v(xdut.gp) v(pvin)
.endc
.end
