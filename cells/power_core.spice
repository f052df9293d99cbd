.subckt power_core pvin pgnd sw gp gn sns

* HIGH-SIDE SWITCH
xhs sw gp pvin pvin sg13_hv_pmos w=12000u l=0.4u ng=2000 as=2282p ad=2280p ps=12770u pd=12760u ; 0.72 ohm at ss_hot and 2.2 V

* SENSE FET
xsense sns gp pvin pvin sg13_hv_pmos w=12u l=0.4u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u ; two switch fingers, ratio 1000

* LOW-SIDE SWITCH
xls sw gn pgnd pgnd sg13_hv_nmos w=6000u l=0.45u ng=600 as=1143p ad=1140p ps=6249u pd=6228u ; 0.42 ohm at ss_hot and 2.2 V

* WIRE LOADS
csw sw pgnd 2p ; estimate, until the core is extracted
cgp gp pgnd 0.5p ; estimate
cgn gn pgnd 0.3p ; estimate
csns sns pgnd 30f ; estimate

.ends
