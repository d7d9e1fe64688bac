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

1.5 Operating point at ss_cold and 5 mA
---------------------------------------

The operating point of the psrr, noise and stability benches does not
converge at ss_cold with 5 mA, although the trim bench reaches the same load
in a transient and regulates. A starting guess for the gate did not help.
This stays open, and the rows that need it are pending.

1.6 Load-step deviation
-----------------------

The load_step bench at tt gives 395 mV on the 0.1 to 5 mA edge and 843 mV on
the way back, against 300 mV. The loop settles within 0.1 mV by 10 us, so the
deviation comes from the first microsecond, when 4.9 mA against 100 pF moves
vout by 49 mV for every 10 ns of lag. The attempts so far are recorded here.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result (load_step and stability benches, tt, schematic)
   * - 1
     - Stage 2 fixed tail from 0.5 to 2 uA (MT2 4 um wide)
     - 395 / 845 mV, no change; phase margin at no load fell from 30.7 to
       3.1 deg, so the change was not kept.

A fast path that acts on the gate during the edge, ahead of the main loop, is
the next candidate.
