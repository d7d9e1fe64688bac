* mystic_rail dropout: input at which the output falls 12 mV, 5 mA
.include benches/blocks.spice
.include benches/environment.spice
.param iload=5m vin_own=1

* device under test
xdut vin 0 vout vref ibias trim4 trim3 trim2 trim1 trim0 vddd mystic_rail
bload vout 0 i = {iload} * tanh(max(v(vout), 0) / 0.1)

* The input starts at 2.5 V and falls to 1.3 V over 200 us, 6 mV/us. The
* loop at 5 mA settles in well under 1 us, so the ramp reads as a DC sweep
* to about 1 mV.
vvin vin 0 pwl(0 2.5 20u 2.5 220u 1.3)

.include benches/operating_point.spice
.control
optran 0 0 0 10n 60u 0
tran 20n 220u
meas tran start_v avg v(vout) from=15u to=20u
let limit_v = start_v - 12m
meas tran dropout_vin find v(vin) when v(vout)=limit_v fall=1
let dropout_v = dropout_vin - limit_v
print start_v dropout_vin dropout_v
set wr_singlescale
set wr_vecnames
wrdata dropout.dat v(vin) v(vout)
.endc
.end
