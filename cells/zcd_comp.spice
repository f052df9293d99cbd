.subckt zcd_comp avin agnd en ib sw pgnd ls_on zc

* ENABLE
xaen act_b en act_s agnd sg13_hv_nmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xals act_s ls_on agnd agnd sg13_hv_nmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xaenp act_b en avin avin sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xalsp act_b ls_on avin avin sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xiactn act act_b agnd agnd sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xiactp act act_b avin avin sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* BIAS MIRROR
xienn en_b en agnd agnd sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xienp en_b en avin avin sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpdio pb pb avin avin sg13_hv_pmos w=6u l=6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; 2 uA from the bias cell
xpsw ib en_b pb avin sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; opens the bias input while en is low
xpup pb en avin avin sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the mirror off while en is low

* REFERENCE BRANCH
* Kept alive while en is high, so g is settled when ls_on rises.
xpr1 g pb avin avin sg13_hv_pmos w=6u l=6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; 12 uA, area for the mirror error, which the pair sees as offset
xpr2 g pb avin avin sg13_hv_pmos w=6u l=6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpr3 g pb avin avin sg13_hv_pmos w=6u l=6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpr4 g pb avin avin sg13_hv_pmos w=6u l=6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpr5 g pb avin avin sg13_hv_pmos w=6u l=6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpr6 g pb avin avin sg13_hv_pmos w=6u l=6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xncr g vcas g_n agnd sg13_hv_nmos w=16u l=0.45u ng=2 as=3.4p ad=2.7p ps=21.4u pd=16.68u ; matches xncin
xnref g_n g pgnd agnd sg13_hv_nmos w=96u l=2u ng=12 as=18.2p ad=16.3p ps=117u pd=100u ; area sets the offset, wide for gm, source on pgnd

* CASCODE BIAS
* vcas is kept low on purpose, which leaves the pair at the edge of triode at ss_cold. cmp rests
* at vb, only about 0.9 V there, and a higher vcas starves the cascode, so cmp clips and recovers late.
xpcb vcas pb avin avin sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 uA
xncb vcas vcas pgnd agnd sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* COMMON-GATE INPUT
* The input branch and the load bias also run between low-side windows, and cmp is tied to vb
* until the replica closes. cmp then starts at the trip level and only settles the input step.
xpc1 cmp_s pb avin avin sg13_hv_pmos w=6u l=6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; 12 uA
xpc2 cmp_s pb avin avin sg13_hv_pmos w=6u l=6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpc3 cmp_s pb avin avin sg13_hv_pmos w=6u l=6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpc4 cmp_s pb avin avin sg13_hv_pmos w=6u l=6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpc5 cmp_s pb avin avin sg13_hv_pmos w=6u l=6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpc6 cmp_s pb avin avin sg13_hv_pmos w=6u l=6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpcs cmp en_b cmp_s avin sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xncin cmp vcas cmp_n agnd sg13_hv_nmos w=16u l=0.45u ng=2 as=3.4p ad=2.7p ps=21.4u pd=16.68u ; keeps the input drain off cmp and the cmp swing off g
xnin cmp_n g src agnd sg13_hv_nmos w=96u l=2u ng=12 as=18.2p ad=16.3p ps=117u pd=100u ; copy of xnref
xnrep src rg sw agnd sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u ; low side over 750, so 12 uA stands for about 9 mA, which the delay takes back
xnclp src rg_b pgnd agnd sg13_hv_nmos w=20u l=0.45u ng=4 as=4.3p ad=3.4p ps=27.4u pd=21.4u ; outweighs the replica while the body diode pulls sw below ground
xnpre cmp rg_b vb agnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cmp starts from the trip level

* LOAD
* A resistor to the trip level of the second stage turns the current difference into a fast
* voltage step around the trip, where an open drain would have to integrate the slow ramp.
* cmp has no clamp. With large forward current it sags below vb and comes back through the
* resistor well before the trip.
xrl cmp vb agnd rppd w=0.5u l=114u ; 60 kOhm, below the gain optimum because cmp lags by RC
xpvb vb_s pb avin avin sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; 6 uA
xpvbs vb en_b vb_s avin sg13_hv_pmos w=2u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnvb vb vb vb_n agnd sg13_hv_nmos w=0.75u l=1u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u ; 3/32 of xn2a at a tenth of its pull-up current
xnvbn vb_n en pgnd agnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches the switch drop of xn2s within a few mV

