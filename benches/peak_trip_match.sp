Appvane peak_trip_match: peak_comp and sense FET trip current at the floor, mismatch
.include ../cells/bias.spice
.include ../cells/peak_comp.spice
.include ../cells/power_core.spice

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
xbias avin 0 en ibea ibvco ibpk ibzc ready bias
crdy ready 0 50f ; pwm_logic enable input
xlea ibea ibea avin avin sg13_hv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xlvco ibvco ibvco avin avin sg13_hv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xlzc ibzc ibzc avin avin sg13_hv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u

* VCO SIDE AT THE FLOOR
vrmp rmp0 0 0
rrmp rmp0 ramp 10k
crmp ramp 0 8p
cspill spill 0 20f

* GATE DRIVE
vgp gp0 0 pwl(0 {vdd} 3u {vdd} 3.002u 0)
rgp gp0 gp 10
vgn gn0 0 pwl(0 {vdd} 2.99u {vdd} 2.992u 0)
rgn gn0 gn 10
vbl bl0 0 0
rbl bl0 blank 1k

* SWITCH CURRENT
* 25 mA/us from 50 mA, slow against the comparator delay
iramp sw 0 pwl(0 0 2.9u 0 2.95u 50m 5.5u 113.75m)
vvo vo 0 1.2
rsrc sw vo 10k ; output through the idle inductor

* CELLS
xcore pvin 0 sw gp gn sns power_core
xpeak avin 0 pvin en ibpk spill ramp sns sw gp blank rst peak_comp
crst rst 0 20f ; pwm_logic reset input

.control
save v(rst) v(avin)
tran 1n 5.5u 0 5n
meas tran vhalf avg v(avin) from=2.5u to=2.9u
let vth = vhalf/2
meas tran ttrip when v(rst)=vth rise=1 from=3.05u
let trip_ma = (50m+(ttrip-2.95u)*25m/1u)*1e3
echo "trip_ma = $&trip_ma"
.endc
.end
