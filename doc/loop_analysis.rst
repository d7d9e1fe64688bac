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
first cut, R11). With the load-independent first stage (offset budget,
section 1.2) the loop is placed in the order

.. code-block:: text

   p1 < p2 < z_b < gm_lb/C1 < z_a < p3 < wc < buffer poles

at both loads. Only two poles lie below the first zero at every load, so the phase cannot reach
-180 degrees while |T| > 1, and the two left-half-plane zeros z_b and z_a
lie between the second pole p2 and the crossover wc. The n1r return of C1
adds a third zero at gm_lb/C1, where gm_lb is the stage 1 mirror diode.

With both Miller loops closed, the regulation loop seen at vfb is an
integrator, beta gm1 / (s Cc1), up to the poles of the inner loops, so its
crossover lies at z_b itself. That crossover is held below the inner loops
by gm1 of about 3.5 uS at no load (a 0.17 uA tail) and Cc1 = 2.0 pF.

1.2 Values at the operating point
---------------------------------

The table below gives the values that set each pole, zero and crossover,
read from the operating point of the stage schematics (a scratch copy of the
headroom bench that prints gm, gds and Cgg, not committed), at iload 0 and
5m. C2 is Cgg of MP plus 0.15 pF of drains and wire, CL is 100 pF, C1 8 pF,
Cc1 2.0 pF and Cc2 3.6 pF. gm_lb was read with a 150/2.5 um mirror, of the
same W/L and current as the kept 130/2.2 um one. gm_d is the stage 2 input pair on one side,
both pairs together. g2 is the gate conductance of MPU, the cascoded
pull-down, MGU and the clamp. gL is gds of MP plus the divider. Frequencies
are in kHz.

.. list-table::
   :header-rows: 1

   * - Corner, load
     - gm_MP
     - gL
     - g2
     - C2
     - gm1
     - gm_d
     - gm_lb
     - p2
     - z_b
     - gm_lb/C1
     - z_a
     - p3
     - wc
     - ncg
   * - ss_cold, 0
     - 0.107 mS
     - 3.8 uS
     - 0.88 uS
     - 0.41 pF
     - 3.5 uS
     - 18.8 uS
     - 10.7 uS
     - 6.1
     - 140
     - 212
     - 208
     - 345
     - 1520
     - 990
   * - ss_cold, 5 mA
     - 17.4 mS
     - 174 uS
     - 18.0 uS
     - 0.69 pF
     - 42.8 uS
     - 306 uS
     - 130 uS
     - 277
     - 1700
     - 2580
     - 3390
     - 4150
     - 144000
     - 10000
   * - ff_hot, 0
     - 0.156 mS
     - 7.4 uS
     - 1.40 uS
     - 0.43 pF
     - 2.8 uS
     - 20.6 uS
     - 8.7 uS
     - 11.8
     - 113
     - 172
     - 228
     - 516
     - 2070
     - 840
   * - ff_hot, 5 mA
     - 16.1 mS
     - 104 uS
     - 29.0 uS
     - 0.71 pF
     - 34.4 uS
     - 337 uS
     - 105 uS
     - 165
     - 1370
     - 2100
     - 3720
     - 6500
     - 130000
     - 8840

z_b = beta gm1/Cc1, z_a = gm_d Cc1/(Cc2 C1), wc = Cc2 gm_MP/(C2 CL) and
ncg = gm_MCA/Cc1, the current buffer of Cc1. At no load the gate pole p3
now lies above both zeros, because stage 2 carries the sense keep-alive
(seven times 0.1 uA in its adaptive tail, failure notes, section 1.19), and
the inner crossover is the highest singularity below the buffer poles.

1.3 Measured loop
-----------------

The margins and crossovers below come from the stability bench of the
sign-off run (``signoff run signoff/mystic_rail.toml``), with ldo_ea
extracted from its layout and the other blocks as schematics, at both
breaks.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gate lead, margin 0 / 5m (deg)
     - Gate lead, crossover 0 / 5m (MHz)
     - vfb, margin 0 / 5m (deg)
     - vfb, crossover 0 / 5m (kHz)
   * - tt
     - 69.9 / 64.6
     - 0.80 / 48.3
     - 71.0 / 66.4
     - 125 / 1509
   * - ss_cold
     - 77.8 / 62.2
     - 0.52 / 48.2
     - 66.3 / 60.2
     - 122 / 1443
   * - ss_hot
     - 75.2 / 68.8
     - 0.52 / 37.9
     - 72.4 / 71.5
     - 85 / 1028
   * - ff_hot
     - 65.3 / 68.1
     - 1.04 / 44.2
     - 74.1 / 72.7
     - 122 / 1482

