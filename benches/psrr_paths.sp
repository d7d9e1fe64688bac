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
xbias    vin_b  0 ibias vref vref_f sense pbias vcasn clr gh clrb ldo_bias
xstage1  vin_s1 0 vfb vref_f n1 n1r ncg ibias sense vcasn clr clrb ldo_stage1
xstage2  vin_s2 0 n1 n1r gate ncb ibias sense vcasn pbias yd wl clrb ldo_stage2
xcc1     vout ncg cap_cmim w=36.5e-6 l=36.5e-6 m=1
xcc2     vout yd cap_cmim w=49.0e-6 l=49.0e-6 m=1
xpass    vin_pw gate vout_p sense 0 gh wl ldo_pass
xdivider vout vfb vin_d 0 vddd trim4 trim3 trim2 trim1 trim0 ldo_divider
rw_vin   vin_p vin_pw 0.7
rw_vout  vout_p vout 1.2
cw_vout_p vout_p 0 40f
cw_vout  vout 0 40f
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

* settled state, as in the psrr deck: where the regulator settles after its own
* start-up, from ngspice's transient operating point
.include benches/operating_point.spice
.control
optran 0 0 0 10n 60u 0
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
