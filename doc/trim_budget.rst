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
       section 1.2); the trimmed sigma grows from 0.77 to 0.84 mV between
       the two loads in the 200-die run (section 1.1)
   * - residual settling at the strobe
     - 0.5 mV
     - strobes 10 us after each trial code
   * - drift from 27 C and 3.3 V to the corner
     - 2 mV
     - under 0.2 mV at every corner for nominal dies; 0.23 mV worst of the
       model's 500 mismatched dies, at ff_hot, no load (model bench)
   * - total
     - 6.9 mV
     -

The measured column comes from ``signoff run signoff/mystic_rail.toml``
with ldo_ea extracted, and the model's figures from the CI run on the
sources of commit 9e3a12b. The load-dependent offset, which made the mismatch
row miss on the previous first stage (19.0 mV worst, 9 of 16 dies outside
10 mV), is now held under the budget by the summed bias of stage 1 (offset
budget, section 1.2).

1.1 Transistor mismatch runs
----------------------------

The runs below use the kit's mismatch sections with fixed seeds, ldo_ea
extracted. The lock's set and the second set run the trim bench with the
search acting. The 200 dies run the trim_point bench of
``signoff/mismatch/mystic_rail.toml`` (``make mismatch-dies``): each die's
operating point at no load and at 5 mA, with code 16 on the pins, gives its
string from the 32 taps and its offset from vfb, and the post script finds
the code that the search ends on and the output at that code. Its sample 1
reads code 15, 3.61 mV before trim and 1.11 mV after, against code 15,
3.65 and 1.16 mV in the trim bench's sample 1 of the lock's set, whose
untrimmed figure is averaged from 50 to 60 us of the start-up. All are at
tt, where the search runs.

.. list-table::
   :header-rows: 1

   * - Run
     - Dies
     - Worst after trim
     - Outside 10 mV
     - Sigma before trim
     - Codes
   * - lock's set, ``signoff run`` (extracted)
     - 16
     - 1.84 mV
     - 0
     - 4.87 mV (rms of the 16 magnitudes)
     - 13 to 20
   * - 200 dies at the operating point, ``make mismatch-dies`` (extracted)
     - 200
     - 1.86 mV
     - 0 (yield 98.2 to 100 %)
     - 4.71 mV
     - 12 to 20, 1.81 sigma
   * - second set, ``make mismatch-second``, seed 7 (extracted, circuit before the gate holder)
     - 16
     - 1.46 mV
     - 0
     - 3.8 mV
     - 14 to 22

The 200-die run ends in SIGNOFF FAIL, as a configuration run by hand does
here: its lock check fails because it includes no locked limits, and the
project's pending list names a row (headroom) that this configuration does
not have. Its rows read 1.857 mV worst over 200 dies, a sigma of 4.706 mV at
code 16 before trim, and 0.771 and 0.844 mV after trim at no load and at
5 mA. The yield interval is the Clopper-Pearson interval at 95 % of 200 of
200 dies.

1.2 The model's dies against the transistors
--------------------------------------------

The model bench draws 500 dies at each corner from the kit's law: every MOS
of bias, error amplifier and pass device gets a threshold shift of
7 mV (NMOS) or 4.5 mV (PMOS) and a current factor of 0.5 % or 0.4 %,
each over the root of its area in um2, and every rhigh segment of the
divider a relative change with the sheet, width and length terms of the
kit's resistor model (5 %/sqrt(W L), 0.01 um/(W sqrt(L)) and
0.01 um/(L sqrt(W)), W and L in um; 1.21 % for a ladder unit). These scale
factors were checked against the kit's compiled resistor model on four
sizes, a scratch run that forced one standard deviation of each term. The
divider's switches and level shifters carry no DC current and get no draw.
Each MOS draw acts through its own sensitivity dvout/di, simulated at the
corner at no load and at 5 mA and at 27 C and 3.3 V. The extracted ldo_ea
has 156 such devices on 66 distinct branches. Each die is searched at
27 C and 3.3 V, and its code held at the corner.

The table below sets the model beside the transistor runs at tt, from the
model bench of the CI run on the sources of commit 9e3a12b and the 200-die
run above.

.. list-table::
   :header-rows: 1

   * - Figure
     - Model, 500 dies
     - Transistors, 200 dies
     - Difference
   * - sigma before trim, code 16 (mV)
     - 4.73
     - 4.71
     - +0.5 %
   * - sigma after trim, no load (mV)
     - 0.73
     - 0.77
     - -5 %
   * - sigma after trim, 5 mA (mV)
     - 0.77
     - 0.84
     - -9 %
   * - rms of the larger error of the two loads (mV)
     - 0.85
     - 0.92
     - -8 %
   * - worst after trim (mV)
     - 1.84
     - 1.86
     -
   * - code spread, one sigma (codes)
     - 1.84
     - 1.81
     - +2 %
   * - yield within 10 mV
     - 100 % (99.3 to 100 %)
     - 100 % (98.2 to 100 %)
     -

Every difference lies well inside 30 %, so the linear sensitivities carry the
kit's law as the transistors do. The trimmed sigma reads a little low in the
model, which takes each sensitivity at code 16 and neglects how the
offset of a die moves between codes. The figures of every corner are in
the datasheet, section 5.
