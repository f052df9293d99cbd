Appvane characterisation: gate charge drawn by the driver in one DCM cycle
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
save i(vdriver) i(lout)
tran 0.1n $&cycle_end 0 5n
meas tran q_driver integ i(vdriver) from=$&cycle_start to=$&cycle_end
meas tran i_peak max i(lout) from=$&cycle_start to=$&cycle_end
let q_gate = -q_driver
echo "RESULT q_gate $&q_gate"
echo "RESULT i_peak $&i_peak"
.endc
.end
