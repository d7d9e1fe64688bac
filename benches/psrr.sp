* mystic_rail psrr: supply rejection at 5 mA, gate and pull-down headroom
.include benches/blocks.spice
.include benches/environment.spice
.param iload=5m
.param vin_ac=1

* device under test
xdut vin 0 vout vref ibias trim4 trim3 trim2 trim1 trim0 vddd mystic_rail

* load sink
* The sink gives way below 0.3 V, as a real one does, so the operating-point
* search cannot drag vout below ground; at 1.2 V it is iload within 1e-9.
bload vout 0 i = {iload} * tanh(max(v(vout), 0) / 0.1)

* settled state
* operating point from the regulator's own start-up (optran below)
.include benches/operating_point.spice
.control
set wr_singlescale
set wr_vecnames
optran 0 0 0 10n 60u 0
op
let vout_op = v(vout)
let gate_v = v(xdut.gate)
* The output cascode of the pull-down leaves saturation once its drain falls
* below its gate less one threshold; a fixed 0.5 V is taken for that threshold.
let pulldown_margin_v = v(xdut.gate) - v(xdut.vcasn) + 0.5
print vout_op gate_v pulldown_margin_v
ac dec 20 100 100meg
wrdata psrr.dat v(vout)
.endc
.end
