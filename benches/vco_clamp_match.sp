Appvane vco_clamp_match: VCO clamp frequency with device mismatch, VE above the handover
.include ../cells/bias.spice
.include ../cells/vco.spice
.include ../cells/peak_comp.spice

* SUPPLY
vbat bat 0 {vdd}
rbat bat avin 0.5
cin avin cinr 1u
rcin cinr 0 20m

* BIAS AND ENABLE
ven en0 0 pwl(0 0 20n {vdd})
ren en0 en 1k
xbias avin 0 en ibea ibvco ibpk ibzc ready bias
cready ready 0 50f ; pwm_logic enable input
xldea ibea ibea avin avin sg13_hv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xldzc ibzc ibzc avin avin sg13_hv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u

* ERROR VOLTAGE AND OUTPUT SENSE
* VE stays low, so the VCO idles, until the bias has settled (0.6 to 0.8 us over the corners and crossings).
vve ve0 0 pwl(0 0.6 1.5u 0.6 1.55u 1.8)
rve ve0 ve 10k
vvo vo0 0 1.2
rvo vo0 vout 1k

* PEAK COMPARATOR AS THE LOAD
* The high side stays off (gp at the supply), so the comparator only loads ramp and spill.
rgp avin gp 10
rsw avin sw 100
rsns avin sns 1k
vbl bl0 0 {vdd}
rbl bl0 blank 1k
xvco avin 0 en ibvco ve vout clk set ramp spill hold vco
xpeak avin 0 avin en ibpk spill ramp sns sw gp blank rst peak_comp
cclk clk 0 20f ; pwm_logic input
cset set 0 20f ; pwm_logic input
chold hold 0 5f ; error_amp input
crst rst 0 20f ; pwm_logic input

.tran 1n 4u 0 5n
.meas tran ta when v(clk)='vdd/2' rise=2 td=1.5u
.meas tran tb when v(clk)='vdd/2' rise=4 td=1.5u
.meas tran fclamp_mhz param='2/(tb - ta)/1e6'
.end
