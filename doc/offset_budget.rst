.. ----------------------------------------------------------------
.. offset_budget.rst    stage 1 and stage 2 offsets from the mismatch law
.. ----------------------------------------------------------------

1 Offset budget
===============

The trim code is found at no load and held at 5 mA, so the offset of the
error amplifier may be large but must not move with the load. Each matched
pair is budgeted here from the kit's mismatch law before any mismatch run.
A pair's threshold difference has a sigma of sqrt(2) A / sqrt(W L), with
A = 7 mV um for sg13_hv NMOS and 4.5 mV um for sg13_hv PMOS (read in
sg13g2_moshv_mod_mismatch.lib). Referred to vfb it is multiplied by
gm_x/gm1, where gm1 is the gm of one input device, and vfb maps to vout
through 1/beta = 2. The current-factor terms (0.5 % and 0.4 % um) are
below 0.05 mV at vfb for every pair and are left out.

1.1 Previous first stage
------------------------

The first stage that the design review of the drawn core measured had a
fixed tail, fixed folding sinks on the ibias diode and a second pair of
sinks on the sense diode. The table below gives its pairs at tt, with gm
read from the operating point on the stage schematics (headroom bench,
``signoff sim ... headroom --schematic --at iload=0,5m``, before the
change). Offsets are sigma at vfb in mV.

.. list-table::
   :header-rows: 1

   * - Pair
     - Size
     - Sigma, pair
     - gm_x/gm1, 0 / 5 mA
     - At vfb, 0 mA
     - At vfb, 5 mA
   * - MIA/MIB
     - 10/2 um
     - 1.42
     - 1 / 1
     - 1.42
     - 1.42
   * - MKA/MKB, fixed sinks
     - 16/16 um
     - 0.62
     - 6.6 / 0.71
     - 4.09
     - 0.44
   * - MKAA/MKBA, sensed sinks
     - 16/8 um
     - 0.88
     - 0.47 / 2.36
     - 0.41
     - 2.07
   * - MLA/MLB
     - 16/4 um
     - 0.80
     - 7.1 / 1.76
     - 5.65
     - 1.40
   * - total
     -
     -
     -
     - 7.1
     - 2.9

The fold carried 20 times the tail at no load and 4.3 times at 5 mA, so the
sinks and the mirror weigh far more at no load. The part that changes
between the loads is 5.9 mV sigma at vfb, 11.7 mV at vout, which a code held
from no load cannot follow. This is the cause of the mismatch miss that the
design review of the drawn core reported.

1.2 Present first stage
-----------------------

Every current of stage 1 now follows one summed bias psum, fixed (MSF, a
twelfth of ibias) plus sensed (MSS, 0.375 of the sense diode). The tail
MT1 copies psum, and the fold diode MNS, fed from psum through MPF, sets
both sinks at twice the tail, so the mirror carries 1.5 times the tail at
every load. The pair, sinks and mirror are sized to one inversion
coefficient: the sinks take W/L = 4 x 20 / 3 for an NMOS specific current
about three times the PMOS one (a gm/Id sweep of both devices at W/L = 1),
and the mirror W/L = 3 x 20. gm/Id of the three groups then moves together
from 27 to 15 per volt between no load and 5 mA, and gm_x/gm1 follows the
current ratios. The gm ratios below were read with a 150/2.5 um mirror; the
kept 130/2.2 um mirror has the same W/L and current, and its sigma is taken
from its own area (failure notes, section 1.23, gives the reason for the
size).

The table below gives the pairs at tt and ss_cold from the operating point
on the stage schematics (scratch copy of the headroom bench that prints gm,
not committed). Sigma is at vfb in mV, and the change is between the two
loads.

.. list-table::
   :header-rows: 1

   * - Pair
     - Size
     - Sigma, pair
     - gm_x/gm1 tt, 0 / 5 mA
     - gm_x/gm1 ss_cold, 0 / 5 mA
     - At vfb, tt 0 / 5 mA
     - Change, tt / ss_cold
   * - MIA/MIB
     - 40/2 um, 4 fingers
     - 0.71
     - 1 / 1
     - 1 / 1
     - 0.71 / 0.71
     - 0 / 0
   * - MKA/MKB
     - 160/6 um
     - 0.32
     - 4.40 / 3.97
     - 4.35 / 3.82
     - 1.41 / 1.27
     - 0.14 / 0.17
   * - MLA/MLB
     - 130/2.2 um
     - 0.38
     - 3.04 / 3.00
     - 3.04 / 2.99
     - 1.14 / 1.13
     - 0.02 / 0.02
   * - total
     -
     -
     -
     -
     - 1.95 / 1.84
     - 0.14 / 0.17

The offset before trim is 3.9 mV sigma at vout, 11.7 mV at 3 sigma, inside
the 12 mV that the trim budget gives the error amplifier. The part that
changes with the load is 0.14 mV sigma at vfb at tt and 0.17 mV at ss_cold,
0.8 and 1.0 mV at 3 sigma at vout, against the 4 mV line of the trim budget.

The same scratch deck moved the threshold of one device at a time by 1 mV
and read vout at no load, with the 150/2.5 um mirror. MIA moved vout by
2.02 mV, MKA by 8.76 mV and MLA by 6.16 mV at tt, which is 2 gm_x/gm1 within 2 %, so the table's
multipliers hold. At 5 mA the perturbed operating points of the stage 1
devices did not converge in that deck, so the 5 mA column rests on the gm
ratios alone.

1.3 Second stage
----------------

Stage 2 is seen through the gain of stage 1. Moving the threshold of any
stage 2 device (MDA/MDB, MDQA/MDQB, MPA/MPB, MPU/MPD, MNBI/MNBO, MNCI/MNCO)
by 1 mV moved vout by 0.015 mV or less at both loads and both corners. The
largest pair sigma there, 3.2 mV for MPA/MPB, therefore adds under 0.05 mV
at vout, and stage 2 is left out of the total.

1.4 Mismatch runs
-----------------

The lock's run of 16 dies at tt (``signoff run signoff/mystic_rail.toml``,
extracted ldo_ea) and a second set of 16 with seed 7 (``make
mismatch-second``) are given in the trim budget, section 1, beside the
schematic runs made while the stage was sized.
