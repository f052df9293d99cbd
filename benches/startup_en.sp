Appvane startup_en: enable from 0 V output with the cell steady, 30 mA load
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

* ENABLE EDGE AND LOAD
ven ensrc 0 pwl(0 0 2u 0 2.01u {vdd})
ren ensrc en 1k
vsense out sense 0
rload load 0 40

.control
set wr_singlescale
set wr_vecnames
save v(out) i(lout)
tran 2n 150u 0 2n
wrdata wave.txt v(out) i(lout)
.endc
.end
