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
     - codes 0, 16 and 31 at 1.1604, 1.2003 and 1.2403 V (divider bench, tt)
   * - load regulation, 0 to 5 mA, nominal die
     - 3 mV
     - 0.34 mV at tt, 0.65 mV at ff_hot (trim bench, larger of the two
       plateaus)
   * - load-dependent offset, 0 to 5 mA, mismatched die
     - none
     - 19.0 mV worst after the search in the mismatch run, 9 of 16 dies
       outside 10 mV; the model's dies carry 6.2 mV sigma of offset at no
       load and 2.3 mV at 5 mA (model bench, tt)
   * - residual settling at the strobe
     - 0.5 mV
     - strobes 10 us after each trial code
   * - drift from 27 C and 3.3 V to the corner
     - 2 mV
     - under 0.7 mV at every corner, nominal dies only
   * - total without the load-dependent offset
     - 6.9 mV
     -

The measured column comes from ``signoff run signoff/mystic_rail.toml``
with ldo_ea extracted. The load-dependent offset was not in the budget. It
is the mismatch of the stage 1 mirror and folding sinks seen through a gm1
that rises with load (failure notes, section 1.11), and it is what makes the
mismatch row miss. It fell from 63.9 mV worst (7 of 16 outside) once the
gate clamp and the return of Cc2 into yd were built. The count of dies
outside depends on the set of draws, which moves whenever an instance is
added ahead of stage 1 in the netlist. Two sets of 16 dies read 9 and 8
outside on the present circuit and 2 and 6 on the previous one (failure
notes, section 1.16). The mismatch run is
made at tt only, so drift of a mismatched die over the corners has not been
simulated.
