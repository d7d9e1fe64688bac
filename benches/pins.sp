* mystic_rail pins: trim pin level, current and capacitance, bias and reference pins
.include benches/blocks.spice
.include benches/environment.spice
.param trim_r=1e12

* device under test
xdut vin 0 vout vref ibias trim4 trim3 trim2 trim1 trim0 vddd mystic_rail

* The trim pins are driven here, code 16, and the environment's stay open.
* trim4 falls to 0 from 10 to 60 us and rises again from 70 to 120 us, so
* the code steps 16 to 0 to 16, and its ramp current gives the pin's
* capacitance.
vt4 trim4 0 pwl(0 {vddd} 10u {vddd} 60u 0 70u 0 120u {vddd})

* The reference then steps to 0.54 V at 140 us and to 0.66 V at 240 us, and
* each level is read over the last 10 us of its 100 us, after the reference
* filter has settled.
.param vref_own=1
vref_src vref_s 0 pwl(0 0.6 140u 0.6 141u 0.54 240u 0.54 241u 0.66 340u 0.66)
vt3 trim3 0 dc 0
vt2 trim2 0 dc 0
vt1 trim1 0 dc 0
vt0 trim0 0 dc 0

.include benches/operating_point.spice
.control
optran 0 0 0 10n 60u 0
tran 20n 340u

* levels with code 16 held, the reference current at the end, when the
* reference filter has charged for 200 us
meas tran ibias_pin_v avg v(ibias) from=5u to=10u
meas tran trim_high_a avg i(vt4) from=5u to=10u
meas tran vref_source_v avg v(vref_s) from=130u to=140u
meas tran vref_pin_v avg v(vref) from=130u to=140u
meas tran vout_code16 avg v(vout) from=130u to=140u
meas tran logic_v avg v(vddd) from=65u to=70u
let vref_pin_na = abs(vref_source_v - vref_pin_v)/10k*1e9

* pin capacitance from the ramp current, the falling ramp before the switch
meas tran ramp_a avg i(vt4) from=12u to=20u
let ramp_rate = logic_v/50u
let trim_pin_ff = abs(ramp_a - trim_high_a)/ramp_rate*1e15

* switching level of trim4, falling and rising, where the level shifter's
* output bit4 crosses half of vin; vout itself falls only as fast as the
* divider discharges it
let half_vin = mean(v(vin))/2
meas tran trim_fall_v find v(trim4) when v(xdut.xdivider.bit4)=half_vin fall=1
meas tran trim_rise_v find v(trim4) when v(xdut.xdivider.bit4)=half_vin rise=1
meas tran trim_low_a avg i(vt4) from=65u to=70u
let trim_low_na = abs(trim_low_a)*1e9
let trim_high_na = abs(trim_high_a)*1e9
let trim_level_low = min(trim_fall_v, trim_rise_v)/logic_v
let trim_level_high = max(trim_fall_v, trim_rise_v)/logic_v
let trim_pin_na = max(trim_low_na, trim_high_na)
print vref_pin_na trim_pin_ff trim_level_low trim_level_high trim_pin_na

* reference 10 % below and above 0.6 V
meas tran vout_low_ref avg v(vout) from=230u to=240u
meas tran vout_high_ref avg v(vout) from=330u to=340u
let vref_gain = (vout_high_ref - vout_low_ref)/0.12
let vref_gain_error_pct = abs(vref_gain/(vout_code16/0.6) - 1)*100
print vout_low_ref vout_high_ref vref_gain vref_gain_error_pct
.endc
.end
