Appvane zcd_trip: zero-current comparator trip and delay against the low-side switch
.include ../cells/bias.spice
.include ../cells/zcd_comp.spice
.include ../cells/power_core.spice

* SUPPLY
vbat bat 0 {vdd}
rbat bat avin 0.5
cin avin cin_esr 100n
rcin cin_esr 0 20m
vzfast avin avin_f 0 ; comparator supply currents
vzslow avin avin_s 0
ven ensrc 0 pwl(0 0 100n 0 101n {vdd})
ren ensrc en 1k
cen en 0 50f

* BIAS
xbias avin 0 en ibea ibvco ib_s ib_f ready bias
crdy ready 0 50f ; pwm_logic enable input
xldea ibea ibea avin avin sg13_hv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xldvco ibvco ibvco avin avin sg13_hv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u

* FAST COPY, REAL INDUCTOR
* gn charges the inductor to about 80 mA with ls_on low, then opens for a dead time while
* the inductor source steps to +1.2 V, so sw swings to the body diode as at a real turn-on.
vcellf cellf 0 {vdd}
rcellf cellf pvin_f 0.5
cinf pvin_f cinf_esr 10u
rcinf cinf_esr 0 10m
lpgndf pgnd_f 0 1n
rgpf pvin_f gp_f 1k
vgnf gnsrc_f pgnd_f pwl(0 0 5000n 0 5002n {vdd} 5148n {vdd} 5150n 0 5157n 0 5159n {vdd})
rgnf gnsrc_f gn_f 10
xcoref pvin_f pgnd_f sw_f gp_f gn_f sns_f power_core
rsnsf sns_f pgnd_f 100k
lswf sw_f swb_f 1n
vilf swb_f lx_f 0
loutf lx_f lxr_f 2.2u
rdcrf lxr_f vx_f 0.1
vxf vx_f 0 pwl(0 0 5000n 0 5001n -1.2 5150n -1.2 5151n 1.2)
vlsf lssrc_f 0 pwl(0 0 5151n 0 5152n {vdd})
rlsf lssrc_f ls_f 1k
xzf avin_f 0 en ib_f sw_f pgnd_f ls_f zc_f zcd_comp
czf zc_f 0 10f ; pwm_logic zc input

* SLOW COPY, CURRENT RAMP
* A 20 uA/ns ramp, 27 times slower than the inductor, finds the static trip current.
vcells cells 0 {vdd}
rcells cells pvin_s 0.5
cins pvin_s cins_esr 10u
rcins cins_esr 0 10m
lpgnds pgnd_s 0 1n
rgps pvin_s gp_s 1k
vgns gnsrc_s pgnd_s pwl(0 0 4900n 0 4902n {vdd})
rgns gnsrc_s gn_s 10
xcores pvin_s pgnd_s sw_s gp_s gn_s sns_s power_core
rsnss sns_s pgnd_s 100k
vils sw_s ilsrc_s 0
iils ilsrc_s 0 pwl(0 0 4950n 0 4960n 50m 5100n 50m 7600n 0)
vlss lssrc_s 0 pwl(0 0 5000n 0 5001n {vdd})
rlss lssrc_s ls_s 1k
xzs avin_s 0 en ib_s sw_s pgnd_s ls_s zc_s zcd_comp
czs zc_s 0 10f ; pwm_logic zc input

.control
save v(avin) v(zc_f) v(zc_s) i(vilf) i(vils) i(vzfast) i(vzslow) v(ready)
tran 0.5n 7600n 0 1n
let half = v(avin)[length(time) - 1]/2

* READY BEFORE THE EVENTS
meas tran ready_v find v(ready) at=4900n
let ready_ok = ready_v gt half

* FAST TRIP
meas tran t_zc when v(zc_f)=$&half rise=1 from=5152n
let t_before = t_zc - 20n
meas tran i_trip find i(vilf) at=$&t_zc
meas tran i_before find i(vilf) at=$&t_before
let trip_ma = i_trip*1e3
let slope_ma_ns = (i_before - i_trip)*1e3/20

* STATIC TRIP
meas tran t_zs when v(zc_s)=$&half rise=1 from=5001n
meas tran i_static find i(vils) at=$&t_zs
let static_ma = i_static*1e3
let delay_ns = (static_ma - trip_ma)/slope_ma_ns

* SUPPLY CURRENT
* The idle figure is taken before the low-side window and the active one in the middle of the
* slow window. A 2 mA cycle at the 80 mA floor lasts about 4.9 us with 150 ns of low side.
meas tran i_idle avg i(vzfast) from=4500n to=4900n
meas tran i_active avg i(vzslow) from=5200n to=5600n
let idle_ua = i_idle*1e6
let active_ua = i_active*1e6
let avg_2ma_ua = idle_ua + (active_ua - idle_ua)*150/4900
print trip_ma delay_ns static_ma slope_ma_ns ready_ok idle_ua active_ua avg_2ma_ua
.endc
.end
