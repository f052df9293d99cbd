Appvane ea_offset: error amplifier input offset from a DC sweep of the output
.include ../cells/bias.spice
.include ../cells/error_amp.spice

.param vmid={vdd/2}

* SUPPLY
vbat bat 0 {vdd}
rbat bat avin 0.5
cin avin cin_esr 100n
rcin cin_esr 0 20m
ren avin en 10k

* BIAS, SPARE OUTPUTS ON DIODE LOADS
xbias avin 0 en ib ibvco ibpk ibzc ready bias
cready ready 0 50f ; logic input
xldvco ibvco ibvco avin avin sg13_hv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xldpk ibpk ibpk avin avin sg13_hv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xldzc ibzc ibzc avin avin sg13_hv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u

* AMPLIFIER
vref refsrc 0 0.6
rref refsrc vref 10k
vout vout 0 1.2
xea avin 0 en ib vref vout ve 0 error_amp
cve ve 0 0.2p
xvco 0 ve 0 0 sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; VCO input gate

.dc vout 1.14 1.26 0.05m
.meas dc vcross find v(vout) when v(ve)=vmid cross=1
.meas dc offset_mv param='(vcross/2 - 0.6)*1000'
.meas dc ve_high_v max v(ve)
.meas dc ve_low_v min v(ve)
.end
