Appvane bias_startup: bias start-up from supply ramps and enable, ready delay, output current
.include ../cells/bias.spice

* FAST SUPPLY RAMP, EN TIED TO THE SUPPLY
vbatf batf 0 pwl(0 0 1u {vdd})
rbatf batf avinf 0.5
cinf avinf cinf_esr 100n
rcinf cinf_esr 0 20m
renf avinf enf 10k
cenf enf 0 50f
xbiasf avinf 0 enf ibf1 ibf2 ibf3 ibf4 readyf bias
crdf readyf 0 50f ; pwm_logic enable input
vsf1 ldf1 ibf1 0
vsf2 ldf2 ibf2 0
vsf3 ldf3 ibf3 0
vsf4 ldf4 ibf4 0
xldf1 ldf1 ldf1 avinf avinf sg13_hv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xldf2 ldf2 ldf2 avinf avinf sg13_hv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xldf3 ldf3 ldf3 avinf avinf sg13_hv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xldf4 ldf4 ldf4 avinf avinf sg13_hv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u

* SLOW SUPPLY RAMP, EN TIED TO THE SUPPLY
vbats bats 0 pwl(0 0 100u {vdd})
rbats bats avins 0.5
cins avins cins_esr 100n
rcins cins_esr 0 20m
rens avins ens 10k
cens ens 0 50f
xbiass avins 0 ens ibs1 ibs2 ibs3 ibs4 readys bias
crds readys 0 50f ; pwm_logic enable input
vss1 lds1 ibs1 0
vss2 lds2 ibs2 0
vss3 lds3 ibs3 0
vss4 lds4 ibs4 0
xlds1 lds1 lds1 avins avins sg13_hv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xlds2 lds2 lds2 avins avins sg13_hv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xlds3 lds3 lds3 avins avins sg13_hv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xlds4 lds4 lds4 avins avins sg13_hv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u

* SLOW SUPPLY FALL, SAME SLOPE
* This copy finds the lowest supply that still holds every output within 10 %.
vbatd batd 0 pwl(0 0 10u {vdd} 60u {vdd} 160u 0)
rbatd batd avind 0.5
cind avind cind_esr 100n
rcind cind_esr 0 20m
rend avind end 10k
cend end 0 50f
xbiasd avind 0 end ibd1 ibd2 ibd3 ibd4 readyd bias
crdd readyd 0 50f ; pwm_logic enable input
vsd1 ldd1 ibd1 0
vsd2 ldd2 ibd2 0
vsd3 ldd3 ibd3 0
vsd4 ldd4 ibd4 0
xldd1 ldd1 ldd1 avind avind sg13_hv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xldd2 ldd2 ldd2 avind avind sg13_hv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xldd3 ldd3 ldd3 avind avind sg13_hv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xldd4 ldd4 ldd4 avind avind sg13_hv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u

* ENABLE EDGE ON A STEADY SUPPLY
vbate bate 0 {vdd}
rbate bate avine 0.5
cine avine cine_esr 100n
rcine cine_esr 0 20m
vene ensrc 0 pwl(0 0 20u 0 20.01u {vdd})
rene ensrc ene 1k
cene ene 0 50f
xbiase avine 0 ene ibe1 ibe2 ibe3 ibe4 readye bias
crde readye 0 50f ; pwm_logic enable input
vse1 lde1 ibe1 0
vse2 lde2 ibe2 0
vse3 lde3 ibe3 0
vse4 lde4 ibe4 0
xlde1 lde1 lde1 avine avine sg13_hv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xlde2 lde2 lde2 avine avine sg13_hv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xlde3 lde3 lde3 avine avine sg13_hv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xlde4 lde4 lde4 avine avine sg13_hv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u

.control
tran 10n 200u 0 20n
let last = length(time) - 1

