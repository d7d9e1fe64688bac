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
regulated the same load, and at ss_hot even the fallback failed. The AC
benches now start Newton's method from node sets of the settled state
(supplies, vout, vref_f, the gate, ibias, sense and n1, as fits in vdd and
iload to the settled operating points), with the iteration limit raised.
Newton's method from these node sets was sensitive to small changes: on
the extracted ldo_ea it missed at ff_hot and 500 uA, and on the schematic
at tt and 50 uA, so the transient fallback was kept behind the node sets.
The cause was the gate of the stage 2 pull-down mirror (nd), which had no
node set. The PSP devices start from the previous solution, so nd began at
0 V, and Newton's method wandered for thousands of iterations after the
node sets were released. Exact node sets on the gate, ibias, sense and n1
alone still missed at ff_hot and 500 uA, and adding one on nd gave
29 iterations. Fits with errors of about 50 mV on more nodes of the
amplifier (ncb, n1r, ncg, vcasn, pbias, padapt) made the result erratic
and were not kept. With nd set per load, every locked corner and load
converges directly in 20 to 400 iterations, extracted and schematic, and
the transient fallback is turned off, so a missed operating point fails
the run. nd is named differently in the extracted and the schematic
netlists, and ngspice rejects an expression node set on a missing net,
so its values are plain numbers chosen by load. The fits must be renewed
when the stages change.

After the anti-windup branch and the gate clamp were built, the load step
bench, which had only a node set on vout, found no operating point on the
extracted ldo_ea at ff_hot (gmin and source stepping failed, and the
transient operating point stopped on a too small time step), so the first
sign-off run of ldo_ea failed. The bench now starts from the shared node
sets at its first plateau of 0.1 mA and converges at every corner.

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

1.9 Phase margin of the first cut
---------------------------------

The margin at the gate lead stayed between about 18 and 45 degrees over the
loads and corners of the first cut. Three attempts were recorded, each from
the stability bench on the schematic.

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
     - Headroom resizing, mirror ratio 3, larger folding sinks
     - 27.4 / 32.0 / 37.6 / 43.2 deg

The cause was the order of the poles and zeros, not their spacing. Three
poles (n1, output and gate) lay below the two zeros, so the phase fell to
-217 degrees while |T| was large, and no allocation of the same
capacitors could remove that. The loop was then placed by hand analysis
(loop analysis, section 1) with the gate pole above the lower zero, which
gave 47 to 72 degrees at every corner and load with the phase above -172
degrees wherever |T| > 1 (``make check``, ldo_ea extracted).

1.10 Load step with C1 returned to vin
--------------------------------------

With the new placement and C1 = 8 pF from n1 to vin, the load step read 323
and 493 mV at tt in a scratch transient. n1 and n1r move together by about
0.3 V between no load and 5 mA, because the adaptive folding current
changes the Vsg of the stage 1 mirror, and with C1 to vin that move had to
be charged by the 0.15 uA first stage. C1 now returns to n1r, so the
common-mode move needs no charge, and the step fell to 79 and 41 mV at tt
(load_step bench, extracted ldo_ea).

1.11 Load-dependent offset of stage 1
-------------------------------------

The mismatch run misses by far more than the first cut did: 63.9 mV worst,
7 of 16 samples outside 10 mV (``make check``, tt samples). A scratch deck
that shifts the gate of one device by 1 mV at a time, at no load and at
5 mA, gave the cause.

.. list-table::
   :header-rows: 1

   * - Device
     - vout per mV, no load
     - vout per mV, 5 mA
   * - input pair MIA
     - 2.0 mV
     - 2.0 mV
   * - stage 1 mirror MLA
     - 14.3 mV
     - 3.5 mV
   * - fixed folding sink MKA
     - 13.3 mV
     - 1.4 mV
   * - adaptive folding sink MKAA
     - 0.9 mV
     - 4.7 mV
   * - any stage 2 device
     - under 0.05 mV
     - under 0.01 mV

The 2 uA fold current, which holds the Cc1 buffer pole above the no-load
crossover, is thirteen times the 0.15 uA tail, so the mirror and sinks are
seen through gm of about 20 uS over gm1 of 2.8 uS. At 5 mA gm1 rises
ninefold and most of that offset disappears, which the code held from no
load cannot follow. Three changes were tried in scratch runs of 16
mismatch seeds at tt (vout at 0 and 5 mA, code 16, no search).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 1
     - Fixed stage 1: adaptive tail and adaptive sinks removed
     - shift 0 to 5 mA 0.14 mV sigma (from 12.2 mV), untrimmed 14.5 mV
       sigma, but the 5 mA margin fell to 39.7 deg at ss_cold
   * - 2
     - As 1, with the mirror at 16 by 20 um and the sinks at 32 by 32 um
     - untrimmed 5.0 mV sigma, shift 0.05 mV sigma, but the loop is
       unstable at 5 mA (margin -37.5 deg at ss_cold) and n1 runs out of
       headroom at 2.5 V
   * - 3
     - Adaptive tail cut to 1/13 of the adaptive sinks, so the fold and the
       tail keep one ratio at every load (mirror also at 48 um)
     - shift still 13.8 mV sigma, because the fixed sinks and the mirror
       change gm/I with load while the pair does not

The row stays open. A fix needs the mirror and sinks seen through a gm
that scales with gm1 at every load, for example one bias current for the
whole first stage that holds fold and tail in one ratio, with the mirror
and sinks degenerated so that their gm/I does not change with load.

1.12 Gate pulled down during the input ramp
-------------------------------------------

