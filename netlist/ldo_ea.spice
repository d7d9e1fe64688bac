* ----------------------------------------------------------------
* ldo_ea.spice    error amplifier with nested Miller compensation
* ----------------------------------------------------------------

.subckt ldo_ea vin vss vfb vref_f vout gate nbias nadapt pbias vcasn clr clrb wl

* stages
xstage1 vin vss vfb vref_f n1 n1r ncg nbias nadapt vcasn clr clrb ldo_stage1
xstage2 vin vss n1 n1r gate ncb nbias nadapt vcasn pbias yd wl clrb ldo_stage2

* compensation
* Cc1 2.0 pF returns through the common-gate source ncg (outer loop). With
* gm1 near 3.5 uS at no load it puts the main loop's crossover, beta gm1/Cc1,
* near 140 kHz, below the gate pole and the inner crossover
xcc1 vout ncg cap_cmim w=36.5e-6 l=36.5e-6 m=1
* Cc2 3.6 pF enters yd, the source of the output cascode of the pull-down
* (inner loop). yd is referenced to vss, so supply ripple stays out of the
* inner loop. With no mirror gain Cc2 takes the place of B Cc2 = 1.2 pF, and
* 3.6 pF keeps the extracted supply rejection above 0 dB at ff_hot
xcc2 vout yd cap_cmim w=49.0e-6 l=49.0e-6 m=1

.ends ldo_ea
