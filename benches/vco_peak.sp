Appvane vco and peak_comp, VE sweep
.include ../cells/vco.spice
.include ../cells/peak_comp.spice

* SUPPLY
vbat bat 0 {vdd}
rbat bat avin 0.5
cin avin cinr 1u
rcin cinr 0 20m

* BIAS AND ENABLE
iibv ibv 0 2u
iibp ibp 0 2u
ven en0 0 pwl(0 0 20n {vdd})
ren en0 en 1k

* ERROR VOLTAGE, ZERO FIRST FOR THE MINIMUM FREQUENCY
vve ve0 0 pwl(0 0 60u 0 60.01u 0.6 62u 0.6
+ 62.01u 1 72u 1 72.01u 1.1 78u 1.1
+ 78.01u 1.15 83u 1.15 83.01u 1.2 87u 1.2
+ 87.01u 1.25 90u 1.25 90.01u 1.3 92.5u 1.3
+ 92.51u 1.35 95u 1.35 95.01u 1.4 97u 1.4
+ 97.01u 1.45 99u 1.45 99.01u 1.5 101u 1.5
+ 101.01u 1.6 103u 1.6 103.01u 1.8 105.5u 1.8)
rve ve0 ve 10k

* OUTPUT SENSE, PULLED LOW AT THE END FOR FOLDBACK
vvo vo0 0 pwl(0 1.2 105.5u 1.2 105.6u 0.1)
rvo vo0 vout 1k

* SENSE FET AND SWITCH NODE
* sw sits at the supply (zero inductor current), so the comparator never trips.
vsup sup 0 {vdd}
vsns sup sm 0
rsns sm sns 420
rsw sup sw 1
csw sw 0 2p
vbl bl0 0 0
rbl bl0 blank 1k

* CELLS
xvco avin 0 en ibv ve vout clk set ramp spill vco
xpeak avin 0 en ibp spill ramp sns sw blank rst peak_comp
cclk clk 0 20f
cset set 0 20f
crst rst 0 20f

.control
tran 1n 115.5u
meas tran vin avg v(bat) from=0 to=1u
let lw = 2.2u
let qk = lw/2*(1/(vin-1.2)+1/1.2)

* minimum frequency, first full ramp after start-up
meas tran tm1 when v(clk)=1.5 rise=last from=0 to=5u
meas tran tm2 when v(clk)=1.5 rise=1 td=5u
let fmin = 1/(tm2-tm1)

