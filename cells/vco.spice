.subckt vco avin agnd en ib ve vout clk set ramp spill hold

* ENABLE
xenp enb en avin avin sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xenn enb en agnd agnd sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xboff ib en avin avin sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; parks the mirrors while disabled

* BIAS MIRROR
xpbias ib ib avin avin sg13_hv_pmos w=4u l=8u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; unit cell, 2 uA, long for low CLM
xptrip trip ib avin avin sg13_hv_pmos w=4u l=8u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xpclamp x ib avin avin sg13_hv_pmos w=20u l=8u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u ; five units, 10 uA clamp
xpmin1 mn ib avin avin sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; two long devices give about 1 % of the clamp
xpmsw mn fs mn2 avin sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum current only while vout is under the foldback level
xpmin2 ramp ib mn2 avin sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* TRIP REFERENCE
xrt1 trip t11 agnd rppd w=0.5u l=48u
xrt2 t11 fref agnd rppd w=0.5u l=48u
xrt3 fref t9 agnd rppd w=0.5u l=48u
xrt4 t9 t8 agnd rppd w=0.5u l=48u
xrt5 t8 t7 agnd rppd w=0.5u l=48u
xrt6 t7 t6 agnd rppd w=0.5u l=48u
xrt7 t6 t5 agnd rppd w=0.5u l=48u
xrt8 t5 t4 agnd rppd w=0.5u l=48u
xrt9 t4 t3 agnd rppd w=0.5u l=48u
xrt10 t3 t2 agnd rppd w=0.5u l=48u
xrt11 t2 t1 agnd rppd w=0.5u l=48u
xrt12 t1 agnd agnd rppd w=0.5u l=48u

* VE TO CURRENT
xnvea x ve sa agnd sg13_hv_nmos w=4u l=4.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; K near 54 uA/V2, reaches the spill limit below the 2.08 V top of VE at ss_hot
xnena sa en agnd agnd sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xnveb z ve sb agnd sg13_hv_nmos w=4u l=4.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; copy for the charging branch
xnenb sb en agnd agnd sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* CLAMP AND SPILL
xpspill x x avin avin sg13_hv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; takes the excess over the clamp
xpsout sp x avin avin sg13_hv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xpscopy z x avin avin sg13_hv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xpchg z z avin avin sg13_hv_pmos w=20u l=8u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u ; min(I_ve, I_clamp)
xpramp ramp z avin avin sg13_hv_pmos w=20u l=8u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u

* SPILL LIMIT
* The limit is a gate-source voltage over rppd, built as the threshold floor in peak_comp is,
* so limit and floor move together over the corners. The copy of the spill at y sinks up to
* the limit, and the overflow diode takes the rest, which is drawn back out of sp.
xplv lv ib avin avin sg13_hv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1 uA
xnlv lv lr agnd agnd sg13_hv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same device and current as the floor reference
xnlf ld lv lr agnd sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; follower as xnfr in peak_comp
xrl1 lr lm1 agnd rppd w=0.5u l=48u ; the floor string's unit
xrl2 lm1 lm2 agnd rppd w=0.5u l=48u
xrl3 lm2 lm3 agnd rppd w=0.5u l=48u
xrl4 lm3 lm4 agnd rppd w=0.5u l=48u
xrl5 lm4 lm5 agnd rppd w=0.5u l=48u
xrl6 lm5 lm6 agnd rppd w=0.5u l=48u
xrl7 lm6 lm7 agnd rppd w=0.5u l=48u
xrl8 lm7 lm8 agnd rppd w=0.5u l=48u
xrl9 lm8 lm9 agnd rppd w=0.5u l=48u
xrl10 lm9 lm10 agnd rppd w=0.5u l=48u
xrl11 lm10 lm11 agnd rppd w=0.5u l=48u
xrl12 lm11 agnd agnd rppd w=0.5u l=48u ; twelve units, about 3 uA
xnlvoff lv enb agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; parks the reference while disabled
xclv lv agnd cap_cmim w=25u l=25u ; dominant pole of the reference loop, about 1 pF
xpld ld ld avin avin sg13_hv_pmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; long pair, 3 uA copied at unity
xplo lq ld avin avin sg13_hv_pmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; matches xpld
xnld lq lq agnd agnd sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; low overdrive, so y sits well under the overflow diode's threshold below the limit
xnlim y lq agnd agnd sg13_hv_nmos w=68u l=4u ng=17 as=13.36p ad=12.16p ps=78.68u pd=70.08u ; seventeen units, spill limit near 0.62 of the floor
xpslim y x avin avin sg13_hv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; copy of the spill
xnovd y y agnd agnd sg13_hv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; wide, takes up to 0.4 mA at the top of VE
xnovo sp y agnd agnd sg13_hv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; matches xnovd

