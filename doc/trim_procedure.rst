.. ----------------------------------------------------------------
.. trim_procedure.rst    production trim of the output voltage
.. ----------------------------------------------------------------

1 Production trim
=================

Each die is trimmed once on the tester, at 27 C with vin at 3.3 V, by the
successive-approximation search of the trim logic. The search sets one bit
a clock, from bit 4 down to bit 0, and the tester answers each trial code
with one compare bit, high when vout is above the threshold. The final code
is then held on the trim pins, and every die is measured with it at no load
and at 5 mA and binned. The figures below come from the trim bench
(``signoff sim signoff/mystic_rail.toml trim --corner tt``, ldo_ea
extracted), the divider and pins benches and the model bench, unless
another run is named.

1.1 Conditions during the search
--------------------------------

The die is powered and loaded as in the table below while the search runs.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - input vin
     - 3.3 V
   * - logic supply vddd
     - 1.2 V
   * - temperature
     - 27 C
   * - reference vref
     - 0.6 V through 10 kohm
   * - bias current ibias
     - 2 uA sunk into the macro
   * - load
     - none beyond the divider, 100 pF on vout
   * - trim clock
     - 100 kHz, one strobe every 10 us

1.2 Pin states from power-up
----------------------------

The trim pins carry no code until the trim logic drives them, and the table
below gives what the output does meanwhile. Every state lies inside the
ladder's range of 1.1601 to 1.2400 V (divider bench, tt), because the tree
always selects one tap.

.. list-table::
   :header-rows: 1

   * - Interval
     - vddd
     - Trim pins
     - Output
   * - vin ramping, below the start-up detector's release (1.5 to 2.2 V)
     - any
     - any
     - held near vss by the gate holder on a fast ramp; on a slow ramp with
       no load it follows vin up to about the release level
   * - vin up, vddd absent
     - 0
     - at vss
     - the code of the level shifters' power-up state, 1.2000 V at tt (code 16, before_code bench)
   * - vddd up, rst_n low
     - 1.2 V
     - code 16, the reset value
     - 1.2000 V at the nominal die
   * - search running
     - 1.2 V
     - the trial code
     - steps of up to 40 mV, settled at each strobe
   * - done
     - 1.2 V
     - the final code, held
     - within half a step of 1.2 V at 27 C and 3.3 V

1.3 Tester steps
----------------

1. Ramp vin to 3.3 V with vref, ibias and vddd present, and hold rst_n low.
   The output is within 0.20 mV of its final value 50 us after the ramp
   starts (start-up bench, tt), so the first strobe must come no earlier
   than 75 us after power-up.
2. Release rst_n (the reset is asynchronous), then assert start for one
   clock. The search starts from code 16 with bit 4 on trial.
3. Wait 10 us after each trial code before the strobe. A code step of bit 4
   moves vout by 40 mV, and the trim bench's code held after five strobes at
   75, 85, 95, 105 and 115 us gives 0.06 mV of error at tt, so the output has
   settled to well within a step at each strobe.
4. Before each strobe, measure vout and drive cmp high when vout is above
   the threshold of section 1.4.
5. After the fifth strobe, done is asserted and code[4:0] holds the result.
   Record the code, and store it in the chip's non-volatile memory.
6. With the code held, measure vout at no load and again 20 us after
   switching a 5 mA load on, and bin the die as in section 1.6.

The compare bit is sampled on the rising edge of the trim clock, and the
code changes on the same edge. The trim logic's flow constrains cmp, start
and rst_n to arrive up to half a period after an edge and to change right at
an edge (setup slack 498.19 ns and hold slack 0.096 ns at a 1 MHz clock,
stock OpenROAD flow). At 100 kHz the tester should drive cmp on the falling
edge, which gives 5 us of setup and 5 us of hold at the rising edge.

1.4 Compare threshold and accuracy
----------------------------------

