* mystic_rail noise: output noise 10 Hz to 100 kHz at 5 mA, from .noise
.include benches/blocks.spice
.include benches/environment.spice
.param iload=5m
.param vref_ac=1

* device under test
xdut vin 0 vout vref ibias trim4 trim3 trim2 trim1 trim0 vddd mystic_rail

* Noise is referred to the reference source. It and its 10 kohm are the
* bench's, so their noise is part of the figure, as it would be on the chip.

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
optran 0 0 0 10n 60u 0
op
noise v(vout) vref_src dec 20 10 100k 1
setplot noise2
let output_noise_uv = onoise_total*1e6
print output_noise_uv
.endc
.end
