* mystic_rail headroom: lowest saturation margin of the signal and bias devices
.include build/ldo_bias.spice
.include build/ldo_pass.spice
.include build/ldo_divider.spice
.include build/ldo_stage1.spice
.include build/ldo_stage2.spice
.include benches/environment.spice
.param iload=0

* The regulator is built from the stage schematics, so that every device keeps
* its name. The extracted ldo_ea holds the same devices and no resistance, so
* its operating point is the same.
xbias    vin 0 ibias vref vref_f sense pbias vcasn clr gh clrb ldo_bias
xstage1  vin 0 vfb vref_f n1 n1r ncg ibias sense vcasn clr clrb ldo_stage1
xstage2  vin 0 n1 n1r gate ncb ibias sense vcasn pbias yd wl clrb ldo_stage2
xpass    vin_p gate vout_p sense 0 gh wl ldo_pass
rw_vin   vin vin_p 0.7
rw_vout  vout_p vout 1.2
* compensation, as in ldo_ea, so that the start-up behind the operating point
* is the regulator's own
xcc1     vout ncg cap_cmim w=36.5e-6 l=36.5e-6 m=1
xcc2     vout yd cap_cmim w=49.0e-6 l=49.0e-6 m=1
xdivider vout vfb vin 0 vddd trim4 trim3 trim2 trim1 trim0 ldo_divider

* load sink
bload vout 0 i = {iload} * tanh(max(v(vout), 0) / 0.1)

* settled state, as in the psrr deck: where the regulator settles after its own
* start-up, from ngspice's transient operating point
.include benches/operating_point.spice
.control
optran 0 0 0 10n 60u 0
op

* Vds less the model's own saturation voltage, in mV. The gate clamp, the gate
* pull-up and the start-up devices are left out, since they are off or meant
* to be out of saturation in regulation: MCL, MCD1, MCD2, MCS, MWL, MWZ, MWS,
* MGU, MSH, MNK, MCH, MD1 to MD4, MDH, MCLR, the gate holder and its release
* (MGH, MGR, MGC, MIP, MIS, MRP, MRN), the discharge MWD and the divider's tree
* and shifters.
let lowest = 10
set worst = none
foreach dev xstage1.xmps xstage1.xmpf xstage1.xmt1 xstage1.xmia xstage1.xmib xstage1.xmla xstage1.xmlb xstage2.xmpa xstage2.xmpb xstage2.xmpu xstage2.xmpd xpass.xms xpass.xmsc xbias.xmb2 xbias.xmb3 xbias.xmsk
  let margin = @n.{$dev}.nsg13_hv_pmos[vds] - @n.{$dev}.nsg13_hv_pmos[vdss]
  let margin_mv = margin*1000
  echo "margin $dev $&margin_mv mV"
  if margin < lowest
    let lowest = margin
    set worst = $dev
  end
end
foreach dev xstage1.xmsf xstage1.xmss xstage1.xmns xstage1.xmka xstage1.xmkb xstage1.xmca xstage1.xmcb xstage2.xmt2 xstage2.xmt2a xstage2.xmdqa xstage2.xmdqb xstage2.xmda xstage2.xmdb xstage2.xmnci xstage2.xmnbi xstage2.xmnco xstage2.xmnbo xbias.xmb0 xbias.xmb1 xbias.xmb4 xbias.xms0
  let margin = @n.{$dev}.nsg13_hv_nmos[vds] - @n.{$dev}.nsg13_hv_nmos[vdss]
  let margin_mv = margin*1000
  echo "margin $dev $&margin_mv mV"
  if margin < lowest
    let lowest = margin
    set worst = $dev
  end
end
echo "lowest margin at $worst"
let lowest_margin_mv = lowest*1000
print lowest_margin_mv
.endc
.end
