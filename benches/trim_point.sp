* mystic_rail trim point: one die's string and offset at its operating point, 0 and 5 mA
.include benches/blocks.spice
.include benches/environment.spice
.param iload=0

* device under test, code 16 held on the pins
xdut vin 0 vout vref ibias trim4 trim3 trim2 trim1 trim0 vddd mystic_rail
bload vout 0 i = {iload} * tanh(max(v(vout), 0) / 0.1)

* The die's taps give its string and v(vfb) its offset, so the post script
* finds the code that the trim search would end on and the output at that
* code, without the search's transient.
.include benches/operating_point.spice
.control
optran 0 0 0 10n 60u 0
op
let rest_vout = v(vout)
let rest_vfb = v(xdut.vfb)
print rest_vout rest_vfb
print v(xdut.xdivider.tap0) v(xdut.xdivider.tap1) v(xdut.xdivider.tap2) v(xdut.xdivider.tap3) v(xdut.xdivider.tap4) v(xdut.xdivider.tap5) v(xdut.xdivider.tap6) v(xdut.xdivider.tap7) v(xdut.xdivider.tap8) v(xdut.xdivider.tap9) v(xdut.xdivider.tap10) v(xdut.xdivider.tap11) v(xdut.xdivider.tap12) v(xdut.xdivider.tap13) v(xdut.xdivider.tap14) v(xdut.xdivider.tap15) v(xdut.xdivider.tap16) v(xdut.xdivider.tap17) v(xdut.xdivider.tap18) v(xdut.xdivider.tap19) v(xdut.xdivider.tap20) v(xdut.xdivider.tap21) v(xdut.xdivider.tap22) v(xdut.xdivider.tap23) v(xdut.xdivider.tap24) v(xdut.xdivider.tap25) v(xdut.xdivider.tap26) v(xdut.xdivider.tap27) v(xdut.xdivider.tap28) v(xdut.xdivider.tap29) v(xdut.xdivider.tap30) v(xdut.xdivider.tap31)
alterparam iload = 5m
reset
op
let load_vout = v(vout)
let load_vfb = v(xdut.vfb)
print load_vout load_vfb
.endc
.end
