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
* operating point from the regulator's own start-up (optran below)
.include benches/operating_point.spice
.control
set wr_singlescale
set wr_vecnames
optran 0 0 0 10n 60u 0

* Each ac run takes its operating point from the start-up on its own, so
* no op of its own is run first.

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
