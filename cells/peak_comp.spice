.subckt peak_comp avin agnd pvin en ib spill ramp sns sw gp blank rst

* ENABLE AND IDLE
xenp enb en avin avin sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xenn enb en agnd agnd sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbkp bb blank avin avin sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbkn bb blank agnd agnd sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrbp1 runb en avin avin sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrbp2 runb bb avin avin sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrbn1 runb en rb1 agnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrbn2 rb1 bb agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xboff ib en avin avin sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; parks the mirrors while disabled

* HIGH-SIDE PHASE
* pg opens the input pass devices two gate delays after gp falls, once sw has risen, and
* closes them one gate delay after gp rises. pgc releases o1 two gate delays after pg.
xhbp gpb gp pvin pvin sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhbn gpb gp agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhdp gpd gpb pvin pvin sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhdn gpd gpb agnd agnd sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhep gpe gpd pvin pvin sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhen gpe gpd agnd agnd sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpgp1 pg gpb pvin pvin sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpgp2 pg gpe pvin pvin sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpgn1 pg gpb pgs agnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpgn2 pgs gpe agnd agnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpzp pgb pg pvin pvin sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpzn pgb pg agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpcp pgc pgb pvin pvin sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpcn pgc pgb agnd agnd sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* BIAS MIRROR
xpbias ib ib avin avin sg13_hv_pmos w=4u l=8u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; unit cell, 2 uA
xpnb nb ib avin avin sg13_hv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnnb nb nb agnd agnd sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 0.5 uA reference for the comparator
xnnboff nb enb agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpbl bl ib avin avin sg13_hv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnbld bl bl agnd agnd sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; bleed reference, kept off nb so that kd and spill edges don't reach the comparator bias
xnbloff bl enb agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* FLOOR REFERENCE
* The floor is a gate-source voltage over rppd. Its threshold and the sheet resistance move
* together over the corners, where the beta-multiplier current spreads by -25 to +35 %.
xpvt d1 ib avin avin sg13_hv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1 uA
xnvt d1 vr agnd agnd sg13_hv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; long, its Vgs tracks rppd best
xnfr avin d1 vr agnd sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; one floor unit, about 2 uA
xrr1 vr r1 agnd rppd w=0.5u l=48u
xrr2 r1 r2 agnd rppd w=0.5u l=48u
xrr3 r2 r3 agnd rppd w=0.5u l=48u
xrr4 r3 r4 agnd rppd w=0.5u l=48u
xrr5 r4 r5 agnd rppd w=0.5u l=48u
xrr6 r5 r6 agnd rppd w=0.5u l=48u
xrr7 r6 r7 agnd rppd w=0.5u l=48u
xrr8 r7 r8 agnd rppd w=0.5u l=48u
xrr9 r8 r9 agnd rppd w=0.5u l=48u
xrr10 r9 r10 agnd rppd w=0.5u l=48u
xrr11 r10 r11 agnd rppd w=0.5u l=48u
xrr12 r11 r12 agnd rppd w=0.5u l=48u
xrr13 r12 r13 agnd rppd w=0.5u l=48u
xrr14 r13 r14 agnd rppd w=0.5u l=48u
xrr15 r14 r15 agnd rppd w=0.5u l=48u
xrr16 r15 r16 agnd rppd w=0.5u l=48u
xrr17 r16 r17 agnd rppd w=0.5u l=48u
xrr18 r17 r18 agnd rppd w=0.5u l=48u
xnrs r18 en agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches the floor switch
xnd1off d1 enb agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcd1 d1 agnd cap_cmim w=30u l=30u ; holds d1 while the floor switch toggles

* THRESHOLD FLOOR
* The floor device copies the reference unit forty times over two short segments and is
* switched at the resistor foot, so its source stays near vr while the high side is off.
xnfloor sns d1 vf agnd sg13_hv_nmos w=80u l=1u ng=40 as=15.8p ad=15.2p ps=99.8u pd=95.2u ; forty units
xrf1 vf vfb agnd rppd w=0.5u l=46u
xrf2 vf vfb agnd rppd w=0.5u l=46u
xnfsw vfb gpb agnd agnd sg13_hv_nmos w=40u l=0.45u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u ; runs with the high side only

* SPILL RECTIFIER
xnsd spill spill agnd agnd sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; short, so the node recovers quickly after the slope drops
xnso sd spill agnd agnd sg13_hv_nmos w=6u l=1u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u ; times three into the threshold, sets the gain above the handover
xnssw sns gpb sd agnd sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xnsoff spill enb agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnbl spill bl agnd agnd sg13_hv_nmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds spill at agnd below the handover