The worst gate-lead margin over all four loads is 48.7 degrees, at
ss_cold and 500 uA, and the worst vfb margin 60.2 degrees, at ss_cold and
5 mA (README, section 2). The vfb crossover lies within 15 % of z_b at both
loads and both corners of section 1.2 (122 against 140 kHz at ss_cold, no
load, 1.48 against 1.37 MHz at ff_hot, 5 mA), as the integrator above
gives. The vfb margin at no load was 38.8 degrees at ss_cold on the
previous first stage and fell to 26 degrees when the stage was first
rebuilt; the sense filter and Cc1 of 2.0 pF raised it (failure notes,
section 1.17). At 5 mA the formula for wc gives about three times the
measured gate-lead crossover, since the Cc2 return through yd is not a
perfect current buffer (section 1.4).

1.4 Cc2 into yd and the gate clamp
----------------------------------

Cc2 now returns into yd, the source of MNCO, the output cascode of the
pull-down mirror, instead of into ncb. The inner term of T becomes

.. code-block:: text

   s Cc2 k   with   k = gm_MNCO / (gm_MNCO + gds_MNBO)

in place of B s Cc2. With no mirror gain, Cc2 grew from 0.15 to 2.6 pF,
and to 3.6 pF with the present first stage (failure notes, section 1.23).
At light load MNBO is saturated and k is near 1, so the inner loop is about
three times as strong as B Cc2 = 1.2 pF was. At 5 mA MNBO sits on its triode
knee (yd near 0.23 V at tt) and k falls to about 0.71 at tt and 0.58 at
ss_cold. yd has its own pole near 170 MHz at 5 mA and 6.7 MHz at no load,
both far above the crossover. These values come from the single-device
runs and hand estimates of the review of the Cc2 return (design review,
section 1.6), made for 2.2 pF. Because yd is referenced to vss, the supply
ripple no longer enters the inner loop (failure notes, section 1.15).

The gate clamp's follower conducts about 0.1 uA at no load, where MP
carries only the divider current. Its gm of a few uS at the gate is larger
than the output conductance of stage 2 there, so g2 rises, the no-load gain
of stage 2 falls, and the no-load crossover moves down (596 to 371 kHz at
tt, in scratch runs of the stability deck on the stage schematics with the
follower disconnected and connected). This raises the no-load margin, and it does not act
at 50 uA and above, where the gate lies well below the clamp.


1.5 The model's quantities and roots
------------------------------------

The model bench (``signoff sim signoff/mystic_rail.toml model --corner
CORNER``, ldo_ea extracted) reads each quantity of section 1.1 from the
network that it fills from its own block simulations, and prints it with
the hand placement that follows from it. gm1 and gm2 are short-circuit
transconductances at 100 Hz (the current into n1 per volt at vfb with n1
and vout held, and the current into the gate per volt at n1 with the gate
and vout held), so gm2 is B gm_d of section 1.1. g_out is all conductance
at vout, CL all capacitance at vout less Cc1 and Cc2, and g2 all
conductance at the stage 2 output, the clamp's follower included. The table
below gives them at tt and ss_cold, from runs of that command while the
model was built; the model bench of the CI run on the sources of commit
9e3a12b prints the same figures to the digits shown.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt, 0
     - tt, 5 mA
     - ss_cold, 0
     - ss_cold, 5 mA
   * - gm1 (uS)
     - 3.24
     - 39.8
     - 3.51
     - 42.5
   * - gm2 (uS)
     - 151
     - 2687
     - 140
     - 2374
   * - gm of MP (mS)
     - 0.125
     - 16.8
     - 0.107
     - 17.2
   * - g_out (uS)
     - 8.64
     - 121
     - 6.33
     - 179
   * - g2 (uS)
     - 7.55
     - 43.0
     - 8.37
     - 41.9
   * - Cc1 / Cc2 / C1 (pF)
     - 2.01 / 3.61 / 8.10
     - 2.01 / 3.61 / 8.12
     - 2.21 / 3.97 / 8.89
     - 2.21 / 3.97 / 8.91
   * - CL / C2 (pF)
     - 100.2 / 0.46
     - 100.3 / 0.74
     - 110.2 / 0.44
     - 110.3 / 0.72
   * - beta
     - 0.500
     - 0.500
     - 0.500
     - 0.500
   * - hand p2 / z_b (kHz)
     - 13.7 / 129
     - 192 / 1577
     - 9.1 / 127
     - 258 / 1533
   * - hand p3 / wc (MHz)
     - 2.62 / 1.56
     - 9.3 / 131
     - 3.01 / 1.39
     - 9.2 / 136

