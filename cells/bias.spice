.subckt bias avin agnd en ib_ea ib_vco ib_pk ib_zc ready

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

* READY DETECTOR
* det carries a copy of the core current into rppd and lvl sits a PMOS threshold below avin,
* so up_b falls only once the core current is near its final value and the supply is high
* enough for the output mirrors. Quarter-branch pull-ups keep the mid-level det and lvl
* free of crowbar current.
xmprd det pbias avin avin sg13_hv_pmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; one branch
xrrd det agnd agnd rppd w=0.5u l=2300u ; about 1.2 V at 1 uA
xplvl lvl lvl avin avin sg13_hv_pmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long, so the supply threshold sits above 1.5 V
xnlvl lvl nbias agnd agnd sg13_hv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; quarter branch
xmpup up_b pbias avin avin sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; quarter branch
xndet up_b det up_s agnd sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnsup up_s lvl agnd agnd sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpoff up_b en avin avin sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; up_b high while en is low
xcup up_b avin cap_cmim w=5u l=5u ; up_b follows a rising supply

* SETTLING DELAY
* The kick overshoots the core current for about half a microsecond, so ready waits a few
* microseconds more after up_b falls.
xnwt wait up_b agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpwt wait pbias avin avin sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; quarter branch
xcwt wait agnd cap_cmim w=18u l=18u ; about 3 us to the inverter threshold
xiwtn wait_b wait agnd agnd sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xiwtp wait_b wait avin avin sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* READY GATE
xrdpa rd_s enb avin avin sg13_hv_pmos w=2.4u l=0.4u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xrdpb ready wait_b rd_s avin sg13_hv_pmos w=2.4u l=0.4u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xrdna ready enb agnd agnd sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xrdnb ready wait_b agnd agnd sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* WIRE LOADS
cwenb enb agnd 3f ; estimate
cwnbias nbias agnd 20f ; estimate, gates of four outputs
cwpbias pbias agnd 5f ; estimate
cwvr vr agnd 3f ; estimate
cwkick kick agnd 3f ; estimate
cwkickp kickp agnd 2f ; estimate
cwdet det agnd 3f ; estimate
cwlvl lvl agnd 2f ; estimate
cwup_b up_b agnd 3f ; estimate
cwup_s up_s agnd 2f ; estimate
cwwait wait agnd 2f ; estimate
cwwait_b wait_b agnd 3f ; estimate
cwrd_s rd_s agnd 2f ; estimate
cwready ready agnd 3f ; estimate
.ends
