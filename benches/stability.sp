* mystic_rail stability: Tian probe in the gate lead, second probe at vfb
.include benches/blocks.spice
.include benches/environment.spice
.param iload=0

* device under test, with the gate lead and the vfb lead opened for the probes
xbias vin 0 ibias vref vref_f sense pbias vcasn clr ldo_bias
xea vin 0 vfb vref_f vout gate_ea ibias sense pbias vcasn clr ldo_ea
xpass vin gate vout sense ldo_pass
xdivider vout vfb_div vin 0 vddd trim4 trim3 trim2 trim1 trim0 ldo_divider
cw_vout vout 0 80f
cw_vref_f vref_f 0 10f
cw_gate gate 0 50f

* probes: series source towards the driver, shunt source at the loaded node
vprobe gate gate_ea dc 0 ac 1
iprobe 0 gate dc 0 ac 0
vprobe_fb vfb vfb_div dc 0 ac 0
iprobe_fb 0 vfb dc 0 ac 0

* load sink
* The sink gives way below 0.3 V, as a real one does, so the operating-point
* search cannot drag vout below ground; at 1.2 V it is iload within 1e-9.
bload vout 0 i = {iload} * tanh(max(v(vout), 0) / 0.1)

* settled state
* Supplies, bias, gate and sense start from fits in vdd and iload to the
* transient operating points of the four corners, from which Newton's method
* reaches the operating point directly. It needs more than the default 100
* iterations at most corners and loads, so the limit is raised. vfb is left
* free, since with a node set there Newton's method missed at some corners.
.nodeset v(vin)={vdd} v(bsup)={vdd} v(vddd)={vddd}
.nodeset v(vout)=1.2 v(vref_f)=0.6
.nodeset v(gate)={1.142*vdd - 0.879 - 0.427*(iload/1m)**(1/3)}
.nodeset v(ibias)={1.086 - 0.099*vdd}
.nodeset v(sense)={0.726 - 0.084*vdd + 0.258*(iload/1m)**(1/3)}
.option itl1=3000
* The gate of the pull-down mirror in stage 2 is set too, because Newton's
* method from the other node sets alone wandered for thousands of iterations
* and missed at some points. Its net is xstage2_nd in the extracted ldo_ea and
* xstage2.nd in the schematic. ngspice ignores a node set on a missing net only
* when the value is a plain number, so the values are given per load.
.if (iload < 20u)
.nodeset v(xea.xstage2_nd)=0.67 v(xea.xstage2.nd)=0.67
.elseif (iload < 200u)
.nodeset v(xea.xstage2_nd)=0.69 v(xea.xstage2.nd)=0.69
.elseif (iload < 2m)
.nodeset v(xea.xstage2_nd)=0.80 v(xea.xstage2.nd)=0.80
.else
.nodeset v(xea.xstage2_nd)=1.22 v(xea.xstage2.nd)=1.22
.endif
* level-shifter latches at code 16
.nodeset v(xdivider.latch4_p)={vdd} v(xdivider.latch4_n)=0
.nodeset v(xdivider.latch3_p)=0 v(xdivider.latch3_n)={vdd} v(xdivider.latch2_p)=0 v(xdivider.latch2_n)={vdd}
.nodeset v(xdivider.latch1_p)=0 v(xdivider.latch1_n)={vdd} v(xdivider.latch0_p)=0 v(xdivider.latch0_n)={vdd}
.control
* A zero optran time turns the transient fallback off, so a missed
* operating point fails the run.
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames
op
let vout_op = v(vout)
print vout_op

* gate lead
ac dec 20 100 2g
set first = $curplot
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 100 2g
wrdata tian.dat {$first}.v(gate) {$first}.i(vprobe) v(gate) i(vprobe)

* vfb lead
alter iprobe ac = 0
alter vprobe_fb ac = 1
ac dec 20 100 2g
set first = $curplot
alter vprobe_fb ac = 0
alter iprobe_fb ac = 1
ac dec 20 100 2g
wrdata tian_vfb.dat {$first}.v(vfb) {$first}.i(vprobe_fb) v(vfb) i(vprobe_fb)
.endc
.end
