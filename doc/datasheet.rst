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
the input is too low for stage 2, a switch holds the two outputs of stage 1
together and the reference filter is held empty. Both are released once the
input passes 1.5 to 2.0 V, depending on the corner. Below the release the
output is not regulated. With no load it rests near 0.6 V in the 10 us
start-up ramp (startup bench, tt, ldo_ea extracted) and at up to about
0.95 V in slower ramps (scratch runs on the schematic, design review,
section 1.7), set by the clamp current into the divider. The feedback divider is an rhigh string with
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

4 Operating conditions
======================

Every figure of section 5 holds over the conditions below. The four sign-off
corners sit at their edges.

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
     -
     - 0.6 V
     -
   * - bias current ibias
     -
     - 2 uA
     -

The corners are tt (3.3 V, 27 C), ss_cold (ss, 2.5 V, -20 C, worst-case
passives), ss_hot (ss, 2.5 V, 85 C, worst-case passives) and ff_hot (ff,
3.6 V, 85 C, best-case passives).

5 Electrical characteristics
============================

The table below gives the worst figure of each row at each corner, as
printed by ``make check`` (``signoff run signoff/mystic_rail.toml``). In
the source column, extracted means that ldo_ea is extracted from its layout
while ldo_bias, ldo_pass and ldo_divider are simulated as schematics. Where
a row has several loads, the worst of them is given.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Source
   * - output error after trim, code held, 0 and 5 mA (mV)
     - 10
     - 0.34
     - 0.14
     - 0.24
     - 0.65
     - extracted
   * - output error after trim, 16 mismatch dies (mV)
     - 10
     - 19.0 worst, 9 of 16 outside
     -
     -
     -
     - extracted, missed
   * - output error before trim, code 16 (mV)
     - reported
     - 0.34
     - 0.32
     - 0.32
     - 0.34
     - extracted
   * - phase margin, 0 to 5 mA (deg)
     - 45
     - 54.1
     - 49.9
     - 51.8
     - 57.2
     - extracted
   * - lowest loop phase where the loop gain exceeds 1 (deg)
     - -180
     - -166.6
     - -168.3
     - -163.1
     - -164.0
     - extracted
   * - PSRR at 10 kHz, 5 mA (dB)
     - 40
     - 63.9
     - 60.2
     - 63.9
     - 67.5
     - extracted
   * - PSRR at 1 MHz, 5 mA (dB)
     - 12, stretch 20
     - 17.8
     - 14.7
     - 17.8
     - 21.3
     - extracted
   * - worst PSRR from 1 to 100 MHz, 5 mA (dB)
     - 0
     - 2.9
     - 5.0
     - 4.5
     - 1.4
     - extracted
   * - output noise, 10 Hz to 100 kHz, 5 mA (uV)
     - stretch 60
     - 91.8
     - 83.5
     - 114.0
     - 103.4
     - extracted, .noise
   * - load step 0.1 to 5 mA in 1 us, deviation rise / fall (mV)
     - 300
     - 86 / 43
     - 76 / 48
     - 101 / 61
     - 94 / 41
     - extracted
   * - load step, distance from final after 10 us (mV)
     - 12
     - 0.10
     - 0.11
     - 0.10
     - 0.04
     - extracted
   * - start-up from a 10 us input ramp, peak (V) / error at 50 us (mV)
     - 1.26 / 12
     - 1.200 / 0.13
     - 1.200 / 3.89
     - 1.200 / 0.39
     - 1.201 / 0.00
     - extracted
   * - slow input ramp into 240 ohm, peak (V)
     - 1.26
     - 1.200
     - 1.200
     - 1.200
     - 1.201
     - extracted
   * - recovery from a gate held at vss, error at 50 us (mV)
     - 12
     - 2.38
     - 3.66
     - 1.37
     - 0.63
     - extracted
   * - lowest output after release with vout at 1.35 V (V)
     - 1.188
     - 1.133
     - 1.149
     - 1.121
     - 1.118
     - extracted, missed
   * - quiescent current, no load (uA)
     - 80
     - 32.4
     -
     -
     -
     - extracted
   * - output at codes 0, 16 and 31 (V)
     - +/-40 mV
     - 1.1604 / 1.2003 / 1.2403
     -
     -
     -
     - extracted

