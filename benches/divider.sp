* mystic_rail divider: output at trim codes 0, 16 and 31
.include benches/blocks.spice
.include benches/environment.spice

* device under test
xdut vin 0 vout vref ibias trim4 trim3 trim2 trim1 trim0 vddd mystic_rail

.nodeset v(vout)=1.2
.control
tran 50n 30u
meas tran vout_code16 avg v(vout) from=20u to=30u

alterparam trim_code=0
reset
tran 50n 30u
meas tran vout_code0 avg v(vout) from=20u to=30u

alterparam trim_code=31
reset
tran 50n 30u
meas tran vout_code31 avg v(vout) from=20u to=30u
.endc
.end
