* mystic_rail stability: Tian probe in the gate lead, second probe at vfb
.include netlist/ldo_ea.spice
.param iload=0

* device under test, with the gate lead and the vfb lead opened for the probes
xbias vin 0 ibias vref vref_f sense pbias vcasn padapt ldo_bias
xea vin 0 vfb vref_f vout gate_ea ibias sense pbias padapt vcasn ldo_ea
xpass vin gate vout sense ldo_pass
xdivider vout vfb_div vin 0 vddd trim4 trim3 trim2 trim1 trim0 ldo_divider
cw_vout vout 0 80f
cw_vref_f vref_f 0 10f

* probes: series source towards the driver, shunt source at the loaded node
vprobe gate gate_ea dc 0 ac 1
iprobe 0 gate dc 0 ac 0
vprobe_fb vfb vfb_div dc 0 ac 0
iprobe_fb 0 vfb dc 0 ac 0

* supplies and reference, each through a source impedance
vvin vin 0 {vdd}
vlogic vddd 0 {vddd}
vref_src vref_s 0 0.6
rref vref_s vref 10k
vbias_sup bsup 0 {vdd}
iib bsup ibias 2u
rib bsup ibias 20meg

* trim pins at code 16
rt4 vddd trim4 1k
rt3 trim3 0 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k

* load: 100 pF of MIM and the sink
xcl1 vout 0 cap_cmim w=129e-6 l=129e-6 m=1
xcl2 vout 0 cap_cmim w=129e-6 l=129e-6 m=1
xcl3 vout 0 cap_cmim w=129e-6 l=129e-6 m=1
xcl4 vout 0 cap_cmim w=129e-6 l=129e-6 m=1
* The sink gives way below 0.3 V, as a real one does, so the operating-point
* search cannot drag vout below ground; at 1.2 V it is iload within 1e-9.
bload vout 0 i = {iload} * tanh(max(v(vout), 0) / 0.1)

* starting guess for the gate, since the operating point can settle on a latched state
.nodeset v(vout)=1.2 v(gate)={vdd - 0.8 - 90*iload}
* level-shifter latches at code 16
.nodeset v(xdivider.latch4_p)={vdd} v(xdivider.latch4_n)=0
.nodeset v(xdivider.latch3_p)=0 v(xdivider.latch3_n)={vdd} v(xdivider.latch2_p)=0 v(xdivider.latch2_n)={vdd}
.nodeset v(xdivider.latch1_p)=0 v(xdivider.latch1_n)={vdd} v(xdivider.latch0_p)=0 v(xdivider.latch0_n)={vdd}
.control
* Newton's method does not always find this operating point, and the transient
* fallback by default ends before the reference filter has settled.
* It is given 100 us, over 13 time constants of the filter at ss_cold.
optran 1 1 1 200n 100u 0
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