* SLOPE CURRENT
* The ramp leg and the knee replica meet at kp, whose diode carries only the ramp current above
* the knee. The slope therefore starts late in the period and never adds to the spill. Both
* legs run with the high side only.
xpf1 f1 ib avin avin sg13_hv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 0.5 uA followers
xpf2 f2 ib avin avin sg13_hv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpr1 agnd ramp f1 f1 sg13_hv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xpr2 agnd kn f2 f2 sg13_hv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; replica at the knee
xnv1 kp f1 v1 agnd sg13_hv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xnv2 pr f2 v2 agnd sg13_hv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xrv1 v1 vs1 agnd rppd w=0.5u l=52u ; 23 uA/V
xrv2 v2 vs2 agnd rppd w=0.5u l=52u
xnsw1 vs1 gpb agnd agnd sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xnsw2 vs2 gpb agnd agnd sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xprd pr pr avin avin sg13_hv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xpro kp pr avin avin sg13_hv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xnf1off f1 enb agnd agnd sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnf2off f2 enb agnd agnd sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SLOPE RECTIFIER
xpkd kp kp avin avin sg13_hv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xpko kd kp avin avin sg13_hv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xnkd kd kd agnd agnd sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnko spill kd agnd agnd sg13_hv_nmos w=6u l=1u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u ; times three, 70 uA/V from spill
xnkb kd bl agnd agnd sg13_hv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 0.25 uA, empties kd after the ramp resets

* SLOPE KNEE
* Ten units of the vco trip string at half its current put the knee at 5/12 of the ramp at
* every corner.
xpkn kn ib avin avin sg13_hv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1 uA
xrk1 kn k1 agnd rppd w=0.5u l=48u
xrk2 k1 k2 agnd rppd w=0.5u l=48u
xrk3 k2 k3 agnd rppd w=0.5u l=48u
xrk4 k3 k4 agnd rppd w=0.5u l=48u
xrk5 k4 k5 agnd rppd w=0.5u l=48u
xrk6 k5 k6 agnd rppd w=0.5u l=48u
xrk7 k6 k7 agnd rppd w=0.5u l=48u
xrk8 k7 k8 agnd rppd w=0.5u l=48u
xrk9 k8 k9 agnd rppd w=0.5u l=48u
xrk10 k9 agnd agnd rppd w=0.5u l=48u

* INPUT PASS AND HOLD
* While the high side is off the inputs are pulled to pvin and shorted together, and o1 is
* tied to g until the inputs have settled, so the pair restarts balanced and settles only
* the sense difference.
xpas sns pg ina pvin sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpbs sw pg inb pvin sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches xpas, both carry one pair branch
xpcs sw pg inc pvin sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; gain stage on its own tap
xpua ina gpb pvin pvin sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpub inb gpb pvin pvin sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpuc inc gpb pvin pvin sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpus sns gpb pvin pvin sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpeq ina gpb inb pvin sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnoz o1 pgc g agnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xprl pgr pgc pvin pvin sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnrl pgr pgc agnd agnd sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnozd o1 pgr o1 agnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches xnoz, so its release kick cancels and o1 starts at g

* COMMON-GATE INPUT
xpca g g ina ina sg13_hv_pmos w=32u l=4u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u ; large area, the pair sets most of the trip spread
xpcb o1 g inb inb sg13_hv_pmos w=32u l=4u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xnca g nb ca agnd sg13_hv_nmos w=12u l=10u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u ; 6 uA each, long for matching
xncb o1 nb cb agnd sg13_hv_nmos w=12u l=10u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
xnsa ca en agnd agnd sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xnsb cb en agnd agnd sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* O1 CLAMP
* A replica of g on the gain-stage tap sets a knee for o1 just above its trip level. Without
* it o1 rails about 0.7 V above g at zero current and lags every DCM pulse by 50 to 70 ns.
xpcr cref cref inc inc sg13_hv_pmos w=2.7u l=4u ng=1 as=0.92p ad=0.92p ps=6.08u pd=6.08u ; xpca density at 0.5 uA
xpck cgate cgate cref cref sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xnck cgate nb csink agnd sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 0.5 uA
xnsk csink en agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpcl cdrain cgate o1 o1 sg13_hv_pmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; 0.3 uA with o1 at cref
xncl cdrain pgb agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; open during the hold, whose switch would pass the clamp current

