.subckt error_amp avin agnd en ib vref vout ve hold

* ENABLE INVERTER
xmpen enb en avin avin sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnen enb en agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OUTPUT DIVIDER
* Eight identical units, four a side, so vfb is exactly vout/2.
xrdiv1 vout div1 agnd rppd w=1u l=58.4u ; 15 kohm unit, 10 uA from vout
xrdiv2 div1 div2 agnd rppd w=1u l=58.4u
xrdiv3 div2 div3 agnd rppd w=1u l=58.4u
xrdiv4 div3 vfb agnd rppd w=1u l=58.4u
xrdiv5 vfb div5 agnd rppd w=1u l=58.4u
xrdiv6 div5 div6 agnd rppd w=1u l=58.4u
xrdiv7 div6 div7 agnd rppd w=1u l=58.4u
xrdiv8 div7 agnd agnd rppd w=1u l=58.4u

* BIAS MIRROR
xmpb ib ib avin avin sg13_hv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; 0.5 uA a finger
xmpoff ib en avin avin sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmptail tail ib avin avin sg13_hv_pmos w=9u l=2u ng=9 as=2.06p ad=1.76p ps=15.6u pd=12.6u ; 4.5 uA, gm near 40 uS

* INPUT PAIR
* The vref and vss devices share one drain, so the lower of the two sets the reference.
xmpfb d1 vfb tail tail sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u ; 1 mV sigma, weak inversion
xmpref o1 vref tail tail sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
xmpss o1 vss tail tail sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u

* CURRENT MIRRORS
* A transconductance stage drives Rz and Cz to ground, so no closed loop inside the amplifier
* adds a pole near the crossover. Each side's current is copied to ve at unity ratio.
xmnd d1 d1 agnd agnd sg13_hv_nmos w=4u l=8u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; low gm keeps its offset share small
xmnd2 p1 d1 agnd agnd sg13_hv_nmos w=4u l=8u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmpd p1 p1 avin avin sg13_hv_pmos w=16u l=4u ng=4 as=4.08p ad=3.04p ps=24.3u pd=16.6u ; low Vov, so ve reaches 2 V from 2.2 V
xmpo ve p1 avin avin sg13_hv_pmos w=16u l=4u ng=4 as=4.08p ad=3.04p ps=24.3u pd=16.6u ; sources the vfb side into ve
xmno o1 o1 agnd agnd sg13_hv_nmos w=4u l=8u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmno2 ve o1 agnd agnd sg13_hv_nmos w=4u l=8u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; sinks the reference side from ve

* SOFT START
xmpssi vss ib avin avin sg13_hv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; about 60 nA
xcss vss agnd cap_cmim w=82u l=82u ; 10 pF, 0.6 V in about 100 us
xmnssr vss enb agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnsst vss hold vfb agnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; soft start follows vfb during the start-up hold, 10 pF settles in well under 1 us

* SHUTDOWN CLAMPS
xmnveoff ve enb agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* TYPE-II COMPENSATION
* gm Rz / 2 sets the midband gain from vout to ve near 26. The pole of Rz with the ve node's own
* capacitance (VCO gates and wire, about 0.12 pF) sits near 1 MHz, at half the clamp frequency.
xrz ve nz agnd rppd w=0.5u l=2500u ; Rz 1.3 Mohm
xcz nz agnd cap_cmim w=76.1u l=76.1u ; Cz 8.7 pF, zero near 14 kHz

* WIRE LOADS
cve ve agnd 20f ; estimate
co1 o1 agnd 10f ; estimate
cvfb vfb agnd 10f ; estimate
ctail tail agnd 10f ; estimate
cwenb enb agnd 3f ; estimate
cwdiv1 div1 agnd 2f ; estimate
cwdiv2 div2 agnd 2f ; estimate
cwdiv3 div3 agnd 2f ; estimate
cwdiv5 div5 agnd 2f ; estimate
cwdiv6 div6 agnd 2f ; estimate
cwdiv7 div7 agnd 2f ; estimate
cwd1 d1 agnd 5f ; estimate
cwp1 p1 agnd 5f ; estimate
cwnz nz agnd 5f ; estimate
.ends
