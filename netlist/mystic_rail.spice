* ----------------------------------------------------------------
* mystic_rail.spice    capacitor-less 1.2 V LDO macro, top level
* ----------------------------------------------------------------

.subckt mystic_rail vin vss vout vref ibias trim4 trim3 trim2 trim1 trim0 vddd

xbias vin vss ibias vref vref_f sense pbias vcasn clr gh clrb ldo_bias
xea vin vss vfb vref_f vout gate ibias sense pbias vcasn clr clrb wl ldo_ea
xpass vin_p gate vout_p sense vss gh wl ldo_pass
xdivider vout vfb vin vss vddd trim4 trim3 trim2 trim1 trim0 ldo_divider

* wire estimates
* The load current flows from the vin pin through the pass device to the vout
* pin, so that path carries resistance as well as capacitance. Sheet values
* are the kit's high-end extraction figures: TopMetal1 21 mohm/sq.
* vin: about 200 um of TopMetal1, 10 um wide, to the source comb of MP,
* 20 squares (0.42 ohm) plus about 0.3 ohm of vias and comb
rw_vin vin vin_p 0.7
* vout: about 400 um of TopMetal1, 10 um wide, from the drain comb of MP to
* the pin, 40 squares (0.84 ohm) plus about 0.35 ohm of vias and comb; 6 mV
* at 5 mA. The divider and the compensation capacitors take vout at the pin,
* where the load takes it, so the drop is inside the loop.
rw_vout vout_p vout 1.2
cw_vout_p vout_p vss 40f
cw_vout vout vss 40f
cw_vref_f vref_f vss 10f
* gate lead from ldo_ea to the pass device, about 300 um
cw_gate gate vss 50f

.ends mystic_rail
