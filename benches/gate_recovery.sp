* mystic_rail gate_recovery: pass gate released from vss must return to regulation
.include benches/blocks.spice
.include benches/environment.spice

* device under test
xdut vin 0 vout vref ibias trim4 trim3 trim2 trim1 trim0 vddd mystic_rail

* The operating point is taken with the gate held at vss and vout at vin,
* the latched state, and both are released at time zero.
.ic v(xdut.gate)=0 v(vout)={vdd}
.control
tran 20n 60u
meas tran v_50us find v(vout) at=50u
let recovery_error_mv = abs(v_50us - 1.2)*1000
print recovery_error_mv
.endc
.end
