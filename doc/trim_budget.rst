.. ----------------------------------------------------------------
.. trim_budget.rst    error budget of the trimmed output
.. ----------------------------------------------------------------

1 Trim budget
=============

The code is found once on the tester, at 27 C and 3.3 V, and then held on
the trim pins over temperature and supply. The compare threshold is 1.2 V
plus half a step, so the search ends within half a step of 1.2 V. The error
left after trim is budgeted in the table below against the 10 mV limit of
the specification.

.. list-table::
   :header-rows: 1

   * - Term
     - Budget
     - Measured on the schematic
   * - search resolution, half the largest step
     - 1.4 mV
     - codes 0, 16 and 31 at 1.1601, 1.2000 and 1.2400 V (divider bench, tt)
   * - load regulation, 0 to 5 mA
     - 3 mV
     - under 0.1 mV nominal; up to 11.6 mV in the mismatch run (pending)
   * - residual settling at the strobe
     - 0.5 mV
     - strobes 10 us after each trial code
   * - drift from 27 C and 3.3 V to the corner
     - 2 mV
     - 0.02 mV at ss_cold, 0.10 mV at ff_hot, nominal dies only
   * - total
     - 6.9 mV
     -

The measured column comes from the trim and divider benches, run by
``make check``. The mismatch run is made at tt
only, so drift of a mismatched die over the corners has not been simulated.
