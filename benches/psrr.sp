* mystic_rail psrr: supply rejection at 5 mA, gate and pull-down headroom
.include netlist/ldo_ea.spice
.include netlist/mystic_rail.spice
.param iload=5m

* device under test
xdut vin 0 vout vref ibias trim4 trim3 trim2 trim1 trim0 vddd mystic_rail

* supplies and reference, each through a source impedance
vvin vin 0 dc {vdd} ac 1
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
set wr_singlescale
set wr_vecnames
op
let vout_op = v(vout)
let gate_v = v(xdut.gate)
* The output cascode of the pull-down leaves saturation once its drain falls
* below its gate less one threshold; a fixed 0.5 V is taken for that threshold.
let pulldown_margin_v = v(xdut.gate) - v(xdut.vcasn) + 0.5
print vout_op gate_v pulldown_margin_v
ac dec 20 100 100meg
wrdata psrr.dat v(vout)
.endc
.end
