Appvane characterisation: VCO frequency and peak threshold against VE
.include @HEADER@
.include @NETLIST@

* SUPPLY
vcell cell 0 {vdd}
rcell cell bat 0.5
cin bat cinr 1u
rcin cinr 0 20m
vpvin bat pvin 0
vavin bat avin 0
.csparam supply={vdd}

* BIAS
* The bias starts settled from the operating point, which ready confirms.
ven en0 0 {vdd}
ren en0 en 1k
xbias avin 0 en ibea ibv ibp ibzc ready bias
crdy ready 0 50f ; pwm_logic enable input
xlea ibea ibea avin avin sg13_hv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; error amplifier bias input
xlzc ibzc ibzc avin avin sg13_hv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; zero-current comparator bias input

* ERROR VOLTAGE
vve ve0 0 dc 0
rve ve0 ve 10k

* OUTPUT
* An integrator drives vout, so the control section can hold it or slew it.
ivint 0 vint dc 0
cvint vint 0 1n
.ic v(vint)=1.2
evout vout0 0 vint 0 1
rvout vout0 vout 1k

* RAMP PARK
* A bench conductance holds the ramp at agnd while a level settles. Once released, the ramp
* starts a period exactly as after a reset, so one period a level is enough.
vpark park 0 dc 1
bpark ramp 0 i=v(ramp)*v(park)*10m

* POWER STAGE
* The high side is on from the start with no load current, so the comparator never trips and
* the sense current is the threshold.
vgp gp 0 0
vgn gn 0 0
rsw sw 0 10k
xcore pvin 0 sw gp gn sm power_core
vsns sm sns 0
vblank blank 0 0

* SOLVER
.option klu

* CELLS
xvco avin 0 en ibv ve vout clk set ramp spillv hold vco
vspill spillv spill 0
xpeak avin 0 pvin en ibp spill ramp sns sw gp blank rst peak_comp
cclk clk 0 20f ; pwm_logic input
cset set 0 20f ; pwm_logic input
chold hold 0 5f ; error_amp input
crst rst 0 20f ; pwm_logic input

.control
save v(clk) v(set) v(ramp) i(vsns) v(ready) v(hold) v(vout) v(vint)

* The run pauses at every step of a level and resumes after the sources are altered, so its
* stop time is only a bound. The maximum step is 5 ns: 20 ns moved the period near the
* handover by 2.6 %, and at 10 ns the trip comparator's edge, met from a 7 ns step, stopped the
* run with "timestep too small" in 2 of 8 orders of the power core's netlist lines at tt.
stop when time > 100n
tran 1n 1m 0 5n
meas tran ready_v find v(ready) at=50n
let vmid = supply/2
let top = supply-0.12
let settle = 0.4u
let probe = 1u
let limit = 12u
let nlev = 10

* LEVELS
* Top first, so that the ramp's trip level is known before the slow levels are judged. A level
* whose first period would not end within 12 us of the release counts as idle (f = 0). Its
* ramp rise over the first microsecond decides whether to wait that long.
let level = 0*vector(nlev)
let released = 0*vector(nlev)
let clocked = 0*vector(nlev)
let finish = 0*vector(nlev)
let k = 0
while k < nlev
  let level[k] = top-(top-0.6)*k/(nlev-1)
  let k = k+1
end
let nearest = abs(level-1.8)
let kclamp = 0
let k = 0
while k < nlev
  if nearest[k] < nearest[kclamp]
    let kclamp = k
  end
  let k = k+1
end

let vtrip = 0
let k = 0
while k < nlev

  * settle with the ramp parked
  let vek = level[k]
  alter vve dc = $&vek
  alter vpark dc = 1
  delete all
  let tgo = time[length(time)-1]+settle
  stop when time > $&tgo
  resume

  * release and wait for the first clock
  alter vpark dc = 0
  let n = length(time)
  let released[k] = time[n-1]
  let ramp0 = v(ramp)[n-1]
  delete all
  let tgo = released[k]+probe
  stop when v(clk) > $&vmid
  stop when time > $&tgo
  resume
  let n = length(time)
  let edge = v(clk)[n-1] gt vmid
  if edge = 0
    let rise = v(ramp)[n-1]-ramp0
    let expected = limit*2
    if rise > 0
      let expected = vtrip*probe/rise
    end
    if expected < limit*1.5
      delete all
      let tgo = released[k]+limit
      stop when v(clk) > $&vmid
      stop when time > $&tgo
      resume
      let n = length(time)
      let edge = v(clk)[n-1] gt vmid
    end
  end

  * one reset and the set pulse after it, and the slope through the on-time at the clamp
  if edge = 1
    let clocked[k] = time[n-1]
    if vtrip = 0
      let vtrip = v(ramp)[n-1]
    end
    delete all
    let tgo = clocked[k]+60n
    stop when time > $&tgo
    resume
    delete all
    if k = kclamp
      let tgo = clocked[k]+450n
      stop when time > $&tgo
    else
      stop when v(ramp) > 25m
    end
    resume
  end
  let finish[k] = time[length(time)-1]
  let k = k+1
end

* FOLDBACK
* VE at agnd and the ramp parked while vout slews at 0.25 V/us down through the hold threshold
* and back up. The hold output lags by some 30 mV at this rate, so the threshold is taken
* midway between the two crossings.
alter vve dc = 0
alter vpark dc = 1
alter ivint dc = -2m
delete all
stop when v(vint) < 0.7
resume
alter ivint dc = -250u
delete all
let tgo = time[length(time)-1]+3u
stop when v(hold) > $&vmid
stop when time > $&tgo
resume
let n = length(time)
let fold_down = v(vout)[n-1]
let hold_down = v(hold)[n-1]
alter ivint dc = 250u
delete all
let tgo = time[length(time)-1]+3u
stop when v(hold) < $&vmid
stop when time > $&tgo
resume
let n = length(time)
let fold_up = v(vout)[n-1]
let hold_up = v(hold)[n-1]
let v_fold = (fold_down+fold_up)/2
let fold_found = (hold_down gt vmid) and (hold_up lt vmid)
let rows = length(time)
echo "Data rows: $&rows"

* MEASUREMENTS
* A period runs from the ramp leaving agnd after the release to its leaving agnd after the
* first reset. The threshold is read 30 ns after set, or 30 ns after the release where no
* clock came.
let k = 0
while k < nlev
  let index = nlev-k
  let tr = released[k]
  let tc = clocked[k]
  let tf = finish[k]
  if tc > 0
    meas tran leave1 when v(ramp)=20m rise=1 from=$&tr to=$&tc
    meas tran leave2 when v(ramp)=20m rise=1 from=$&tc to=$&tf
    meas tran tset when v(set)=vmid rise=1 from=$&tc to=$&tf
    let frequency = 1/(leave2-leave1)
    let tq = tset+30n
  else
    let frequency = 0
    let tq = tr+30n
  end
  meas tran isense find i(vsns) at=$&tq
  let threshold = isense*1000
  let vek = level[k]
  echo "RESULT ve_$&index $&vek"
  echo "RESULT f_$&index $&frequency"
  echo "RESULT ith_$&index $&threshold"
  if k = kclamp
    let ta = tset+300n
    let tb = tset+400n
    meas tran isa find i(vsns) at=$&ta
    meas tran isb find i(vsns) at=$&tb
    let slope = (isa-isb)*1000/100n
    echo "RESULT f_clamp $&frequency"
    echo "RESULT slope $&slope"
  end
  let k = k+1
end
echo "RESULT ready_v $&ready_v"
echo "RESULT fold_found $&fold_found"
echo "RESULT v_fold $&v_fold"
.endc
.end