* START-UP HOLD
* While the spill is cut, ve is tied to a replica of the VE-to-current device at the clamp
* current, so Cz does not wind up to the rail. The hold output also ties the error amplifier's
* soft start to the divided output, so the amplifier leaves the hold balanced and VE does not
* step by its full current through Rz when the spill opens.
xphr vh ib avin avin sg13_hv_pmos w=20u l=8u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u ; five units, the clamp current
xnvr vh vh sr agnd sg13_hv_nmos w=4u l=4.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; replica of xnvea
xnenr sr hold agnd agnd sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; replica runs only during the hold, saves 10 uA
xpho ve fs vh avin sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; small, passes at most 4.5 uA
xnho ve hold vh agnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum size, helps xpho at 2.2 V

* FOLDBACK
* The foldback holds the frequency down until vout is about 0.5 V. Below about 0.45 V at 3.3 V,
* the clamp frequency with the minimum on-time of blanking and comparator delay adds more current
* each cycle than the off-time takes away, and the inductor current ratchets up.
* The foldback current is returned into the charging node only. Sunk from x, it would come back
* out of the spill mirror and raise the peak threshold while vout is low.
xpftail ft ib avin avin sg13_hv_pmos w=1.8u l=8u ng=2 as=0.612p ad=0.342p ps=4.96u pd=2.56u ; 0.9 uA
xpfa fa vout ft ft sg13_hv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; wide linear range
xpfb agnd fref ft ft sg13_hv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; at 10/12 of the trip level, about 0.5 V
xnfd fa fa agnd agnd sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnfo fp fa agnd agnd sg13_hv_nmos w=10u l=2u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u ; up to 90 % of the clamp
xpfd fp fp avin avin sg13_hv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xpfz z fp avin avin sg13_hv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; cancels charging current only

* SPILL CUT
* The spill output opens once more than half of the foldback current flows, so the peak
* threshold stays at its floor until vout is near its foldback level.
xnfs fs fa agnd agnd sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 0 to 0.9 uA
xpfs fs ib avin avin sg13_hv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 0.5 uA reference
xpfi hold fs avin avin sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnfi hold fs agnd agnd sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpcut spill hold sp avin sg13_hv_pmos w=20u l=0.4u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; wide, a few mV in series with the spill

