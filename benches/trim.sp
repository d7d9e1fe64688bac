* mystic_rail trim: successive-approximation search acting on the transistor regulator
.include netlist/ldo_ea.spice
.include netlist/mystic_rail.spice
.param vthr = {1.2 + 1.25m}

* device under test
xdut vin 0 vout vref ibias trim4 trim3 trim2 trim1 trim0 vddd mystic_rail

* supplies and reference, each through a source impedance
vvin vin 0 {vdd}
vlogic vddd 0 {vddd}
vref_src vref_s 0 0.6
rref vref_s vref 10k
vbias_sup bsup 0 {vdd}
iib bsup ibias 2u
rib bsup ibias 20meg

* load: 100 pF of MIM, sink 0 then 5 mA from 140 us
xcl1 vout 0 cap_cmim w=129e-6 l=129e-6 m=1
xcl2 vout 0 cap_cmim w=129e-6 l=129e-6 m=1
xcl3 vout 0 cap_cmim w=129e-6 l=129e-6 m=1
xcl4 vout 0 cap_cmim w=129e-6 l=129e-6 m=1
il vout 0 pwl(0 0 140u 0 141u 5m)

* tester: clock, reset, start and the compare at 1.2 V plus half a step
* Verilator sees no edge on a reset that is low from time zero, so reset is
* released high for 100 ns first. Strobes are the rising clock edges at 75,
* 85, 95, 105 and 115 us, 10 us after each trial code is applied.
vclk   clk_src   0 pulse(0 {vddd} 5u 20n 20n 4.98u 10u)
vrst   rst_src   0 pwl(0 {vddd} 100n {vddd} 120n 0 2u 0 2.02u {vddd})
vstart start_src 0 pwl(0 0 60u 0 60.02u {vddd} 70u {vddd} 70.02u 0)
rclk   clk_src   clk   1k
rrst   rst_src   rst_n 1k
rstart start_src start 1k
cclk   clk   0 20f
crst   rst_n 0 20f
cstart start 0 20f
vthr   vthr 0 {vthr}
acmp   [%vd(vout vthr)] [d_cmp] tester_compare

* trim search, driving the pins at vddd through 1 kohm
ain    [clk rst_n start] [d_clk d_rst_n d_start] to_logic
asrch  [d_clk d_rst_n d_start d_cmp] [d_done d_code4 d_code3 d_code2 d_code1 d_code0] trim_logic
aout   [d_code4 d_code3 d_code2 d_code1 d_code0] [drv4 drv3 drv2 drv1 drv0] to_pins
rtrim4 drv4 trim4 1k
rtrim3 drv3 trim3 1k
rtrim2 drv2 trim2 1k
rtrim1 drv1 trim1 1k
rtrim0 drv0 trim0 1k

.model tester_compare adc_bridge in_low=0 in_high=0 rise_delay=10n fall_delay=10n
.model to_logic       adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=100p fall_delay=100p
.model trim_logic     d_cosim    simulation="$ROOT/build/trim_cosim.so" delay=500p
.model to_pins        dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+                     input_load=1f t_rise=2n t_fall=2n

.nodeset v(vout)=1.2
.control
tran 20n 170u
meas tran v_untrimmed avg v(vout) from=50u to=60u
meas tran v_idle avg v(vout) from=130u to=140u
meas tran v_full avg v(vout) from=160u to=170u
meas tran b4 find v(trim4) at=169u
meas tran b3 find v(trim3) at=169u
meas tran b2 find v(trim2) at=169u
meas tran b1 find v(trim1) at=169u
meas tran b0 find v(trim0) at=169u
let half = 0.5
let code = 16*(b4 gt half) + 8*(b3 gt half) + 4*(b2 gt half) + 2*(b1 gt half) + (b0 gt half)
let untrimmed_error_mv = abs(v_untrimmed - 1.2)*1000
let vout_error_mv = max(abs(v_idle - 1.2), abs(v_full - 1.2))*1000
print code untrimmed_error_mv vout_error_mv
.endc
.end
