* mystic_rail line regulation: output from 2.5 to 3.6 V input, 0 and 5 mA
.include benches/blocks.spice
.include benches/environment.spice
.param vin_own=1

* device under test
xdut vin 0 vout vref ibias trim4 trim3 trim2 trim1 trim0 vddd mystic_rail

* The input holds 2.5 V for 140 us, so that the reference filter has
* settled from the start-up (it is still some 0.9 mV short of its final
* output at ss_cold 60 us after it), then steps to 3.6 V over 10 us, the
* load steps to 5 mA in 1 us, and the input returns to 2.5 V. Each level is
* read over the last 10 us of its 40 us.
vvin vin 0 pwl(0 2.5 140u 2.5 150u 3.6 190u 3.6 230u 3.6 240u 2.5 280u 2.5)
bload vout 0 i = 5e-3 * min(max(time - 190e-6, 0), 1e-6) / 1e-6 * tanh(max(v(vout), 0) / 0.1)

.include benches/operating_point.spice
.control
optran 0 0 0 10n 60u 0
tran 20n 280u
meas tran low_0 avg v(vout) from=130u to=140u
meas tran high_0 avg v(vout) from=180u to=190u
meas tran high_5m avg v(vout) from=220u to=230u
meas tran low_5m avg v(vout) from=270u to=280u
let line_0_mv = (high_0 - low_0)*1000
let line_5m_mv = (high_5m - low_5m)*1000
let load_low_mv = (low_5m - low_0)*1000
let load_high_mv = (high_5m - high_0)*1000
let line_regulation_mv = max(abs(line_0_mv), abs(line_5m_mv))
let line_regulation_mv_per_v = line_regulation_mv/1.1
print line_0_mv line_5m_mv load_low_mv load_high_mv line_regulation_mv line_regulation_mv_per_v
.endc
.end
