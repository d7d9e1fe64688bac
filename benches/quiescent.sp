* mystic_rail quiescent: input current at no external load, from a transient
.include benches/blocks.spice
.include benches/environment.spice
.param iload=0

* device under test
xdut vin 0 vout vref ibias trim4 trim3 trim2 trim1 trim0 vddd mystic_rail

* operating point from the regulator's own start-up
.include benches/operating_point.spice
.control
optran 0 0 0 10n 60u 0
tran 50n 60u
meas tran iq_avg avg i(vvin) from=40u to=60u
meas tran vout_q avg v(vout) from=40u to=60u
let iq_ua = -iq_avg*1e6
print iq_ua
.endc
.end
