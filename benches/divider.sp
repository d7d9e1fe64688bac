* mystic_rail divider: output at trim codes 0, 16 and 31
.include benches/blocks.spice
.include benches/environment.spice

* device under test
xdut vin 0 vout vref ibias trim4 trim3 trim2 trim1 trim0 vddd mystic_rail

* Each code takes its own operating point from the regulator's start-up.
.include benches/operating_point.spice
.control
optran 0 0 0 10n 60u 0
op
let vout_code16 = v(vout)
print vout_code16

alterparam trim_code=0
reset
op
let vout_code0 = v(vout)
print vout_code0

alterparam trim_code=31
reset
op
let vout_code31 = v(vout)
print vout_code31
.endc
.end
