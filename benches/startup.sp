* mystic_rail startup: input 0 to 3.3 V in 10 us from a discharged state
.include benches/blocks.spice
.include benches/environment.spice
.param vin_own=1

* device under test
xdut vin 0 vout vref ibias trim4 trim3 trim2 trim1 trim0 vddd mystic_rail

* input ramp; reference, bias and trim pins present from the start
vvin vin 0 pwl(0 0 10u {3.3 + 0})

.control
tran 10n 100u uic
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vout) v(vin)
meas tran peak_v max v(vout) from=0 to=100u
meas tran v_final avg v(vout) from=90u to=100u
meas tran v_50us find v(vout) at=50u
let error_50us_mv = abs(v_50us - v_final)*1000
print error_50us_mv
.endc
.end
