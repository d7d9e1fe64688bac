* ------------------------------------------------------------------------------
* operating_point.spice    how the decks find the regulator's operating point
* ------------------------------------------------------------------------------

* The operating point is where the regulator settles after its own start-up.
* A deck that includes this file starts its .control section with
*
*     optran 0 0 0 10n 60u 0
*
* so that ngspice's transient operating point starts every node at zero with
* the sources at their values and runs to 60 us, whose end is taken as the
* operating point; every analysis of the deck then takes its operating point
* the same way. The plain Newton search, gmin and source stepping are
* skipped, since from zero they could end in a state that the circuit never
* reaches from power-up, and no node set is fitted to a corner.
*
* The sources are not ramped: with a ramp time ngspice left the bias current
* source at zero, and the bias starved. Steps of 50 ns stopped the transient
* operating point with 'timestep too small' at some corners and loads, and
* 20 ns at ss, 3.6 V, -20 C with bcs passives, where 10 ns converged; 10 ns is
* used. The soft start settles with a time constant near 4.6 us; where it was
* checked (no load at tt and ff_hot, 5 mA at ff_hot and ss_hot, every load at
* ss, 3.6 V, -20 C, bcs) vout at 60 us is within 0.11 mV of its value at
* 100 us. At ss_cold (2.5 V, -20 C, wcs) the reference filter is still
* charging then, and vout sits 0.9 mV below its final value; a deck that
* reads DC levels to better than that settles longer in its own transient.

* A 1 Tohm shunt on every node (3 pA at 3.3 V) lets the first steps from zero
* converge; without it they gave NaN at some loads.
.option rshunt=1e12
