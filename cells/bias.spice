.subckt bias avin agnd en ib_ea ib_vco ib_pk ib_zc

* ENABLE INVERTER
xmpen enb en avin avin sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnen enb en agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* BETA MULTIPLIER
xmn1 nbias nbias agnd agnd sg13_hv_nmos w=2u l=4u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; 1 uA unit, long for output resistance
xmn2 pbias nbias vr agnd sg13_hv_nmos w=8u l=4u ng=8 as=1.82p ad=1.52p ps=13.6u pd=11u ; K = 4
xmp1 nbias pbias avin avin sg13_hv_pmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmp2 pbias pbias avin avin sg13_hv_pmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xrcore vr agnd agnd rppd w=1u l=400u ; sets 1 uA per branch at tt

* START-UP
* The detector node charges to avin once the loop runs, so the kick device then carries no current.
* The enable inverter resets it, which makes every rising edge of en start the loop again.
* The capacitor outweighs the drain junctions to avin, so a slow supply ramp cannot lift the kick node.
xmpdet kick pbias avin avin sg13_hv_pmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; one branch
xckick kick agnd cap_cmim w=18u l=18u ; holds the kick low while the supply rises
xmnrst kick enb agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpsw kickp enb avin avin sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpkick nbias kick kickp avin sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; tens of uA at most

* SHUTDOWN CLAMPS
xmpoff pbias en avin avin sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnoff nbias enb agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OUTPUT MIRRORS
xmoea ib_ea nbias agnd agnd sg13_hv_nmos w=4u l=4u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; 2 uA, saturated above 0.3 V
xmovco ib_vco nbias agnd agnd sg13_hv_nmos w=4u l=4u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xmopk ib_pk nbias agnd agnd sg13_hv_nmos w=4u l=4u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xmozc ib_zc nbias agnd agnd sg13_hv_nmos w=4u l=4u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u

* WIRE LOADS
cnbias nbias agnd 20f ; estimate, gates of four outputs
cpbias pbias agnd 5f ; estimate
.ends
