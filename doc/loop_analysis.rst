.. ----------------------------------------------------------------
.. loop_analysis.rst    pole and zero placement of the nested loops
.. ----------------------------------------------------------------

1 Loop analysis
===============

1.1 Return ratio at the gate lead
---------------------------------

The loop is broken in the lead from stage 2 to the gate of MP, where the
main loop and both Miller loops pass. With the stage 2 output current
summed at the gate, the return ratio is

.. code-block:: text

   T(s) = gm_MP [B s Cc2 + Gm2 Z_n1 (s Cc1 + beta gm1)] / ((s CL + gL)(s C2 + g2))

where B is the stage 2 mirror ratio, Gm2 = B gm_d the stage 2
transconductance, Z_n1 the impedance of n1 and beta = 0.5 the divider
ratio. Its three low poles are p1 at n1, p2 = gL/CL at the output and
p3 = g2/C2 at the gate. The numerator gives two left-half-plane zeros,
near z_b = beta gm1/Cc1 and z_a = gm_d Cc1/(Cc2 C1), and above them the
inner term sets the crossover at wc = B Cc2 gm_MP/(C2 CL). The current
buffers add the poles of ncb (gm of the ncb diode over Cc2 and the mirror
gates), ncg (gm of the common-gate device over Cc1) and da.

The first cut had all three low poles under a sharp pair of zeros, so the
phase fell to -217 degrees while |T| was still 40 dB (design review of the
first cut, R11). The loop is now placed in the order

.. code-block:: text

   p1 < p2 < z_b < p3 < (z_a, gm_lb/C1) < wc < buffer poles

at every load. With only two poles below the first zero, the phase cannot
reach -180 degrees while |T| > 1. Four changes set this order.

- The gate pole p3 is raised above z_b by the stage 2 output current
  (B = 8 on a fixed 1.6 uA tail gives 6.4 uA in each output device at no
  load), not by a bleed, so stage 2 keeps its full swing.
- gm1 is held near 3 uS at no load (0.15 uA tail) with Cc1 = 1.5 pF, which
  puts z_b near 150 kHz.
- gm_d at no load comes from a long pair (1 um by 30 um, Vov near 0.6 V),
  and the adaptive tail feeds a separate wide pair, so z_a stays under the
  no-load crossover while the ncb diode current grows with the load.
- C1 = 8 pF returns to n1r instead of vin. n1 and n1r move together by
  about 0.3 V between no load and 5 mA, and a return to vin had to be
  charged through the starved first stage on every load step (see the
  failure notes, section 1.10). The n1r return adds a zero at gm_lb/C1 in
  the outer path, where gm_lb is the stage 1 mirror diode.

1.2 Values at the operating point
---------------------------------

The table below gives the values that set each pole, zero and crossover,
read with ngspice's ``show`` command from copies of the stability deck
at iload 0 and 5m, on the schematic of both stages (not a committed run).
C2 is the gate capacitance of MP plus 0.15 pF of drains and wire, CL is
100 pF, C1 8 pF, Cc1 1.5 pF and Cc2 0.15 pF. Frequencies are in kHz.

.. list-table::
   :header-rows: 1

   * - Corner, load
     - gm_MP
     - gL
     - g2
     - C2
     - B
     - gm1
     - gm_d
     - p2
     - z_b
     - p3
     - gm_lb/C1
     - z_a
     - wc
     - ncb
     - ncg
   * - ss_cold, 0
     - 0.107 mS
     - 3.5 uS
     - 0.56 uS
     - 0.41 pF
     - 8.5
     - 3.0 uS
     - 3.2 uS
     - 5.6
     - 161
     - 219
     - 418
     - 629
     - 539
     - 8500
     - 4950
   * - ss_cold, 5 mA
     - 17.4 mS
     - 177 uS
     - 6.4 uS
     - 0.69 pF
     - 8.1
     - 25.2 uS
     - 288 uS
     - 281
     - 1340
     - 1470
     - 878
     - 57300
     - 48500
     - 73700
     - 12300
   * - ff_hot, 0
     - 0.156 mS
     - 7.1 uS
     - 0.85 uS
     - 0.43 pF
     - 9.1
     - 2.5 uS
     - 5.2 uS
     - 11.2
     - 132
     - 315
     - 362
     - 1030
     - 786
     - 7490
     - 4280
   * - ff_hot, 5 mA
     - 16.1 mS
     - 110 uS
     - 10.3 uS
     - 0.71 pF
     - 8.3
     - 24.0 uS
     - 331 uS
     - 175
     - 1270
     - 2290
     - 868
     - 65800
     - 44600
     - 78200
     - 12950

