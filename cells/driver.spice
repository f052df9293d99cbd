.subckt driver pvin pgnd en hs_on ls_on gp gn sw vout

* GATE SENSING
xsgnn gn_off gn pgnd pgnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; strong pull-down, trips near 1 V
xsgnp gn_off gn pvin pvin sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsgpn gp_on gp pgnd pgnd sg13_hv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; trips near the high side's Miller plateau
xsgpp gp_on gp pvin pvin sg13_hv_pmos w=8u l=0.4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xigpn gp_off gp_on pgnd pgnd sg13_hv_nmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xigpp gp_off gp_on pvin pvin sg13_hv_pmos w=2.4u l=0.4u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xshn gp_hb gp pgnd pgnd sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xshp gp_hb gp pvin pvin sg13_hv_pmos w=8u l=0.4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; trips near pvin - 0.7 V, once sw has fallen

* PERMIT DELAY
* Only the high side's permit edge is slowed: gn_off also enters the NAND directly, so a
* rising low-side gate blocks the high side at once. The low side has no delay. It starts
* when gp reaches the plateau and takes the current as sw falls, because a body diode
* in the dead time would pull sw about 1 V below ground and overstress the gates on sw.
xrgn gn_off gn_ok pgnd rppd w=0.5u l=67u ; 3 to 8 ns non-overlap with the sense and taper delays
xcgn gn_ok pgnd cap_cmim w=10u l=10u

* HIGH-SIDE PATH
xhinna hs_a en hin_1 pgnd sg13_hv_nmos w=2.4u l=0.45u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; blocked until gn has been low for the permit delay
xhinnb hin_1 hs_on hin_2 pgnd sg13_hv_nmos w=2.4u l=0.45u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xhinnc hin_2 gn_off hin_3 pgnd sg13_hv_nmos w=2.4u l=0.45u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xhinnd hin_3 gn_ok pgnd pgnd sg13_hv_nmos w=2.4u l=0.45u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xhinpa hs_a en pvin pvin sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xhinpb hs_a hs_on pvin pvin sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xhinpc hs_a gn_off pvin pvin sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xhinpd hs_a gn_ok pvin pvin sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xhs1n hs_b hs_a pgnd pgnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhs1p hs_b hs_a pvin pvin sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhs2n hs_c hs_b pgnd pgnd sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xhs2p hs_c hs_b pvin pvin sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xhppn gp_pu hs_c pgnd pgnd sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; slow fall, final PMOS turns on last
xhppp gp_pu hs_c pvin pvin sg13_hv_pmos w=30u l=0.4u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u ; fast rise turns the final PMOS off first
xhpnn gp_pd hs_c pgnd pgnd sg13_hv_nmos w=16u l=0.45u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; fast fall turns the final NMOS off first
xhpnp gp_pd hs_c pvin pvin sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; slow rise, final NMOS turns on last

