* mystic_rail pins: trim pin level, current and capacitance, bias and reference pins
.include benches/blocks.spice
.include benches/environment.spice
.param trim_r=1e12

* device under test
xdut vin 0 vout vref ibias trim4 trim3 trim2 trim1 trim0 vddd mystic_rail

* The trim pins are driven here, code 16, and the environment's stay open.
* trim4 falls to 0 and rises again, about 25 mV/us, so the code steps 16 to 0 to 16.
vt4 trim4 0 dc {vddd} ac 0 pwl(0 {vddd} 10u {vddd} 60u 0 70u 0 120u {vddd})
vt3 trim3 0 dc 0
vt2 trim2 0 dc 0
vt1 trim1 0 dc 0
vt0 trim0 0 dc 0

.include benches/operating_point.spice
.control
optran 0 0 0 10n 60u 0
op
let ibias_pin_v = v(ibias)
let vref_pin_na = abs(v(vref_s) - v(vref))/10k*1e9
let trim_high_na = abs(i(vt4))*1e9
let vout_code16 = v(vout)
print ibias_pin_v vref_pin_na trim_high_na vout_code16
set trim_high_na = "$&trim_high_na"
set vout_code16 = "$&vout_code16"

* pin capacitance at 1 MHz, from the current of the pin's own source
alter vt4 ac = 1
ac lin 1 1meg 1meg
let trim_pin_ff = abs(imag(i(vt4)))/(2*pi*1meg)*1e15
print trim_pin_ff
alter vt4 ac = 0

* switching level of trim4, falling and rising, where the level shifter's
* output bit4 crosses half of vin; vout itself falls only as fast as the
* divider discharges it
tran 20n 120u
let half_vin = mean(v(vin))/2
meas tran trim_fall_v find v(trim4) when v(xdut.xdivider.bit4)=half_vin fall=1
meas tran trim_rise_v find v(trim4) when v(xdut.xdivider.bit4)=half_vin rise=1
meas tran vout_code0 avg v(vout) from=65u to=70u
meas tran trim_low_a avg i(vt4) from=65u to=70u
meas tran logic_v avg v(vddd) from=65u to=70u
let trim_low_na = abs(trim_low_a)*1e9
let trim_level_low = min(trim_fall_v, trim_rise_v)/logic_v
let trim_level_high = max(trim_fall_v, trim_rise_v)/logic_v
let trim_pin_na = max(trim_low_na, $trim_high_na)
print trim_fall_v trim_rise_v trim_level_low trim_level_high trim_pin_na vout_code0

* reference 10 % below and above 0.6 V
alter vref_src dc = 0.54
op
let level = (v(vout) - 1.08)*1e6
set vout_low_ref = "$&level"
alter vref_src dc = 0.66
op
let vout_high_ref = v(vout)
let vout_low_ref = 1.08 + $vout_low_ref*1e-6
let vref_gain = (vout_high_ref - vout_low_ref)/0.12
let vref_gain_error_pct = abs(vref_gain/($vout_code16/0.6) - 1)*100
print vout_low_ref vout_high_ref vref_gain vref_gain_error_pct
.endc
.end
