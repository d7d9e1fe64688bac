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
* The operating point is where the regulator settles after its own start-up:
* ngspice's transient operating point starts every node at zero with the
* sources at their values and runs to 100 us, from which Newton's method takes
* the final point. The plain Newton search, gmin and source stepping are
* skipped, since from zero they could end in a state that the circuit never
* reaches from power-up. The sources are not ramped: with a ramp time ngspice
* left the bias current source at zero, and the bias starved. A 1 Tohm shunt
* on every node (3 pA at 3.3 V) lets the first steps from zero converge; without
* it they gave NaN at some loads.
.option rshunt=1e12
* Steps of 50 ns stopped the transient operating point with 'timestep too
* small' at some corners and loads, where 10 and 20 ns converged; 20 ns is
* used. Every analysis below takes its operating point the same way.
.control
set wr_singlescale
set wr_vecnames
optran 0 0 0 20n 100u 0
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
