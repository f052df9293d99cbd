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
xpr1 g pb avin avin sg13_hv_pmos w=6u l=6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; 6 uA, area for the mirror error, which the pair sees as offset
xpr2 g pb avin avin sg13_hv_pmos w=6u l=6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpr3 g pb avin avin sg13_hv_pmos w=6u l=6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xnref g g pgnd agnd sg13_hv_nmos w=48u l=4u ng=6 as=9.5p ad=8.2p ps=61u pd=43u ; area sets the offset, source on pgnd

* COMMON-GATE INPUT
* The input branch and the load bias also run between low-side windows, and cmp is tied to vb
* until the replica closes. cmp then starts at the trip level and only settles the input step.
xpc1 cmp_s pb avin avin sg13_hv_pmos w=6u l=6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; 6 uA
xpc2 cmp_s pb avin avin sg13_hv_pmos w=6u l=6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpc3 cmp_s pb avin avin sg13_hv_pmos w=6u l=6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpcs cmp en_b cmp_s avin sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnin cmp g src agnd sg13_hv_nmos w=48u l=4u ng=6 as=9.5p ad=8.2p ps=61u pd=43u ; copy of xnref
xnrep src rg sw agnd sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; low side over 2000, so 6 uA stands for about 12 mA, which the delay takes back
xnclp src rg_b pgnd agnd sg13_hv_nmos w=10u l=0.45u ng=2 as=2.6p ad=1.7p ps=16.4u pd=10.68u ; outweighs the replica while the body diode pulls sw below ground
xnpre cmp rg_b vb agnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cmp starts from the trip level

* LOAD
* A resistor to the trip level of the second stage turns the current difference into a fast
* voltage step around the trip, where an open drain would have to integrate the slow ramp.
* cmp has no clamp. With large forward current it sags below vb and comes back through the
* resistor well before the trip.
xrl cmp vb agnd rppd w=0.5u l=190u ; 100 kOhm
xpvb vb_s pb avin avin sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 uA
xpvbs vb en_b vb_s avin sg13_hv_pmos w=2u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnvb vb vb vb_n agnd sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; a quarter of xn2a at a quarter of its current
xnvbn vb_n en pgnd agnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; a quarter of xn2s, so both see the same switch drop

* FEEDBACK
* The source adds 2 uA into cmp once out starts to fall, which makes the trip regenerative.
xpfbs fb_s pb avin avin sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 uA
xpfb cmp out fb_s avin sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SECOND STAGE
xp2a out_s pb avin avin sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 8 uA
xp2b out_s pb avin avin sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp2c out_s pb avin avin sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp2d out_s pb avin avin sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp2s out act_b out_s avin sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2a out cmp n2_s agnd sg13_hv_nmos w=4u l=1u ng=4 as=1.36p ad=1.02p ps=10.72u pd=8.04u ; four times xnvb at four times its current
xn2s n2_s rg pgnd agnd sg13_hv_nmos w=4u l=0.45u ng=4 as=1.36p ad=1.02p ps=10.72u pd=8.04u ; no current through xp2up while cmp waits at the trip level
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
cwcmp_s cmp_s agnd 2f ; estimate
cwcmp cmp agnd 5f ; estimate
cwsrc src agnd 5f ; estimate
cwvb vb agnd 3f ; estimate
cwvb_s vb_s agnd 2f ; estimate
cwvb_n vb_n agnd 2f ; estimate
cwfb_s fb_s agnd 2f ; estimate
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
