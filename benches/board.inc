* CELL AND INPUT CAPACITOR
vcell cell 0 {vdd}
rcell cell bat 0.5
cin bat cinb 10u
rcinesr cinb 0 10m
vpvin bat pvin_b 0
vavin bat avin 0
vagnd agnd 0 0

* PACKAGE PINS
* Each pin is one gold bond wire of 25 um diameter and 1.13 mm, which is 1 nH of partial
* inductance (0.944 nH outside the wire, 0.056 nH inside it). Its DC resistance is 57 mOhm at
* 27 C (2.44 uOhm cm at 20 C, tc1 3.4e-3 per K). Skin effect takes away the inside inductance
* and raises the resistance as the depth falls below the 12.5 um radius (2.5 um at 1 GHz). The
* two R-L sections across 51 pH of the inside inductance follow the round-wire (Bessel) impedance
* within 4 % from 100 MHz to 5 GHz: 64, 155, 209 and 347 mOhm at 0.1, 1, 2 and 5 GHz, which
* covers the ring of pvin against pgnd near 2 GHz. Proximity, lead frame and board losses are
* left out, so the damping is, if anything, too light.
.subckt bond_wire board die
rdc board outer 57m tc1=3.4e-3
louter outer inner 948p
lskin1 inner mid 38p
rskin1 inner mid 89m
lskin2 mid die 13p
rskin2 mid die 330m
.ends

xpvin pvin_b pvin bond_wire
xpgnd 0 pgnd bond_wire
xsw sw_b sw bond_wire

* The operating point is solved with the die's pvin and pgnd held at the cell voltage and
* ground, as the lossless pins held them. With the pin resistance free, Newton ran into NaN at
* bat and the operating point of load_step at tt failed.
.ic v(pvin)={vdd} v(pgnd)=0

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
