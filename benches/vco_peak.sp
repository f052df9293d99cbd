Appvane vco_peak: vco and peak_comp, VE sweep across the SFM-to-PWM handover
.include ../cells/bias.spice
.include ../cells/vco.spice
.include ../cells/peak_comp.spice
.include ../cells/power_core.spice

* SUPPLY
vbat cell 0 {vdd}
rbat cell bat 0.5
cin bat cinr 1u
rcin cinr 0 20m
vpvin bat pvin 0
vavin bat avin 0

* BIAS AND ENABLE
ven en0 0 pwl(0 0 20n {vdd})
ren en0 en 1k
xbias avin 0 en ibea ibv ibp ibzc ready bias
crdy ready 0 50f ; pwm_logic enable input
xlea ibea ibea avin avin sg13_hv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; error amplifier bias input
xlzc ibzc ibzc avin avin sg13_hv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; zero-current comparator bias input

* ERROR VOLTAGE
* First run: floor at 0.6 V, then up to the clamp at 1.8 V and back down at the same rate,
* so the lag of the spill mirror cancels in the handover. Second and third runs: 1.4 us at
* each of four levels; the third then ramps VE to the amplifier's top (0.12 V under the
* supply, 2.08 V at 2.2 V and ss_hot) and on to the supply. Fourth run: VE at 0 V. Each
* source is zero in the other runs.
.param sweep=1 idle=0 top=0 vh=1.3 dve=0.04
vves ve0 vel pwl(0 {sweep*0.6} 3.5u {sweep*0.6} 3.55u {sweep*1.0} 5.05u {sweep*1.8} 6.95u {sweep*1.8} 8.45u {sweep*1.0})
vvel vel 0 pwl(0 {(1-sweep-idle)*0.6} 3.5u {(1-sweep-idle)*0.6} 3.55u {(1-sweep-idle)*(vh-2*dve)}
+ 4.95u {(1-sweep-idle)*(vh-2*dve)} 5u {(1-sweep-idle)*(vh-dve)} 6.4u {(1-sweep-idle)*(vh-dve)} 6.45u {(1-sweep-idle)*(vh+dve)}
+ 7.85u {(1-sweep-idle)*(vh+dve)} 7.9u {(1-sweep-idle)*(vh+2*dve)}
+ 9.3u {(1-sweep-idle)*(vh+2*dve)} 9.8u {(1-sweep-idle)*((vh+2*dve)+top*(vdd-0.12-(vh+2*dve)))}
+ 11.2u {(1-sweep-idle)*((vh+2*dve)+top*(vdd-0.12-(vh+2*dve)))} 11.4u {(1-sweep-idle)*((vh+2*dve)+top*(vdd-(vh+2*dve)))})
rve ve0 ve 10k
vvo vo0 0 1.2
rvo vo0 vout 1k

* POWER STAGE
* No inductor current, so sw sits at the supply and the comparator never trips. The high
* side turns on once the bias has settled and stays on.
vgp gp0 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
rgp gp0 gp 10
vgn gn0 0 0
rgn gn0 gn 10
rsw sw 0 10k
xcore pvin 0 sw gp gn sm power_core
vsns sm sns 0
vbl bl0 0 0
rbl bl0 blank 1k

* CELLS
xvco avin 0 en ibv ve vout clk set ramp spillv hold vco
vspill spillv spill 0
xpeak avin 0 pvin en ibp spill ramp sns sw gp blank rst peak_comp
cclk clk 0 20f ; pwm_logic input
cset set 0 20f ; pwm_logic input
chold hold 0 5f ; error_amp input
crst rst 0 20f ; pwm_logic input

.control
save v(clk) v(set) v(ve) i(vsns) i(vspill) v(bat)
tran 1n 8.45u 0 5n
meas tran vin avg v(bat) from=1u to=2u
let qk = 2.2u/2*(1/(vin-1.2)+1/1.2)
set qkv = "$&qk"

* floor at low VE
meas tran ith0 avg i(vsns) from=3u to=3.5u
let floor_ma = ith0*1e6
echo "floor_ma = $&floor_ma"

* clamp and slope at the top
meas tran tc1 when v(clk)=1 rise=1 td=5.15u
meas tran tc2 when v(clk)=1 rise=3 td=5.15u
let fclamp = 2/(tc2-tc1)
let fclamp_mhz = fclamp/1e6
echo "fclamp_mhz = $&fclamp_mhz"
meas tran tsc when v(set)=1 rise=1 td=$&tc1
let tq = tsc+300n
meas tran isa find i(vsns) at=$&tq
let tq = tsc+400n
meas tran isb find i(vsns) at=$&tq
let slope_a_per_us = (isa-isb)*1000/0.1
echo "slope_a_per_us = $&slope_a_per_us"

