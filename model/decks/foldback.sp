Appvane characterisation: VCO frequency against vout through the start-up foldback
.include @HEADER@
.include @NETLIST@

* SUPPLY
vavin avin 0 {vdd}
.csparam supply={vdd}

* BIAS
ven en0 0 {vdd}
ren en0 en 1k
cen en 0 50f ; enable wire
xbias avin 0 en ibea ibv ibp ibzc ready bias
crdy ready 0 50f ; pwm_logic enable input
xlea ibea ibea avin avin sg13_hv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; error amplifier bias input
xlzc ibzc ibzc avin avin sg13_hv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; zero-current comparator bias input

* ERROR VOLTAGE
* 1 Mohm stands for the error amplifier's output, so the start-up hold ties VE as in the
* converter, and above the hold VE sits past the handover.
vve ve0 0 1.5
rve ve0 ve 1meg
cve ve 0 9p ; Cz

* OUTPUT
* 0 V for 25 us, where the period is longest, then four levels of 10 us from 0.15 V up to 0.9 V,
* through the foldback level
.param first=25u dwell=10u
vvout vout 0 pwl(0 0 {first} 0 {first+0.5u} 0.15 {first+dwell} 0.15 {first+dwell+0.5u} 0.4
+ {first+2*dwell} 0.4 {first+2*dwell+0.5u} 0.65 {first+3*dwell} 0.65 {first+3*dwell+0.5u} 0.9)
.csparam first={first}
.csparam dwell={dwell}

* RAMP PARK
* A bench conductance holds the ramp at agnd for the operating point, because the ramp
* capacitor has no DC path of its own.
vpark park 0 pwl(0 1 10n 1 11n 0)
bpark ramp 0 i=v(ramp)*v(park)*10m

* SOLVER
.option klu noopiter gminfactor=30

* CELLS
* The spill goes into a source near the peak comparator's input level, which the frequency
* does not depend on, so the comparator and power core are left out.
xvco avin 0 en ibv ve vout clk set ramp spill hold vco
vspill spill 0 0.6
xlpk ibp ibp avin avin sg13_hv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; peak comparator bias input
cclk clk 0 20f ; pwm_logic input
cset set 0 20f ; pwm_logic input
chold hold 0 5f ; error_amp input
cramp ramp 0 50f ; peak comparator input

.control
save v(clk) v(hold) v(ready)
tran 1n 65u 0 20n
meas tran ready_v find v(ready) at=1u
let vmid = supply/2

* FREQUENCY AT EACH LEVEL
* One period from 1.5 us into each level, after the tie and the ramp have settled. The levels
* ramp over 0.5 us, because a step through the hold threshold stalled the solver at en.
let k = 0
while k < 5
  let t0 = first+(k-1)*dwell+1.5u
  let tl = first+k*dwell
  if k = 0
    let t0 = 1.5u
    let tl = first
  end
  meas tran ta when v(clk)=$&vmid rise=1 from=$&t0 to=$&tl
  meas tran tb when v(clk)=$&vmid rise=2 from=$&t0 to=$&tl
  let f = 1/(tb-ta)
  let level = k+1
  let vo = 0.15+0.25*(k-1)
  if k = 0
    let vo = 0
  end
  let th = tl-0.2u
  meas tran hk find v(hold) at=$&th
  let hold_flag = hk gt vmid
  echo "RESULT fold_v_$&level $&vo"
  echo "RESULT fold_f_$&level $&f"
  echo "RESULT fold_hold_$&level $&hold_flag"
  let k = k+1
end
let rows = length(time)
echo "Data rows: $&rows"
echo "RESULT ready_v $&ready_v"
.endc
.end
