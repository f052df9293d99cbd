Appvane characterisation: zero-current comparator trip and delay against the low-side switch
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
* The bias starts settled from the operating point, which ready confirms.
ven en0 0 {vdd}
ren en0 en 1k
xbias avin 0 en ibea ibvco ibpk ibzc ready bias
xlea ibea ibea avin avin sg13_hv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; error amplifier bias input
xlvco ibvco ibvco avin avin sg13_hv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; vco bias input
xlpk ibpk ibpk avin avin sg13_hv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; peak comparator bias input

* LOW SIDE
* gn and ls_on come from sources, as in zcd_trip. The current flows on the body diode until gn
* turns the low side on, 5 ns after ls_on rises, as after a high-side turn-off. First the
* current falls through zero at 20 mA/us for the static trip, then from 130 mA at the
* inductor's slope for the delay to zc. The timing deck adds the delay from zc to gn.
.param t1=200n t2={t1+2u} fall={1.2/2.2u}
rgp pvin gp 1k
vgn gn0 0 pwl(0 0 {t1+5n} 0 {t1+7n} {vdd} {t1+1.8u} {vdd} {t1+1.802u} 0
+ {t2+5n} 0 {t2+7n} {vdd})
rgn gn0 gn 10
vls ls0 0 pwl(0 0 {t1} 0 {t1+1n} {vdd} {t1+1.8u} {vdd} {t1+1.801u} 0
+ {t2} 0 {t2+1n} {vdd})
rls ls0 ls_on 1k
iramp irn 0 pwl(0 0 {t1-10n} 25m {t1+200n} 25m {t1+1.55u} -2m {t1+1.56u} 0
+ {t2-10n} 130m {t2+7n} 130m {t2+7n+142m/fall} -12m)
vir sw irn 0
rout sw vout 10k ; output through the idle inductor
.csparam t1={t1}
.csparam t2={t2}

* STARTING STATE
* gminfactor=30 roughly halves the gmin stepping of the operating point.
.option noopiter klu gminfactor=30
.nodeset v(gn)=0 v(sw)=1.2

* CELLS
xzero avin 0 en ibzc sw 0 ls_on zc zcd_comp
xcore pvin 0 sw gp gn sns power_core
rsns sns 0 100k
czc zc 0 10f ; pwm_logic zc input

.control
save v(zc) v(ready) i(vir)
let vmid = supply/2
let after = t2+20n
* end at the fast trip
stop when time > $&after when v(zc) > $&vmid
tran 0.1n 10u 0 10n
let rows = length(time)
echo "Data rows: $&rows"
meas tran ready_v find v(ready) at=$&t1

* STATIC TRIP
let after = t1+200n
meas tran t_static when v(zc)=vmid rise=1 from=$&after to=$&t2
meas tran i_zcd find i(vir) at=$&t_static

* DELAY
meas tran t_cross when i(vir)=i_zcd fall=1 from=$&t2
meas tran t_zc when v(zc)=vmid rise=1 from=$&t2
let t_zc_delay = t_zc-t_cross

echo "RESULT ready_v $&ready_v"
echo "RESULT i_zcd $&i_zcd"
echo "RESULT t_zc_delay $&t_zc_delay"
.endc
.end
