Appvane characterisation: gate charge and switching energy of one DCM cycle
.include @HEADER@
.include @NETLIST@

* SUPPLY
* The driver has its own source, so its charge is kept apart from the power path.
vpower pvin 0 {vdd}
vdriver dvin 0 {vdd}
vvout vout 0 1.2
.csparam supply={vdd}

* INDUCTOR
lout sw lx 2.2u
rdcr lx vout 0.1

* GATE DRIVE
* Two cycles 700 ns apart, each with 150 ns of high side and then low side for 0.9 of the
* ideal fall time, so the current is near zero when both switches open.
.param period=700n ton=150n tls={0.9*ton*(vdd-1.2)/1.2}
.param t1=100n t2={t1+period}
ven en 0 pwl(0 0 20n 0 22n {vdd})
vhs hs_on 0 pwl(0 0 {t1} 0 {t1+1n} {vdd} {t1+ton} {vdd} {t1+ton+1n} 0
+ {t2} 0 {t2+1n} {vdd} {t2+ton} {vdd} {t2+ton+1n} 0)
vls ls_on 0 pwl(0 0 {t1+ton} 0 {t1+ton+1n} {vdd} {t1+ton+tls} {vdd} {t1+ton+tls+1n} 0
+ {t2+ton} 0 {t2+ton+1n} {vdd} {t2+ton+tls} {vdd} {t2+ton+tls+1n} 0)
.csparam cycle_start={t2-20n}
.csparam cycle_end={t2+period-20n}

* SOLVER
.option klu

* CELLS
xdrv dvin 0 en hs_on ls_on gp gn sw vout driver
xcore pvin 0 sw gp gn sns power_core
vsns sns sw 0

.control
save i(vdriver) i(lout) i(vpower) v(sw) v(gp) v(gn)
tran 0.1n $&cycle_end 0 5n
meas tran q_driver integ i(vdriver) from=$&cycle_start to=$&cycle_end
meas tran i_peak max i(lout) from=$&cycle_start to=$&cycle_end
let q_gate = -q_driver
echo "RESULT q_gate $&q_gate"
echo "RESULT i_peak $&i_peak"

* STAGE LOSS
* Energy from the core's supply less what reaches the inductor at sw, so both switches'
* conduction and every switching loss, and the squared current while each gate is on, from
* which the conduction part is taken out with the switch deck's resistances. The body diode's
* share is taken out too, because the model runs its own dead time.
let vmid = supply/2
let p_core = -supply*i(vpower)
let p_sw = v(sw)*i(lout)
let i2_high = (v(gp) lt vmid)*i(lout)*i(lout)
let i2_low = (v(gn) gt vmid)*i(lout)*i(lout)
let p_diode = (v(sw) lt -0.3)*(-v(sw))*i(lout)
meas tran e_core integ p_core from=$&cycle_start to=$&cycle_end
meas tran e_sw integ p_sw from=$&cycle_start to=$&cycle_end
meas tran i2t_high integ i2_high from=$&cycle_start to=$&cycle_end
meas tran i2t_low integ i2_low from=$&cycle_start to=$&cycle_end
meas tran e_diode integ p_diode from=$&cycle_start to=$&cycle_end
let e_stage = e_core-e_sw
echo "RESULT e_stage $&e_stage"
echo "RESULT i2t_high $&i2t_high"
echo "RESULT i2t_low $&i2t_low"
echo "RESULT e_diode $&e_diode"
.endc
.end