With the stage 2 ratio at 8 and no bleed in the mirror diodes, the start-up
bench peaked at 1.60 V at tt. While vin passed 0.8 to 1.6 V, n1 and n1r
were pulled to ground by the folding cascodes, so the pull-up had no
current, while the large pull-down mirror conducted as ncb lagged behind
vin. A small bleed on the da side only made it worse (the output latched at
vin). A PMOS from vin to the gate with its gate on pbias now holds the gate
up until the stages are biased and then carries 0.5 uA (about 60 nA since
the change of section 1.16). The start-up peak
is 1.200 V at every corner (``make check``, ldo_ea extracted).

1.13 Overshoot at wake-up and slow recovery of n1
-------------------------------------------------

On the slow-ramp bench (1 ms ramp into 240 ohm) vout reaches 1.570 V at tt
and 1.764 V at ss_cold (``make check``). The reference filter has settled
long before the stages wake near vin = 1.65 V, so the loop sees its full
error at once, drives the gate to vss and then needs tens of microseconds
to pull it back, because n1 slews at the 0.15 uA tail into the 8 pF of C1
(about 19 mV/us).

The gate recovery bench misses for the same reason (768.6 mV at tt, 50 us
after release). A copy of its deck on the stage schematics shows the gate
back at vin within 0.5 us of release, so MP turns off and the 100 pF load
falls through the divider alone, crossing 1.2 V at about 24 us. n1 was
driven to vin while the gate was held, and it has to come down about 0.7 V
at the tail's slew rate before the gate can move, so MP is still off at
50 us and vout reads 0.43 V.

One change was tried for the slow ramp in a scratch run: the detector of
the reference clamp was given a 1 by 16 um diode, so that Cf is released
later in the ramp. The peak rose to 1.688 V at tt and 1.656 V at ss_cold,
since the overshoot comes from the slew of n1 and not from the reference.
For the gate recovery, the first stage's fixed tail was doubled to 0.3 uA
with Cc1 raised to 3 pF, which keeps the lower zero in place and doubles the
slew of n1. In a scratch copy of the deck at tt the error at 50 us fell from
768.8 to 412.8 mV (514.7 mV with the folding sinks also doubled), while the
lowest loop phase at ss_cold fell to -188 degrees at 5 mA, so the change was
not kept. A slew boost of the first stage (extra tail current only while the
input pair is fully steered) would address both cases without moving the
small-signal placement. It is tried in section 1.14.

1.14 Pass device slammed on after it was turned off
---------------------------------------------------

Both large-signal rows share one more cause, found while the slew boost was
tried. Whenever the loop turns MP fully off (the gate at vin), it has no
gain until the gate has fallen by about one threshold again. Stage 1 winds
up over that dead zone, and the gate arrives at MP's conduction edge with
stage 2 fully steered. As MP conducts, the sense current raises the stage 2
tail, which pulls the gate further down, so MP is slammed on and vout
overshoots by far more than the slew of n1 alone explains.

The attempts below were scratch runs at tt on the stage schematics, made
with ``signoff sim signoff/mystic_rail.toml BENCH --corner tt --schematic``
in a scratch copy of the tree whose built stage netlists had been edited.
The first attempt for each row is the one of section 1.13.

