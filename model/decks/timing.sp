Appvane characterisation: peak trip delay, minimum on-time and low-side turn-off after zc
.include @HEADER@
.include @NETLIST@

* SUPPLY
vcell cell 0 {vdd}
rcell cell bat 0.5
cin bat cinb 1u
rcinesr cinb 0 10m
vpvin bat pvin 0
vavin bat avin 0
vvout vout 0 1.2
.csparam supply={vdd}

* ENABLE AND BIAS
* The bias starts settled from the operating point, which ready confirms at the first set.
ven en0 0 {vdd}
ren en0 en 1k
xbias avin 0 en ibea ibvco ibpk ibzc ready bias
xlea ibea ibea avin avin sg13_hv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; error amplifier bias input
xlvco ibvco ibvco avin avin sg13_hv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; vco bias input
xlzc ibzc ibzc avin avin sg13_hv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; zero-current comparator bias input

* VCO SIDE AT THE FLOOR
vrmp rmp0 0 0
rrmp rmp0 ramp 10k
crmp ramp 0 8p
cspill spill 0 20f

* LOGIC INPUTS
* Set and zc pulses of 7 ns through 1 kOhm, in three events.
* A (ta) turns on at zero current, and an inductor-like rise to 50 mA and then 25 mA/us find
*   the static peak trip.
* C (tc) turns on with 130 mA already on the low side and gives the minimum on-time. The
*   current then falls to zero and zc opens the low side.
* B (tb) carries an inductor-like pulse from zero to 130 mA for the trip delay, and zc near
*   zero current on its way down gives the low side's turn-off delay.
* A starts at zero current because at ff_hot a turn-on into 50 to 60 mA trips the comparator
* 20 to 35 ns after the blanking ends, well below its static trip.
.param ta=300n tc={ta+1.55u} tb={tc+1u} rise={(vdd-1.2)/2.2u} fall={1.2/2.2u}
.param tpk={130m/rise} tzc={tc+150n+130m/fall+50n} tzb={tb+10n+tpk+125m/fall}
vset set0 0 pwl(0 0 {ta} 0 {ta+1n} {vdd} {ta+8n} {vdd} {ta+9n} 0
+ {tc} 0 {tc+1n} {vdd} {tc+8n} {vdd} {tc+9n} 0
+ {tb} 0 {tb+1n} {vdd} {tb+8n} {vdd} {tb+9n} 0)
rset set0 set 1k
vzc zc0 0 pwl(0 0 {tzc} 0 {tzc+1n} {vdd} {tzc+8n} {vdd} {tzc+9n} 0
+ {tzb} 0 {tzb+1n} {vdd} {tzb+8n} {vdd} {tzb+9n} 0)
rzc zc0 zc 1k
czc zc 0 10f ; zero-current comparator output
vclk clk 0 0
.csparam ta={ta}
.csparam tb={tb}
.csparam tc={tc}
.csparam tzb={tzb}

* SWITCH CURRENT
iramp irn 0 pwl(0 0 {ta+10n} 0 {ta+10n+50m/rise} 50m {ta+1.4u} {50m+(1.39u-50m/rise)*25m/1u} {ta+1.5u} 130m
+ {tc+150n} 130m {tc+150n+130m/fall} 0
+ {tb+10n} 0 {tb+10n+tpk} 130m {tb+10n+tpk+130m/fall} 0)
vir sw irn 0

* STARTING STATE
* The driver's gates are set near their rails for gmin stepping, which plain Newton iteration
* never replaces here. gminfactor=30 roughly halves the stepping over the corners.
.option noopiter klu gminfactor=30
.nodeset v(gp)={vdd} v(gn)=0 v(sw)=1.2 v(sns)={vdd}
.ic v(xlogic.hs)=0 v(xlogic.ls)=0

* CELLS
xpeak avin 0 pvin en ibpk spill ramp sns sw gp blank rst peak_comp
xlogic avin 0 ready set clk rst zc hs_on ls_on blank pwm_logic
xdrv pvin 0 en hs_on ls_on gp gn sw vout driver
xcore pvin 0 sw gp gn sns power_core

.control
save v(gp) v(gn) v(rst) v(zc) v(ready) i(vir)
let vmid = supply/2
* end at the low side's turn-off in B
* The maximum step is 5 ns, because at 10 ns the comparator's static trip on the slow ramp of A
* stopped the run with "timestep too small" in 1 of 12 orders of the power core's netlist lines
* at ss_hot.
stop when time > $&tzb when v(gn) < $&vmid
tran 0.1n 10u 0 5n
let rows = length(time)
echo "Data rows: $&rows"
meas tran ready_v find v(ready) at=$&ta

* STATIC TRIP
let after = ta+60n
meas tran t_trip when v(rst)=vmid rise=1 from=$&after
meas tran i_trip find i(vir) at=$&t_trip
let peak_static = t_trip lt (ta+1.4u)

* DELAYS
meas tran t_cross when i(vir)=i_trip rise=1 from=$&tb
meas tran t_off when v(gp)=vmid rise=1 from=$&t_cross
let t_peak = t_off-t_cross
meas tran t_zc when v(zc)=vmid rise=1 from=$&tzb
meas tran t_gn when v(gn)=vmid fall=1 from=$&tzb
let t_zc_gn = t_gn-t_zc

* MINIMUM ON-TIME
meas tran t_on_c when v(gp)=vmid fall=1 from=$&tc
meas tran t_off_c when v(gp)=vmid rise=1 from=$&t_on_c
let t_min_on = t_off_c-t_on_c

echo "RESULT ready_v $&ready_v"
echo "RESULT peak_static $&peak_static"
echo "RESULT i_trip $&i_trip"
echo "RESULT t_peak $&t_peak"
echo "RESULT t_min_on $&t_min_on"
echo "RESULT t_zc_gn $&t_zc_gn"
.endc
.end
