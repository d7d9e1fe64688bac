* mystic_rail startup: input 0 to 3.3 V in 10 us from a discharged state
.include netlist/ldo_ea.spice
.include netlist/mystic_rail.spice

* device under test
xdut vin 0 vout vref ibias trim4 trim3 trim2 trim1 trim0 vddd mystic_rail

* input ramp; reference, bias and trim pins present from the start
vvin vin 0 pwl(0 0 10u {3.3 + 0})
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

.control
tran 10n 100u uic
meas tran peak_v max v(vout) from=0 to=100u
meas tran v_final avg v(vout) from=90u to=100u
meas tran v_50us find v(vout) at=50u
let error_50us_mv = abs(v_50us - v_final)*1000
print error_50us_mv
.endc
.end