.. list-table::
   :header-rows: 1

   * - Row
     - Attempt
     - Change
     - Result at tt
   * - gate_recovery
     - 2
     - Slew boost: a replica input pair on its own 0.3 uA tail and two
       rectifying NMOS mirrors with a 2 to 1 dead zone inject up to 2 uA
       into n1 in either direction
     - n1 slews at 0.23 V/us, but MP is slammed on from off and vout runs
       between 0.9 and 3.25 V, 2046.6 mV at 50 us
   * - gate_recovery
     - 3
     - As 2, with a gate clamp (a diode replica of MP at 0.25 uA and a
       PMOS follower hold the gate near MP's conduction edge) and the
       boost cut to 0.5 uA
     - 114.4 mV at 50 us (123.7 mV with the 2 uA boost); vout relaxes
       slowly between 0.87 and 1.34 V
   * - slow_ramp_peak
     - 2
     - Reference filter released by an ideal switch at vin = 1.8 V, a
       timing experiment only
     - 1.650 V: the loop starts from 0 V, the gate falls through the dead
       zone and MP is slammed on
   * - slow_ramp_peak
     - 3
     - Gate held at vin and the reference filter held empty by ideal
       switches up to vin = 2.0 V, a timing experiment only
     - 1.836 V: n1 winds down while the loop is held, and the gate falls
       to vss on release
   * - gate_recovery
     - 4
     - As 3 with the boost at 1 uA, the clamp replica at 62 nA (MP near
       0.5 uA at the clamp), and an anti-windup branch that sinks 4 uA from
       n1 once n1 rises about 0.2 V above n1r
     - 5.3 mV at tt, 14.1 mV at ss_hot, 0.4 mV at ff_hot, 54.3 mV at
       ss_cold, where vout relaxes between 1.04 and 1.35 V with a 12 us
       period
   * - slow_ramp_peak
     - 4
     - The boost and clamp of gate recovery attempt 3 with the 2 uA boost
     - 1.304 V at vin = 1.49 V, the dwell at 2.2 V flat (0 mV)
   * - slow_ramp_peak
     - 5
     - The boost at 0.5 uA with the clamp follower at 32 um
     - 1.244 V at tt (met), but with a 1 uA anti-windup sink added
       1.413 V at tt and 1.643 V at ss_cold

With the boost, the clamp and the anti-windup branch, gate recovery is met
at three corners and stage 1 no longer winds up. In a tt run of the same
circuit with the boost at 0.5 uA and a 1 uA anti-windup sink (gate recovery
2.8 mV), the phase margin (55.6 to 90.8 degrees), the lowest phase (-164.8
degrees), the load step (75.1 and 43.7 mV), start-up and the quiescent
current (33.4 uA) stayed within their rows. What is left at
ss_cold is a relaxation at no load. Each time MP turns on from the clamp
it overshoots by about 150 mV, and the divider alone then pulls vout down
at about 30 mV/us, slower than the loop. The 23 devices were not drawn,
and the change was not checked against the mismatch run. A fix still needs
the turn-on from the clamp tamed, for example by limiting how far the
adaptive stage 2 tail can rise while stage 2 is fully steered, and a
second pass over the loop placement. Both rows stay in the pending list
with the figures of the committed design.

A review of the boost (design review, section 1.5) showed that once it
conducts it adds several times gm1 at n1, and a stability run with the
replica offset into its active region gave -32.6 and -36.6 degrees at no
load. The boost was therefore dropped. What was built is the anti-windup
branch with its sink raised to 50 nA, which bounds n1 about 0.2 V above
n1r, the output discharge mirrored from it and limited to about 30 uA by a
series NMOS on nbias, and the gate clamp. With these, gate recovery reads
0.30, 0.65, 4.52 and 0.48 mV at tt, ss_cold, ss_hot and ff_hot on the
extracted ldo_ea (``signoff sim signoff/mystic_rail.toml gate_recovery
--corner CORNER``), and the row is met. The slow ramp improves to 1.419 V
at tt and 1.728 V at ss_cold on the stage schematics but still misses,
because nothing bounds n1 from below while the stages wake. A release with
vout 150 mV high (release bench) dips to 0.54 to 0.88 V, since n1 needs
about 10 us to leave its bound while MP sits at the clamp.

A sixth attempt on the slow ramp repeated the ideal late release of the
reference filter (vin = 1.8 V, a timing experiment only) on the circuit with
the anti-windup branch and the gate clamp. It still peaks at 1.382 V at tt
and 1.623 V at ss_cold on the stage schematics. In the waveform at tt, with
the reference held near 0 V and 240 ohm on vout, n1 sits about 0.1 V below
n1r, so stage 2 is steered towards pull-down, and when MP first conducts
(at vin = 1.58 V) the gate falls from 1.02 to 0.07 V within a microsecond
and vout jumps to 1.38 V. The rising sense current, which raises the
adaptive tail of stage 2, was suspected of driving this.

A seventh attempt put a 90 um by 2 um NMOS on nbias under the adaptive
tail of stage 2, so that the tail cannot rise much beyond its 5 mA value.
The slow ramp still peaked at 1.361 V at tt and 1.686 V at ss_cold, and the
5 mA margin at tt fell from 68.9 to 59.8 degrees, so the limit was not kept.
The slam therefore does not need the adaptive tail to rise, and the
remaining cause is stage 1 itself, which winds down while MP is off and has
to come back through the 0.15 uA tail.

The release row (lowest output at least 1.188 V) was run on four variants
of the branch, on the stage schematics with ``signoff sim ... release
--corner CORNER --schematic``. The table gives the lowest output at tt,
ss_cold, ss_hot and ff_hot.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Variant
     - Lowest output (V)
   * - 1
     - anti-windup at 50 nA, discharge not limited
     - 0.000, 0.420, 0.044, 0.001
   * - 2
     - anti-windup at 50 nA, no discharge
     - 0.815, 0.874, 0.733, 0.686
   * - 3
     - anti-windup at 50 nA, discharge limited to about 30 uA
     - 0.775, 0.872, 0.711, 0.610
   * - 4
     - as 3 with the anti-windup at 100 nA and Cc2 into yd
     - 0.863, 0.929, 0.802, 0.732

Without a limit the discharge keeps conducting after stage 1 reverses,
because its mirror gate empties only through the diode's falling current,
so it can empty vout. With the limit the dip is set by the dead time of n1
between its bound and the point where stage 2 turns, about 10 us, while MP
sits at the clamp and the divider pulls vout down at 40 to 50 mV/us. A fix
needs that dead time cut by about a factor of ten, for example by holding
MP at the clamp closer to the no-load current, and it stays open.

1.15 Supply gain near 20 MHz
----------------------------

The worst supply rejection from 1 to 100 MHz at 5 mA reads -4.9 dB at tt
and -6.2 dB at ss_cold on the stage schematics (psrr bench, ``--schematic``),
against the project's own row of at least 0 dB. The cause is the reference
of the inner Miller loop. Cc2 returns into ncb, the diode node of the
pull-down mirror, which sits on vin through 1/gm of MPB (5.7 kohm at tt and
5 mA) and follows 0.69 of the ripple near 20 MHz. With vout quiet, Cc2 then
carries about 13 uA per volt of ripple, which MPD multiplies by 8.2 into the
gate, whose admittance there is only about 88 uS. Above about 1 MHz the inner
loop is the only loop left (loop gain +5.7 dB at 20 MHz at the gate lead), and
it drives vout towards ncb, that is towards vin. A copy of the psrr_paths
deck with the stage 2 supply split showed the ncb side alone at +4.2 dB and
the da side at -8.3 dB in opposite phase, and feeding Cc2 from an ideal
v(vout) + v(vin) brought the total from +4.9 to -5.9 dB. Three changes were
tried in scratch copies of the stage netlists.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 1
     - 0.15 pF of cap_cmim from da to vss, so that the two diode nodes
       carry equal ripple currents
     - psrr_hf +1.6 dB at tt and +2.6 dB at ss_cold, but the 500 uA phase
       margin falls to 43.2 deg at tt, and the cancellation relies on
       matching of the two sides
   * - 2
     - Cc2 of 1.2 pF returned into yd, the source of the output cascode
       of the pull-down, which is referenced to vss
     - psrr_hf -3.3 dB at tt and the 5 mA margin 25.3 deg, since the
       triode MNBO passes only about 0.7 of the Cc2 current to the gate
   * - 3
     - As 2 with Cc2 at 1.75 pF
     - psrr_hf +2.8, +4.9, +4.0 and +1.0 dB at tt, ss_cold, ss_hot and
       ff_hot, load step 69 and 80 mV at tt and ss_hot, but the 5 mA margin
       at ff_hot is 42.4 deg, because the crossover falls to 26.9 MHz,
       below the zero that lifts the phase near 40 MHz

Attempt 3 shows the direction, a vss-referenced return for Cc2, but it
costs the ff_hot margin and about 1170 um2 of MIM, and it needs yd brought
out of stage 2, so the layout changes too. The row stays in the pending
list. The next step is a crossover moved up into the zero's phase lift
(Cc2 near 2.2 pF, or more drain voltage on MNBO), checked at all four
corners and extracted.

A fourth attempt, Cc2 of 2.2 pF into yd, gave +5.0, +7.3, +6.5 and +3.6 dB
at tt, ss_cold, ss_hot and ff_hot on the stage schematics, with margins of
54.0 deg or more and the lowest phase at -167.8 deg or above at every load.
With it, gate recovery missed at ss_cold and ss_hot (32.2 and 16.2 mV),
because the stronger inner loop slows the gate at release. Raising the
anti-windup sink from 50 to 100 nA, which bounds n1 closer to n1r, brought
it back to 0.27 to 7.94 mV. Both changes were built after a second review
(design review, section 1.6). Raising vcasn, which the review suggested so
that MNBO leaves its triode knee, took MNCO out of saturation at ss and was
not kept.

On the extracted ldo_ea the 2.2 pF return still read -0.44 dB at ff_hot
(``signoff run signoff/mystic_rail.toml``), since the extracted gate and yd
carry more capacitance than the schematic. Cc2 was raised to 2.6 pF, which
gives +1.4 dB at ff_hot and +2.9 dB at tt extracted. That in turn slowed
gate recovery at ss_hot to 17.7 mV, and the anti-windup sink was raised
again, to 200 nA, which brings it to 5.0 mV at ss_hot and 8.6 mV at
ss_cold. Every row outside the pending list then holds on the extracted
core in a sign-off run of the spec group.


1.16 Stage 1 wound up before stage 2 woke
-----------------------------------------

Waveforms of the slow-ramp bench on the stage schematics (``signoff sim
signoff/mystic_rail.toml slow_ramp --corner CORNER --schematic``, in a
scratch copy with node voltages written out) showed the last cause of the
overshoot. The reference filter was released at vin = 1.45 V at tt and
1.63 V at ss_cold, while stage 2 only gains gain near 1.56 and 1.76 V,
because its NMOS pair takes n1r, one PMOS Vsg below vin, as its common
mode. Stage 1 is alive from about 1.1 V, and the few millivolts that the
clamp leaves on vref_f wound n1 0.2 to 0.4 V below n1r. When stage 2 woke,
it pulled the gate to vss and vout followed vin for the 20 to 40 us that n1
needed to come back. Forcing stage 1 to the other side does not help alone,
since the loop then needs 10 to 18 us to reach the conduction edge of MP
while vref_f rises with its 5 to 8 us time constant, so MP is again slammed on
at an error of about 0.2 V.

The table below gives the slow-ramp peak of each attempt at tt, ss_cold,
ss_hot and ff_hot on the stage schematics, continuing the numbering of
section 1.14.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Peak (V)
   * - 8
     - Release moved above the wake of stage 2 by an rhigh resistor in the
       detector, and n1 pushed up during the clear by an NMOS from ncgr to
       vss on clr
     - 1.632, 1.861, 1.614, 1.336
   * - 9
     - As 8 with the reference filter resistor raised four and ten times,
       a timing experiment only
     - 1.630 and 1.615 at tt, 1.811 and 1.583 at ss_cold
   * - 10
     - As 8 with the push limited to 0.5 uA and n1 held by the clamp
       current (below), with the output discharge kept
     - 1.604 and 1.502 at tt and ss_cold
   * - 11
     - n1 held on n1r by a switch while clr is high, the gate pull-up MGU
       cut to about 60 nA, n1 held by the clamp current with a 0.3 uA dead
       zone and no discharge, and the later release
     - 1.2001, 1.2001, 1.2001, 1.2011

Attempt 11 was built. While vin is low, MSH shorts n1 to n1r, so stage 1
cannot wind and stage 2 wakes with a balanced input. The release now comes
at 1.76 V at tt, 2.04 V at ss_cold, 1.78 V at ss_hot and 1.46 V at ff_hot,
above the wake of stage 2 and below the 2.2 V dwell. The clamp follower MCL
now returns its current through a 0.3 uA dead zone (MWZ) into the diode
MWL, and MWS sinks twice the excess from n1. When stage 2 drives the gate
into the clamp, n1 is therefore held where stage 2 just keeps it there, and
the loop leaves the clamp as soon as the error reverses. The dead zone keeps
the follower's leakage at no-load regulation out of n1. That leakage is 30
to 100 nA at the corners, at two crossings and over 16 mismatch samples at
ss_cold (design review, section 1.7). The branch of section 1.14 (MWX, MWR, MWP, MWL) and the output
discharge were removed. MGU was cut because its 0.5 uA moved the clamp's
release point by about 50 mV of n1 at no load.

The release row was run on the same variants (``release`` bench,
``--schematic``). The table gives the lowest output at tt, ss_cold, ss_hot
and ff_hot, continuing the table of section 1.14.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Variant
     - Lowest output (V)
   * - 5
     - n1 held by the clamp current with a mirror ratio of 0.5, discharge
       mirrored from it and limited to about 30 uA
     - 0.555, 0.715, 0.544, 0.475
   * - 6
     - as 5 with a ratio of 1 and no discharge
     - 1.129, 1.146, 1.117, 1.082
   * - 7
     - as 6 with a ratio of 2 (built)
     - 1.132, 1.148, 1.120, 1.128
   * - 8
     - as 7 with the dead zone cut to 0.15 uA
     - 1.150, 1.162, 1.145, 1.139

With the discharge, vout is emptied while n1 unwinds from the state in which
the bench starts. Without it the dip is set by the no-load speed of the
loop. After vout crosses 1.2 V, MP must rise from the 1.5 to 1.8 uA that
it carries at the clamp (the replica MCD1 sets 0.5 uA at its own, smaller
Vsd) to the 3.6 to 7.6 uA of the divider, so the gate must fall by 40 to
80 mV. With stage 2 near 9 uS at no load and n1 slewing at 10 to 19 mV/us,
that takes a few microseconds while the divider pulls vout down at 40 to
95 mV/us. Even a loop with no windup at all would dip by the missing
current over 2 pi f_u CL, about 21 mV at ss_cold, where the no-load
crossover is 0.16 MHz, which gives 1.179 V. Attempt 8 and a follower at
8 um with a 0.1 uA dead zone (1.140 V at worst) were not kept, because their
dead zones sit closer to the follower's leakage at no load. The row stays
in the pending list. Meeting it needs a faster no-load loop or a clamp level
that follows the divider current.

The mismatch row moved with this change, from 2 to 9 of 16 dies outside
10 mV (19.0 mV worst, ``signoff sim signoff/mystic_rail.toml trim --corner
tt``, ldo_ea extracted). The circuit is not the cause. The kit draws
mismatch from one sequence in netlist order, so the new resistor in
ldo_bias moved every later draw, and in a schematic run of 10 dies a
shorted dummy resistor in its place gives exactly the figures of the new
circuit (8 of 10 outside, against 3 of 10 without it). A second set of 16
dies (``--seed 7``) reads 6 of 16 outside on the previous circuit, with one
die latched at vin at no load, and 8 of 16 (21.1 mV worst) on the new one.
The earlier 2 of 16 was therefore a favourable set, and the load-dependent
offset of section 1.11 fails about half the dies. Operating points of
three of the new dies at code 16 (scratch decks from their trim runs, ldo_ea
extracted, loads from 0 to 5 mA) show the output moving by -19.4, +18.0 and
+11.5 mV from 0 to 5 mA, about half of it below 100 uA, as the 1/gm1 law of
section 1.11 gives.

1.17 Sense node without its gate load
-------------------------------------

The load-independent first stage of the offset budget, section 1.2, takes
its sensed share through one small device, MSS, instead of the two 128 um2
sinks that the previous stage hung on the sense diode. On the stage
schematics (``signoff sim signoff/mystic_rail.toml stability --schematic``
at every corner) the margin with the loop broken at vfb fell to 26 to 32
degrees at no load, the gate-lead margin at 500 uA to 43 degrees, and at
ff_hot, 5 mA, the loop gain showed a notch near 20 MHz that dipped below
0 dB with the phase near -150 degrees. Changes to the stage's fold ratio,
pair size, tail current and C1 moved none of these, but 1.5 pF from the
sense node to vss removed the notch and raised the vfb margin to 40 to 59
degrees. MS carries the loop signal on the gate, and without the old gate
load the path from the gate through MS, the sense diode and the adaptive
tails closed a fast local loop. The sense node now holds CSN, a 1 pF MIM in
ldo_bias, and Cc1 was raised from 1.5 to 2.0 pF, which took the vfb margin
to 50 degrees or more at every corner and load on the schematics.

1.18 First stage unbiased during start-up
-----------------------------------------

With the summed bias, the start-up bench at ss_cold (stage schematics) read
a 3.30 V peak and 1041 mV at 50 us: vout followed vin. The fold diode MNS
charges about 4 pF of sink gates with half the summed bias, 85 nA at no
load, so nsum was still at 0.16 V when the clear ended at vin = 2.1 V, and
the wide mirror sits only about 0.3 V below vin, where the hold switch MSH
(an NMOS with its gate at vin) no longer conducts. With stage 1 dead, the
clamp's anti-windup pulled n1 below n1r and stage 2 pulled the gate down.
MNK now ties nsum to the ibias diode while clr is high, so the sinks are
biased when the clear ends. The start-up rows read 1.2001 V and 0.2 to
4.2 mV at 50 us on the schematics.

1.19 Slow recovery through the sense filter
-------------------------------------------

After CSN was added, gate_recovery read 21.6 mV at tt and 11.8 mV at ss_hot
on the schematics. While the gate is held at vss, MSC cuts the sense current
and the sense node falls to 0.23 V. MS returns only a few nA at no load, so
CSN took 20 to 30 us to recharge, and the adaptive tails of both stages came
back with it. MSK, a PMOS from pbias, now keeps about 0.1 uA in the sense
diode at all times. gate_recovery reads 0.04 mV at tt, and release_lowest,
which had stayed pending under the previous stage, reads 1.192 to 1.197 V
at every corner on the schematics. A keep-alive of half that current left
release_lowest at 1.183 V. The gate-lead margin at no load falls as the
keep-alive grows, because stage 2 carries seven times the sense current:
64 degrees with 60 nA and 55 degrees with 0.1 uA at ff_hot.

1.20 Supply ripple through the body of the input pair
-----------------------------------------------------

The psrr_paths bench at ss_cold, 5 mA, on the stage schematics gave the
stage 1 path as -50.7 dB at 10 kHz and -19.4 dB at 1 MHz, 7 and 10 dB worse
than the previous stage, and the psrr row read 12.4 dB at 1 MHz against the
12 dB limit. The 40/2 um pair has four times the gate area of the previous
one, and its well on vin coupled the ripple into vfb, which the divider
holds through about 60 kohm, through the gate-to-body capacitance. The pair
now sits in a well of its own tied to the tail. The stage 1 path reads
-82.7 dB at 10 kHz and -41.3 dB at 1 MHz, and the psrr row 17.5 dB at
ss_cold on the schematics. The divider path sets the figure again.

1.21 Saturation margin of the pull-down mirror
----------------------------------------------

The headroom bench prints the lowest Vds less the model's Vdsat over the
tails, cascodes, pairs, mirrors, MS, MSC and the pull-down mirror, and the
project's own row asks for 50 mV at no load and 5 mA at every corner. On
the stage schematics it is missed in three places: the pull-down mirror
MNBI/MNBO at 5 mA (-153 mV at ss_cold, -312 mV at ff_hot), the cascode MNCI
at no load at ff_hot (-58 mV), and MS and the fixed stage 2 tail MT2 at
ss_cold, 5 mA (+14 and +37 mV). The first stage meets it with 280 mV or
more. Widening MSC from 10 to 40 um took MS from -54 to +14 mV at ss_cold.

The table below gives the attempts on the pull-down mirror, with the worst
margin of MNBI at 5 mA and of MNCI at no load over the four corners, on the
stage schematics (headroom bench, scratch runs).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - MNBI, 5 mA (mV)
     - MNCI, no load (mV)
   * - present
     - vcasn from MB4 1/8 um, MNBI/MNBO 20/1 um, MNCI/MNCO 20/0.5 um
     - -312 (ff_hot)
     - -58 (ff_hot)
   * - 1
     - MB4 0.5/8 um, so vcasn rises about 0.2 V
     - -16 (ff_hot)
     - -217 (ff_hot)
   * - 2
     - MB4 0.7/8 um, the four pull-down devices twice as wide
     - +69 (ff_hot)
     - -171 (ff_hot)
   * - 3
     - MB4 1/8 um, the four pull-down devices twice as wide
     - -47 (ff_hot)
     - -109 (ff_hot)
   * - 4
     - own cascode bias for MNCI and MNCO: a diode MNV (1/2.4 um) fed by a
       sixteenth of the mirror current (MPV from ncb) and 4 uA from pbias
     - +93 (ss_cold)
     - +88 (ff_hot)

No fixed vcasn can serve both loads. The bottom device needs vcasn less
Vgs of MNCI above its own Vdsat plus 50 mV, and the cascode needs Vgs of
MNBI less that difference above its Vdsat plus 50 mV, so vcasn less Vgs of
MNCI must lie between about 0.15 and 0.45 V at no load and between 0.39 and
0.67 V at 5 mA, while Vgs of MNCI itself moves by 0.35 V over the load. The
cascode bias of the pull-down mirror has to follow its current, for example
a diode fed from a copy of the ncb current and lifted in weak inversion by
a fixed current. Attempt 4 built that bias, and the pull-down mirror then
kept 88 mV or more at every corner and load on the stage schematics, with
MS (+14 mV) and MT2 (+37 mV) at ss_cold, 5 mA, left as the lowest. It also
cut the load-step rise from 147 to 54 mV at ss_hot on the extracted core.
With the mirror saturated at 5 mA, however, the inner loop through yd grew
stronger, and no Cc2 held both other rows on the extracted core: 3.6 pF
gave 43.8 degrees at ss_cold, 500 uA (locked limit 45) and 3.0 pF gave
-1.9 dB of supply rejection near 18 MHz at ff_hot (own limit 0). The
attempt was not kept, and the row stays pending with the present circuit's
-320 mV; the best figure of an attempt is +14 mV (attempt 4, MS at ss_cold).

1.22 Planted layout slip too slow to extract
--------------------------------------------

The planted layout fault that sent every Metal2 drop to the first track of
its net anywhere in the block was caught by LVS on the earlier block. On the
redrawn block, whose channels and rails are longer, the shorts it makes kept
Magic's extraction running for more than 10 minutes of one core, which the
30-minute aim of CI cannot carry. It was replaced by a slip of the same
routing step that LVS catches in seconds: the trunk bus lands only the
first Metal3 track of each net on its trunk, so the net's tracks in other
channels float.

1.23 Supply gain near 18 MHz on the extracted core
--------------------------------------------------

With the first stage of the offset budget, section 1.2, the sign-off run
read the lowest supply rejection from 1 to 100 MHz at -4.4 dB at ff_hot and
below 0 dB at tt and ss_hot, with ldo_ea extracted, against +0.7 to +5.8 dB
on the schematics. The dip lies at 14 to 18 MHz, just under the 5 mA
crossover. The psrr_paths bench at ff_hot on the stage schematics gave the
stage 1 path as -9.8 dB at 20 MHz with the 150/2.5 um mirror and -20.4 dB
with a 72/1.2 um mirror of the same W/L: the wide mirror's capacitance from
n1 and n1r to vin lets the ripple through as a difference at the stage 2
input. A larger Cc2 holds the output down there through the inner loop, at
the cost of the margin at 500 uA. A smaller mirror, however, let the
light-load step ring: on the 0.1 to 5 mA edge the output rose by up to
235 mV before its dip at ss_hot, since with 0.5 uA of fold current at
0.1 mA the Cc1 buffer slews while vout moves fast. The load-step figures now
count the largest excursion either way from the level before the edge.

The table below gives each trial on the extracted core (psrr, stability
and load_step benches with the layout rebuilt, scratch runs); the row kept
is the last.

.. list-table::
   :header-rows: 1

   * - Mirror MLA/MLB (um)
     - Cc2 (pF)
     - Lowest PSRR 1 to 100 MHz (dB)
     - Margin, ss_cold, 500 uA (deg)
     - Load step rise, ss_hot (mV)
   * - 150/2.5
     - 2.6
     - -4.4 (ff_hot)
     - 57.1
     - 122
   * - 72/1.2
     - 3.0
     - -1.1 (ff_hot)
     - 54.1
     - not run
   * - 72/1.2
     - 3.4
     - +0.4 (ff_hot)
     - 50.8
     - 276
   * - 150/2.5
     - 3.4
     - -0.8 (ff_hot)
     - 49.8
     - 115
   * - 150/2.5
     - 3.8
     - +0.4 (ff_hot)
     - 46.9
     - 114
   * - 108/1.8
     - 3.4
     - +0.6 (ff_hot)
     - 51.0
     - 205
   * - 130/2.2
     - 3.6
     - +0.5 (ff_hot)
     - 48.7
     - 147

The kept sizes leave 0.5 dB on the supply row, 3.7 degrees on the margin
row and 150 mV on the load-step row. More fold current at light load would
remove the slew of the Cc1 buffer, but it raises gm1 at no load with it.

1.24 Model decks that lost their operating point
------------------------------------------------

On the present circuit the model bench stopped at two corners. One
mismatched die at tt and one at ss_cold found no operating point at 5 mA
from the bench's node sets, and with ngspice's transient fallback given a
supply ramp, the die settled in a state with vcasn at 0.74 V and the
folding nodes near vss. In a faulted copy (the short ladder unit) the
settling deck at ss_cold, 500 uA, and the noise deck at tt stopped with
'timestep too small'. Each mismatched die is now simulated at each load
from the nominal die's settled state at that load, the noise deck starts
from the settled state at 5 mA, and every settling deck is tried with
transient steps of 50, 20 and 10 ns in turn (mystic_rail/model/decks.py).
The model bench then completes at every corner, with and without the
fault.

1.25 Output carried up by fast input ramps
------------------------------------------

With the input ramped to 3.3 or 3.6 V in 1 or 2 us, and vref and ibias
present from the start, the output followed vin to the top of the ramp at
tt, at no load and at 240 ohm, and at 5 us it reached 1.28 to 1.70 V
(fast_ramp bench, schematic, before the change). Only MGU, a 0.5/8 um
device of about 6 uA, pulled the pass gate up while stage 2 was unbiased,
so the gate lagged vin and MP conducted; once biased, the loop itself
pulled the gate down against a target that the soft start had not yet
lowered. Fix: a gate holder, MGH in ldo_pass, whose gate gh a 0.3 pF
capacitor holds at vss until a pbias mirror lifts it once the start-up
detector (por) lets go, with 0.27 V of hysteresis on por. A replica of MGH
(MIP against MIS) makes clr and clrb, so the soft start, the stage 1 hold
and the clamp are released in the same moment as the gate. fast_ramp then
reads 1.189 to 1.200 V at the four corners on the schematic.

1.26 Hold released with stage 2 out of balance
----------------------------------------------

The first holder released the gate with n1 56 mV below n1r, and stage 2
drove the gate to vss within 0.5 us: the output reached 3.1 V at 240 ohm.
Two causes. With the gate held at vin, the clamp follower MCL carried the
holder's current into wl, so MWS pulled n1 down while the gate was held;
and MSH, an NMOS with its gate at vin, could not short n1 to n1r one Vsg
below vin, because its body effect cut it off. Fix: MCH lifts the clamp
reference c2 to vin while clrb is low, so the clamp takes nothing from a
held gate, and MSH is a PMOS driven by clrb. A first version drove both
from gh; in a 5 us ramp gh passed n1 less a threshold before vin less a
threshold, so stage 1 was freed while the gate was still held, and the
imbalance came back (40 mV). clrb, from the replica, fixed it.

1.27 A discharge ten times the clamp current
--------------------------------------------

The discharge MWD at ten times MWL took release_lowest to 0.975 V at tt
(schematic): after a gate held at vss the adaptive pull-up of stage 2 is
large, its clamp current is large, and the sink ran on past 1.2 V before
the loop reversed. At three times, release_lowest reads 1.192 V, within
1 mV of the figure without any discharge (release deck with the width of
MWD swept at tt: 20, 6, 2 and 1 um gave 0.975, 1.192, 1.193 and
1.193 V).

1.28 Operating points from fitted node sets
-------------------------------------------

Once the holder, its replica and the hysteresis were in, Newton's method
missed the operating point from the fitted node sets at several locked
corners and loads, and from a node set on vout alone in the trim deck.
Every AC deck and the model's decks now take the operating point from
ngspice's transient operating point, which starts every node at zero with
the sources at their values and runs 200 us. Two traps on the way: with a
supply ramp (the sixth optran argument) ngspice left the bias current
source at zero, so the bias starved and the transient settled with vcasn
at 0.74 V and vout 29 mV low at 5 mA, a state that Newton's method from
the old node sets did not find; and at some points one time step stops
with 'timestep too small' while another converges (50 ns at several
locked points, 20 ns at ss, 3.6 V, -20 C with bcs passives). The decks now
step the sources at time zero, give every node 1 Tohm to ground, and take
10 ns steps over 60 us; the soft start settles with a time constant near
4.6 us, and at the points checked vout at 60 us is within 0.11 mV of its
value at 100 us. A retry over shorter steps inside one deck was tried and
dropped: the failed attempt's errors stay in the log, and signoff rightly
reads them as a failed run. Each analysis recomputes the operating point,
so these decks run several times longer than with Newton's method from node
sets.

1.29 Held-state benches started from the wrong state
----------------------------------------------------

The gate recovery and release decks take their operating point with the
gate at vss and vout set by .ic. At ss_cold the Newton search missed it,
ngspice fell back to a transient operating point that ignores .ic, and the
release deck started with the gate at 1.84 V and vout at 0.53 V. It
printed 0.533 V as its lowest output, a figure of the wrong start. The
Newton limit is now 3000 iterations, and both decks print no figure unless
the gate starts within 10 mV of vss and vout within 10 mV of its set
value.

1.30 The model's lag placed on the mirror beside C1
---------------------------------------------------

At 5 mA the model read no valid margin at the gate lead (-296 degrees)
and -1.2 dB of supply rejection at 1 MHz, against 64.6 degrees and
18.8 dB on transistors at tt. Its return ratio followed the transistors'
within 1 dB and 2 degrees up to 1 MHz, and then swung through a false
resonance between 2.5 and 16 MHz. The cause was the rule that turned an
entry into a lag, g/(1 + s tau), whenever its capacitance had the sign
opposite to its conductance and the conductance was the larger at 1 MHz.
The entry of n1 from n1r is gm of the mirror MLA beside C1, gm - sC1, and
at 5 mA gm (119 uS) exceeds 2 pi 1 MHz C1 (51 uS), so the rule gave it a
pole at 2.3 MHz where the circuit has its zero gm/C1. A full 15 by 15
admittance matrix, every entry kept, showed the same swing, so the cause
lay in the form of the entries and not in those left out. Each such entry
is now compared with the admittance measured at 10 MHz, and the form,
lag or g + sC, that lies nearer is taken. The 5 mA margin at tt then reads
66.2 degrees and the 1 MHz rejection 19.0 dB (model bench at tt, stage
schematics).

1.31 Two layout builds at once
------------------------------

In one CI run the planted layout fault of ldo_ea failed to build, with
FileNotFoundError on /tmp/rfcmim_code_pre.py inside the kit's PCell
library. The library writes each preprocessed PCell module under TMPDIR by a
fixed name and removes it after loading, so two layout builds at once (the
two layout faults) removed each other's file. The Makefile now gives every
layout build a temporary folder of its own as TMPDIR.

1.32 The CI run over its time
-----------------------------

With the datasheet's benches and the model's dies added, CI took 32 min on
8 cores, over its 30 min. The decks that read DC levels ran one transient
operating point each (about 6000 steps of 10 ns) for every level, and the
model settled for 200 us. The pins and line-regulation decks now read every
level from one transient, the model settles for 60 us as the benches do,
the stability and noise decks no longer run an op that their own analyses
repeat, the trim deck reads the corner's temperature from a Newton operating
point, and the ladder fault is planted against the ladder's range on
transistors instead of the model's. CI then took 23 min 52 s. A first try
read the temperature from a 2 ns run from zero (uic), which stopped with
'timestep too small' at ss_hot and one other corner.

1.33 Output carried up by a slow input ramp at no load
------------------------------------------------------

The README, the datasheet and the trim procedure said that the output stays
near vss on any input ramp. With the 240 ohm of the slow_ramp deck removed,
so that only the divider loads vout, a scratch copy of that deck at tt on the
stage schematics reads a peak of 1.775 V (``signoff sim ... slow_ramp
--corner tt --schematic``, scratch run, not kept), against 1.200 V at every
corner with the load (slow_ramp_peak, CI run on commit 1fc9c9b, extracted
ldo_ea). The scratch run saved vout alone; the cause below was read from the
waveforms of the runs that first found the case, which are not kept and
were not repeated. Before the start-up detector lets go for good it toggles,
and each time the holder lets go the gate falls while the reference filter
is still near vss, so MP conducts fully; at no load only the divider's
current and the loop's own sink discharge the output capacitance, so vout
climbs with vin until the loop takes over near the detector's release
level. The slow-ramp bench draws 5 mA, which discharges vout between the
pulses, so it never showed the case. In the scratch run vout reads 1.200 V
through the 2.2 V dwell, so at tt the output regulates below the 2.5 V
minimum input; the other corners were not run here. The specification's
1.26 V ceiling binds the 10 us ramp, which holds at every corner (startup
rows of the CI run on commit 1fc9c9b, extracted ldo_ea), so the circuit was
not changed. The documents now say that a fast ramp leaves the output near
vss and a slow ramp at no load does not.
