.subckt pwm_logic avin agnd en set clk rst zc hs_on ls_on blank

* INPUT STAGE
xienn enb en agnd agnd sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xienp enb en avin avin sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xisetn setb set agnd agnd sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xisetp setb set avin avin sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xirstn rstb rst agnd agnd sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xirstp rstb rst avin avin sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* HIGH-SIDE LATCH
xgsetna sq setb agnd agnd sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xgsetnb sq rst agnd agnd sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xgsetpa sq setb gset_s avin sg13_hv_pmos w=2.4u l=0.4u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xgsetpb gset_s rst avin avin sg13_hv_pmos w=2.4u l=0.4u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xgrstna rq rstb agnd agnd sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xgrstnb rq blanki agnd agnd sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xgrstpa rq rstb grst_s avin sg13_hv_pmos w=2.4u l=0.4u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xgrstpb grst_s blanki avin avin sg13_hv_pmos w=2.4u l=0.4u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xgclrna rb clk agnd agnd sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xgclrnb rb rq agnd agnd sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xgclrnc rb enb agnd agnd sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xgclrpa rb clk gclr_s1 avin sg13_hv_pmos w=3.6u l=0.4u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u
xgclrpb gclr_s1 rq gclr_s2 avin sg13_hv_pmos w=3.6u l=0.4u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u
xgclrpc gclr_s2 enb avin avin sg13_hv_pmos w=3.6u l=0.4u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u
xghsna hsb rb ghs_n agnd sg13_hv_nmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xghsnb ghs_n sq agnd agnd sg13_hv_nmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xghsnc ghs_n hs agnd agnd sg13_hv_nmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xghspa hsb rb avin avin sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xghspb hsb sq ghs_p avin sg13_hv_pmos w=2.4u l=0.4u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xghspc ghs_p hs avin avin sg13_hv_pmos w=2.4u l=0.4u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xihsn hs hsb agnd agnd sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xihsp hs hsb avin avin sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xioutn hs_on hsb agnd agnd sg13_hv_nmos w=2.4u l=0.45u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xioutp hs_on hsb avin avin sg13_hv_pmos w=4.8u l=0.4u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u ; drives the 50 fF driver input in 1 ns

* BLANKING DELAY
xdp dly hs avin avin sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdr dly dbot agnd rppd w=0.5u l=225u ; 49 ns at tt with the 10 fF node shunt
xdn dbot hs agnd agnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdc agnd dly agnd agnd sg13_hv_nmos w=10u l=12u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; gate oxide in place of cmim, which would follow the rppd corner
xidetn det dly agnd agnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xidetp det dly avin avin sg13_hv_pmos w=2.4u l=0.4u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; near balance, so the trip stays near half of avin at every supply
xgblna blanki hs gbl_s agnd sg13_hv_nmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xgblnb gbl_s det agnd agnd sg13_hv_nmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xgblpa blanki hs avin avin sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xgblpb blanki det avin avin sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xibl1n blankb blanki agnd agnd sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xibl1p blankb blanki avin avin sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xibl2n blank blankb agnd agnd sg13_hv_nmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xibl2p blank blankb avin avin sg13_hv_pmos w=2.4u l=0.4u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u

* LOW-SIDE LATCH
xgzcna cb zc agnd agnd sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xgzcnb cb set agnd agnd sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xgzcnc cb enb agnd agnd sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xgzcpa cb zc gzc_s1 avin sg13_hv_pmos w=3.6u l=0.4u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u
xgzcpb gzc_s1 set gzc_s2 avin sg13_hv_pmos w=3.6u l=0.4u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u
xgzcpc gzc_s2 enb avin avin sg13_hv_pmos w=3.6u l=0.4u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u
xglsna lsb cb gls_n agnd sg13_hv_nmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xglsnb gls_n hs agnd agnd sg13_hv_nmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xglsnc gls_n ls agnd agnd sg13_hv_nmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xglspa lsb cb avin avin sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xglspb lsb hs gls_p avin sg13_hv_pmos w=2.4u l=0.4u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xglspc gls_p ls avin avin sg13_hv_pmos w=2.4u l=0.4u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xilsn ls lsb agnd agnd sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xilsp ls lsb avin avin sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xgoutna ls_on lsb agnd agnd sg13_hv_nmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xgoutnb ls_on hs agnd agnd sg13_hv_nmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xgoutpa ls_on lsb gout_s avin sg13_hv_pmos w=4.8u l=0.4u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u ; two in series, 50 fF in 1 ns
xgoutpb gout_s hs avin avin sg13_hv_pmos w=4.8u l=0.4u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u

* WIRE LOADS
cw1 hs agnd 10f ; estimate, before layout
cw2 hsb agnd 10f ; estimate
cw3 blanki agnd 5f ; estimate
cw4 lsb agnd 5f ; estimate
cwenb enb agnd 3f ; estimate
cwsetb setb agnd 3f ; estimate
cwrstb rstb agnd 3f ; estimate
cwsq sq agnd 3f ; estimate
cwgset_s gset_s agnd 3f ; estimate
cwrq rq agnd 3f ; estimate
cwgrst_s grst_s agnd 3f ; estimate
cwrb rb agnd 3f ; estimate
cwgclr_s1 gclr_s1 agnd 3f ; estimate
cwgclr_s2 gclr_s2 agnd 3f ; estimate
cwghs_n ghs_n agnd 3f ; estimate
cwghs_p ghs_p agnd 3f ; estimate
cwdbot dbot agnd 3f ; estimate
cwdly dly agnd 3f ; estimate
cwdet det agnd 3f ; estimate
cwgbl_s gbl_s agnd 3f ; estimate
cwblankb blankb agnd 3f ; estimate
cwcb cb agnd 3f ; estimate
cwgzc_s1 gzc_s1 agnd 3f ; estimate
cwgzc_s2 gzc_s2 agnd 3f ; estimate
cwgls_n gls_n agnd 3f ; estimate
cwls ls agnd 3f ; estimate
cwgls_p gls_p agnd 3f ; estimate
cwgout_s gout_s agnd 3f ; estimate

.ends
