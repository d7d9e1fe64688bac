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
* sources at their values and runs to 60 us, whose end is taken as the
* operating point. The plain Newton search, gmin and source stepping are
* skipped, since from zero they could end in a state that the circuit never
* reaches from power-up. The sources are not ramped: with a ramp time ngspice
* left the bias current source at zero, and the bias starved. A 1 Tohm shunt
* on every node (3 pA at 3.3 V) lets the first steps from zero converge; without
* it they gave NaN at some loads.
.option rshunt=1e12
* Steps of 50 ns stopped the transient operating point with 'timestep too
* small' at some corners and loads, and 20 ns at ss, 3.6 V, -20 C with bcs
* passives, where 10 ns converged; 10 ns is used. The soft start settles
* with a time constant near 4.6 us; where it was checked (no load at tt and
* ff_hot, 5 mA at ff_hot and ss_hot, every load at ss, 3.6 V, -20 C, bcs) vout
* at 60 us is within 0.11 mV of its value at 100 us. Every analysis below
* takes its operating point the same way.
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
