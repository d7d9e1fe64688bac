* mystic_rail load_step: 0.1 to 5 mA and back, 1 us edges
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

* load: 100 pF of MIM, sink 0.1 to 5 mA at 30 us and back at 60 us
xcl1 vout 0 cap_cmim w=129e-6 l=129e-6 m=1
xcl2 vout 0 cap_cmim w=129e-6 l=129e-6 m=1
xcl3 vout 0 cap_cmim w=129e-6 l=129e-6 m=1
xcl4 vout 0 cap_cmim w=129e-6 l=129e-6 m=1
il vout 0 pwl(0 0.1m 30u 0.1m 31u 5m 60u 5m 61u 0.1m)

.nodeset v(vout)=1.2
.control
set wr_singlescale
set wr_vecnames
tran 10n 90u
wrdata load_step.dat v(vout)
.endc
.end
