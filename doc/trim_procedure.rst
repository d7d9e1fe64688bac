.. ----------------------------------------------------------------
.. trim_procedure.rst    production trim of the output voltage
.. ----------------------------------------------------------------

1 Production trim
=================

Each die is trimmed once on the tester, at 27 C with vin at 3.3 V, by the
successive-approximation search of the trim logic. The search sets one bit
a clock, from bit 4 down to bit 0, and the tester answers each trial code
with one compare bit, high when vout is above the threshold. The final code
is held on the trim pins and is then valid over the whole supply and
temperature range. The figures below come from the trim bench
(``signoff sim signoff/mystic_rail.toml trim --corner tt``, ldo_ea
extracted) and from the divider bench, unless another run is named.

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
     - 100 kHz (one strobe every 10 us)

1.2 Tester steps
----------------

1. Ramp vin to 3.3 V with vref, ibias and vddd present. The output is within
   0.20 mV of its final value 50 us after the ramp starts (start-up bench,
   tt), so the first strobe must come no earlier than 75 us after power-up.
2. Pulse rst_n low (the reset is asynchronous), then assert start for one
   clock. The search starts from code 16 with bit 4 on trial.
3. Wait 10 us after each trial code before the strobe. The trim bench
   strobes at 75, 85, 95, 105 and 115 us, and its code held afterwards
   gives 0.06 mV of error at tt, so the output has settled well within a
   step at the strobe.
4. At each strobe, compare vout with the threshold and drive cmp high when
   vout is above it.
5. After the fifth strobe, done is asserted and code[4:0] holds the result.
   Read the code and check vout against the limits of section 1.4.

1.3 Compare threshold and accuracy
----------------------------------

The threshold is 1.2 V plus half a step, 1.20125 V, so that the search ends
within half a step of 1.2 V. Codes 0, 16 and 31 give 1.1601, 1.2000 and
1.2400 V (divider bench, tt), a mean step of 2.58 mV, and the plan's
ladder law gives 2.42 mV at code 0 and 2.75 mV at code 31. The compare,
including its offset and the drop on the vout probe, must be accurate to
0.5 mV, about a fifth of the smallest step, so that a wrong decision can
only occur on the code next to the ideal one. vout must be sensed at the
macro's pin with no load current in the probe.

1.4 Code retention and end codes
--------------------------------

The trim logic keeps the code in its registers until rst_n is asserted or
start is given again, and drives it onto the trim pins at vddd. The pins
draw no DC current, so the code held through 1 kohm gives the same output as
the code driven during the search (trim bench, 0.06 mV at tt, at most
0.13 mV at ff_hot, 0 and 5 mA). Before the logic is reset or the chip is
powered down, the code must be stored in the chip's own non-volatile
memory and driven onto the pins again at every power-up. The macro itself
stores no code.

A die whose search ends at code 0 or code 31 may lie outside the trim range
(-39.9 to +40.0 mV about 1.2 V, divider bench). The tester then measures
vout with the end code held, at no load and at 5 mA. The die passes if both
readings lie within 5 mV of 1.2 V, which keeps half of the 10 mV limit for
drift over temperature and supply, and is rejected otherwise. A die that
ends at any other code needs only the check of step 5.
