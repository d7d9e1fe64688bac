.. ----------------------------------------------------------------
.. datasheet.rst    mystic-rail datasheet
.. ----------------------------------------------------------------

=====================================================
mystic-rail, capacitor-less 1.2 V LDO with trim
=====================================================

1 Description
=============

mystic-rail is a 1.2 V low-dropout regulator for IHP SG13G2, delivered as a
hard macro with production trim. It runs from the 2.5 to 3.6 V input that a
buck converter shares and feeds a sensor front end that holds 100 pF on chip
and draws 0 to 5 mA. No external capacitor is needed. Every device inside the
macro is an sg13_hv MOS, an rhigh resistor or a cap_cmim capacitor.

The loop has three gain stages with nested Miller compensation. Stage 1 is a
folded cascode with a PMOS input pair, stage 2 a differential NMOS stage
whose PMOS mirrors drive the gate of the pass device MP up and, through a
wide-swing cascode mirror, down. Cc1 returns from vout into the common-gate
source of stage 1 and Cc2 into the source of the pull-down's output cascode, so
both act as current buffers. A sense device beside MP adds a copy of the load
current to the tails of both stages, so bandwidth follows the load while the
current at no load stays fixed. In stage 1 the tail, the folding sinks and
the mirror all follow one summed bias, and the input pair, sinks and mirror
share one inversion coefficient, so the offset that the trim code cancels
does not move with the load. The input pair sits in a well of its own, tied
to its tail. A clamp holds the pass gate no higher than
where MP carries 1.5 to 2 uA, so the loop never has to cross the dead zone
of MP after an overload. The clamp's current beyond a 0.3 uA dead zone is
mirrored back into the output of stage 1, which is therefore held at the
clamp's edge, and the loop has no dead time when the error reverses. While
the input is too low for stage 2, a gate holder beside MP holds the pass
gate at vin, a switch holds the two outputs of stage 1 together, the clamp
is held off and the reference filter is held empty. A start-up detector with
0.27 V of hysteresis lets go once the input passes 1.5 to 2.2 V, depending
on the corner; a 0.3 pF capacitor then holds the holder on for about 3 us
more, until a mirror of ibias has charged it, and a replica of the holder
releases stage 1, the clamp and the soft start in the same moment as the
gate. The holder, its capacitor and the replica carry no current in
regulation. On a fast input ramp the output therefore stays near vss and
rises only with the soft start: on ramps of 1, 2 and 5 us to 3.3 and 3.6 V,
at no load and at 240 ohm, it never passes 1.2001 V (fast_ramp row). A slow
input ramp with no load fails this: the output follows the input up to about
the detector's release level (1.5 to 2.2 V) before the loop takes over. The
clamp's current beyond its dead zone is also mirrored, three times, into a
sink at vout, so when vout is high the loop itself discharges it, with no
threshold of its own; in regulation the sink carries nothing. The load
current flows from the vin pin through MP to the vout pin over about 0.7 and
1.2 ohm of top metal (wire estimates), and the divider and both
compensation capacitors take vout at the pin, so the output is regulated
where the load takes it. The feedback divider is an rhigh string with
a 32-tap ladder selected by a five-level NMOS tree, whose gates come from
level shifters on the trim pins. An RC filter on the reference gives soft
start.

2 Block diagram
===============

The macro contains four blocks, drawn below with the pass device on the
right.

::

   vref -[Rf]-+- vref_f --+                                          vin
             [Cf]         |                                           |
              |      +----+---+  n1, n1r  +---------+  gate    +------+-----+
             vss     | stage1 +-----------+ stage2  +----------+ MP    MS   +- sense -> ldo_bias
    vfb -------------+        |           |         |          +------+-----+
     ^               +---+----+           +----+----+                 |
     |               ncg |               yd    |                      +-- vout -> 0-5 mA, 100 pF
     |                   +------ Cc1 ----------+------ Cc2 -----------+
     +---- tree <-- 32-tap ladder <-- rhigh divider, 240 kohm <-------+
             ^
   trim[4:0] -- level shifters (vddd to vin)