The model bench (``signoff sim signoff/mystic_rail.toml model --corner
CORNER``, ldo_ea extracted) simulates the blocks at each corner, fills the
nodal small-signal model of the regulator from them, and compares the
model's supply rejection with the transistors. Its figures are given in the
table below, each from the model except the agreement, which compares the
two.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Source
   * - PSRR at 10 kHz, model against transistors (dB)
     - 3
     - 0.14
     - 0.25
     - 0.44
     - 0.16
     - model and extracted
   * - PSRR at 1 MHz, 5 mA (dB)
     -
     - 17.1
     - 14.1
     - 16.5
     - 20.3
     - model
   * - output noise, 10 Hz to 100 kHz, 5 mA (uV)
     -
     - 92.2
     - 83.8
     - 114.4
     - 104.0
     - model
   * - trim yield within 10 mV, 500 dies (%)
     -
     - 57.0
     - 58.8
     - 53.6
     - 56.2
     - model
   * - code spread, one sigma (codes)
     -
     - 4.6
     - 4.6
     - 5.0
     - 4.5
     - model

The model's dies carry an offset of 6.2 mV sigma at no load and 2.3 mV at
5 mA at tt (12 mismatch seeds of the block decks), and its trim yield of
57 % agrees with the transistor mismatch run, where 9 of 16 dies lie
outside 10 mV. Both sets of draws moved when the detector's resistor was
added ahead of ldo_ea in the netlist, and before that change they read
2.8 mV and 99.4 %, with 2 of 16 dies outside (failure notes, section 1.16). Its noise is built from the transistor .noise densities and
so is not an independent estimate.

The model holds the stage 2 mirror nodes (da, nd, yd), the sense node and
the cascode and tail bias lines (vcasn, pbias), so its return ratio at the
gate lead follows the transistors through the 5 mA crossover. The table
below compares the model with the Tian probe of the stability bench, ldo_ea
extracted. The model must agree within 5 degrees of margin and 20 % of
unity-gain frequency.

.. list-table::
   :header-rows: 1

   * - Corner, load
     - Margin, model (deg)
     - Margin, transistors (deg)
     - Unity gain, model (Hz)
     - Unity gain, transistors (Hz)
   * - tt, 0
     - 99.7
     - 98.1
     - 621 k
     - 648 k
   * - tt, 5 mA
     - 70.8
     - 68.8
     - 47.0 M
     - 46.2 M
   * - ss_cold, 0
     - 101.3
     - 102.9
     - 157 k
     - 160 k
   * - ss_cold, 5 mA
     - 67.5
     - 66.3
     - 46.8 M
     - 47.2 M
   * - ss_hot, 0
     - 113.0
     - 112.7
     - 354 k
     - 375 k
   * - ss_hot, 5 mA
     - 71.4
     - 70.5
     - 36.0 M
     - 36.4 M
   * - ff_hot, 0
     - 78.8
     - 77.8
     - 994 k
     - 994 k
   * - ff_hot, 5 mA
     - 72.2
     - 69.4
     - 38.4 M
     - 37.8 M

The slow input ramp, the gate recovery and the release are rows of the
project's own, taken from the design reviews. The causes of the missed rows
and the attempts on them are given in the failure notes, sections 1.11,
1.13, 1.14 and 1.16.

6 Typical characteristics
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

   Worst output error after trim of 500 model dies, 0 and 5 mA (model
   bench, tt).

7 Trim
======

The output is trimmed once on the tester at 27 C and 3.3 V. The
successive-approximation search sets one bit per strobe against a compare
threshold of 1.20125 V, one strobe every 10 us from 75 us after power-up,
and the code is then held on the trim pins. The trim procedure gives the
tester steps, the compare accuracy of 0.5 mV and the treatment of dies that
end at code 0 or 31. The trim logic passes its self-checking bench (no
failures over every code, offsets beyond both ends and a chattering
compare), its reset test in Icarus (no unknown output bit), and the stock
OpenROAD flow at the slow and fast Liberty corners with a 5 % derate at
1 MHz (setup slack 498.19 ns, hold slack 0.096 ns, no routing violation).

8 Layout
========

ldo_ea measures 293.7 by 162.7 um. It is drawn by a KLayout script from the
kit's PCells, with the input pair, the folding sinks and the stage 2 fixed
pair in common-centroid arrays across two rows, interdigitated mirrors, end
dummies on every matched row, and substrate ties within 20 um of every N+
area. Cc1, Cc2 and C1 are cap_cmim stacked left of the trunk bus, so no
plate lies over a transistor, and every pin sits on the top edge of the
block except vout, which is pinned on TopMetal1 at the left edge of Cc1. Its
DRC is clean and LVS matches. The project's matching check
(layout/matching.py) reads the drawn GDS and finds the centroids of every
matched group within 0.05 um, one orientation balance, and equal metal and
MIM coverage (signoff run signoff/ldo_ea.toml, matching rows).

.. figure:: ldo_ea_layout.png

   Layout of ldo_ea (layout picture script).

.. figure:: trim_search_routed.png

   The trim search routed by the stock OpenROAD flow.
