* mystic_rail psrr_paths: supply rejection at 5 mA by path, one supply path driven at a time
.include build/ldo_bias.spice
.include build/ldo_pass.spice
.include build/ldo_divider.spice
.include build/ldo_stage1.spice
.include build/ldo_stage2.spice
.include benches/environment.spice
.param iload=5m

* The regulator is built from its blocks so that each block's vin is a net
* of its own. Stage 1 and stage 2 are the schematics, not the drawn ldo_ea.
xbias    vin_b  0 ibias vref vref_f sense pbias vcasn clr ldo_bias
xstage1  vin_s1 0 vfb vref_f n1 n1r ncg ibias sense vcasn clr ldo_stage1
xstage2  vin_s2 0 n1 n1r gate ncb ibias sense vcasn pbias yd ldo_stage2
xcc1     vout ncg cap_cmim w=36.5e-6 l=36.5e-6 m=1
xcc2     vout yd cap_cmim w=49.0e-6 l=49.0e-6 m=1
xpass    vin_p  gate vout sense ldo_pass
xdivider vout vfb vin_d 0 vddd trim4 trim3 trim2 trim1 trim0 ldo_divider
cw_vout  vout 0 80f
cw_vref  vref_f 0 10f
cw_gate  gate 0 50f

* supply of each path, 0 V DC from vin
vpath_b  vin_b  vin dc 0 ac 0
vpath_s1 vin_s1 vin dc 0 ac 0
vpath_s2 vin_s2 vin dc 0 ac 0
vpath_p  vin_p  vin dc 0 ac 0
vpath_d  vin_d  vin dc 0 ac 0

* load sink
bload vout 0 i = {iload} * tanh(max(v(vout), 0) / 0.1)

* settled state, as in the psrr deck
.nodeset v(vin)={vdd} v(bsup)={vdd} v(vddd)={vddd}
.nodeset v(vout)=1.2 v(vref_f)=0.6
.nodeset v(gate)={1.142*vdd - 0.879 - 0.427*(iload/1m)**(1/3)}
.nodeset v(ibias)={1.086 - 0.099*vdd}
.nodeset v(sense)={0.726 - 0.084*vdd + 0.258*(iload/1m)**(1/3)}
.nodeset v(xstage2.nd)=1.22
.option itl1=3000
.nodeset v(xdivider.latch4_p)={vdd} v(xdivider.latch4_n)=0
.nodeset v(xdivider.latch3_p)=0 v(xdivider.latch3_n)={vdd} v(xdivider.latch2_p)=0 v(xdivider.latch2_n)={vdd}
.nodeset v(xdivider.latch1_p)=0 v(xdivider.latch1_n)={vdd} v(xdivider.latch0_p)=0 v(xdivider.latch0_n)={vdd}
.control
* no transient fallback, as in the psrr deck
optran 1 1 1 0 0 0
op

* all paths together, then each alone
alter vvin ac = 1
ac dec 20 1k 100meg
meas ac all_10k find vdb(vout) at=10k
meas ac all_1m find vdb(vout) at=1meg
meas ac all_20m find vdb(vout) at=20meg
alter vvin ac = 0
foreach path b s1 s2 p d
  alter vpath_$path ac = 1
  ac dec 20 1k 100meg
  meas ac {$path}_10k find vdb(vout) at=10k
  meas ac {$path}_1m find vdb(vout) at=1meg
  meas ac {$path}_20m find vdb(vout) at=20meg
  alter vpath_$path ac = 0
end
.endc
.end
