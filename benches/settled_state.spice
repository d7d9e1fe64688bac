* ------------------------------------------------------------------------------
* settled_state.spice    node sets of the regulator instance xdut
* ------------------------------------------------------------------------------

* Supplies, bias, gate and sense start from fits in vdd and iload to the
* transient operating points of the four corners, from which Newton's method
* reaches the operating point directly. It needs more than the default 100
* iterations at most corners and loads, so the limit is raised. vfb is left
* free, since with a node set there Newton's method missed at some corners.
.nodeset v(vin)={vdd} v(bsup)={vdd} v(vddd)={vddd}
.nodeset v(vout)=1.2 v(xdut.vref_f)=0.6
.nodeset v(xdut.gate)={1.142*vdd - 0.879 - 0.427*(iload/1m)**(1/3)}
.nodeset v(ibias)={1.086 - 0.099*vdd}
.nodeset v(xdut.sense)={0.726 - 0.084*vdd + 0.258*(iload/1m)**(1/3)}
.option itl1=3000
* The gate of the pull-down mirror in stage 2 is set too, because Newton's
* method from the other node sets alone wandered for thousands of iterations
* and missed at some points. Its net is xstage2_nd in the extracted ldo_ea and
* xstage2.nd in the schematic. ngspice ignores a node set on a missing net only
* when the value is a plain number, so the values are given per load.
.if (iload < 20u)
.nodeset v(xdut.xea.xstage2_nd)=0.67 v(xdut.xea.xstage2.nd)=0.67
.elseif (iload < 200u)
.nodeset v(xdut.xea.xstage2_nd)=0.69 v(xdut.xea.xstage2.nd)=0.69
.elseif (iload < 2m)
.nodeset v(xdut.xea.xstage2_nd)=0.80 v(xdut.xea.xstage2.nd)=0.80
.else
.nodeset v(xdut.xea.xstage2_nd)=1.22 v(xdut.xea.xstage2.nd)=1.22
.endif
* level-shifter latches at code 16
.nodeset v(xdut.xdivider.latch4_p)={vdd} v(xdut.xdivider.latch4_n)=0
.nodeset v(xdut.xdivider.latch3_p)=0 v(xdut.xdivider.latch3_n)={vdd} v(xdut.xdivider.latch2_p)=0 v(xdut.xdivider.latch2_n)={vdd}
.nodeset v(xdut.xdivider.latch1_p)=0 v(xdut.xdivider.latch1_n)={vdd} v(xdut.xdivider.latch0_p)=0 v(xdut.xdivider.latch0_n)={vdd}
