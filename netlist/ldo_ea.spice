* ----------------------------------------------------------------
* ldo_ea.spice    error amplifier with nested Miller compensation
* ----------------------------------------------------------------

.subckt ldo_ea vin vss vfb vref_f vout gate nbias nadapt pbias padapt vcasn

* stages
xstage1 vin vss vfb vref_f n1 n1r ncg pbias padapt nbias nadapt vcasn ldo_stage1
xstage2 vin vss n1 n1r gate ncb nbias nadapt vcasn ldo_stage2

* compensation
* Cc1 0.5 pF returns through the common-gate source ncg (outer loop)
xcc1 vout ncg cap_cmim w=18.26e-6 l=18.26e-6 m=1
* Cc2 0.6 pF enters the ncb diode, mirrored twice to the gate (inner loop)
xcc2 vout ncb cap_cmim w=20.0e-6 l=20.0e-6 m=1

* wire estimates, Cc returns about 150 um each
cw_ncg ncg vss 15f
cw_ncb ncb vss 15f

.ends ldo_ea
