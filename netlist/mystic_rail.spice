* ----------------------------------------------------------------
* mystic_rail.spice    capacitor-less 1.2 V LDO macro, top level
* ----------------------------------------------------------------

.subckt mystic_rail vin vss vout vref ibias trim4 trim3 trim2 trim1 trim0 vddd

xbias vin vss ibias vref vref_f sense pbias vcasn clr ldo_bias
xea vin vss vfb vref_f vout gate ibias sense pbias vcasn clr ldo_ea
xpass vin gate vout sense ldo_pass
xdivider vout vfb vin vss vddd trim4 trim3 trim2 trim1 trim0 ldo_divider

* wire estimates
* vout runs about 400 um from the pass device to the divider and pin
cw_vout vout vss 80f
cw_vref_f vref_f vss 10f
* gate lead from ldo_ea to the pass device, about 300 um
cw_gate gate vss 50f

.ends mystic_rail
