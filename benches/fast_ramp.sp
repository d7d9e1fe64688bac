* mystic_rail fast_ramp: input ramps faster than the start-up row's 10 us
.include benches/blocks.spice
.include benches/environment.spice
.param vin_own=1
.param t_ramp=1u v_end=3.3 r_load=1e9

* device under test
xdut vin 0 vout vref ibias trim4 trim3 trim2 trim1 trim0 vddd mystic_rail

* input ramp from a discharged state; reference, bias and trim pins present
* from the start, as in the start-up deck
vvin vin 0 pwl(0 0 {t_ramp} {v_end})

* no load, or 240 ohm (5 mA at 1.2 V)
rload vout 0 {r_load}

* Each ramp time runs to 3.3 V and to 3.6 V, at no load and at 240 ohm; the
* figure is the highest output over all twelve runs.
.control
save v(vout)
let highest = 0
foreach vend 3.3 3.6
  foreach rl 1e9 240
    foreach tr 1u 2u 5u
      alterparam v_end = $vend
      alterparam r_load = $rl
      alterparam t_ramp = $tr
      reset
      tran 10n 40u uic
      meas tran peak max v(vout) from=0 to=40u
      meas tran v_end_run find v(vout) at=40u
      echo "ramp $tr to $vend V, load $rl ohm: peak $&peak V, at 40 us $&v_end_run V"
      if peak > highest
        let highest = peak
      end
      destroy all
    end
  end
end
let ramp_peak_v = highest
print ramp_peak_v
.endc
.end