* GAIN STAGE
xps2 o2 o1 inc inc sg13_hv_pmos w=6u l=1u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u ; below 6 uA with o1 at g
xns2 o2 nb c2 agnd sg13_hv_nmos w=12u l=10u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u ; 6 uA
xns2s c2 en agnd agnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnoff o2 runb agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xns3s o2 pgc c3 agnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds o2 low while o1 is tied to g, where ps2 nears 6 uA at 3.3 V
xns3 c3 nb agnd agnd sg13_hv_nmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1 uA, a small gate so that its edges stay off nb

* OUTPUT
xpob ob o2 avin avin sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnob ob o2 agnd agnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; low threshold, o2 trips early
xpr1o r1o ob avin avin sg13_hv_pmos w=6u l=0.4u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xpr2o rst runb r1o avin sg13_hv_pmos w=6u l=0.4u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xnr1o rst ob agnd agnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnr2o rst runb agnd agnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* WIRE LOADS
* Keep a few fF on every logic and stack node. Bare junction nodes stall the transient solver
* (timestep too small) when a gate flips on a long timestep.
cwg g agnd 10f ; estimate
cwo1 o1 agnd 5f ; estimate
cwina ina agnd 10f ; estimate
cwinb inb agnd 10f ; estimate
cwinc inc agnd 5f ; estimate
cwcref cref agnd 3f ; estimate
cwcgate cgate agnd 3f ; estimate
cwcsink csink agnd 3f ; estimate
cwcdrain cdrain agnd 3f ; estimate
cwspill spill agnd 10f ; estimate
cwsd sd agnd 5f ; estimate
cwvr vr agnd 10f ; estimate
cwvf vf agnd 10f ; estimate
cwvfb vfb agnd 5f ; estimate
cwgpb gpb agnd 10f ; estimate
cwgpd gpd agnd 3f ; estimate
cwgpe gpe agnd 3f ; estimate
cwpg pg agnd 10f ; estimate
cwpgs pgs agnd 3f ; estimate
cwpgb pgb agnd 3f ; estimate
cwpgc pgc agnd 3f ; estimate
cwpgr pgr agnd 3f ; estimate
cwenb enb agnd 3f ; estimate
cwbb bb agnd 3f ; estimate
cwrunb runb agnd 3f ; estimate
cwrb1 rb1 agnd 3f ; estimate
cwr1o r1o agnd 3f ; estimate
cwob ob agnd 3f ; estimate
cwo2 o2 agnd 3f ; estimate
cwc2 c2 agnd 3f ; estimate
cwc3 c3 agnd 3f ; estimate
cwca ca agnd 3f ; estimate
cwcb cb agnd 3f ; estimate
cwf1 f1 agnd 3f ; estimate
cwf2 f2 agnd 3f ; estimate
cwv1 v1 agnd 3f ; estimate
cwv2 v2 agnd 3f ; estimate
cwpr pr agnd 3f ; estimate
cwvs1 vs1 agnd 3f ; estimate
cwvs2 vs2 agnd 3f ; estimate
cwkn kn agnd 3f ; estimate
cwkp kp agnd 5f ; estimate
cwkd kd agnd 5f ; estimate
cwk1 k1 agnd 2f ; estimate
cwk2 k2 agnd 2f ; estimate
cwk3 k3 agnd 2f ; estimate
cwk4 k4 agnd 2f ; estimate
cwk5 k5 agnd 2f ; estimate
cwk6 k6 agnd 2f ; estimate
cwk7 k7 agnd 2f ; estimate
cwk8 k8 agnd 2f ; estimate
cwk9 k9 agnd 2f ; estimate
cwnb nb agnd 3f ; estimate
cwbl bl agnd 3f ; estimate
cwd1 d1 agnd 3f ; estimate
cwr1 r1 agnd 2f ; estimate
cwr2 r2 agnd 2f ; estimate
cwr3 r3 agnd 2f ; estimate
cwr4 r4 agnd 2f ; estimate
cwr5 r5 agnd 2f ; estimate
cwr6 r6 agnd 2f ; estimate
cwr7 r7 agnd 2f ; estimate
cwr8 r8 agnd 2f ; estimate
cwr9 r9 agnd 2f ; estimate
cwr10 r10 agnd 2f ; estimate
cwr11 r11 agnd 2f ; estimate
cwr12 r12 agnd 2f ; estimate
cwr13 r13 agnd 2f ; estimate
cwr14 r14 agnd 2f ; estimate
cwr15 r15 agnd 2f ; estimate
cwr16 r16 agnd 2f ; estimate
cwr17 r17 agnd 2f ; estimate
cwr18 r18 agnd 2f ; estimate
.ends
