Appvane loop_gain: loop gain at 50 mA from tones injected into the output sense
.include ../cells/bias.spice
.include ../cells/error_amp.spice
.include ../cells/vco.spice
.include ../cells/peak_comp.spice
.include ../cells/zcd_comp.spice
.include ../cells/pwm_logic.spice
.include ../cells/driver.spice
.include ../cells/power_core.spice
.include ../cells/buck.spice
.include board.inc

* ENABLE AND LOAD
ven ensrc 0 {vdd}
ren ensrc en 1k
rload load 0 24

* INJECTION
* Four tones on a 40 kHz grid around the 65 kHz crossover, so the 25 us after the settle hold
* whole periods of each. Phases are spread to keep the summed peak near twice one tone.
vtone40k inj1 out sin(0 2m 40k 0 0 0)
vtone80k inj2 inj1 sin(0 2m 80k 0 0 90)
vtone120k inj3 inj2 sin(0 2m 120k 0 0 200)
vtone160k sense inj3 sin(0 2m 160k 0 0 310)

* STARTING STATE
* The loop starts where it settles at this load and corner (the load_50ma runs of the README), so
* that the window opens in steady state. The corner is told apart by its supply and
* temperature. The state sits on Cz (node nz), and VE itself starts no lower than 1.1 V,
* because below it the operating point failed at ss_cold.
.param ve_start=1.57
.param ve_op={max(ve_start, 1.1)}
.csparam supply={vdd}
.ic v(out)=1.2 v(xdut.ve)={ve_op} v(xdut.xamp.nz)={ve_start} v(xdut.ramp)=0 v(xdut.xvco.q)=0 v(xdut.xlogic.hs)=0 v(xdut.xlogic.ls)=0

.control
let celsius = $temp
if supply > 3.15
  alterparam ve_start=1.68
end
if supply < 2.5
  if celsius < 27
    alterparam ve_start=1.62
  else
    alterparam ve_start=1.72
  end
end
reset
option klu
set wr_singlescale
set wr_vecnames
save v(out) v(sense)
tran 2n 27u 0 2n
wrdata wave.txt v(out) v(sense)
.endc
.end
