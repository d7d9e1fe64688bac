* ----------------------------------------------------------------
* ldo_ea.spice    error amplifier with nested Miller compensation
* ----------------------------------------------------------------

.subckt ldo_ea vin vss vfb vref_f vout gate nbias nadapt pbias padapt vcasn

* stages
xstage1 vin vss vfb vref_f n1 n1r ncg pbias padapt nbias nadapt vcasn vout ldo_stage1
xstage2 vin vss n1 n1r gate ncb nbias nadapt vcasn pbias ldo_stage2

* compensation
* Cc1 1.5 pF returns through the common-gate source ncg (outer loop); with
* gm1 near 2 uS it puts the lower zero near 100 kHz at no load
xcc1 vout ncg cap_cmim w=31.6e-6 l=31.6e-6 m=1
* Cc2 0.15 pF enters the ncb diode, mirrored eightfold to the gate (inner
* loop); B Cc2 of 1.2 pF sets the no-load crossover near 0.5 MHz
xcc2 vout ncb cap_cmim w=10e-6 l=10e-6 m=1

.ends ldo_ea
