Appvane characterisation: controller supply current, idle and switching at the clamp
.include @HEADER@
.include @NETLIST@
.include @BUCK@

* SUPPLY
vpvin pvin 0 {vdd}
vavin avin 0 {vdd} ; controller current
.csparam supply={vdd}

* REFERENCE AND ENABLE
vrefsrc refsrc 0 0.6
rref refsrc vref 10k
ven en 0 {vdd}

* OUTPUT
* vout sits at 1.3 V, so VE falls to its bottom and the VCO idles, then steps to 1.15 V
* at tstep, where VE rises past the handover and the converter switches at the clamp.
.param tstep=0.4u
vvout vout 0 pwl(0 1.3 {tstep} 1.3 {tstep+20n} 1.15)
lout sw lx 2.2u
rdcr lx il 0.1
vil il vout 0
.csparam tstep={tstep}

* CYCLE MARK
* seen charges once the inductor current has passed 50 mA, so the run can stop at the
* second clock, where the first whole cycle ends.
bseen 0 seen i=(i(vil) > 50m) ? 1u : 0
cseen seen 0 1p

* STARTING STATE
* The converter starts from its operating point with the power stage off. Plain Newton
* iteration never converges here, and gmin stepping needs the driver's gates near their
* rails. Starting from en low instead costs a burst of VCO edges while the bias comes up.
* gminfactor=30 roughly halves the stepping over the corners.
.option noopiter klu gminfactor=30
.nodeset v(xdut.gp)={vdd} v(xdut.gn)=0 v(sw)=1.3 v(xdut.sns)={vdd}
.ic v(xdut.xvco.q)=0 v(xdut.xlogic.hs)=0 v(xdut.xlogic.ls)=0

* CONVERTER
xdut pvin avin 0 0 sw vout vref en buck

.control
save i(vavin) v(xdut.clk) v(xdut.ready) v(seen) i(vil)
let vmid = supply/2
stop when v(seen) > 50m when v(xdut.clk) > $&vmid
tran 0.1n 20u 0 10n
let rows = length(time)
echo "Data rows: $&rows"

* IDLE
meas tran ready_v find v(xdut.ready) at=100n
meas tran i_idle avg i(vavin) from=100n to=$&tstep
let iq_idle = -i_idle

* CLAMP
* One cycle, from the first clock after the step to the second. Its charge includes the bias
* that the VCO and peak_comp draw above the handover, which grows with VE.
meas tran t_clk1 when v(xdut.clk)=vmid rise=1 from=$&tstep
meas tran t_clk2 when v(xdut.clk)=vmid rise=2 from=$&tstep
meas tran i_run avg i(vavin) from=$&t_clk1 to=$&t_clk2
let f_run = 1/(t_clk2-t_clk1)
let q_cycle = (-i_run-iq_idle)/f_run

echo "RESULT ready_v $&ready_v"
echo "RESULT iq_idle $&iq_idle"
echo "RESULT f_run $&f_run"
echo "RESULT q_cycle $&q_cycle"
.endc
.end
