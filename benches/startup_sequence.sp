* mystic_rail startup_sequence: vref up first, vddd late, and a vin dropout
.include benches/blocks.spice
.include benches/environment.spice
.param vin_own=1 vddd_own=1

* device under test
xdut vin 0 vout vref ibias trim4 trim3 trim2 trim1 trim0 vddd mystic_rail

* input ramp at 50 us, dropout at 150 us for 20 us, second ramp at 171 us
vvin vin 0 pwl(0 0 50u 0 60u {3.3 + 0} 150u {3.3 + 0} 151u 0 171u 0 181u {3.3 + 0})
* logic supply rises 30 us after the input
vlogic vddd 0 pwl(0 0 80u 0 81u {vddd})

* The operating point has vin at 0 and the reference up, so Cf starts charged.
.control
tran 10n 280u
meas tran sequence_peak_v max v(vout) from=0 to=280u
meas tran v_first find v(vout) at=100u
meas tran v_second find v(vout) at=221u
meas tran v_final avg v(vout) from=270u to=280u
let sequence_error_mv = max(abs(v_first - v_final), abs(v_second - v_final))*1000
print sequence_error_mv
.endc
.end
