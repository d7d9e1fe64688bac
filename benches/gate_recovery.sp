* mystic_rail gate_recovery: pass gate released from vss must return to regulation
.include netlist/ldo_ea.spice
.include netlist/mystic_rail.spice

* device under test
xdut vin 0 vout vref ibias trim4 trim3 trim2 trim1 trim0 vddd mystic_rail

* supplies and reference, each through a source impedance
vvin vin 0 {vdd}
vlogic vddd 0 {vddd}
vref_src vref_s 0 0.6
rref vref_s vref 10k
vbias_sup bsup 0 {vdd}
iib bsup ibias 2u
rib bsup ibias 20meg

* trim pins at code 16
rt4 vddd trim4 1k
rt3 trim3 0 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k

* load: 100 pF of MIM, no sink
xcl1 vout 0 cap_cmim w=129e-6 l=129e-6 m=1
xcl2 vout 0 cap_cmim w=129e-6 l=129e-6 m=1
xcl3 vout 0 cap_cmim w=129e-6 l=129e-6 m=1
xcl4 vout 0 cap_cmim w=129e-6 l=129e-6 m=1

* The operating point is taken with the gate held at vss and vout at vin,
* the latched state, and both are released at time zero.
.ic v(xdut.gate)=0 v(vout)={vdd}
.control
tran 20n 60u
meas tran v_50us find v(vout) at=50u
let recovery_error_mv = abs(v_50us - 1.2)*1000
print recovery_error_mv
.endc
.end