ldo_pass also holds the gate holder MGH (pass gate to vin while its gate gh
is low) and the discharge MWD (vout to vss, mirrored from the clamp's wl);
ldo_bias makes gh, clr and clrb from the start-up detector. MP's source and
drain reach the pins over the wire estimates rw_vin (0.7 ohm) and rw_vout
(1.2 ohm).

3 Pins
======

The macro has the following pins.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - vin
     - supply
     - 2.5 to 3.6 V
     - input, shared with the buck converter
   * - vss
     - ground
     - 0 V
     -
   * - vout
     - output
     - 1.2 V
     - regulated rail, 0 to 5 mA, 100 pF on chip outside the macro
   * - vref
     - input
     - 0.6 V
     - reference from the chip's bandgap
   * - ibias
     - input
     - 2 uA
     - bias current sunk into the macro
   * - trim4 to trim0
     - input
     - vddd logic
     - trim code, held on the pins; code 16 is nominal
   * - vddd
     - supply
     - 1.08 to 1.32 V
     - logic supply of the trim receivers

4 Absolute maximum ratings
==========================

The macro's ratings are those of its devices. The kit's model cards for
sg13_hv MOS give the limits in the table below, and the ratings bench
(``python3 -m mystic_rail.ratings``) reports the largest voltage that any
MOS of the macro sees in regulation at 3.6 V input, at no load and at 5 mA,
in the CI run named in section 6.

.. list-table::
   :header-rows: 1

   * - Device voltage
     - Kit's limit
     - Largest in the macro at 3.6 V
     - Device
   * - gate to source, gate to drain, gate to body
     - 3.0 V
     - 3.60 V
     - the divider's level-shifter latches and buffers, which swing from vss to vin
   * - drain to source
     - 3.0 V
     - 3.60 V
     - the divider's level-shifter latches
   * - drain to body
     - 1.6 V
     - 3.60 V
     - the divider's level-shifter latches
   * - source to body
     - 1.6 V
     - 2.26 V
     - stage 2 input pair, whose tail sits above its grounded body

Every device that spans the full input exceeds the kit's 3.0 V once the
input passes 3.0 V, while the kit's own description gives the thick oxide a
3.3 V supply. The specification's input range of 2.5 to 3.6 V therefore
exceeds the limits written on the kit's cards, and the rows rating_vgs to
rating_vsb stand open in signoff/pending until the conflict is settled with
the kit's owner or the level shifters and the stage 2 pair are changed.
Until then the macro carries no absolute maximum rating beyond its
operating range: vin must stay at or below 3.6 V and vddd at or below
1.32 V. Only the DC states of regulation were checked, not the
start-up transients.

5 Operating conditions
======================

Every figure of section 6 holds over the conditions below. The four
sign-off corners sit at their edges.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Minimum
     - Typical
     - Maximum
   * - input vin
     - 2.5 V
     - 3.3 V
     - 3.6 V
   * - logic supply vddd
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - temperature
     - -20 C
     - 27 C
     - 85 C
   * - load current
     - 0
     -
     - 5 mA
   * - load capacitance on vout
     -
     - 100 pF
     -
   * - reference vref, through 10 kohm
     - 0.54 V
     - 0.6 V
     - 0.66 V
   * - bias current ibias
     -
     - 2 uA
     -

The corners are tt (3.3 V, 27 C), ss_cold (ss, 2.5 V, -20 C, worst-case
passives), ss_hot (ss, 2.5 V, 85 C, worst-case passives) and ff_hot (ff,
3.6 V, 85 C, best-case passives). The output follows 2 vref within
0.0046 % from 0.54 to 0.66 V (pins bench), so vref may sit
anywhere in that range; the output then scales with it.

6 Electrical characteristics
============================

The table below gives each figure over the conditions of section 5. The
typical value is that of tt with no mismatch, and the minimum and maximum
are the extremes over the four sign-off corners, or over the mismatch run
where the conditions say so. Every figure comes from ``make check`` in the
CI run on the sources of commit 9e3a12b, with ldo_ea extracted from its layout
and ldo_bias, ldo_pass and ldo_divider simulated as schematics, and the
last column names the bench and, where one holds the figure, the row. Rows
marked (own) are the project's own limits, set from the design reviews or
for this datasheet.

.. list-table::
   :header-rows: 1
   :widths: 22 24 8 8 8 6 24

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Bench, row, limit
   * - output error after trim
     - code held, 0 and 5 mA, nominal die
     -
     - 0.06
     - 0.11
     - mV
     - trim, vout_trimmed, 10
   * - output error after trim, mismatch
     - 16 dies of the lock's set, tt, the best at 0.17 mV
     -
     -
     - 1.84
     - mV
     - trim, vout_trimmed_mismatch, 10
   * - output error before trim
     - code 16, no load, nominal die
     -
     - 0.00
     - 0.03
     - mV
     - trim, vout_untrimmed, reported
   * - output at code 0
     - nominal die, no load
     - 1.1594
     - 1.1601
     - 1.1605
     - V
     - divider, trim_range_low (own), 1.17
   * - output at code 31
     - nominal die, no load
     - 1.2386
     - 1.2400
     - 1.2408
     - V
     - divider, trim_range_high (own), 1.23
   * - line regulation
     - vin 2.5 to 3.6 V, 0 and 5 mA
     -
     - 0.037
     - 0.052
     - mV
     - line_regulation, line_regulation (own), 2
   * - load regulation
     - 0 to 5 mA, code held
     -
     - 0.040
     - 0.105
     - mV
     - trim, levels before and after the load step
   * - lowest input, lockout
     - vout 12 mV below its value at 2.5 V, 5 mA
     -
     - 1.760
     - 2.040
     - V
     - dropout, dropout_input (own), 2.4
   * - quiescent current
     - no load
     - 33.6
     - 38.8
     - 43.6
     - uA
     - quiescent, quiescent_current (tt) 80, quiescent_corners (own) 80
   * - phase margin, gate lead
     - 0, 50 uA, 500 uA and 5 mA
     - 49.3
     - 52.6
     -
     - deg
     - stability, phase_margin, 45
   * - phase margin, loop broken at vfb
     - 0, 50 uA, 500 uA and 5 mA
     - 60.2
     - 66.4
     -
     - deg
     - stability, phase_margin_vfb (own), 45
   * - PSRR
     - 10 kHz, 5 mA
     - 58.2
     - 60.8
     -
     - dB
     - psrr, psrr_10k, 40
   * - PSRR
     - 1 MHz, 5 mA
     - 15.4
     - 18.8
     -
     - dB
     - psrr, psrr_1m, 12 (stretch 20)
   * - PSRR, lowest
     - 1 to 100 MHz, 5 mA
     - 0.02
     - 1.73
     -
     - dB
     - psrr, psrr_hf (own), 0
   * - output noise
     - 10 Hz to 100 kHz, 5 mA
     -
     - 68.3
     - 83.2
     - uV
     - noise (.noise), noise_stretch, stretch 60
   * - load step, deviation
     - 0.1 to 5 mA in 1 us / 5 to 0.1 mA
     -
     - 78 / 35
     - 150 / 50
     - mV
     - load_step, load_step_undershoot and _overshoot, 300
   * - load step, distance from final
     - 10 us after either edge
     -
     - 0.40
     - 0.52
     - mV
     - load_step, load_step_settle_rise and _fall, 12
   * - start-up, peak
     - 0 to 3.3 V input in 10 us, no load
     -
     - 1.2000
     - 1.2001
     - V
     - startup, startup_peak, 1.26
   * - start-up, distance from final
     - 50 us after the ramp starts
     -
     - 0.20
     - 4.41
     - mV
     - startup, startup_settle, 12
   * - output on fast input ramps
     - 1, 2 and 5 us to 3.3 and 3.6 V, no load and 240 ohm
     -
     - 1.1990
     - 1.2001
     - V
     - fast_ramp, fast_ramp_peak (own), 1.26
   * - output before the code
     - vddd and trim pins at vss, settled after power-up
     - 1.2000
     - 1.2000
     - 1.2001
     - V
     - before_code, before_code_low and _high (own), 1.15 and 1.25
   * - trim pin switching level
     - falling and rising, fraction of vddd
     - 0.470
     - 0.504 / 0.590
     - 0.737
     -
     - pins, trim_level_low and _high (own), 0.3 and 0.7; the rising level misses at ss_cold (pending)
   * - trim pin current
     - pin at vss or vddd
     -
     - 0.005
     - 0.005
     - nA
     - pins, trim_pin_current (own), 10
   * - trim pin capacitance
     - 1 MHz
     -
     - 7.1
     - 7.4
     - fF
     - pins, trim_pin_capacitance (own), 50
   * - ibias pin voltage
     - 2 uA drawn
     - 0.706
     - 0.792
     - 0.865
     - V
     - pins, ibias_compliance (own), 1.2
   * - vref pin current
     - DC, at most the current of the decks' 1 Tohm node shunts
     -
     - 0.010
     - 0.010
     - nA
     - pins, vref_pin_current (own), 1


The model bench (``python3 -m mystic_rail.model``, ldo_ea extracted)
simulates the blocks at each corner, fills the nodal small-signal model of
the regulator from them, and draws 500 dies from the kit's mismatch law. Its
figures from the same CI run are in the table below; the agreement rows
compare the model with the transistors, every other figure is the model's
own. The named quantities, poles and zeros it prints at each corner and load
are discussed in the loop analysis, section 1.5.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - PSRR at 10 kHz, model against transistors (dB)
     - 3
     - 0.61
     - 0.25
     - 0.68
     - 1.25
   * - output noise density, model against transistors, worst of 10 Hz to 100 kHz (dB)
     - 2 (own)
     - 3.6e-05
     - 1.4e-04
     - 4.1e-04
     - 3.5e-05
   * - closed-loop poles in the right half plane, 0 / 5 mA
     - 0 (own)
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0


The model's dies (trim budget, section 1.2) give the figures below at
each corner, from the model bench of the same run. Each die is searched at
27 C and 3.3 V and its code held at the corner, and the yield interval is
the Clopper-Pearson interval at 95 %.

.. list-table::
   :header-rows: 1

   * - Figure, 500 dies
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - trim yield within 10 mV at 0 and 5 mA (%)
     - 100.0
     - 100.0
     - 100.0
     - 100.0
   * - lower end of its interval (%)
     - 99.3
     - 99.3
     - 99.3
     - 99.3
   * - worst error after trim (mV)
     - 1.84
     - 2.14
     - 1.84
     - 1.72
   * - sigma before trim, code 16 (mV)
     - 4.73
     - 4.73
     - 4.73
     - 4.73
   * - sigma after trim, 0 / 5 mA (mV)
     - 0.73 / 0.77
     - 0.73 / 0.82
     - 0.73 / 0.76
     - 0.75 / 0.77
   * - drift of the held code from 27 C and 3.3 V, worst die, no load (mV)
     - 0.00
     - 0.15
     - 0.13
     - 0.23
   * - codes, lowest to highest, and one sigma
     - 11 to 22, 1.84
     - 11 to 22, 1.87
     - 11 to 22, 1.87
     - 11 to 22, 1.82
   * - output noise, 10 Hz to 100 kHz, 5 mA (uV)
     - 68.6
     - 63.0
     - 83.5
     - 76.4

The transistors' 200 dies at tt read 4.71 mV of sigma before trim and
0.77 and 0.84 mV after it, 1.86 mV at worst with none outside 10 mV
(``make mismatch-dies``, trim budget, section 1.1), within 10 % of the
model's figures at tt.

The slow input ramp, the gate recovery, the release, the saturation margin
and the datasheet's rows marked (own) are rows of the project's own. The
causes of the missed saturation margin and the attempts on it are given in
the failure notes, section 1.21, and the device ratings in section 4.

7 Typical characteristics
=========================

Each plot below was drawn by ``make datasheet`` (mystic_rail/plots.py) from
runs of ``signoff sim signoff/mystic_rail.toml BENCH --corner tt`` with
ldo_ea extracted.

.. figure:: plots/loop_gain.png

   Loop gain at the gate lead, no load and 5 mA (stability bench, tt).

.. figure:: plots/psrr.png

   Supply rejection at 5 mA, transistors and model (psrr and model
   benches, tt).

.. figure:: plots/load_step.png

   Output during the 0.1 to 5 mA load step and its return (load_step
   bench, tt).

.. figure:: plots/startup.png

   Start-up from a 0 to 3.3 V input ramp in 10 us, no load (startup
   bench, tt).

.. figure:: plots/output_against_code.png

   Output error against trim code, nominal die at no load (model bench,
   tt).

.. figure:: plots/trim_yield.png

   Worst output error after trim of 500 model dies from the kit's
   mismatch law, 0 and 5 mA (model bench, tt).

.. figure:: plots/noise.png

   Output noise density at 5 mA, transistors and model (model bench, tt).

.. figure:: plots/dropout.png

   Output against input as the input falls at 5 mA, down through the
   start-up detector's lockout (dropout bench, tt).

8 Application notes
===================

8.1 Input decoupling
--------------------

The macro shares vin with the buck converter, and its rejection falls with
frequency: at 5 mA it is at least 58 dB at 10 kHz and
15.4 dB at 1 MHz, and between 1 and 100 MHz it falls to
0.02 dB at worst (section 6). Ripple at the buck's switching
frequency and its harmonics above 1 MHz therefore reaches vout nearly
unattenuated. The buck's ripple on the macro's vin pin must be held below
the share of the 10 mV budget that the application leaves for it, by local
decoupling at the vin pin and by routing vin from the buck's output
capacitor and not from its switch node. With 15.4 dB of rejection at
1 MHz, 20 mV of ripple there appears as some 3.4 mV at vout.

8.2 Output routing
------------------

The divider and both compensation capacitors take vout at the macro's pin,
so the output is regulated there. Inside the macro the load current flows
over about 0.7 ohm from the vin pin to MP and 1.2 ohm from MP to the vout
pin (wire estimates), which the loop removes. The route from the vout pin to
the load is outside the loop, and at 5 mA each ohm costs 5 mV of the 10 mV
budget, so it should stay below 0.2 ohm (1 mV). The 100 pF of the load
belongs at the load, and no capacitor beyond the specified 100 pF is
needed or tested.

8.3 Reference and bias
----------------------

vref enters through 10 kohm into a high-impedance RC filter inside the
macro and draws no more than the 0.010 nA that the benches resolve, and
the output follows
it with a gain of two, so 1 mV on vref is 2 mV on vout. Route vref and
ibias with vss shields on both sides and above, away from the buck's switch
node and from the trim clock. The ibias pin sits at
0.71 to 0.87 V while it
sinks 2 uA, so the bias source must keep its compliance above that, and it
should present a high impedance (the benches use 20 Mohm in parallel with
the source).

8.4 Low input and lockout
-------------------------

As the input falls at 5 mA, the output stays within about 1 mV of its
value at 2.5 V until the start-up detector trips again, at 1.455 V (ff_hot) to
2.040 V (ss_cold) and 1.760 V at tt (dropout bench). The gate holder then
turns MP off and the output falls to vss within the next few millivolts of
input (section 7, dropout plot), so the macro has an undervoltage lockout
with the detector's 0.27 V of hysteresis below its release level, rather than
a gradual dropout. The
pass device's own dropout lies below the lockout and is not measured. At
every corner the lockout lies below the 2.5 V minimum input, by 0.46 V at
ss_cold.

8.5 Trim pins and power-up
--------------------------

The trim pins are CMOS inputs at vddd with about 7 fF and no DC load. Before vddd is up the
output settles at the code of the level shifters' power-up state, which
was code 16 (1.2000 V) at every corner in the before_code bench, and with vddd up and the pins low it sits at the code-0 output of
1.160 V. Circuits on vout must therefore accept 1.16 to 1.24 V until the
trim code is applied. On a slow input ramp with no load, vout follows vin up
to about the detector's release level before it regulates, so circuits on
vout must accept that voltage during a slow power-up.

9 Trim
======

The output is trimmed once on the tester at 27 C and 3.3 V. The
successive-approximation search sets one bit per strobe against a compare
threshold of 1.20125 V, one strobe every 10 us from 75 us after power-up,
and the code is then held on the trim pins. Every die is then measured with
its code held at no load and at 5 mA and passes within 1.2 V plus or minus
8 mV, which leaves 2 mV of the 10 mV limit for the tester's accuracy and the
drift of the held code to the corners. The trim procedure gives the tester
steps, the pin states from power-up, the compare accuracy of 0.5 mV, the
binning and the expected yield. The trim logic passes its self-checking
bench (no failures over every code, offsets beyond both ends and a
chattering compare), its reset test in Icarus (no unknown output bit), and
the stock OpenROAD flow at the slow and fast Liberty corners with a 5 %
derate at 1 MHz (setup slack 498.19 ns, hold slack 0.096 ns, no routing
violation).

10 Layout
=========

ldo_ea measures about 294 by 170 um (49,557 um2 as signoff reports). It is
drawn by a KLayout script from the kit's PCells, with the input pair, the
folding sinks and the stage 2 fixed pair in common-centroid arrays across
two rows, interdigitated mirrors, end dummies on every matched row, and
substrate ties within 20 um of every N+ area. Cc1, Cc2 and C1 are cap_cmim
stacked left of the trunk bus, so no plate lies over a transistor, and every
pin sits on the top edge of the block except vout, which is pinned on
TopMetal1 at the left edge of Cc1. Its DRC is clean and LVS matches. The
project's matching check (layout/matching.py) reads the drawn GDS and finds
the centroids of every matched group within 0.05 um, one orientation
balance, and equal metal and MIM coverage (signoff run signoff/ldo_ea.toml,
matching rows).

.. figure:: ldo_ea_layout.png

   Layout of ldo_ea (layout picture script).

.. figure:: trim_search_routed.png

   The trim search routed by the stock OpenROAD flow.