* frequency and threshold at each level
let vev = vector(13)
let fv = vector(13)
let ithv = vector(13)
let vev[0] = 0.6
meas tran ith0 find i(vsns) at=61.95u
let ithv[0] = ith0
let fv[0] = 0
let vev[1] = 1
meas tran ta1 when v(clk)=1.5 rise=1 td=62u
meas tran tb1 when v(clk)=1.5 rise=2 td=62u
let fv[1] = 1/(tb1-ta1)
meas tran ts1 when v(set)=1.5 rise=1 td=$&ta1
let tq = ts1+30n
meas tran ith1 find i(vsns) at=$&tq
let ithv[1] = ith1
let vev[2] = 1.1
meas tran ta2 when v(clk)=1.5 rise=1 td=72u
meas tran tb2 when v(clk)=1.5 rise=2 td=72u
let fv[2] = 1/(tb2-ta2)
meas tran ts2 when v(set)=1.5 rise=1 td=$&ta2
let tq = ts2+30n
meas tran ith2 find i(vsns) at=$&tq
let ithv[2] = ith2
let vev[3] = 1.15
meas tran ta3 when v(clk)=1.5 rise=1 td=78u
meas tran tb3 when v(clk)=1.5 rise=2 td=78u
let fv[3] = 1/(tb3-ta3)
meas tran ts3 when v(set)=1.5 rise=1 td=$&ta3
let tq = ts3+30n
meas tran ith3 find i(vsns) at=$&tq
let ithv[3] = ith3
let vev[4] = 1.2
meas tran ta4 when v(clk)=1.5 rise=1 td=83u
meas tran tb4 when v(clk)=1.5 rise=2 td=83u
let fv[4] = 1/(tb4-ta4)
meas tran ts4 when v(set)=1.5 rise=1 td=$&ta4
let tq = ts4+30n
meas tran ith4 find i(vsns) at=$&tq
let ithv[4] = ith4
let vev[5] = 1.25
meas tran ta5 when v(clk)=1.5 rise=1 td=87u
meas tran tb5 when v(clk)=1.5 rise=2 td=87u
let fv[5] = 1/(tb5-ta5)
meas tran ts5 when v(set)=1.5 rise=1 td=$&ta5
let tq = ts5+30n
meas tran ith5 find i(vsns) at=$&tq
let ithv[5] = ith5
let vev[6] = 1.3
meas tran ta6 when v(clk)=1.5 rise=1 td=90u
meas tran tb6 when v(clk)=1.5 rise=2 td=90u
let fv[6] = 1/(tb6-ta6)
meas tran ts6 when v(set)=1.5 rise=1 td=$&ta6
let tq = ts6+30n
meas tran ith6 find i(vsns) at=$&tq
let ithv[6] = ith6
let vev[7] = 1.35
meas tran ta7 when v(clk)=1.5 rise=1 td=92.5u
meas tran tb7 when v(clk)=1.5 rise=2 td=92.5u
let fv[7] = 1/(tb7-ta7)
meas tran ts7 when v(set)=1.5 rise=1 td=$&ta7
let tq = ts7+30n
meas tran ith7 find i(vsns) at=$&tq
let ithv[7] = ith7
let vev[8] = 1.4
meas tran ta8 when v(clk)=1.5 rise=1 td=95u
meas tran tb8 when v(clk)=1.5 rise=2 td=95u
let fv[8] = 1/(tb8-ta8)
meas tran ts8 when v(set)=1.5 rise=1 td=$&ta8
let tq = ts8+30n
meas tran ith8 find i(vsns) at=$&tq
let ithv[8] = ith8
let vev[9] = 1.45
meas tran ta9 when v(clk)=1.5 rise=1 td=97u
meas tran tb9 when v(clk)=1.5 rise=2 td=97u
let fv[9] = 1/(tb9-ta9)
meas tran ts9 when v(set)=1.5 rise=1 td=$&ta9
let tq = ts9+30n
meas tran ith9 find i(vsns) at=$&tq
let ithv[9] = ith9
let vev[10] = 1.5
meas tran ta10 when v(clk)=1.5 rise=1 td=99u
meas tran tb10 when v(clk)=1.5 rise=2 td=99u
let fv[10] = 1/(tb10-ta10)
meas tran ts10 when v(set)=1.5 rise=1 td=$&ta10
let tq = ts10+30n
meas tran ith10 find i(vsns) at=$&tq
let ithv[10] = ith10
let vev[11] = 1.6
meas tran ta11 when v(clk)=1.5 rise=1 td=101u
meas tran tb11 when v(clk)=1.5 rise=2 td=101u
let fv[11] = 1/(tb11-ta11)
meas tran ts11 when v(set)=1.5 rise=1 td=$&ta11
let tq = ts11+30n
meas tran ith11 find i(vsns) at=$&tq
let ithv[11] = ith11
let vev[12] = 1.8
meas tran ta12 when v(clk)=1.5 rise=1 td=103u
meas tran tb12 when v(clk)=1.5 rise=2 td=103u
let fv[12] = 1/(tb12-ta12)
meas tran ts12 when v(set)=1.5 rise=1 td=$&ta12
let tq = ts12+30n
meas tran ith12 find i(vsns) at=$&tq
let ithv[12] = ith12

* slope compensation at the top level
let tq = ts12+50n
meas tran isa find i(vsns) at=$&tq
let tq = ts12+250n
meas tran isb find i(vsns) at=$&tq
let slope = (isa-isb)*1000/0.2

* foldback
meas tran tf1 when v(clk)=1.5 rise=2 td=107.5u
meas tran tf2 when v(clk)=1.5 rise=3 td=107.5u
let ffold = 1/(tf2-tf1)

* handover and gain ratio
let iov = fv*(1000*ithv)^2*qk
let fclamp = fv[12]
let kh = 0
let k = 12
while k > 0
  if fv[k] >= 0.97*fclamp
    let kh = k
  end
  let k = k-1
end
let km = kh-1
let hve = vev[km]+(0.97*fclamp-fv[km])/(fv[kh]-fv[km])*(vev[kh]-vev[km])
let kp = kh+1
let kb = km-1
let gup = (iov[kp]-iov[kh])/(vev[kp]-vev[kh])
let gdn = (iov[km]-iov[kb])/(vev[km]-vev[kb])
let ratio = gup/gdn

let fclamp_mhz = fclamp/1e6
let floor_ma = ithv[0]*1e6
let fmin_khz = fmin/1e3
let ffold_khz = ffold/1e3
echo "fclamp_mhz = $&fclamp_mhz"
echo "floor_ma = $&floor_ma"
echo "handover_ve = $&hve"
echo "gain_ratio = $&ratio"
echo "slope_a_per_us = $&slope"
echo "fmin_khz = $&fmin_khz"
echo "ffold_khz = $&ffold_khz"
print vev fv ithv iov > vco_peak_levels.txt
.endc

.end