gm1, gm of MP, C2 and, at 5 mA, g_out agree with the operating-point
values of section 1.2 within 5 %. g2 is larger here because it holds the
clamp's follower, which section 1.2 leaves out, so the hand p3 lies a few
times higher than there.

The poles and zeros are those of Bode's return ratio at each break,
T = y Z0: at the gate break y is gm of MP, at the vfb break it is the
divider's coupling from vout into vfb, and Z0 the transfer through the rest
of the network from the current of y to its controlling voltage, the gate
lead closed. They are the roots of Z0's denominator and numerator, found as
the eigenvalues of the network's G + sC pencil, with each lagged entry given
a state of its own. A pole and a zero within 5 % of each other cancel and
are dropped (16 pairs at the gate break at no load). The table below lists
what is left below 500 MHz at tt, in kHz, with the quality factor where the
root is complex; a negative Q lies in the right half plane.

.. list-table::
   :header-rows: 1

   * - Break, load
     - Poles (kHz)
     - Zeros (kHz)
   * - gate, 0
     - 0.038, 5.77, 711 (Q 0.59), 1350, 2200, 3260, 30700
     - 159, 512, 936 (Q 0.69), 1730, 7540, 26800, 460000
   * - gate, 5 mA
     - 0.50, 66.6, 224 (right half plane), 1320 (Q 0.54), 1550, 3960,
       27200, 45000 (Q 0.57), 142000, 227000
     - 31.8, 1430, 2710 (Q 0.64), 10000, 19500 (Q 0.98), 104000, 174000
   * - vfb, 0
     - 0.00053, 397, 821 (Q 0.76), 1590, 2960 (Q 0.55), 5210, 10200, 21800,
       57500, 57500
     - 516, 1320, 1980 (right half plane), 2320, 3680 (Q 1.09), 7300,
       10700, 24100
   * - vfb, 5 mA
     - 0.0012, 4800, 5490, 14900 (Q 1.32), 15000, 57500, 80000 (Q 0.76),
       133000, 153000, 214000
     - 6070, 8930, 40900 (right half plane), 89700 (Q 10.2), 122000 (Q 0.53),
       181000, 279000

At the gate break at no load the order is that of section 1.1: p1 at n1
(38 Hz), the output pole (5.8 kHz, where the Miller loops have already
split it below the hand p2 of 13.7 kHz), the zero z_b (159 kHz against
129 kHz by hand), the mirror's zero gm_lb/C1 and z_a (512 and 936 kHz),
and the gate pole among the poles near 2.2 MHz (2.6 MHz by hand). At the
vfb break the network is the integrator of section 1.1: one pole near
0.5 mHz, set by the output conductance of stage 1, and no other root below
the crossover (124 kHz at tt, no load; z_b is 129 kHz by hand).

At 5 mA the gate break has a real pole in the right half plane, at 224 kHz
at tt and 20 kHz at ss_cold. With gm of MP removed, the network keeps the
loop from the gate through MS and the sense node into the adaptive tails,
and at 5 mA that loop alone is unstable. Bode's return ratio at gm of MP
therefore starts near -180 degrees and its Nyquist plot must circle -1
once. The closed loop has no pole in the right half plane at either load at
any corner (rows model_closed_loop_0 and model_closed_loop_5m), and the Tian
probe at the lead, which opens the sense loop as well, reads 66.2 degrees at
tt and 63.9 degrees at ss_cold, 5 mA, against 64.6 and 62.2 degrees on the
transistors (stability bench, section 1.3). The margins that the model
prints from Bode's return ratio at gm of MP (93 and 79 degrees at 5 mA) are
of that other loop and are not the regulator's margin.
