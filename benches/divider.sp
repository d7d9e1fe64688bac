* mystic_rail divider: output at trim codes 0, 16 and 31
.include netlist/ldo_ea.spice
.include netlist/mystic_rail.spice
.param bit4=1 bit3=0 bit2=0 bit1=0 bit0=0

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

* trim pins through 1 kohm
vt4 pin4 0 {bit4*vddd}
vt3 pin3 0 {bit3*vddd}
vt2 pin2 0 {bit2*vddd}
vt1 pin1 0 {bit1*vddd}
vt0 pin0 0 {bit0*vddd}
rt4 pin4 trim4 1k
rt3 pin3 trim3 1k
rt2 pin2 trim2 1k
rt1 pin1 trim1 1k
rt0 pin0 trim0 1k

* load: 100 pF of MIM, no sink
xcl1 vout 0 cap_cmim w=129e-6 l=129e-6 m=1
xcl2 vout 0 cap_cmim w=129e-6 l=129e-6 m=1
xcl3 vout 0 cap_cmim w=129e-6 l=129e-6 m=1
xcl4 vout 0 cap_cmim w=129e-6 l=129e-6 m=1

.nodeset v(vout)=1.2
.control
tran 50n 30u
meas tran vout_code16 avg v(vout) from=20u to=30u

alterparam bit4=0
reset
tran 50n 30u
meas tran vout_code0 avg v(vout) from=20u to=30u

alterparam bit4=1
alterparam bit3=1
alterparam bit2=1
alterparam bit1=1
alterparam bit0=1
reset
tran 50n 30u
meas tran vout_code31 avg v(vout) from=20u to=30u
.endc
.end
