.subckt error_amp avin agnd en ib vref vout ve

* ENABLE INVERTER
xmpen enb en avin avin sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnen enb en agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OUTPUT DIVIDER
* Eight identical units, four a side, so vfb is exactly vout/2.
xrdiv1 vout div1 agnd rppd w=1u l=58.4u ; 15 kohm unit, 10 uA from vout, so Rz over 60 kohm gives a midband gain of 30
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
xmptail tail ib avin avin sg13_hv_pmos w=6u l=2u ng=6 as=1.44p ad=1.14p ps=10.9u pd=8.28u ; 3 uA

* INPUT PAIR
* The vref and vss devices share one drain, so the lower of the two sets the reference.
xmpfb d1 vfb tail tail sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u ; 1 mV sigma, weak inversion
xmpref o1 vref tail tail sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
xmpss o1 vss tail tail sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u

* FIRST-STAGE LOAD
xmnd d1 d1 agnd agnd sg13_hv_nmos w=4u l=8u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; low gm keeps its offset share small
xmno o1 d1 agnd agnd sg13_hv_nmos w=4u l=8u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* SECOND STAGE
xmn2 ve o1 agnd agnd sg13_hv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u ; near weak inversion for gm, second pole above 10 MHz
xmp2 ve ib avin avin sg13_hv_pmos w=8u l=2u ng=8 as=1.82p ad=1.52p ps=13.6u pd=11u ; 4 uA

* MILLER COMPENSATION
xrc o1 cmill agnd rppd w=1u l=100u ; 26 kohm, zero into the left half plane
xcc cmill ve cap_cmim w=26u l=26u ; 1 pF, GBW above 3 MHz at ss_hot

* SOFT START
xmpssi vss ib avin avin sg13_hv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; about 60 nA
xcss vss agnd cap_cmim w=82u l=82u ; 10 pF, 0.6 V in about 100 us
xmnssr vss enb agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SHUTDOWN CLAMPS
xmno1off o1 enb agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnveoff ve enb agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* TYPE-II COMPENSATION
* Rz over one divider half sets the midband gain, for a crossover near 65 kHz at 50 mA with
* the modulator's 65 mA/V.
xrz ve nz agnd rppd w=0.5u l=3460u ; Rz 1.8 Mohm
xcz nz vfb cap_cmim w=67.3u l=67.3u ; Cz 6.8 pF, zero near 13 kHz
xcp ve vfb cap_cmim w=12.1u l=12.1u ; Cp 0.22 pF, pole near 400 kHz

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
.ends
