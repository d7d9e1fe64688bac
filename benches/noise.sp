* mystic_rail noise: output noise 10 Hz to 100 kHz at 5 mA, from .noise
.include netlist/ldo_ea.spice
.include netlist/mystic_rail.spice
.param iload=5m

* device under test
xdut vin 0 vout vref ibias trim4 trim3 trim2 trim1 trim0 vddd mystic_rail

* supplies and reference, each through a source impedance
vvin vin 0 {vdd}
vlogic vddd 0 {vddd}
vref_src vref_s 0 dc 0.6 ac 1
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

* The reference source and its 10 kohm are the bench's, so their noise is
* part of the figure, as it would be on the chip.
* starting guess for the gate, since the operating point can settle on a latched state
.nodeset v(vout)=1.2 v(xdut.gate)={vdd - 0.8 - 90*iload}
* level-shifter latches at code 16
.nodeset v(xdut.xdivider.latch4_p)={vdd} v(xdut.xdivider.latch4_n)=0
.nodeset v(xdut.xdivider.latch3_p)=0 v(xdut.xdivider.latch3_n)={vdd} v(xdut.xdivider.latch2_p)=0 v(xdut.xdivider.latch2_n)={vdd}
.nodeset v(xdut.xdivider.latch1_p)=0 v(xdut.xdivider.latch1_n)={vdd} v(xdut.xdivider.latch0_p)=0 v(xdut.xdivider.latch0_n)={vdd}
.control
* Newton's method does not always find this operating point, and the transient
* fallback by default ends before the reference filter has settled.
* It is given 100 us, over 13 time constants of the filter at ss_cold.
optran 1 1 1 200n 100u 0
op
noise v(vout) vref_src dec 20 10 100k 1
setplot noise2
let output_noise_uv = onoise_total*1e6
print output_noise_uv
.endc
.end
