.. ----------------------------------------------------------------
.. design_review.rst    review findings and their coverage
.. ----------------------------------------------------------------

1 Design review
===============

The plan was reviewed before design work by reviewers who had no part in it.
Each finding below is a case that breaks the plan, with its severity, the
change made to the plan or circuit, and the test or run that covers it. A
second set of cases came from a later reading of the plan and the
specification, without simulation. The figures quoted come from the
schematic runs of ``signoff run signoff/mystic_rail.toml``, except the peak
without the clamp in case 1, which comes from a copy of the startup_sequence
deck with the clamp transistor removed, and the divider runs of case 5, which
were scratch decks of the divider schematic and are not kept.

1.1 First review
----------------

The first review produced the following findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - MP of 200 um by 0.45 um needs Vsg 1.53 V at ss_cold, 2.5 V, 5 mA, so a
       stacked-diode pull-down leaves saturation and the gate loses its high
       impedance.
     - serious
     - MP is 400 um by 0.45 um and the pull-down is a wide-swing cascode.
     - psrr bench (``gate_v``, ``pulldown_margin_v``) at every corner: the
       gate sits at 1.22 V with 0.46 V of pull-down margin at ss_cold, 5 mA.
   * - R2
     - The Cc2 current-buffer pole lies under its own Miller loop's crossover
       at 5 mA.
     - serious
     - Adaptive bias from a sense device beside MP; ten sense currents go into
       the stage 2 tail, so the ncb diode follows the load.
     - stability bench at 5 mA (43.2 deg at tt, pending) and the load-step
       rows.
   * - R3
     - At the divider-only load a 3 MHz unity gain is thirty times the output
       pole and the nested pair is undamped.
     - serious
     - The loop is designed at the divider-only load first. Unity gain there
       is 0.80 MHz at tt, with 4 pF on n1 holding the outer Miller crossover
       under the inner one, and the stage 1 tail is adaptive.
     - stability bench at 0 and 50 uA at every corner; start-up and trim
       transients at no load.
   * - R4
     - A break at vfb cannot see the Miller loops and reads a large margin on
       a loop that rings.
     - serious
     - Phase margin comes from a Tian probe in the lead from stage 2 to the
       gate of MP. The vfb reading is printed as a second figure.
     - stability bench; pytest cases of the return-ratio and margin
       extraction; the planted Cc2 fault is not written yet (pending).
   * - R5
     - A PSRR budget from the main loop gain alone misses the nested loops and
       the Cc2 path from vin.
     - serious
     - PSRR is budgeted from a nodal model of the three stages.
     - model_psrr_agreement row; the model is not built yet (pending).
   * - R6
     - The reference filter is 1.53 times slower at ss_cold and leaves 20 mV
       at 50 us.
     - serious
     - Rf 240 kohm with the 10 kohm source of vref, Cf 20 pF, 5 us at tt.
     - startup_settle, 3.1 mV at ss_cold.
   * - R7
     - Equal 250 ohm units reach only +/-38.7 mV.
     - minor
     - Units of 258 ohm, fitted to the kit's rhigh model.
     - divider bench: 1.1601, 1.2000 and 1.2400 V at codes 0, 16 and 31.
   * - R8
     - vlnggen reorders separate ports, so cmp or code bits can land on the
       wrong pins.
     - minor
     - A wrapper with one input vector and one output vector.
     - bit-walk deck (``make bitwalk``).
   * - R9
     - A 1 um rhigh string adds 13 uV of flicker noise.
     - minor
     - The string is 2 um wide.
     - noise bench (stretch row).
   * - R10
     - The minimum load moves from 3.6 to 7.6 uA with corner.
     - minor
     - The loop is designed at 3.6 uA.
     - phase_margin at iload 0 at ss_cold.

1.2 Second review
-----------------

The second reading gave five cases. Their state is listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With vref up before vin, or after a vin dropout, Cf is already charged,
       and vout can pass 1.26 V while the loop wakes up.
     - serious
     - A clamp in ldo_bias holds vref_f at vss while vin rises through about
       0.7 to 1.5 V, so Cf is emptied at every power-up. Without it the
       startup_sequence bench peaked at 1.264 V after a vin dropout at tt.
     - startup_sequence bench and its two rows: 1.200 V peak at every corner.
   * - 2
     - Adaptive current in the ncb branch alone overpowers the pull-up, and the
       gate latches at vss.
     - serious
     - The adaptive current goes into the shared stage 2 tail, so the pair
       steers all of it. The sense device is cascoded by a PMOS whose gate is
       vout, so the sense current collapses when vout nears vin.
     - load ramp 0 to 5 mA in the design runs; the gate_recovery bench and
       row, which release the gate from vss and vout from vin. It recovers at
       every corner, but at ss_cold it is still 16.7 mV away at 50 us
       (pending), because only the divider discharges the load.
   * - 3
     - Phase margin, 1 MHz PSRR and the load step are never judged on the
       extracted core.
     - serious
     - Not built yet: the ldo_ea configuration must carry these rows with
       cell ``ldo_ea``.
     - pending row ``ldo_ea_config``.
   * - 4
     - Searching at each corner hides drift after trim.
     - serious
     - The trim bench now searches at 27 C and 3.3 V, holds the code on the
       pins and measures both plateaus at the corner's temperature and
       supply. The trim budget has a drift term.
     - trim bench (vout_trimmed rows); trim budget in the trim notes.
   * - 5
     - With vddd absent the level shifters have no defined state and vfb can
       float.
     - serious
     - A vddd-absent detector enables weak pull-downs that set code 16 with
       complementary tree gates.
     - divider design runs with vddd held at 0 during the vin ramp; the
       startup_sequence bench raises vddd 30 us after vin.
