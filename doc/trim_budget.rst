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
     - Measured
   * - search resolution, half the largest step
     - 1.4 mV
     - codes 0, 16 and 31 at 1.1601, 1.2000 and 1.2400 V (divider bench, tt)
   * - load regulation, 0 to 5 mA, nominal die
     - 1 mV
     - 0.06 mV at tt, 0.13 mV at ff_hot (trim bench, larger of the two
       plateaus)
   * - offset change between 0 and 5 mA under mismatch, 3 sigma at vout
     - 4 mV
     - 0.8 mV at tt and 1.0 mV at ss_cold by hand (offset budget,
       section 1.2)
   * - residual settling at the strobe
     - 0.5 mV
     - strobes 10 us after each trial code
   * - drift from 27 C and 3.3 V to the corner
     - 2 mV
     - under 0.2 mV at every corner, nominal dies only
   * - total
     - 6.9 mV
     -

The measured column comes from ``signoff run signoff/mystic_rail.toml``
with ldo_ea extracted. The load-dependent offset, which made the mismatch
row miss on the previous first stage (19.0 mV worst, 9 of 16 dies outside
10 mV), is now held under the budget by the summed bias of stage 1 (offset
budget, section 1.2). The mismatch runs below are all at tt; drift of a
mismatched die over the corners has not been simulated.

.. list-table::
   :header-rows: 1

   * - Run
     - Dies
     - Worst after trim
     - Outside 10 mV
     - Before trim
     - Codes
   * - lock's set, ``signoff run`` (extracted)
     - 16
     - 1.51 mV
     - 0
     - up to 12.3 mV
     - 11 to 18
   * - second set, ``make mismatch-second``, seed 7 (extracted)
     - 16
     - 1.46 mV
     - 0
     - up to 16.6 mV, 3.8 mV sigma
     - 14 to 22
   * - lock's set, stage schematics, while sizing (scratch run)
     - 16
     - 1.60 mV
     - 0
     - 3.2 mV sigma
     - 13 to 18
   * - seed 7, stage schematics, while sizing (scratch run)
     - 16
     - 1.71 mV
     - 0
     -
     -

The two scratch runs were made with a 150/2.5 um stage 1 mirror and Cc2 of
2.6 pF, before the sizes of the failure notes, section 1.23. The model's
500 dies give 100 % within 10 mV at every corner, with 1.89 mV sigma of
offset at vfb at no load (model bench, tt); the model's dies are a Gaussian
fitted to 12 seeds, which signoff/pending lists.
