Appvane shutdown: supply current of the whole IP with en low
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

* ENABLE LOW AND LOAD
ven ensrc 0 0
ren ensrc en 1k
vsense out sense 0
rload load 0 40

.control
tran 10n 4u
meas tran ipvin avg i(vpvin) from=2u to=4u
meas tran iavin avg i(vavin) from=2u to=4u
let ioff_ua = (ipvin + iavin)*1e6
print ioff_ua
.endc
.end
