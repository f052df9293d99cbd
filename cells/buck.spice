.subckt buck pvin avin pgnd agnd sw vout vref en

* BIAS AND LOOP
xbias avin agnd en ib_ea ib_vco ib_pk ib_zc bias
xamp avin agnd en ib_ea vref vout ve error_amp
xvco avin agnd en ib_vco ve vout clk set ramp spill vco

* COMPARATORS
xpeak avin agnd en ib_pk spill ramp sns sw blank rst peak_comp
xzero avin agnd en ib_zc sw pgnd ls_on zc zcd_comp

* LOGIC AND POWER STAGE
xlogic avin agnd en set clk rst zc hs_on ls_on blank pwm_logic
xdriver pvin pgnd en hs_on ls_on gp gn driver
xcore pvin pgnd sw gp gn sns power_core

.ends
