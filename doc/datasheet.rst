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
regulation. The output therefore stays near vss during the input ramp and
rises only with the soft start: on ramps of 1, 2 and 5 us to 3.3 and 3.6 V,
at no load and at 240 ohm, it never passes 1.2001 V (fast_ramp row). The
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
printed by ``make check`` in the CI run on the sources of commit
bfa23ad. In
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
     - 0.06
     - 0.10
     - 0.05
     - 0.11
     - extracted
   * - output error after trim, 16 mismatch dies (mV)
     - 10
     - 1.84 worst, 0 of 16 outside
     - 
     - 
     - 
     - extracted
   * - output error before trim, code 16 (mV)
     - reported
     - 0.02
     - 0.01
     - 0.01
     - 0.05
     - extracted
   * - phase margin, 0 to 5 mA (deg)
     - 45
     - 52.6
     - 49.3
     - 51.4
     - 55.6
     - extracted
   * - phase margin, loop broken at vfb, 0 to 5 mA (deg)
     - 45
     - 66.4
     - 60.2
     - 71.6
     - 72.7
     - extracted
   * - lowest loop phase where the loop gain exceeds 1 (deg)
     - -180
     - -172.0
     - -176.0
     - -161.1
     - -165.9
     - extracted
   * - PSRR at 10 kHz, 5 mA (dB)
     - 40
     - 60.8
     - 58.2
     - 62.8
     - 65.6
     - extracted
   * - PSRR at 1 MHz, 5 mA (dB)
     - 12, stretch 20
     - 18.8
     - 15.4
     - 16.6
     - 21.7
     - extracted
   * - worst PSRR from 1 to 100 MHz, 5 mA (dB)
     - 0
     - 1.73
     - 3.06
     - 1.60
     - 0.02
     - extracted
   * - output noise, 10 Hz to 100 kHz, 5 mA (uV)
     - stretch 60
     - 68.3
     - 62.8
     - 83.2
     - 76.0
     - extracted, .noise
   * - load step 0.1 to 5 mA in 1 us, deviation rise / fall (mV)
     - 300
     - 78 / 35
     - 90 / 38
     - 150 / 50
     - 78 / 34
     - extracted
   * - load step, distance from final after 10 us (mV)
     - 12
     - 0.40
     - 0.52
     - 0.52
     - 0.17
     - extracted
   * - start-up from a 10 us input ramp, peak (V) / error at 50 us (mV)
     - 1.26 / 12
     - 1.200 / 0.20
     - 1.200 / 4.41
     - 1.200 / 0.93
     - 1.200 / 0.00
     - extracted
   * - slow input ramp into 240 ohm, peak (V)
     - 1.26
     - 1.200
     - 1.200
     - 1.200
     - 1.200
     - extracted
   * - recovery from a gate held at vss, error at 50 us (mV)
     - 12
     - 0.04
     - 0.03
     - 0.02
     - 0.13
     - extracted
   * - lowest output after release with vout at 1.35 V (V)
     - 1.188
     - 1.193
     - 1.192
     - 1.192
     - 1.197
     - extracted
   * - highest output on input ramps of 1, 2 and 5 us to 3.3 and 3.6 V, no load and 240 ohm (V)
     - 1.26
     - 1.199
     - 1.187
     - 1.197
     - 1.200
     - extracted
   * - lowest saturation margin, no load and 5 mA (mV)
     - 50
     - -245
     - -156
     - -283
     - -320
     - stage schematics, missed
   * - quiescent current, no load (uA)
     - 80
     - 38.8
     - 
     - 
     - 
     - extracted
   * - output at codes 0, 16 and 31 (V)
     - +/-40 mV
     - 1.1601 / 1.2000 / 1.2400
     - 
     - 
     - 
     - extracted

The model bench (``signoff sim signoff/mystic_rail.toml model --corner
CORNER``, ldo_ea extracted) simulates the blocks at each corner, fills the
nodal small-signal model of the regulator from them, and compares the
model's supply rejection with the transistors. Its figures are given in the
table below, from the CI run on the sources of commit bfa23ad, each from
the model except the agreement, which compares the two.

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
     - 0.59
     - 0.28
     - 0.41
     - 1.51
     - model and extracted
   * - output noise, 10 Hz to 100 kHz, 5 mA (uV)
     - 
     - 68.6
     - 63.0
     - 83.4
     - 76.4
     - model
   * - trim yield within 10 mV, 500 dies (%)
     - 
     - 100
     - 100
     - 100
     - 100
     - model
   * - code spread, one sigma (codes)
     - 
     - 1.5
     - 1.5
     - 1.6
     - 1.5
     - model

The model's dies carry an offset of 1.78 mV sigma at vfb at no load and
1.71 mV at 5 mA at tt (12 mismatch seeds of the block decks), close to the
1.95 and 1.84 mV of the hand budget (offset budget, section 1.2). Its trim
yield of 100 % agrees with the transistor mismatch runs, where none of 32
dies in two fixed sets lies outside 10 mV. Its noise is built from the
transistor .noise densities and so is not an independent estimate.

The model holds the stage 2 mirror nodes (da, nd, yd), the sense node and
the cascode and tail bias lines (vcasn, pbias), but none of the summed bias
of the present first stage (psum, nsum and its tail). Its return ratio at no
load agrees with the Tian probe within 6 degrees (model against extracted
transistors: 71.2 against 69.9 degrees at tt, 77.6 against 77.8 at
ss_cold, 75.2 against 75.2 at ss_hot, 65.4 against 65.3 at ff_hot), but at
5 mA it reads no valid margin and its supply rejection at 1 MHz reads -1 to
-6 dB against 15 to 22 dB on the transistors, so those figures are not
given here. The model is listed in signoff/pending until it holds those
nodes.

The slow input ramp, the gate recovery, the release and the saturation
margin are rows of the project's own, taken from the design reviews. The
causes of the missed row and the attempts on it are given in the failure
notes, section 1.21.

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