The threshold is 1.2 V plus half a step, 1.20125 V, so that the search ends
within half a step of 1.2 V. Codes 0, 16 and 31 give 1.1601, 1.2000 and
1.2400 V (divider bench, tt), a mean step of 2.58 mV, and the plan's ladder
law gives 2.42 mV at code 0 and 2.75 mV at code 31. The compare, including
its offset and the drop on the vout probe, must be accurate to 0.5 mV,
about a fifth of the smallest step, so that a wrong decision can only occur
on the code next to the ideal one. vout must be sensed at the macro's pin
with no load current in the probe.

1.5 Code retention and end codes
--------------------------------

The trim logic keeps the code in its registers until rst_n is asserted or
start is given again, and drives it onto the trim pins at vddd. A pin draws
under 10 nA at either level and holds about 7 fF (pins bench, rows
trim_pin_current and trim_pin_capacitance), and it switches between 0.50 and
0.59 of vddd at tt, so any CMOS driver that swings to vss and vddd holds
the code. At ss_cold its rising level is 0.74 of vddd, above the 0.7 of the
pins rows (listed in signoff/pending), so a driver must pull the pins fully
to vddd there. The code held
through 1 kohm gives the same output as the code driven during the search
(trim bench, 0.06 mV at tt, at most 0.11 mV at ff_hot, 0 and 5 mA). Before
the logic is reset or the chip is powered down, the code must be stored in
the chip's own non-volatile memory and driven onto the pins again at every
power-up. The macro itself stores no code.

A search that ends at code 0 or code 31 may have met the end of the trim
range (-39.9 to +40.0 mV about 1.2 V, divider bench) rather than the
threshold. Such a die is measured and binned as any other; it passes only if
both readings of step 6 lie within the test limit. Among the model's 500
dies at each corner none ends at either code (model bench, codes_at_end), so
an end code points to a die outside the population, for instance a defect,
and the die should be logged for failure analysis.

1.6 Binning and expected yield
------------------------------

Every die is measured with its code held at no load and at 5 mA, and
passes when both readings lie within 1.2 V plus or minus 8 mV. The guard
band of 2 mV against the 10 mV limit of the specification covers the
tester's accuracy (0.5 mV, section 1.4) and the drift of a trimmed die from
27 C and 3.3 V to the ends of the temperature and supply range. The model's
500 dies at each corner, each searched at 27 C and 3.3 V and held, drift by
at most the figures in the table below (model bench, drift_worst, no load),
so the trimmed output stays within 10 mV over the whole range when the
tester reads it within 8 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Drift of the held code, worst of 500 dies
     - Trim yield within 10 mV at the corner, 500 dies
   * - tt
     - 0 (the tester's condition)
     - 100 % (99.3 to 100 %)
   * - ss_cold
     - 0.15 mV
     - 100 % (99.3 to 100 %)
   * - ss_hot
     - 0.13 mV
     - 100 % (99.3 to 100 %)
   * - ff_hot
     - 0.23 mV
     - 100 % (99.3 to 100 %)

The figures come from the model bench of the CI run on the sources of
commit 9e3a12b (``make check``), ldo_ea extracted. The intervals are Clopper-Pearson intervals at 95 %
confidence. The drift stays under a tenth of the guard band at every
corner, and at tt every one of the 500 dies lies within the 8 mV test
limit, so the expected test yield is 100 % with a lower bound of 99.3 %.
The 200 dies of the transistor mismatch run at the operating point (trim
budget, section 1.1) agree: none lies outside 1.86 mV, so none would fail
the 8 mV bin (98.2 to 100 %).

1.7 Test time
-------------

The macro's part of the test time per die is its own settling: 75 us from
power-up to the first strobe, five strobes 10 us apart, and about 20 us to
settle after the 5 mA load is switched for the second reading (load step
bench, 0.52 mV from final after 10 us at worst), some 150 us in all. The
two DC readings of step 6 and the writing of the code into non-volatile
memory take longer on most testers and set the test time.
