* mystic_rail psrr: supply rejection at 5 mA, gate and pull-down headroom
.include benches/blocks.spice
.include benches/environment.spice
.param iload=5m
.param vin_ac=1

* device under test
xdut vin 0 vout vref ibias trim4 trim3 trim2 trim1 trim0 vddd mystic_rail

* load sink
* The sink gives way below 0.3 V, as a real one does, so the operating-point
* search cannot drag vout below ground; at 1.2 V it is iload within 1e-9.
bload vout 0 i = {iload} * tanh(max(v(vout), 0) / 0.1)

* settled state
* Supplies, bias, gate, sense and n1 start from fits in vdd and iload to the
* transient operating points of the four corners, from which Newton's method
* reaches the operating point directly. It needs more than the default 100
* iterations at most corners and loads, so the limit is raised. vfb is left
* free, since with a node set there Newton's method missed at some corners.
.nodeset v(vin)={vdd} v(bsup)={vdd} v(vddd)={vddd}
.nodeset v(vout)=1.2 v(xdut.vref_f)=0.6
.nodeset v(xdut.gate)={1.142*vdd - 0.879 - 0.427*(iload/1m)**(1/3)}
.nodeset v(ibias)={1.086 - 0.099*vdd}
.nodeset v(xdut.sense)={0.726 - 0.084*vdd + 0.258*(iload/1m)**(1/3)}
.nodeset v(xdut.xea.n1)={1.107*vdd - 1.137 - 0.114*sqrt(iload/1m)}
.option itl1=3000
* level-shifter latches at code 16
.nodeset v(xdut.xdivider.latch4_p)={vdd} v(xdut.xdivider.latch4_n)=0
.nodeset v(xdut.xdivider.latch3_p)=0 v(xdut.xdivider.latch3_n)={vdd} v(xdut.xdivider.latch2_p)=0 v(xdut.xdivider.latch2_n)={vdd}
.nodeset v(xdut.xdivider.latch1_p)=0 v(xdut.xdivider.latch1_n)={vdd} v(xdut.xdivider.latch0_p)=0 v(xdut.xdivider.latch0_n)={vdd}
.control
* Newton's method starts from the node sets and converges directly at the
* locked corners on most runs; the extracted ldo_ea at ff_hot and 500 uA
* still needs the transient fallback, which is given 200 us to settle.
optran 1 1 1 50n 200u 0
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
