Appvane peak_delay: peak_comp trip, delay after high-side turn-on and false trips after blanking
.include ../cells/bias.spice
.include ../cells/peak_comp.spice
.include ../cells/power_core.spice

.param dcm=1 istep=0 ilow=0 ipk=200m
.param ta={0.3u+dcm*2.2u}
.param tup={ipk*2.2u/(vdd-1.2)} tdown={ipk*2.2u/1.2}
.param tb={dcm*tup+(1-dcm)*0.3u}

* SUPPLY
vcell cell 0 {vdd}
rcell cell bat 0.5
cin bat cinb 1u
rcinesr cinb 0 10m
vpvin bat pvin 0
vavin bat avin 0

* ENABLE AND BIAS
ven en0 0 pwl(0 0 100n {vdd})
ren en0 en 1k
xbias avin 0 en ibea ibvco ibpk0 ibzc ready bias
vibpk ibpk ibpk0 0
crdy ready 0 50f ; pwm_logic enable input
xlea ibea ibea avin avin sg13_hv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; error amplifier bias input
xlvco ibvco ibvco avin avin sg13_hv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; vco bias input
xlzc ibzc ibzc avin avin sg13_hv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; zero-current comparator bias input

* VCO SIDE AT THE FLOOR
vrmp rmp0 0 0
rrmp rmp0 ramp 10k
crmp ramp 0 8p
cspill spill 0 20f

* GATE DRIVE
* First run: one long on-time from 3 us carries a slow current ramp for the static trip,
* then two DCM pulses of ipk from 6 us, each with blanking until 45 ns after turn-on.
* Second run: on-times of 300 ns at 3 us (10 mV under the trip) and 6 us (10 mV over it),
* each after the low side has carried the same current, as at a CCM turn-on.
vgp gp0 0 pwl(0 {vdd} 3u {vdd} 3.002u 0 {3u+ta} 0 {3.002u+ta} {vdd}
+ 6u {vdd} 6.002u 0 {6u+tb} 0 {6.002u+tb} {vdd}
+ 7u {vdd} 7.002u 0 {7u+tup} 0 {7.002u+tup} {vdd})
rgp gp0 gp 10
vgn gn0 0 pwl(0 {vdd} 2.99u {vdd} 2.992u 0 {3.01u+ta} 0 {3.012u+ta} {vdd}
+ 5.6u {vdd} 5.602u {(1-dcm)*vdd} 5.99u {(1-dcm)*vdd} 5.992u 0
+ {6.01u+tb} 0 {6.012u+tb} {vdd} {6.01u+tb+tdown} {vdd} {6.012u+tb+tdown} 0
+ {7.01u+tup} 0 {7.012u+tup} {vdd} {7.01u+tup+tdown} {vdd} {7.012u+tup+tdown} 0)
rgn gn0 gn 10
vbl bl0 0 pwl(0 0 5.99u 0 5.992u {dcm*vdd} 6.045u {dcm*vdd} 6.047u 0
+ 6.99u 0 6.992u {vdd} 7.045u {vdd} 7.047u 0)
rbl bl0 blank 1k

* SWITCH CURRENT
* 25 mA/us from 50 mA for the static trip, slow against the comparator delay
iramp irn 0 pwl(0 0 2.9u 0 2.95u {dcm*50m} {3u+ta} {dcm*113.75m} {3.05u+ta} 0
+ 6.002u 0 {6.002u+tup} {dcm*ipk} {6.012u+tup+tdown} 0
+ 7.002u 0 {7.002u+tup} {dcm*ipk} {7.012u+tup+tdown} 0)
vir sw irn 0
istep sw 0 pwl(0 0 2.8u 0 2.85u {ilow} 3.35u {ilow} 3.4u 0 5.8u 0 5.85u {istep} 6.35u {istep} 6.4u 0)
vvo vo 0 1.2
rsrc sw vo 10k ; output through the idle inductor
csnub sw snub 100p ; damps the dead-time edge, which stalls ss corners at bat
rsnub snub 0 10

