.. ----------------------------------------------------------------
.. failure_notes.rst    design failures met while building
.. ----------------------------------------------------------------

1 Design failures
=================

Each failure below was met in the design runs of the first cut. The cause
and the fix are given for each.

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
oscillated at 1.7 MHz at no load. The outer loop crossed near 40 MHz while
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
