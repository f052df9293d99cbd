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
xpdio pb pb avin avin sg13_hv_pmos w=3u l=3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 2 uA from the bias cell
xpsw ib en_b pb avin sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; opens the bias input while en is low
xpup pb en avin avin sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the mirror off while en is low

* COMMON-GATE PAIR
xpr g pb avin avin sg13_hv_pmos w=3u l=3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 2 uA kept alive, so g is settled at ls_on
xpc1 cmp_s pb avin avin sg13_hv_pmos w=3u l=3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 8 uA only while ls_on, 4 x nref current
xpc2 cmp_s pb avin avin sg13_hv_pmos w=3u l=3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpc3 cmp_s pb avin avin sg13_hv_pmos w=3u l=3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpc4 cmp_s pb avin avin sg13_hv_pmos w=3u l=3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpcs cmp act_b cmp_s avin sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnref g g pgnd agnd sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; diode, source on pgnd
xnin1 cmp g src agnd sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; four copies of nref at four times its current
xnin2 cmp g src agnd sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnin3 cmp g src agnd sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnin4 cmp g src agnd sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnrep src rg sw agnd sg13_hv_nmos w=2.2u l=0.45u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u ; Va = 8 uA x Rn x 6000u/2.2u, about 23 mA of inductor current
xnclp src rg_b pgnd agnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds src on pgnd through the dead time
xnoff cmp act_b agnd agnd sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; zc low while idle

* SECOND STAGE
xp2 out_s pb avin avin sg13_hv_pmos w=3u l=3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xp2s out act_b out_s avin sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2a out cmp pgnd agnd sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; trips near the balance level of cmp
xp2up out act avin avin sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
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
cw1 cmp agnd 5f ; estimate, before layout
cw2 src agnd 5f ; estimate

.ends
