* mystic_rail release: pass gate released from vss with vout 150 mV high
.include benches/blocks.spice
.include benches/environment.spice

* device under test
xdut vin 0 vout vref ibias trim4 trim3 trim2 trim1 trim0 vddd mystic_rail

* As in the gate recovery deck, but vout starts at 1.35 V, so the loop meets
* vout above 1.2 V with n1 at its windup bound and must catch it from there.
.ic v(xdut.gate)=0 v(vout)=1.35
.control
tran 20n 60u
meas tran lowest_v min v(vout) from=0 to=60u
meas tran v_50us find v(vout) at=50u
let release_error_mv = abs(v_50us - 1.2)*1000
print lowest_v release_error_mv
.endc
.end
