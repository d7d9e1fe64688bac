* mystic_rail trim: search at 27 C and 3.3 V, code held, output at the corner
.include benches/blocks.spice
.include benches/environment.spice
.param vthr = {1.2 + 1.25m}
.param vin_offset = {3.3 - vdd}
.param tload = 1
.param rdrv = 1k
.param trim_code = 0
.param trim_r = 1e12

* device under test
xdut vin 0 vout vref ibias trim4 trim3 trim2 trim1 trim0 vddd mystic_rail

* The search runs at 3.3 V and 27 C, as on the tester; the held code is then
* measured at the corner's own supply and temperature. The environment's trim
* pins hold the code, and stay open (trim_r) while the search drives the pins.

* load sink, 0 then 5 mA from tload
il vout 0 pwl(0 0 {tload} 0 {tload + 1u} 5m)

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
rtrim4 drv4 trim4 {rdrv}
rtrim3 drv3 trim3 {rdrv}
rtrim2 drv2 trim2 {rdrv}
rtrim1 drv1 trim1 {rdrv}
rtrim0 drv0 trim0 {rdrv}

* corner temperature, read back before the search changes it
btemp  tsense 0 v = temper
rtemp  tsense 0 1meg

.model tester_compare adc_bridge in_low=0 in_high=0 rise_delay=10n fall_delay=10n
.model to_logic       adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=100p fall_delay=100p
.model trim_logic     d_cosim    simulation="$ROOT/build/trim_cosim.so" delay=500p
.model to_pins        dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+                     input_load=1f t_rise=2n t_fall=2n

* The operating point is where the regulator settles after its own start-up
* (optran below): the Newton search from a node set on vout alone missed the
* point once the gate holder was added. Every transient run below takes its
* operating point the same way.
.include benches/operating_point.spice
.control

* The corner's temperature is read from an operating point that Newton's
* method may find from zero, whatever state it lands in, since temper does
* not depend on it; the transient operating point is the last resort. A run
* from zero with uic stopped at ss_hot with 'timestep too small'.
optran 1 1 1 10n 60u 0
op
let corner_temp = v(tsense)
set corner_temp = "$&corner_temp"
optran 0 0 0 10n 60u 0

* search on the tester
option temp = 27
tran 20n 120u
meas tran v_untrimmed avg v(vout) from=50u to=60u
meas tran b4 find v(trim4) at=119u
meas tran b3 find v(trim3) at=119u
meas tran b2 find v(trim2) at=119u
meas tran b1 find v(trim1) at=119u
meas tran b0 find v(trim0) at=119u
let bit4 = b4 gt 0.5
let bit3 = b3 gt 0.5
let bit2 = b2 gt 0.5
let bit1 = b1 gt 0.5
let bit0 = b0 gt 0.5
let code = 16*bit4 + 8*bit3 + 4*bit2 + 2*bit1 + bit0
let untrimmed_error_mv = abs(v_untrimmed - 1.2)*1000
set code = "$&code"
print code untrimmed_error_mv

* code held on the pins, at the corner, 0 and 5 mA
alterparam trim_code = $code
alterparam rdrv = 1e12
alterparam trim_r = 1k
alterparam vin_offset = 0
alterparam tload = 70u
reset
option temp = $corner_temp
tran 20n 100u
meas tran v_idle avg v(vout) from=60u to=70u
meas tran v_full avg v(vout) from=90u to=100u
let vout_error_mv = max(abs(v_idle - 1.2), abs(v_full - 1.2))*1000
print vout_error_mv
.endc
.end