At no load the order holds as planned, with z_b under p3 at both corners.
The formula for z_a gives a value near the crossover. It assumes that C1
returns to an AC ground, while the n1r return puts a zero at gm_lb/C1
(360 to 420 kHz), which takes the role of the upper zero. At 5 mA the outer
path fades above gm_lb/C1, since C1 then holds n1 to n1r and stage 2 sees
no difference, and the crossover is the inner loop's alone, about 45 MHz by
the formula. The ncb pole lies 1.5 to 1.8 times above it and the ncg pole
acts only in the faded outer path.

1.3 Measured loop
-----------------

The margins and lowest phases below come from the stability bench of a
sign-off run of the spec group (``signoff run signoff/mystic_rail.toml
--only spec``), with ldo_ea extracted from its layout and the other blocks
as schematics, with Cc2 returned into yd, the gate clamp (section 1.4) and
the clamp anti-windup of the failure notes, section 1.16. The lowest phase
is the least unwrapped phase wherever |T| > 1.

.. list-table::
   :header-rows: 1

   * - Corner
     - Margin 0 / 50u / 500u / 5m (deg)
     - Lowest phase 0 / 50u / 500u / 5m (deg)
   * - tt
     - 98.1 / 58.1 / 54.1 / 68.8
     - -154.0 / -166.3 / -166.6 / -163.0
   * - ss_cold
     - 102.9 / 56.2 / 49.9 / 66.3
     - -159.4 / -168.3 / -167.2 / -163.3
   * - ss_hot
     - 112.7 / 57.3 / 51.8 / 70.5
     - -153.3 / -163.1 / -162.5 / -152.1
   * - ff_hot
     - 77.8 / 59.8 / 57.2 / 69.4
     - -147.6 / -161.9 / -164.0 / -160.0

The margin at 500 uA is the lowest at every corner and lies under the
55 degree target of the plan at tt, ss_cold and ss_hot, with 4.9 degrees
to the 45 degree limit at ss_cold. The 5 mA margin rose from 47.4 to 66.2
degrees or more, because the inner loop through yd no longer has the ncb
pole near its crossover. At no load the margin is 77.8 degrees or more at
every corner. At ss_cold it rose from 60.5 to 102.9 degrees, and the
crossover from 107 to 160 kHz, when the gate pull-up MGU was cut from
0.5 uA to about 60 nA. Scratch runs of the stability bench at ss_cold on
the stage schematics give 60.7 degrees with MGU at its old size and 103.8
degrees with the new one, the rest of the circuit being the same.

1.4 Cc2 into yd and the gate clamp
----------------------------------

Cc2 now returns into yd, the source of MNCO, the output cascode of the
pull-down mirror, instead of into ncb. The inner term of T becomes

.. code-block:: text

   s Cc2 k   with   k = gm_MNCO / (gm_MNCO + gds_MNBO)

in place of B s Cc2. With no mirror gain, Cc2 grows from 0.15 to 2.6 pF.
At light load MNBO is saturated and k is near 1, so the inner loop is about
twice as strong as B Cc2 = 1.2 pF was. At 5 mA MNBO sits on its triode
knee (yd near 0.23 V at tt) and k falls to about 0.71 at tt and 0.58 at
ss_cold. yd has its own pole near 170 MHz at 5 mA and 6.7 MHz at no load,
both far above the crossover. These values come from the single-device
runs and hand estimates of the review of the Cc2 return (design review,
section 1.6), made for 2.2 pF. Because yd is referenced to vss, the supply
ripple no longer enters the inner loop (failure notes, section 1.15). The
values of section 1.2 were read with the return into ncb and have not been
read again.

The gate clamp's follower conducts about 0.1 uA at no load, where MP
carries only the divider current. Its gm of a few uS at the gate is larger
than the output conductance of stage 2 there, so g2 rises, the no-load gain
of stage 2 falls, and the no-load crossover moves down (596 to 371 kHz at
tt, in scratch runs of the stability deck on the stage schematics with the
follower disconnected and connected). This raises the no-load margin, and it does not act
at 50 uA and above, where the gate lies well below the clamp.

