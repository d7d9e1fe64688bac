* mystic_rail stability: Tian probe in the gate lead, second probe at vfb
.include benches/blocks.spice
.include benches/environment.spice
.param iload=0

* device under test, with the gate lead and the vfb lead opened for the probes
xbias vin 0 ibias vref vref_f sense pbias vcasn clr gh clrb ldo_bias
xea vin 0 vfb vref_f vout gate_ea ibias sense pbias vcasn clr clrb wl ldo_ea
xpass vin_p gate vout_p sense 0 gh wl ldo_pass
xdivider vout vfb_div vin 0 vddd trim4 trim3 trim2 trim1 trim0 ldo_divider
* wire estimates, as in the macro's netlist
rw_vin vin vin_p 0.7
rw_vout vout_p vout 1.2
cw_vout_p vout_p 0 40f
cw_vout vout 0 40f
cw_vref_f vref_f 0 10f
cw_gate gate 0 50f

* probes: series source towards the driver, shunt source at the loaded node
vprobe gate gate_ea dc 0 ac 1
iprobe 0 gate dc 0 ac 0
vprobe_fb vfb vfb_div dc 0 ac 0
iprobe_fb 0 vfb dc 0 ac 0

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
print vout_op

* gate lead
ac dec 20 100 2g
set first = $curplot
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 100 2g
wrdata tian.dat {$first}.v(gate) {$first}.i(vprobe) v(gate) i(vprobe)

* vfb lead
alter iprobe ac = 0
alter vprobe_fb ac = 1
ac dec 20 100 2g
set first = $curplot
alter vprobe_fb ac = 0
alter iprobe_fb ac = 1
ac dec 20 100 2g
wrdata tian_vfb.dat {$first}.v(vfb) {$first}.i(vprobe_fb) v(vfb) i(vprobe_fb)
.endc
.end
