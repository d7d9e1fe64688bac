.. ----------------------------------------------------------------
.. failure_notes.rst    design failures met while building
.. ----------------------------------------------------------------

1 Design failures
=================

Each failure below was met while the first cut was designed, in scratch
decks of the same schematics at tt (not kept in the tree) or in the project's
benches. The cause and the fix are given for each.

1.1 Adaptive gate left floating
-------------------------------

The regulator lost regulation above about 1 mA and the stage 1 folding node
rose to vin. The bias cell exported a separate adaptive gate node that nothing
drove, so the adaptive NMOS sinks and the stage 2 tail stayed off while the
adaptive PMOS tail grew with load. The sense diode node is now the adaptive
gate itself, and the stage cells take it as ``nadapt``.

1.2 Folded stage starved by its tail
------------------------------------

With vfb far below vref the whole tail steered into one folding node and
exceeded its sink, so both cascodes turned off and n1 ran to vin. Each sink
now carries twice the tail current, fixed and adaptive parts alike.

1.3 Outer Miller loop faster than the inner loop
------------------------------------------------

The first sizing (stage 2 mirror ratio 6, Cc2 2 pF, no capacitance on n1)
oscillated at 1.7 MHz at no load in a scratch transient at tt. The outer loop crossed near 40 MHz while
the inner loop crossed near 1 MHz, and the Cc2 buffer pole (gm of the ncb
diode over Cc2) sat below the inner crossover. A 4 pF MIM on n1, Cc2 of
0.6 pF, a mirror ratio of 2 and a 0.25 uA bleed in each mirror diode brought
the outer crossover under the inner one.

1.4 Latch with the pass gate at vss
-----------------------------------

In an operating point that settled with the gate at vss and vout at vin, the
sense device stayed saturated and kept the adaptive currents large. Its drain
now passes through a PMOS with its gate on vout, which turns the sense path
off as vout nears vin.

1.5 Operating points that Newton's method does not find
--------------------------------------------------------

The operating point of the psrr, noise and stability benches did not
converge at some corners and loads. ngspice then fell back to a transient
operating point that by default ends before the reference filter has
settled, so vout read 0.88 V at ss_cold and 5 mA while the trim bench
regulated the same load. The AC benches now give the transient fallback
100 us, their load gives way below 0.3 V so the search cannot drag vout below
ground, and the level-shifter latches get starting values for code 16.

1.6 Load-dependent offset under mismatch
----------------------------------------

In the mismatch run the 5 mA plateau moved by up to 79 mV while the idle
plateau held within 1.2 mV. The folding sinks were small, so their current
mismatch over gm1 gave an offset that changes with load, and the held code
cannot follow it. The fixed and adaptive sinks are now 128 um2 each, with
their ratios kept, which brought the worst sample to 11.6 mV.

1.7 Pre-charged reference filter
--------------------------------

With vref up before vin, and after a vin dropout with vref held, Cf was
already at 0.6 V when the stages woke. The startup_sequence bench peaked at
1.264 V at tt without a fix. A clamp in ldo_bias now empties Cf while vin
rises through about 0.7 to 1.5 V.

1.8 Load-step deviation
-----------------------

The first sizing gave 395 mV on the 0.1 to 5 mA edge and 843 mV on the way
back at tt, against 300 mV. Raising the stage 2 fixed tail from 0.5 to 2 uA
changed neither figure and cut the no-load margin to 3 degrees, so it was
not kept. A 4.9 mA change against 100 pF moves vout by
49 mV for every 10 ns of lag, so the first microsecond decides the figure.
Widening the stage 1 mirror and cascodes, the stage 2 pair and its PMOS
diodes, and raising the stage 2 mirror ratio to 3 brought it to 262 and
273 mV at tt. The worst corner, ff_hot, is 295 and 301 mV.

1.9 Phase margin
----------------

The margin at the gate lead stays between about 18 and 45 degrees over the
loads and corners. The attempts so far are recorded below, each from the
stability bench on the schematic.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result (tt, iload 0 / 50u / 500u / 5m)
   * - 1
     - Sweep of 24 allocations: 4 or 6 pF on n1, Cc2 0.4 to 0.8 pF, Cc1 0.3
       or 0.5 pF, stage 2 mirror ratio 2 or 3
     - best lowest margin 35.2 deg (6 pF, Cc2 0.6 pF, Cc1 0.3 pF, ratio 2:
       35.2 / 39.6 / 42.8 / 46.0 deg, the last from an unsettled operating
       point), with the load step at 449 and 588 mV
   * - 2
     - A feed-forward capacitor of 50 to 250 fF across the upper divider
     - no gain; the lowest margin fell from 30.6 to 28.5 deg
   * - 3
     - Headroom resizing, mirror ratio 3, larger folding sinks (present
       design)
     - 27.4 / 32.0 / 37.6 / 43.2 deg

The loop gain shows a conditionally stable band below the crossover, and its
phase recovers to only about -137 degrees before parasitic poles near
100 MHz pull it down again. A margin of 45 degrees needs that peak moved,
not only the crossover.
