Appvane model bench: converter at 30 mA from its steady state, against the model's efficiency
.include ${header}
.include ${netlist}
.include ${root}/cells/buck.spice
.include ${root}/benches/board.inc

* ENABLE AND LOAD
ven ensrc 0 {vdd}
ren ensrc en 1k
vsense out sense 0
rload load 0 40

* STARTING STATE
.param ve_tt=1.08 ve_ss_cold=1.083 ve_ss_hot=1.139 ve_ff_hot=1.188
.include ${root}/benches/start.inc

.control
set wr_singlescale
set wr_vecnames
save v(out) v(xdut.gp) v(xdut.gn) v(sw) v(pvin) v(pgnd) v(bat) i(vpvin) i(vavin) i(vagnd) i(lout) v(xdut.xpeak.pg) v(xdut.xzero.rg) v(xdut.xdriver.dg)
tran 2n ${tstop} 0 2n
wrdata wave.txt v(out) v(xdut.gp) v(xdut.gn) v(sw) v(pvin) v(pgnd) v(bat) i(vpvin) i(vavin) i(vagnd) i(lout) v(xdut.xpeak.pg) v(xdut.xzero.rg) v(xdut.xdriver.dg)
.endc
.end