* CELLS
xcore pvin 0 sw gp gn sns power_core
vgndp agp 0 0
xpeak avin agp pvin en ibpk spill ramp sns sw gp blank rst peak_comp
crst rst 0 20f ; pwm_logic reset input

.control
save v(gp) v(rst) v(avin) v(sw) v(pvin) i(vgndp) i(vibpk) i(vir)
tran 1n 7.9u 0 5n
meas tran vhalf avg v(avin) from=2.5u to=2.9u
let vth = vhalf/2
set vthv = "$&vth"

* static trip
meas tran ttrip when v(rst)=vth rise=1 from=3.05u
let itrip = 50m+(ttrip-2.95u)*25m/1u
meas tran vpv find v(pvin) at=$&ttrip
meas tran vsw find v(sw) at=$&ttrip
let rsw = (vpv-vsw)/itrip
let trip_ma = itrip*1e3
echo "trip_ma = $&trip_ma"
echo "rsw_ohm = $&rsw"

* supply current, one floor pulse a cycle at 2 mA load
* ground return plus the bias input, which the bias cell sinks
meas tran ignd_off avg i(vgndp) from=2.5u to=2.9u
meas tran ignd_on avg i(vgndp) from=3.2u to=3.4u
meas tran ibias avg i(vibpk) from=2.5u to=2.9u
let iq_off = abs(ignd_off)+abs(ibias)
let iq_on = abs(ignd_on)+abs(ibias)
let qpulse = 2.2u/2*itrip^2*(1/(vhalf-1.2)+1/1.2)
let duty = 2m/qpulse*2.2u*itrip/(vhalf-1.2)
let iq_ua = (iq_off+(iq_on-iq_off)*duty)*1e6
let iq_off_ua = iq_off*1e6
let iq_on_ua = iq_on*1e6
echo "iq_off_ua = $&iq_off_ua"
echo "iq_on_ua = $&iq_on_ua"
echo "iq_ua = $&iq_ua"

* DCM pulses, a trip below 90 % of the static trip is false
let false_trips = 0
let dcmmax = 0
let dcmmin = 1
let p = 0
while p < 2
  let tp = 6u+p*1u
  let tpend = tp+0.9u
  meas tran tdcm when v(rst)=vth rise=1 from=$&tp to=$&tpend
  meas tran idcm find i(vir) at=$&tdcm
  if idcm < 0.9*itrip
    let false_trips = false_trips+1
  end
  if idcm > dcmmax
    let dcmmax = idcm
  end
  if idcm < dcmmin
    let dcmmin = idcm
  end
  let p = p+1
end
let dcm_trip_min_ma = dcmmin*1e3
let dcm_trip_max_ma = dcmmax*1e3
echo "dcm_trip_min_ma = $&dcm_trip_min_ma"
echo "dcm_trip_max_ma = $&dcm_trip_max_ma"
echo "false_trips = $&false_trips"
let dcm_overshoot_ma = (dcmmax-itrip)*1e3
echo "dcm_overshoot_ma = $&dcm_overshoot_ma"

* currents 10 mV under and over the trip
let ion = itrip+10m/rsw
let ionlow = itrip-10m/rsw
set ionv = "$&ion"
set ionlowv = "$&ionlow"

* second run, delay
alterparam dcm=0
alterparam istep=$ionv
alterparam ilow=$ionlowv
reset
tran 1n 6.4u 0 5n
meas tran rst_under max v(rst) from=3.005u to=3.3u
echo "under_rst_v = $&rst_under"
meas tran ton when v(gp)=$vthv fall=1 from=5.9u
meas tran trst when v(rst)=$vthv rise=1 from=5.9u
let delay_ns = (trst-ton)*1e9
echo "delay_ns = $&delay_ns"
.endc
.end
