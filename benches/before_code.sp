* mystic_rail before_code: output after power-up with vddd and the code absent
.include benches/blocks.spice
.include benches/environment.spice
.param vin_own=1 vddd_own=1

* device under test
xdut vin 0 vout vref ibias trim4 trim3 trim2 trim1 trim0 vddd mystic_rail

* input ramp over 10 us, logic supply and trim pins held at vss throughout
vvin vin 0 pwl(0 0 10u 0 20u {vdd})
vlogic vddd 0 0

* The divider's level shifters run from vin and see no input, so the tree
* selects whatever tap their power-up state gives. The output is read after
* the soft start has settled, and the selected tap from vfb.
.control
tran 50n 120u
meas tran before_code_v avg v(vout) from=110u to=120u
meas tran before_code_vfb avg v(xdut.vfb) from=110u to=120u
meas tran tap0_v avg v(xdut.xdivider.tap0) from=110u to=120u
meas tran tap31_v avg v(xdut.xdivider.tap31) from=110u to=120u
let before_code_fraction = (tap0_v - before_code_vfb)/(tap0_v - tap31_v)
print before_code_v before_code_fraction
.endc
.end
