* mystic_rail load_step: 0.1 to 5 mA and back, 1 us edges
.include benches/blocks.spice
.include benches/environment.spice

* device under test
xdut vin 0 vout vref ibias trim4 trim3 trim2 trim1 trim0 vddd mystic_rail

* load sink, 0.1 to 5 mA at 30 us and back at 60 us
il vout 0 pwl(0 0.1m 30u 0.1m 31u 5m 60u 5m 61u 0.1m)

* settled state at the first plateau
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
tran 10n 90u
wrdata load_step.dat v(vout)
.endc
.end
