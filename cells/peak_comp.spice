.subckt peak_comp avin agnd en ib spill ramp sns sw blank rst

* ENABLE AND IDLE
xenp enb en avin avin sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xenn enb en agnd agnd sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbkp bb blank avin avin sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbkn bb blank agnd agnd sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrbp1 runb en avin avin sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrbp2 runb bb avin avin sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrbn1 runb en rb1 agnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrbn2 rb1 bb agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrnp run runb avin avin sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrnn run runb agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xboff ib en avin avin sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; parks the mirrors while disabled

* BIAS MIRROR
xpbias ib ib avin avin sg13_hv_pmos w=4u l=8u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; unit cell, 2 uA
xpnb nb ib avin avin sg13_hv_pmos w=4u l=8u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xnnb nb nb agnd agnd sg13_hv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; reference for the floor and the comparator
xnnboff nb enb agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* THRESHOLD FLOOR
xnfloor sns nb agnd agnd sg13_hv_nmos w=72u l=10u ng=36 as=14.28p ad=13.68p ps=90.28u pd=85.68u ; 72 uA, plus 8 uA through the comparator

* SPILL RECTIFIER
xnsd spill spill agnd agnd sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; short, so the node recovers quickly after the slope drops
xnso sns spill agnd agnd sg13_hv_nmos w=20u l=1u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u ; times ten into the threshold
xnsoff spill enb agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SLOPE CURRENT
xpf1 f1 ib avin avin sg13_hv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1 uA followers
xpf2 f2 ib avin avin sg13_hv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpr1 agnd ramp f1 f1 sg13_hv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xpr2 agnd agnd f2 f2 sg13_hv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; replica at zero ramp
xnv1 spill f1 v1 agnd sg13_hv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xnv2 pr f2 v2 agnd sg13_hv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xrv1 v1 agnd agnd rppd w=0.5u l=80u ; 15 uA/V slope
xrv2 v2 agnd agnd rppd w=0.5u l=80u
xprd pr pr avin avin sg13_hv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xpro spill pr avin avin sg13_hv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; returns the zero-ramp offset
xnf1off f1 enb agnd agnd sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnf2off f2 enb agnd agnd sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* COMMON-GATE INPUT
xpca g g sns sns sg13_hv_pmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; 3 mV offset at 3 sigma
xpcb o1 g sw sw sg13_hv_pmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xnca g nb ca agnd sg13_hv_nmos w=8u l=10u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; 8 uA each, low gm/I for matching
xncb o1 nb cb agnd sg13_hv_nmos w=8u l=10u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xnsa ca en agnd agnd sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xnsb cb en agnd agnd sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* GAIN STAGE
xps2 o2 o1 sw sw sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xns2 o2 nb c2 agnd sg13_hv_nmos w=4u l=10u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 4 uA, about twice the balanced pull-up
xns2s c2 en agnd agnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnoff o2 runb agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OUTPUT
xpob ob o2 avin avin sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnob ob o2 agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpr1o r1 ob avin avin sg13_hv_pmos w=6u l=0.4u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xpr2o rst runb r1 avin sg13_hv_pmos w=6u l=0.4u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xnr1o rst ob agnd agnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnr2o rst runb agnd agnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* WIRE LOADS
* Keep a few fF on every logic and stack node. Bare junction nodes stall the transient solver
* (timestep too small) when a gate flips on a long timestep.
cwg g agnd 10f ; estimate
cwo1 o1 agnd 5f ; estimate
cwspill spill agnd 10f ; estimate
cwenb enb agnd 3f ; estimate
cwbb bb agnd 3f ; estimate
cwrunb runb agnd 3f ; estimate
cwrb1 rb1 agnd 3f ; estimate
cwrun run agnd 3f ; estimate
cwr1 r1 agnd 3f ; estimate
cwob ob agnd 3f ; estimate
cwo2 o2 agnd 3f ; estimate
cwc2 c2 agnd 3f ; estimate
cwca ca agnd 3f ; estimate
cwcb cb agnd 3f ; estimate
cwf1 f1 agnd 3f ; estimate
cwf2 f2 agnd 3f ; estimate
cwv1 v1 agnd 3f ; estimate
cwv2 v2 agnd 3f ; estimate
cwpr pr agnd 3f ; estimate
.ends