* SECOND STAGE
* It runs only while the replica is closed, so its 60 uA hardly shows in the quiescent current.
* At ss_cold half of the delay is out slewing down, which this current shortens.
* The stage has no positive feedback on purpose. A 2 uA feedback source into cmp made the converter
* stop with timestep too small at ss_cold on the regenerative edge, so the gain comes from the
* xn2a ratio alone.
xp2a out_s pb avin avin sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; 6 uA
xp2b out_s pb avin avin sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xp2c out_s pb avin avin sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xp2d out_s pb avin avin sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xp2e out_s pb avin avin sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xp2f out_s pb avin avin sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xp2g out_s pb avin avin sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xp2h out_s pb avin avin sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xp2i out_s pb avin avin sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xp2j out_s pb avin avin sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xp2s out act_b out_s avin sg13_hv_pmos w=6u l=0.4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xn2a out cmp n2_s agnd sg13_hv_nmos w=8u l=1u ng=8 as=2.04p ad=1.36p ps=13.4u pd=10.7u ; sinks 64 uA at cmp = vb against 60 uA of pull-up, so out leaves early
xn2s n2_s rg pgnd agnd sg13_hv_nmos w=8u l=0.45u ng=8 as=2.04p ad=1.36p ps=13.4u pd=10.7u ; no current through xp2up while cmp waits at the trip level
xp2up out rg avin avin sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; out high until the replica closes
xo1n trip out agnd agnd sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xo1p trip out avin avin sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* START-UP BLANKING
* The replica gate waits for the dead time and the gn edge to pass, and src sits on pgnd
* meanwhile, so sw swings at ls_on rise never reach the pair. zc is held low a few ns longer.
xrbl act bl agnd rppd w=0.5u l=96u ; about 12 ns at tt, longer than the driver dead time
xcbl bl agnd cap_cmim w=15u l=15u
xrna rg_b act rg_s agnd sg13_hv_nmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xrnb rg_s bl agnd agnd sg13_hv_nmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xrpa rg_b act avin avin sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xrpb rg_b bl avin avin sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xirgn rg rg_b agnd agnd sg13_hv_nmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xirgp rg rg_b avin avin sg13_hv_pmos w=2.4u l=0.4u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xrbl2 rg bl2 agnd rppd w=0.5u l=60u ; comparator settles after the replica closes
xcbl2 bl2 agnd cap_cmim w=10u l=10u
xzna zc_b trip z_s agnd sg13_hv_nmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xznb z_s bl2 z_s2 agnd sg13_hv_nmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xznc z_s2 rg agnd agnd sg13_hv_nmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xzpa zc_b trip avin avin sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xzpb zc_b bl2 avin avin sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xzpc zc_b rg avin avin sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xzon zc zc_b agnd agnd sg13_hv_nmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xzop zc zc_b avin avin sg13_hv_pmos w=2.4u l=0.4u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u

* WIRE LOADS
cwact_b act_b agnd 5f ; estimate
cwact_s act_s agnd 2f ; estimate
cwact act agnd 5f ; estimate
cwen_b en_b agnd 2f ; estimate
cwpb pb agnd 5f ; estimate
cwg g agnd 5f ; estimate
cwg_n g_n agnd 3f ; estimate
cwvcas vcas agnd 3f ; estimate
cwcmp_n cmp_n agnd 3f ; estimate
cwcmp_s cmp_s agnd 2f ; estimate
cwcmp cmp agnd 5f ; estimate
cwsrc src agnd 5f ; estimate
cwvb vb agnd 3f ; estimate
cwvb_s vb_s agnd 2f ; estimate
cwvb_n vb_n agnd 2f ; estimate
cwout_s out_s agnd 2f ; estimate
cwn2_s n2_s agnd 2f ; estimate
cwout out agnd 3f ; estimate
cwtrip trip agnd 3f ; estimate
cwbl bl agnd 2f ; estimate
cwrg_s rg_s agnd 2f ; estimate
cwrg_b rg_b agnd 5f ; estimate
cwrg rg agnd 5f ; estimate
cwbl2 bl2 agnd 2f ; estimate
cwzc_b zc_b agnd 3f ; estimate
cwz_s z_s agnd 2f ; estimate
cwz_s2 z_s2 agnd 2f ; estimate
cwzc zc agnd 3f ; estimate

.ends