* handover where the spill reaches 0.5 uA, mean of the rising and falling sweeps
meas tran tup when i(vspill)=0.5u rise=1 from=3.5u to=5.15u
meas tran tdn when i(vspill)=0.5u fall=1 from=6.95u
meas tran veup find v(ve) at=$&tup
meas tran vedn find v(ve) at=$&tdn
let handover_ve = (veup+vedn)/2
echo "handover_ve = $&handover_ve"
set vhv = "$&handover_ve"

* second run, one period at each level
alterparam sweep=0
alterparam vh=$vhv
reset
tran 1n 9.3u 0 5n
let qk = $qkv
let tl = vector(4)
let tl[0] = 3.6u
let tl[1] = 5.05u
let tl[2] = 6.5u
let tl[3] = 7.95u
let iov = vector(4)
let m = 0
while m < 4
  let tm = tl[m]
  meas tran ta when v(clk)=1 rise=1 td=$&tm
  meas tran tb when v(clk)=1 rise=2 td=$&tm
  meas tran ts when v(set)=1 rise=1 td=$&ta
  let tq = ts+30n
  meas tran ithk find i(vsns) at=$&tq
  meas tran vek avg v(ve) from=$&ta to=$&tb
  let fk = 1/(tb-ta)
  let iov[m] = fk*(1000*ithk)^2*qk
  let fk_mhz = fk/1e6
  let ik_ma = ithk*1e6
  echo "level $&m ve $&vek f $&fk_mhz ith $&ik_ma"
  let m = m+1
end

* gains over equal VE intervals on either side
let dve = 0.04
let gain_below = (iov[1]-iov[0])/dve
let gain_above = (iov[3]-iov[2])/dve
let gain_ratio = gain_above/gain_below
let gain_below_ma_per_v = gain_below*1e3
let gain_above_ma_per_v = gain_above*1e3
echo "gain_below_ma_per_v = $&gain_below_ma_per_v"
echo "gain_above_ma_per_v = $&gain_above_ma_per_v"
echo "gain_ratio = $&gain_ratio"

* third run, threshold at the clamp against VE, early in the on-time and at the 2.2 V turn-off,
* then with VE at the amplifier's top and at the supply
alterparam sweep=0
alterparam top=1
alterparam vh=1.9
alterparam dve=0.1
reset
tran 1n 12.6u 0 5n
let tl = vector(4)
let tl[0] = 3.6u
let tl[1] = 5.05u
let tl[2] = 6.5u
let tl[3] = 7.95u
let early = vector(4)
let late = vector(4)
let m = 0
while m < 4
  let tm = tl[m]+0.4u
  meas tran ta when v(clk)=1 rise=1 td=$&tm
  meas tran ts when v(set)=1 rise=1 td=$&ta
  let tq = ts+30n
  meas tran ie find i(vsns) at=$&tq
  let tq = ts+280n
  meas tran il find i(vsns) at=$&tq
  meas tran vek find v(ve) at=$&tq
  let ek = ie*1e6
  let lk = il*1e6
  let early[m] = ek
  let late[m] = lk
  echo "clamp level $&m ve $&vek early $&ek late $&lk"
  let m = m+1
end
let clamp_gain_ma_per_v = (early[2]-early[1])/0.2
echo "clamp_gain_ma_per_v = $&clamp_gain_ma_per_v"
meas tran vtop avg v(bat) from=1u to=2u
let vclk = vtop/2
set vclkv = "$&vclk"
meas tran ta when v(clk)=$vclkv rise=1 td=10.2u
meas tran ts when v(set)=$vclkv rise=1 td=$&ta
let tq = ts+30n
meas tran itop find i(vsns) at=$&tq
meas tran vetop find v(ve) at=$&tq
let peak_limit_ma = itop*1e6
echo "peak_limit_ma = $&peak_limit_ma"
meas tran ta when v(clk)=$vclkv rise=1 td=11.7u
meas tran ts when v(set)=$vclkv rise=1 td=$&ta
let tq = ts+30n
meas tran irail find i(vsns) at=$&tq
let peak_rail_ma = irail*1e6
echo "peak_rail_ma = $&peak_rail_ma"

* fourth run, idle with VE at 0 V
* The window holds two periods of a 16 kHz minimum current. The edges are counted on the
* samples, because a meas that finds no edge fails the bench.
alterparam idle=1
alterparam top=0
reset
tran 1n 130u 0 50n
let clkhigh = v(clk) gt $vclkv
let window = time ge 10u
let npts = length(clkhigh)
let rising = ((clkhigh[1,npts-1]-clkhigh[0,npts-2]) gt 0.5) and window[1,npts-1]
let idle_edges = mean(rising)*length(rising)
echo "idle_edges = $&idle_edges"
.endc

.end
