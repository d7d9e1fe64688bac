* mystic_rail load_step: 0.1 to 5 mA and back, 1 us edges
.include benches/blocks.spice
.include benches/environment.spice

* device under test
xdut vin 0 vout vref ibias trim4 trim3 trim2 trim1 trim0 vddd mystic_rail

* load sink, 0.1 to 5 mA at 30 us and back at 60 us
il vout 0 pwl(0 0.1m 30u 0.1m 31u 5m 60u 5m 61u 0.1m)

* settled state at the first plateau
* operating point from the regulator's own start-up (optran below)
.include benches/operating_point.spice
.control
set wr_singlescale
set wr_vecnames
optran 0 0 0 10n 60u 0
tran 10n 90u
wrdata load_step.dat v(vout)
.endc
.end
