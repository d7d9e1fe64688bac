* mystic_rail slow_ramp: input 0 to 3.3 V over 1 ms with 50 us at 2.2 V, 240 ohm load
.include benches/blocks.spice
.include benches/environment.spice
.param vin_own=1

* device under test
xdut vin 0 vout vref ibias trim4 trim3 trim2 trim1 trim0 vddd mystic_rail

* input ramp at 3.3 V/ms from a discharged state, held at 2.2 V from 667 to 717 us
vvin vin 0 pwl(0 0 667u {2.2 + 0} 717u {2.2 + 0} 1.05m {3.3 + 0})

* load resistor, 5 mA at 1.2 V
rload vout 0 240

.control
save v(vout)

* The step is held to 20 ns over the whole ramp, because longer gear steps
* damp a ringing loop and would hide an oscillation in the dwell.
tran 20n 1.1m uic
meas tran peak_v max v(vout) from=0 to=1.1m
meas tran dwell_v avg v(vout) from=697u to=717u
meas tran dwell_max max v(vout) from=697u to=717u
meas tran dwell_min min v(vout) from=697u to=717u
meas tran final_v avg v(vout) from=1.09m to=1.1m
let dwell_pp_mv = (dwell_max - dwell_min)*1000
print dwell_pp_mv
.endc
.end
