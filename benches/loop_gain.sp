Appvane loop_gain: loop gain from tones injected into the output sense, at 50 mA and 5 mA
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

.param rl=24 ve_start=1.4

* ENABLE AND LOAD
ven ensrc 0 {vdd}
ren ensrc en 1k
rload load 0 {rl}

* INJECTION
vtone20k inj1 out sin(0 1.5m 20k 0 0 0)
vtone40k inj2 inj1 sin(0 1.5m 40k 0 0 37)
vtone60k inj3 inj2 sin(0 1.5m 60k 0 0 148)
vtone80k inj4 inj3 sin(0 1.5m 80k 0 0 333)
vtone100k inj5 inj4 sin(0 1.5m 100k 0 0 232)
vtone140k inj6 inj5 sin(0 1.5m 140k 0 0 205)
vtone200k sense inj6 sin(0 1.5m 200k 0 0 252)

.ic v(out)=1.2 v(xdut.ve)={ve_start} v(xdut.ramp)=0 v(xdut.xvco.q)=0 v(xdut.xlogic.hs)=0 v(xdut.xlogic.ls)=0

.control
set wr_singlescale
set wr_vecnames
save v(out) v(sense)
tran 1n 70u
wrdata wave50.txt v(out) v(sense)
alterparam rl=240
alterparam ve_start=1.0
reset
tran 1n 70u
wrdata wave5.txt v(out) v(sense)
.endc
.end
