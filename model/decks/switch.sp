Appvane characterisation: switch on resistance and body diode through the driver
.include @HEADER@
.include @NETLIST@

* SUPPLY
vpvin pvin 0 {vdd}
vpgnd pgnd 0 0
vcore pgndc 0 0 ; low-side current
vvout vout 0 1.2
.csparam supply={vdd}

* GATE DRIVE
* en stays low until 200 ns, so both gates are off and the damping switch is open while the
* body diode carries the load. hs_on then hands over to ls_on as pwm_logic does.
ven en 0 pwl(0 0 200n 0 202n {vdd})
vhs hs_on 0 pwl(0 0 250n 0 251n {vdd} 400n {vdd} 401n 0)
vls ls_on 0 pwl(0 0 400n 0 401n {vdd})
iload sw 0 pwl(0 0 50n 0 60n 100m)

* SOLVER
.option klu

* CELLS
xdrv pvin pgnd en hs_on ls_on gp gn sw vout driver
xcore pvin pgndc sw gp gn sns power_core
vsns sns sw 0 ; sense FET current

.control
save v(sw) i(vsns) i(vcore)
tran 0.1n 550n 0 2n

* BODY DIODE
meas tran sw_diode find v(sw) at=190n
let v_diode = -sw_diode

* HIGH SIDE
meas tran sw_hs find v(sw) at=390n
meas tran sense_hs find i(vsns) at=390n
let r_hs = (supply - sw_hs)/(100m - sense_hs)

* LOW SIDE
meas tran sw_ls find v(sw) at=540n
meas tran i_ls find i(vcore) at=540n
let r_ls = sw_ls/i_ls

* DEAD TIME
* Time spent on the body diode after the high side turns off, below half the diode drop
let diode_flag = v(sw) lt (sw_diode/2)
meas tran t_dead integ diode_flag from=395n to=460n

echo "RESULT supply $&supply"
echo "RESULT r_hs $&r_hs"
echo "RESULT r_ls $&r_ls"
echo "RESULT v_diode $&v_diode"
echo "RESULT t_dead $&t_dead"
.endc
.end
