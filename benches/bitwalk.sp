bitwalk: port order of the co-simulated trim search
* ============================================================================
* bitwalk.sp - one-hot walk of the trim code through d_cosim
* ============================================================================

.param vddd = 1.2
.csparam vddd = {vddd}

* ------------------------------------------------------------------ stimulus
* Verilator sees no negedge on a reset that is low from time zero, so the
* first reset only acts at the 0.5 us clock edge. The second reset falls
* between edges and is read before the next one.
vclk   clk   0 pulse(0 {vddd} 0.5u 5n 5n 495n 1u)
vrst   rst_n 0 pwl(0 0  1.2u 0  1.205u {vddd}  10.2u {vddd}  10.205u 0)
vstart start 0 pwl(0 0  2u 0  2.005u {vddd}  3u {vddd}  3.005u 0)
vcmp   cmp   0 {vddd}

* ------------------------------------------------------------------ logic
* Vector nodes are listed most significant bit first.
ain    [clk rst_n start cmp] [d_clk d_rst_n d_start d_cmp] to_logic
asrch  [d_clk d_rst_n d_start d_cmp] [d_done d_code4 d_code3 d_code2 d_code1 d_code0] trim_logic
aout   [d_done d_code4 d_code3 d_code2 d_code1 d_code0] [done code4 code3 code2 code1 code0] to_pins

.model to_logic   adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=100p fall_delay=100p
.model trim_logic d_cosim    simulation="build/trim_cosim.so" delay=500p
.model to_pins    dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+                            input_load=1f t_rise=2n t_fall=2n

* ------------------------------------------------------------------ checks
* One read 0.4 us after each edge, expected word done * 32 + code
.control
set num_threads=1
save clk done code4 code3 code2 code1 code0
tran 5n 10.6u

compose when values 1u 2u 2.9u 3.9u 4.9u 5.9u 6.9u 7.9u 9.9u 10.4u
compose want values 16 16 16 8  4  2  1  32 32 16

let failures = 0
let index = 0
while index < length(when)
  let t = when[index]
  let word = want[index]
  let bit = 0
  foreach pin code0 code1 code2 code3 code4 done
    let expect = floor(word / 2^bit) - 2 * floor(word / 2^(bit + 1))
    let level = -1
    meas tran level find v($pin) at=$&t
    if abs(level - expect * vddd) > 0.1 * vddd
      let failures = failures + 1
      echo bitwalk: $pin at $&t s reads $&level V and expects $&expect
    end
    let bit = bit + 1
  end
  let index = index + 1
end

echo bitwalk_failures = $&failures
.endc

.end