* The final stage is split. At turn-off the weak xhfp holds gp on its Miller plateau, so sw
* falls near 2 V/ns and the low side takes the current as it falls. xhfh joins once gp is
* near pvin, so gp stays there when sw flies above pvin after the zero-current trip. At
* turn-on xhfn brings gp down to the threshold and the weak xhfw carries it through the
* plateau, so sw rises slowly and the 1 nH pins ring less.
xhfp gp gp_pu pvin pvin sg13_hv_pmos w=20u l=0.4u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xhfh gp gp_pu hfh_s pvin sg13_hv_pmos w=40u l=0.4u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xhfg hfh_s gp_hb pvin pvin sg13_hv_pmos w=80u l=0.4u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
xhfn gp gp_pd hfn_s pgnd sg13_hv_nmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xhfs hfn_s gp_off pgnd pgnd sg13_hv_nmos w=40u l=0.45u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xhfw gp gp_pd pgnd pgnd sg13_hv_nmos w=6u l=0.45u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* LOW-SIDE PATH
xlinna ls_a en lin_1 pgnd sg13_hv_nmos w=2.4u l=0.45u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xlinnb lin_1 ls_on lin_2 pgnd sg13_hv_nmos w=2.4u l=0.45u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xlinnc lin_2 gp_off pgnd pgnd sg13_hv_nmos w=2.4u l=0.45u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xlinpa ls_a en pvin pvin sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xlinpb ls_a ls_on pvin pvin sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xlinpc ls_a gp_off pvin pvin sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xls1n ls_b ls_a pgnd pgnd sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xls1p ls_b ls_a pvin pvin sg13_hv_pmos w=6u l=0.4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xlppn gn_pu ls_b pgnd pgnd sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xlppp gn_pu ls_b pvin pvin sg13_hv_pmos w=30u l=0.4u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xlpnn gn_pd ls_b pgnd pgnd sg13_hv_nmos w=16u l=0.45u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xlpnp gn_pd ls_b pvin pvin sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlfp gn gn_pu pvin pvin sg13_hv_pmos w=160u l=0.4u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u ; 36 pC switch gate, 2 ns edge
xlfn gn gn_pd pgnd pgnd sg13_hv_nmos w=60u l=0.45u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u

* DAMPING SWITCH
* Between the zero-current trip and the next set both switches are off, and sw rings with the
* inductor at about 33 MHz. A resistance near half the ring's impedance across the inductor
* damps it within one ring period.
xdenn den_b en pgnd pgnd sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdenp den_b en pvin pvin sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdnp1 dn_1 hs_on pvin pvin sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xdnp2 dn_2 ls_on dn_1 pvin sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xdnp3 dn den_b dn_2 pvin sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xdnn1 dn hs_on pgnd pgnd sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdnn2 dn ls_on pgnd pgnd sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdnn3 dn den_b pgnd pgnd sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdi1n dg_b dn pgnd pgnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdi1p dg_b dn pvin pvin sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdi2n dg dg_b pgnd pgnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; off within 1 ns of hs_on, before the high side
xdi2p dg dg_b pvin pvin sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdamp sw dg dm pgnd sg13_hv_nmos w=100u l=0.45u ng=10 as=19.4p ad=17.4p ps=123.9u pd=103.5u ; 40 ohm at tt, 200 ohm at ss_cold
xrdamp dm vout pgnd rppd w=10u l=8u ; about 200 ohm, sets the damping over the corners

* WIRE LOADS
cw1 gp_pu pgnd 20f ; estimate, before layout
cw2 gp_pd pgnd 20f ; estimate
cw3 gn_pu pgnd 20f ; estimate
cw4 gn_pd pgnd 20f ; estimate
cw5 dg pgnd 10f ; estimate
cw6 dn pgnd 3f ; estimate
cw7 dg_b pgnd 3f ; estimate
cw8 dm pgnd 20f ; estimate
cwgn_off gn_off pgnd 3f ; estimate
cwgp_on gp_on pgnd 3f ; estimate
cwgp_off gp_off pgnd 3f ; estimate
cwhs_a hs_a pgnd 3f ; estimate
cwhin_1 hin_1 pgnd 2f ; estimate
cwhin_2 hin_2 pgnd 2f ; estimate
cwhin_3 hin_3 pgnd 2f ; estimate
cwhs_b hs_b pgnd 3f ; estimate
cwhs_c hs_c pgnd 5f ; estimate
cwls_a ls_a pgnd 3f ; estimate
cwlin_1 lin_1 pgnd 2f ; estimate
cwlin_2 lin_2 pgnd 2f ; estimate
cwls_b ls_b pgnd 5f ; estimate
cwden_b den_b pgnd 2f ; estimate
cwdn_1 dn_1 pgnd 2f ; estimate
cwdn_2 dn_2 pgnd 2f ; estimate
cwhfn_s hfn_s pgnd 5f ; estimate
cwhfh_s hfh_s pgnd 5f ; estimate
cwgn_ok gn_ok pgnd 3f ; estimate
cwgp_hb gp_hb pgnd 3f ; estimate

.ends
