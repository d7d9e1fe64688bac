* mystic_rail line regulation: output from 2.5 to 3.6 V input, 0 and 5 mA
.include benches/blocks.spice
.include benches/environment.spice
.param iload=0

* device under test
xdut vin 0 vout vref ibias trim4 trim3 trim2 trim1 trim0 vddd mystic_rail
bload vout 0 i = {iload} * tanh(max(v(vout), 0) / 0.1)

* Each input level takes its own operating point from the regulator's
* start-up, so a sweep cannot carry a state from one level into the next.
.include benches/operating_point.spice
.control
optran 0 0 0 10n 60u 0

* no load
alter vvin dc = 2.5
op
let level = (v(vout) - 1.2)*1e6
set low_0 = "$&level"
alter vvin dc = 3.6
op
let level = (v(vout) - 1.2)*1e6
set high_0 = "$&level"

* 5 mA
alterparam iload = 5m
reset
alter vvin dc = 2.5
op
let level = (v(vout) - 1.2)*1e6
set low_5m = "$&level"
alter vvin dc = 3.6
op
let level = (v(vout) - 1.2)*1e6
set high_5m = "$&level"

* Each op is a plot of its own, so the levels are kept as variables, in uV
* from 1.2 V to keep their digits.
let line_0_mv = ($high_0 - $low_0)/1000
let line_5m_mv = ($high_5m - $low_5m)/1000
let line_regulation_mv = max(abs(line_0_mv), abs(line_5m_mv))
let line_regulation_mv_per_v = line_regulation_mv/1.1
print line_0_mv line_5m_mv line_regulation_mv line_regulation_mv_per_v
.endc
.end
