* CELL AND INPUT CAPACITOR
vcell cell 0 {vdd}
rcell cell bat 0.5
cin bat cinb 10u
rcinesr cinb 0 10m
vpvin bat pvin_b 0
vavin bat avin 0
vagnd agnd 0 0

* PACKAGE PINS
lpvin pvin_b pvin 1n
lpgnd pgnd 0 1n
lsw sw sw_b 1n

* REFERENCE
vrefsrc refsrc 0 0.6
rref refsrc vref 10k

* CONVERTER
xdut pvin avin pgnd agnd sw sense vref en buck
lout sw_b lx 2.2u
rdcr lx out 0.1
cout out coutb 4.7u
rcoutesr coutb 0 10m
vload out load 0
