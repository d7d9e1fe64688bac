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
5 mA, from ``signoff sim signoff/mystic_rail.toml psrr_paths --corner tt
--schematic`` and ``--corner ss_cold``, on the present circuit (scratch
runs). This bench uses the stage schematics, not the drawn ldo_ea.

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
     - -69.0
     - -29.1
     - -13.0
     - -68.7
     - -32.0
     - -14.9
   * - stage 2
     - -84.7
     - -41.3
     - -29.3
     - -95.2
     - -43.1
     - -29.8
   * - stage 1
     - -82.4
     - -42.1
     - -18.4
     - -83.5
     - -41.6
     - -20.0
   * - bias cell
     - -89.2
     - -40.6
     - -24.0
     - -86.8
     - -38.7
     - -23.3
   * - divider
     - -58.7
     - -19.0
     - -26.4
     - -56.3
     - -16.1
     - -30.3
   * - all paths
     - -62.4
     - -21.7
     - -8.1
     - -59.3
     - -17.4
     - -10.3

At 1 MHz the divider path sets the figure at both corners. The tree gates
follow vin through the level shifters, and their gate charge couples the
ripple into vfb, so the 20 dB stretch row needs a quiet supply for the
tree drivers. The stage 1 path lies 20 dB under it since the input pair
sits in a well tied to its tail (failure notes, section 1.20); with the
well on vin it read -19.4 dB at 1 MHz at ss_cold. Near 20 MHz the pass
device and stage 1 paths lead, and the stage 1 path there depends on the
size of the stage 1 mirror (failure notes, section 1.23). On the extracted
core the psrr bench reads 15.4 dB at 1 MHz at ss_cold and its lowest figure
from 1 to 100 MHz is +0.5 dB at ff_hot (README, section 2).

Cc2 returns into yd, the vss-referenced source of the pull-down's output
cascode. When it returned into ncb, which follows vin through 1/gm of MPB,
the stage 2 path turned into gain above 10 MHz (failure notes, section
1.15).

2 Output noise by source
========================

The model bench takes .noise of the blocks at 5 mA from 10 Hz to 100 kHz,
sums each block's devices at vout, refers that density to the node where
the block's noise enters the network (the reference for the source and its
10 kohm, vref_f for the bias cell and its filter resistor, vfb for the error
amplifier and the divider, vout for the pass device), and carries it back to
vout through the model's own transfer from that node. The table below gives
the model's figure by block at each corner, from the model bench of the CI
run named in the datasheet, section 6, ldo_ea extracted.

.. list-table::
   :header-rows: 1

   * - Block
     - tt (uV)
     - ss_cold (uV)
     - ss_hot (uV)
     - ff_hot (uV)
   * - error amplifier, both stages
     - 59.5
     - 53.5
     - 74.5
     - 68.1
   * - bias cell with the reference filter
     - 25.4
     - 23.2
     - 27.1
     - 26.8
   * - divider
     - 21.7
     - 23.3
     - 25.1
     - 19.8
   * - reference source resistance, 10 kohm
     - 7.3
     - 5.7
     - 7.4
     - 9.5
   * - pass device and sense
     - 0.19
     - 0.23
     - 0.59
     - 0.24
   * - total
     - 68.6
     - 63.0
     - 83.5
     - 76.4

The model's total agrees with the transistors' .noise within 0.001 dB at
every frequency of the band and every corner (model_noise_agreement). That
is close to built in: the loop gain at 5 mA stays above 3e4 over the whole
band, so the transfers from the reference, vref_f and vfb to vout are set
by the filter and the divider, which the model holds exactly. Only the
transfer from vout itself depends on the loop's gain, and there the model
reads up to 15 dB high below 1 kHz (design review, section 1.11); it
carries only the pass device's fraction of a microvolt.

The error amplifier sets the figure at every corner, and inside it the
stage 1 sinks and mirror lead, as the per-device table below shows. It comes
from the noise deck with ``signoff sim signoff/mystic_rail.toml noise
--corner tt --schematic`` and the integrated per-device totals that ngspice
keeps in its noise plot (scratch copy of the run writing that plot out), on
the first stage of section 1.2 of the offset budget. Each pair of matched
devices is listed once, with the figure of one device.

.. list-table::
   :header-rows: 1

   * - Source
     - Each device (uV)
     - Flicker part (uV)
   * - stage 1 folding sinks MKA, MKB
     - 35.8
     - 16.7
   * - stage 1 mirror MLA, MLB
     - 33.2
     - 15.9
   * - reference filter resistor Rf (thermal)
     - 32.6
     - 0
   * - stage 1 input pair MIA, MIB
     - 19.6
     - 10.0
   * - divider string, each of sixteen units
     - 7.4
     - 1.7

The sinks and the mirror work at four and three times gm1 at one inversion
coefficient (offset budget, section 1.2), so their noise current over gm1
exceeds the pair's own; the large areas chosen for matching keep their
flicker parts small. The per-device figures are as ngspice keeps them. Their
root sum over all 226 devices and resistors is 87.0 uV, more than the total
of 68.4 uV of the same run, and the cause was not found, so that table ranks
the sources but is not a budget that adds up. The model's table above does
add up, since each block's density is summed as ngspice adds it at vout.
