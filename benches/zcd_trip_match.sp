Appvane zcd_trip_match: zero-current comparator trip current under mismatch
.include ../cells/bias.spice
.include ../cells/zcd_comp.spice
.include ../cells/power_core.spice

* SUPPLY
vbat bat 0 {vdd}
rbat bat avin 0.5
cin avin cin_esr 100n
rcin cin_esr 0 20m
ven ensrc 0 pwl(0 0 100n 0 101n {vdd})
ren ensrc en 1k
cen en 0 50f

* BIAS
xbias avin 0 en ibea ibvco ibpk ibzc ready bias
crdy ready 0 50f ; pwm_logic enable input
xldea ibea ibea avin avin sg13_hv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xldvco ibvco ibvco avin avin sg13_hv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xldpk ibpk ibpk avin avin sg13_hv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u

* POWER STAGE AND INDUCTOR
* gn charges the inductor to about 80 mA with ls_on low, then opens for a dead time while
* the inductor source steps to +1.2 V, so sw swings to the body diode as at a real turn-on.
vcell cell 0 {vdd}
rcell cell pvin 0.5
cpv pvin cpv_esr 10u
rcpv cpv_esr 0 10m
lpgnd pgnd 0 1n
rgp pvin gp 1k
vgn gnsrc pgnd pwl(0 0 5000n 0 5002n {vdd} 5148n {vdd} 5150n 0 5157n 0 5159n {vdd})
rgn gnsrc gn 10
xcore pvin pgnd sw gp gn sns power_core
rsns sns pgnd 100k
lsw sw swb 1n
vil swb lx 0
lout lx lxr 2.2u
rdcr lxr vx 0.1
vx vx 0 pwl(0 0 5000n 0 5001n -1.2 5150n -1.2 5151n 1.2)

* COMPARATOR
vls lssrc 0 pwl(0 0 5151n 0 5152n {vdd})
rls lssrc ls 1k
xzero avin 0 en ibzc sw pgnd ls zc zcd_comp
czc zc 0 10f ; pwm_logic zc input

.control
save v(avin) v(zc) i(vil)
tran 0.5n 5450n 0 1n
let half = v(avin)[length(time) - 1]/2
meas tran t_zc when v(zc)=$&half rise=1 from=5152n
meas tran i_trip find i(vil) at=$&t_zc
let trip_ma = i_trip*1e3
print trip_ma
.endc
.end
