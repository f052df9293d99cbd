.subckt buck pvin avin pgnd agnd sw vout vref en

* BIAS AND LOOP
xbias avin agnd en ib_ea ib_vco ib_pk ib_zc ready bias
xamp avin agnd en ib_ea vref vout ve hold error_amp
xvco avin agnd en ib_vco ve vout clk set ramp spill hold vco

* COMPARATORS
xpeak avin agnd pvin en ib_pk spill ramp sns sw gp blank rst peak_comp
xzero avin agnd en ib_zc sw pgnd ls_on zc zcd_comp

* LOGIC AND POWER STAGE
xlogic avin agnd ready set clk rst zc hs_on ls_on blank pwm_logic
xdriver pvin pgnd en hs_on ls_on gp gn sw vout driver
xcore pvin pgnd sw gp gn sns power_core

* WIRE LOADS
* Wires between the blocks. The core's own capacitance comes from its layout.
cwib_ea ib_ea agnd 10f ; estimate
cwib_vco ib_vco agnd 10f ; estimate
cwib_pk ib_pk agnd 10f ; estimate
cwib_zc ib_zc agnd 10f ; estimate
cwclk clk agnd 10f ; estimate
cwhold hold agnd 10f ; estimate
cwset set agnd 10f ; estimate
cwblank blank agnd 10f ; estimate
cwrst rst agnd 10f ; estimate
cwhs_on hs_on agnd 10f ; estimate
cwls_on ls_on agnd 10f ; estimate
cwgp gp pgnd 50f ; estimate, driver to core
cwgn gn pgnd 50f ; estimate, driver to core
cwsw sw pgnd 20f ; estimate, core to comparators
cwsns sns agnd 20f ; estimate, Kelvin line to the comparator

.ends