* FAST RAMP
let supply = v(avinf)
let t90 = vecmin(time + (supply lt 0.9*supply[last]))
let tend = 0
foreach out vsf1 vsf2 vsf3 vsf4
  let iout = i($out)
  let outside = abs(iout - iout[last]) gt 0.1*iout[last]
  let tend = max(tend, vecmax(time*outside))
end
let startup_us = (tend - t90)*1e6
print startup_us

* READY AFTER THE FAST RAMP
* ready counts as high above half the supply, once the supply is above 1 V.
let t_bias_up = tend
let live = supply gt 1
let high = (v(readyf) gt 0.5*supply)*live
let t_ready = vecmin(time + 1 - high)
let ready_margin_us = (t_ready - t_bias_up)*1e6
let outside = 0*time
foreach out vsf1 vsf2 vsf3 vsf4
  let iout = i($out)
  let outside = outside + (abs(iout - iout[last]) gt 0.1*iout[last])
end
let ready_early = vecmax(high*(outside gt 0))
let ready_us = (t_ready - t90)*1e6
print ready_us ready_margin_us ready_early

* SLOW RAMP
* The bias is up long before the supply reaches 90 %, so the start is taken where the
* rising supply crosses the lowest supply at which the falling copy still held every
* output within 10 %. The end is the first sample after that from which every output
* stays within 10 %, so a bias that tracks the supply reads one time step.
let tdown = 60u
let vlow = v(avind)[last]
foreach out vsd1 vsd2 vsd3 vsd4
  let iout = i($out)
  let iref = vecmax(iout*(time le tdown)*(time ge tdown - 1u))
  let outside = (abs(iout - iref) gt 0.1*iref)*(time gt tdown)
  let vlow = max(vlow, vecmax(v(avind)*outside))
end
let supply = v(avins)
let tlow = vecmin(time + (supply lt vlow))
let tend = tlow
foreach out vss1 vss2 vss3 vss4
  let iout = i($out)
  let outside = abs(iout - iout[last]) gt 0.1*iout[last]
  let tend = max(tend, vecmax(time*outside))
end
let t_bias_up = tend
let tend = vecmin(time + (time le tend))
let startup_us = (tend - tlow)*1e6
print vlow
print startup_us

* READY AFTER THE SLOW RAMP
let live = supply gt 1
let high = (v(readys) gt 0.5*supply)*live
let t_ready = vecmin(time + 1 - high)
let ready_margin_us = (t_ready - t_bias_up)*1e6
let outside = 0*time
foreach out vss1 vss2 vss3 vss4
  let iout = i($out)
  let outside = outside + (abs(iout - iout[last]) gt 0.1*iout[last])
end
let ready_early = vecmax(high*(outside gt 0))
let ready_us = (t_ready - tlow)*1e6
print ready_us ready_margin_us ready_early

* ENABLE EDGE
let enable = v(ene)
let t90 = vecmin(time + (enable lt 0.9*enable[last]))
let tend = 0
foreach out vse1 vse2 vse3 vse4
  let iout = i($out)
  let outside = abs(iout - iout[last]) gt 0.1*iout[last]
  let tend = max(tend, vecmax(time*outside))
end
let startup_us = (tend - t90)*1e6
print startup_us
let high = v(readye) gt 0.5*v(avine)
let t_ready = vecmin(time + 1 - high)
let ready_us = (t_ready - t90)*1e6
print ready_us

* OUTPUT CURRENTS
let ib_ea_ua = i(vse1)[last]*1e6
let ib_vco_ua = i(vse2)[last]*1e6
let ib_pk_ua = i(vse3)[last]*1e6
let ib_zc_ua = i(vse4)[last]*1e6
let ib_ua = ib_zc_ua
let idd_own_ua = -i(vbate)[last]*1e6 - ib_ea_ua - ib_vco_ua - ib_pk_ua - ib_zc_ua
let idd_off_na = -i(vbate)[0]*1e9
print ib_ua ib_ea_ua ib_vco_ua ib_pk_ua ib_zc_ua idd_own_ua idd_off_na
.endc
.end
