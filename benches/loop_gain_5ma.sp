Appvane loop_gain_5ma: loop gain at 5 mA (SFM) from tones injected into the output sense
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
rload load 0 240

* INJECTION
* Four tones on a 10 kHz grid around the 20 to 40 kHz crossover, so the 100 us after the settle
* hold whole periods of each.
vtone10k inj1 out sin(0 2m 10k 0 0 0)
vtone20k inj2 inj1 sin(0 2m 20k 0 0 90)
vtone30k inj3 inj2 sin(0 2m 30k 0 0 200)
vtone40k sense inj3 sin(0 2m 40k 0 0 310)

* STARTING STATE
* VE starts where the loop settles at this load and corner (the loop_gain_5ma runs of the README), so that the window
* opens in steady state. The corner is told apart by its supply and temperature.
.param ve_start=0.77
.csparam supply={vdd}
.ic v(out)=1.2 v(xdut.ve)={ve_start} v(xdut.ramp)=0 v(xdut.xvco.q)=0 v(xdut.xlogic.hs)=0 v(xdut.xlogic.ls)=0

.control
let celsius = $temp
if supply > 3.15
  alterparam ve_start=0.83
end
if supply < 2.5
  if celsius < 27
    alterparam ve_start=0.75
  else
    alterparam ve_start=0.85
  end
end
reset
option klu
set wr_singlescale
set wr_vecnames
save v(out) v(sense)
tran 2n 105u 0 2n
wrdata wave.txt v(out) v(sense)
.endc
.end
