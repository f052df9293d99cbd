* STARTING STATE
* Each converter deck sets ve_tt, ve_ss_cold, ve_ss_hot and ve_ff_hot, the error voltage that
* it settles to at its load at each corner (from the runs in the README), and includes this
* file after them. The corner is told apart by its temperature and supply.
* The state sits on Cz (node nz). VE itself starts at 1.2 V, where the operating point
* converges at every corner, and meets nz through Rz within a microsecond.
.param corner=0
.param ve_start={corner == 1 ? ve_ss_cold : corner == 2 ? ve_ss_hot : corner == 3 ? ve_ff_hot : ve_tt}
.csparam supply={vdd}
.ic v(out)=1.2 v(xdut.ve)=1.2 v(xdut.xamp.nz)={ve_start} v(xdut.ramp)=0 v(xdut.xvco.q)=0 v(xdut.xlogic.hs)=0 v(xdut.xlogic.ls)=0

.control
let celsius = $temp
if celsius < 0
  alterparam corner=1
end
if celsius > 50
  if supply < 2.5
    alterparam corner=2
  else
    alterparam corner=3
  end
end
reset
option klu
.endc
