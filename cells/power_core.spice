.subckt power_core pvin pgnd sw gp gn sns

* HIGH-SIDE SWITCH
xhs sw gp pvin pvin sg13_hv_pmos w=12000u l=0.4u ng=2000 as=2303p ad=2280p ps=12924u pd=12760u ; 0.72 ohm at ss_hot and 2.2 V, 13 rows of 6 um fingers, junctions as drawn

* SENSE FET
xsense sns gp pvin pvin sg13_hv_pmos w=12u l=0.4u ng=2 as=2.28p ad=2.28p ps=12.76u pd=12.76u ; two switch fingers at the centre of the middle row, ratio 1000, sources shared with the switch

* LOW-SIDE SWITCH
xls sw gn pgnd pgnd sg13_hv_nmos w=6000u l=0.45u ng=600 as=1152p ad=1140p ps=6310u pd=6228u ; 0.42 ohm at ss_hot and 2.2 V, 4 rows of 10 um fingers, junctions as drawn

.ends