* RAMP CAPACITOR
* The ramp rises from agnd to the trip level. The gate capacitor sits against avin, so a supply
* step lands directly on the ramp.
xcramp avin ramp avin avin sg13_hv_pmos w=168u l=10u ng=18 as=34.72p ad=31.92p ps=194.1u pd=174.8u ; 8.4 pF, inverted over 0 to 0.6 V
xndis ramp clkd agnd agnd sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xnhold ramp enb agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* TRIP COMPARATOR
xpct ct ib avin avin sg13_hv_pmos w=4u l=8u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xpc1 c1 ramp ct ct sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xpc2 c2 trip ct ct sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xnc1 c1 c1 agnd agnd sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnc2 c2 c1 agnd agnd sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xns2 o2 c2 agnd agnd sg13_hv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; small gate keeps the trip fast
xps2 o2 ib avin avin sg13_hv_pmos w=8u l=8u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; 4 uA for a quick recovery after reset
xnoff o2 enb agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpt t o2 avin avin sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnt t o2 agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* RESET LATCH
xpl1 l1 t avin avin sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpl2 qb q l1 avin sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnl1 qb t agnd agnd sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnl2 qb q agnd agnd sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpl3 l3 qb avin avin sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpl4 l4 rd l3 avin sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpl5 q enb l4 avin sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xnl3 q qb agnd agnd sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnl4 q rd agnd agnd sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnl5 q enb agnd agnd sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* PULSE WIDTH DELAY
xpd1 d1 q avin avin sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnd1 d1 q agnd agnd sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpd2 ds d1 avin avin sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrd2 ds d2 agnd rppd w=0.5u l=200u ; RC delay, independent of the supply
xnd2 d2 d1 agnd agnd sg13_hv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; slow release holds the latch reset
xcd2 d2 agnd cap_cmim w=13u l=13u ; sets the 20 ns pulse
xpd3 d3 d2 avin avin sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnd3 d3 d2 agnd agnd sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpd4 rd d3 avin avin sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnd4 rd d3 agnd agnd sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* CLOCK DRIVERS
xpqb qo q avin avin sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnqb qo q agnd agnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpkd clkd qo avin avin sg13_hv_pmos w=8u l=0.4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xnkd clkd qo agnd agnd sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xpko clk qo avin avin sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnko clk qo agnd agnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* SET PULSE
xpx1 xs clkd avin avin sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrx1 xs x1 agnd rppd w=0.5u l=100u
xnx1 x1 clkd agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcx1 x1 agnd cap_cmim w=11u l=11u ; sets the set pulse width
xpx2 x2 x1 avin avin sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnx2 x2 x1 agnd agnd sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpx3 x3 x2 avin avin sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnx3 x3 x2 agnd agnd sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xps1 s1 clkd avin avin sg13_hv_pmos w=6u l=0.4u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xps2n set x3 s1 avin sg13_hv_pmos w=6u l=0.4u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xns1 set clkd agnd agnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xns2n set x3 agnd agnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* WIRE LOADS
* Keep a few fF on every logic and stack node. Without them the bare junction nodes stall the
* transient solver (timestep too small) when the latch flips on a long timestep.
cwramp ramp agnd 20f ; estimate
cwtrip trip agnd 10f ; estimate
cwx x agnd 10f ; estimate
cwz z agnd 10f ; estimate
cwclkd clkd agnd 15f ; estimate
cwt t agnd 3f ; estimate
cwq q agnd 3f ; estimate
cwqb qb agnd 3f ; estimate
cwl1 l1 agnd 3f ; estimate
cwl3 l3 agnd 3f ; estimate
cwl4 l4 agnd 3f ; estimate
cwd1 d1 agnd 3f ; estimate
cwd3 d3 agnd 3f ; estimate
cwrd rd agnd 3f ; estimate
cwqo qo agnd 3f ; estimate
cwx2 x2 agnd 3f ; estimate
cwx3 x3 agnd 3f ; estimate
cws1 s1 agnd 3f ; estimate
cwxs xs agnd 3f ; estimate
cwds ds agnd 3f ; estimate
cwo2 o2 agnd 3f ; estimate
cwc1 c1 agnd 3f ; estimate
cwc2 c2 agnd 3f ; estimate
cwmn mn agnd 3f ; estimate
cwmn2 mn2 agnd 3f ; estimate
cwy y agnd 10f ; estimate
cwlv lv agnd 3f ; estimate
cwlr lr agnd 10f ; estimate
cwld ld agnd 5f ; estimate
cwlq lq agnd 10f ; estimate
cwvh vh agnd 10f ; estimate
cwsr sr agnd 3f ; estimate
cwlm1 lm1 agnd 2f ; estimate
cwlm2 lm2 agnd 2f ; estimate
cwlm3 lm3 agnd 2f ; estimate
cwlm4 lm4 agnd 2f ; estimate
cwlm5 lm5 agnd 2f ; estimate
cwlm6 lm6 agnd 2f ; estimate
cwlm7 lm7 agnd 2f ; estimate
cwlm8 lm8 agnd 2f ; estimate
cwlm9 lm9 agnd 2f ; estimate
cwlm10 lm10 agnd 2f ; estimate
cwlm11 lm11 agnd 2f ; estimate
cwsa sa agnd 3f ; estimate
cwsb sb agnd 3f ; estimate
cwfp fp agnd 5f ; estimate
cwfs fs agnd 3f ; estimate
cwsp sp agnd 5f ; estimate
cwenb enb agnd 3f ; estimate
cwt11 t11 agnd 2f ; estimate
cwfref fref agnd 2f ; estimate
cwt9 t9 agnd 2f ; estimate
cwt8 t8 agnd 2f ; estimate
cwt7 t7 agnd 2f ; estimate
cwt6 t6 agnd 2f ; estimate
cwt5 t5 agnd 2f ; estimate
cwt4 t4 agnd 2f ; estimate
cwt3 t3 agnd 2f ; estimate
cwt2 t2 agnd 2f ; estimate
cwt1 t1 agnd 2f ; estimate
cwft ft agnd 3f ; estimate
cwfa fa agnd 3f ; estimate
cwct ct agnd 5f ; estimate
.ends
