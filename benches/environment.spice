* ------------------------------------------------------------------------------
* environment.spice    supplies, reference, bias, trim pins and load
* ------------------------------------------------------------------------------

* ---------------------------------------------------------------- settings
* A deck changes these with .param lines placed after its .include, since the
* last definition of a parameter is the one that ngspice keeps.
.param vin_own    = 0
.param vin_offset = 0
.param vin_ac     = 0
.param vddd_own   = 0
.param vref_ac    = 0
.param vref_own   = 0
.param trim_code  = 16
.param trim_r     = 1k

* ---------------------------------------------------------------- supplies
* A deck that shapes vin or vddd in time sets vin_own or vddd_own and writes
* its own vvin or vlogic.
.if (vin_own == 0)
vvin      vin     0       dc {vdd + vin_offset} ac {vin_ac}
.endif
.if (vddd_own == 0)
vlogic    vddd    0       {vddd}
.endif

* ---------------------------------------------------------------- reference and bias
* A deck that shapes the reference sets vref_own and writes its own vref_src.
.if (vref_own == 0)
vref_src  vref_s  0       dc 0.6 ac {vref_ac}
.endif
rref      vref_s  vref    10k
vbias_sup bsup    0       {vdd}
iib       bsup    ibias   2u
rib       bsup    ibias   20meg

* ---------------------------------------------------------------- trim pins
* Each pin follows vddd or ground through trim_r, as the bits of trim_code say.
epin4     pin4    0       vddd 0  {floor(trim_code / 16) - 2 * floor(trim_code / 32)}
epin3     pin3    0       vddd 0  {floor(trim_code / 8) - 2 * floor(trim_code / 16)}
epin2     pin2    0       vddd 0  {floor(trim_code / 4) - 2 * floor(trim_code / 8)}
epin1     pin1    0       vddd 0  {floor(trim_code / 2) - 2 * floor(trim_code / 4)}
epin0     pin0    0       vddd 0  {trim_code - 2 * floor(trim_code / 2)}
rpin4     pin4    trim4   {trim_r}
rpin3     pin3    trim3   {trim_r}
rpin2     pin2    trim2   {trim_r}
rpin1     pin1    trim1   {trim_r}
rpin0     pin0    trim0   {trim_r}

* ---------------------------------------------------------------- load
* 100 pF of MIM
xcl1      vout    0       cap_cmim w=129e-6 l=129e-6 m=1
xcl2      vout    0       cap_cmim w=129e-6 l=129e-6 m=1
xcl3      vout    0       cap_cmim w=129e-6 l=129e-6 m=1
xcl4      vout    0       cap_cmim w=129e-6 l=129e-6 m=1
