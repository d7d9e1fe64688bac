.. ----------------------------------------------------------------
.. supply_noise_budget.rst    supply rejection by path and noise by source
.. ----------------------------------------------------------------

1 Supply rejection by path
==========================

Ripple on vin reaches vout through five groups of devices, each fed from
vin: the pass device (MP and the sense device), stage 2 (its PMOS mirrors
and the gate pull-up), stage 1 (tail and mirror load), the bias cell
(including the reference filter and the adaptive mirror) and the divider
(its level shifters drive the tree gates at vin). The psrr_paths bench
gives each group a vin net of its own and drives one at a time, so the
paths can be read separately. The sum of the five complex responses is the
response with all paths driven.

The table below gives the output response in dB relative to the ripple at
5 mA, from ``signoff sim signoff/mystic_rail.toml psrr_paths --corner tt``
and ``--corner ss_cold``. This bench uses the stage schematics, not the
drawn ldo_ea.

.. list-table::
   :header-rows: 1

   * - Path
     - tt, 10 kHz
     - tt, 1 MHz
     - tt, 20 MHz
     - ss_cold, 10 kHz
     - ss_cold, 1 MHz
     - ss_cold, 20 MHz
   * - pass device
     - -65.7
     - -26.3
     - -11.5
     - -67.3
     - -29.4
     - -13.5
   * - stage 2
     - -81.7
     - -39.9
     - -28.9
     - -90.0
     - -41.4
     - -29.5
   * - stage 1
     - -60.2
     - -30.8
     - -15.9
     - -57.3
     - -29.3
     - -18.4
   * - bias cell
     - -69.0
     - -32.5
     - -24.0
     - -65.5
     - -33.7
     - -23.4
   * - divider
     - -58.7
     - -19.5
     - -26.3
     - -56.3
     - -17.0
     - -31.1
   * - all paths
     - -71.5
     - -22.0
     - -6.9
     - -64.2
     - -17.6
     - -9.8

At 1 MHz the divider path sets the figure at both corners. The tree gates
follow vin through the level shifters, and their gate charge couples the
ripple into vfb, so the 20 dB stretch row needs a quiet supply for the
tree drivers. The 12 dB row holds with 5.6 dB to spare at ss_cold on this
bench, and with 2.7 dB on the extracted core in the psrr bench.

Cc2 returns into yd, the vss-referenced source of the pull-down's output
cascode. When it returned into ncb, which follows vin through 1/gm of MPB,
the stage 2 path turned into gain above 10 MHz (+3.1 dB at 20 MHz at tt)
and the total read +4.9 dB (failure notes, section 1.15). Every path now
stays below the ripple, and the total is -6.9 dB at tt and -9.8 dB at
ss_cold near 20 MHz. The stage 2 path is about 7 dB lower than before the
change of the failure notes, section 1.16, which cut the gate pull-up MGU,
fed from vin, from 0.5 uA to about 60 nA. The other devices of that change
carry no current at 5 mA.

2 Output noise by source
========================

Noise is taken from .noise at 5 mA, 10 Hz to 100 kHz, and referred to the
output. The table below gives the largest sources, from the noise deck with
``signoff sim signoff/mystic_rail.toml noise --corner tt --schematic`` and
the per-device totals that ngspice keeps in its noise summary. With
``--schematic`` the stages are simulated from their schematics, so the
device names are kept; ldo_ea extracted gives 91.8 uV in ``make check``. The total of
that run is 93.5 uV against the 60 uV stretch row. Each pair of matched
devices is listed once, with the figure of one device.

.. list-table::
   :header-rows: 1

   * - Source
     - Each device (uV)
     - Flicker part (uV)
   * - stage 1 mirror MLA, MLB
     - 43.3
     - 31.5
   * - stage 1 adaptive folding sinks MKAA, MKBA
     - 42.2
     - 28.4
   * - stage 1 input pair MIA, MIB
     - 32.6
     - 25.1
   * - reference filter resistor Rf (thermal)
     - 32.6
     - 0
   * - stage 1 fixed folding sinks MKA, MKB
     - 18.0
     - 6.0
   * - divider lower string, each of eight units
     - 7.4
     - 0

Stage 1 gives about 90 uV of the total. Its mirror and folding sinks carry
several times the input pair's current at 5 mA, so their noise current
over gm1 exceeds the pair's own. The same ratio sets the load-dependent
offset (failure notes, section 1.11), so both figures call for less
current in the fold relative to the tail, or for degenerated mirror and
sinks. That change has not been made, because at no load the fold current
holds the Cc1 buffer pole above the crossover.
