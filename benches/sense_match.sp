Appvane sense_match: sense FET to high-side ratio at the current floor
.include ../cells/power_core.spice

* SUPPLY
vcell cell 0 {vdd}
rcell cell pvin 0.5
cin pvin cinb 10u
rcinesr cinb 0 10m

* GATES
vgp gpsrc 0 0
rgp gpsrc gp 10
vgn gnsrc 0 0
rgn gnsrc gn 10

xdut pvin 0 sw gp gn sns power_core

* LOADS
iswitch sw 0 80m
isense sns 0 80u

.control
dc isense 70u 90u 0.01u
meas dc isense_match when v(sns)=v(sw)
let ratio_error_pct = (80m/isense_match/1000 - 1)*100
print ratio_error_pct
.endc
.end
