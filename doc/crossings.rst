.. ----------------------------------------------------------------
.. crossings.rst    regulator benches at the corner crossings
.. ----------------------------------------------------------------

1 Corner crossings
==================

The regulator is signed off at four locked corners (tt, ss_cold, ss_hot and
ff_hot). These put slow transistors with slow passives and fast transistors
with fast passives, and they pair the fast corner with the high supply only.
The crossings below combine process, supply, temperature and passives in ways
that the ranges of the specification allow (vin 2.5 to 3.6 V, -20 to 85 C,
vddd 1.08 to 1.32 V) but the locked corners leave out. Each block's shortest
benches were run once at every crossing, outside CI.

1.1 Corners
-----------

The crossing corners are given in the table below. Passives are the kit's
res, cap and hbt corners, set together.

================  ===========  =====  ===========  ========  ======
Corner            Transistors  vin    Temperature  Passives  vddd
================  ===========  =====  ===========  ========  ======
ff_low_hot_bcs    ff           2.5 V  85 C         bcs       1.32 V
ff_low_cold_wcs   ff           2.5 V  -20 C        wcs       1.32 V
ss_high_cold_bcs  ss           3.6 V  -20 C        bcs       1.08 V
ss_low_cold_bcs   ss           2.5 V  -20 C        bcs       1.08 V
ff_high_hot_wcs   ff           3.6 V  85 C         wcs       1.32 V
tt_low_hot        tt           2.5 V  85 C         typical   1.2 V
================  ===========  =====  ===========  ========  ======

1.2 Run
-------

The figures of sections 1.3 and 1.4 come from one run of the crossing
configuration on the sources of commit 2a1310a::

    signoff run -j 4 -v signoff/crossings/mystic_rail.toml

``make crossings`` runs the same command after ``make all``. The run took
4 min 11 s of wall time. ldo_ea is simulated from its layout, extracted by
Magic, and ldo_bias, ldo_pass and ldo_divider from their schematic netlists.
signoff labels every row "schematic" for that reason. The benches are
stability, psrr, load_step, startup and gate_recovery, with the figures and
limits of the locked rows that they feed. The startup bench ramps vin to
3.3 V at every corner, so its rows cross process, temperature and passives
but not the supply.

The run ends in SIGNOFF FAIL. The lock check fails because the crossing
configuration carries its own copy of the rows instead of including the
locked limits. The spec check fails on gate_recovery and reports an error for
the runs at ss_high_cold_bcs that gave no value (section 1.4).

1.3 Figures
-----------

1.3.1 ff_low_hot_bcs
~~~~~~~~~~~~~~~~~~~~

The figures at ff_low_hot_bcs (fast transistors, hot, low supply, fast
passives) are given in the table below.

========================  =============  =======  ====  ============
Row                       Limit          Figure   Unit  Result
========================  =============  =======  ====  ============
phase_margin, no load     at least 45    65.8     deg   met
phase_margin, 50 uA       at least 45    59.7     deg   met
phase_margin, 500 uA      at least 45    50.7     deg   met
phase_margin, 5 mA        at least 45    47.4     deg   met
lowest_phase, no load     at least -180  -158.6   deg   met
lowest_phase, 50 uA       at least -180  -161.3   deg   met
lowest_phase, 500 uA      at least -180  -161.9   deg   met
lowest_phase, 5 mA        at least -180  -153.4   deg   met
psrr_10k                  at least 40    70.8     dB    met
psrr_1m                   at least 12    20.3     dB    met
psrr_hf                   at least 0     -6.85    dB    missed
load_step_undershoot      at most 300    88.9     mV    met
load_step_overshoot       at most 300    43.8     mV    met
load_step_settle_rise     at most 12     0.026    mV    met
load_step_settle_fall     at most 12     0.036    mV    met
startup_settle            at most 12     0.000    mV    met
startup_peak              at most 1.26   1.2003   V     met
gate_recovery             at most 12     0.079    mV    met
========================  =============  =======  ====  ============

1.3.2 ff_low_cold_wcs
~~~~~~~~~~~~~~~~~~~~~

The figures at ff_low_cold_wcs (fast transistors, cold, low supply, slow
passives) are given in the table below.

========================  =============  =======  ====  ============
Row                       Limit          Figure   Unit  Result
========================  =============  =======  ====  ============
phase_margin, no load     at least 45    61.7     deg   met
phase_margin, 50 uA       at least 45    61.2     deg   met
phase_margin, 500 uA      at least 45    53.4     deg   met
phase_margin, 5 mA        at least 45    55.8     deg   met
lowest_phase, no load     at least -180  -169.4   deg   met
lowest_phase, 50 uA       at least -180  -167.8   deg   met
lowest_phase, 500 uA      at least -180  -166.4   deg   met
lowest_phase, 5 mA        at least -180  -163.6   deg   met
psrr_10k                  at least 40    60.0     dB    met
psrr_1m                   at least 12    14.0     dB    met
psrr_hf                   at least 0     -6.04    dB    missed
load_step_undershoot      at most 300    66.8     mV    met
load_step_overshoot       at most 300    40.2     mV    met
load_step_settle_rise     at most 12     0.118    mV    met
load_step_settle_fall     at most 12     0.129    mV    met
startup_settle            at most 12     3.079    mV    met
startup_peak              at most 1.26   1.2002   V     met
gate_recovery             at most 12     541.5    mV    missed
========================  =============  =======  ====  ============

1.3.3 ss_high_cold_bcs
~~~~~~~~~~~~~~~~~~~~~~

The figures at ss_high_cold_bcs (slow transistors, cold, high supply, fast
passives) are given in the table below. The rows marked not measured gave no
value because the operating point was not found.

========================  =============  =======  ====  ============
Row                       Limit          Figure   Unit  Result
========================  =============  =======  ====  ============
phase_margin, no load     at least 45    57.5     deg   met
phase_margin, 50 uA       at least 45    55.6     deg   met
phase_margin, 500 uA      at least 45    49.0     deg   met
phase_margin, 5 mA        at least 45    none     deg   not measured
lowest_phase, no load     at least -180  -164.1   deg   met
lowest_phase, 50 uA       at least -180  -167.1   deg   met
lowest_phase, 500 uA      at least -180  -166.7   deg   met
lowest_phase, 5 mA        at least -180  none     deg   not measured
psrr_10k                  at least 40    none     dB    not measured
psrr_1m                   at least 12    none     dB    not measured
psrr_hf                   at least 0     none     dB    not measured
load_step_undershoot      at most 300    71.9     mV    met
load_step_overshoot       at most 300    36.8     mV    met
load_step_settle_rise     at most 12     0.049    mV    met
load_step_settle_fall     at most 12     0.059    mV    met
startup_settle            at most 12     0.009    mV    met
startup_peak              at most 1.26   1.2002   V     met
gate_recovery             at most 12     958.6    mV    missed
========================  =============  =======  ====  ============

1.3.4 ss_low_cold_bcs
~~~~~~~~~~~~~~~~~~~~~

The figures at ss_low_cold_bcs (slow transistors, cold, low supply, fast
passives) are given in the table below.

========================  =============  =======  ====  ============
Row                       Limit          Figure   Unit  Result
========================  =============  =======  ====  ============
phase_margin, no load     at least 45    67.3     deg   met
phase_margin, 50 uA       at least 45    61.8     deg   met
phase_margin, 500 uA      at least 45    48.7     deg   met
phase_margin, 5 mA        at least 45    53.1     deg   met
lowest_phase, no load     at least -180  -172.0   deg   met
lowest_phase, 50 uA       at least -180  -167.7   deg   met
lowest_phase, 500 uA      at least -180  -166.1   deg   met
lowest_phase, 5 mA        at least -180  -161.9   deg   met
psrr_10k                  at least 40    66.6     dB    met
psrr_1m                   at least 12    18.3     dB    met
psrr_hf                   at least 0     -7.79    dB    missed
load_step_undershoot      at most 300    71.3     mV    met
load_step_overshoot       at most 300    39.5     mV    met
load_step_settle_rise     at most 12     0.039    mV    met
load_step_settle_fall     at most 12     0.048    mV    met
startup_settle            at most 12     0.009    mV    met
startup_peak              at most 1.26   1.2002   V     met
gate_recovery             at most 12     1033.0   mV    missed
========================  =============  =======  ====  ============

1.3.5 ff_high_hot_wcs
~~~~~~~~~~~~~~~~~~~~~

The figures at ff_high_hot_wcs (fast transistors, hot, high supply, slow
passives) are given in the table below.

========================  =============  =======  ====  ============
Row                       Limit          Figure   Unit  Result
========================  =============  =======  ====  ============
phase_margin, no load     at least 45    63.5     deg   met
phase_margin, 50 uA       at least 45    58.6     deg   met
phase_margin, 500 uA      at least 45    53.9     deg   met
phase_margin, 5 mA        at least 45    49.4     deg   met
lowest_phase, no load     at least -180  -157.2   deg   met
lowest_phase, 50 uA       at least -180  -161.8   deg   met
lowest_phase, 500 uA      at least -180  -161.9   deg   met
lowest_phase, 5 mA        at least -180  -158.6   deg   met
psrr_10k                  at least 40    63.4     dB    met
psrr_1m                   at least 12    16.9     dB    met
psrr_hf                   at least 0     -4.59    dB    missed
load_step_undershoot      at most 300    92.9     mV    met
load_step_overshoot       at most 300    43.7     mV    met
load_step_settle_rise     at most 12     0.116    mV    met
load_step_settle_fall     at most 12     0.136    mV    met
startup_settle            at most 12     0.595    mV    met
startup_peak              at most 1.26   1.2003   V     met
gate_recovery             at most 12     536.6    mV    missed
========================  =============  =======  ====  ============

1.3.6 tt_low_hot
~~~~~~~~~~~~~~~~

The figures at tt_low_hot (typical transistors and passives, hot, low supply)
are given in the table below.

========================  =============  =======  ====  ============
Row                       Limit          Figure   Unit  Result
========================  =============  =======  ====  ============
phase_margin, no load     at least 45    69.1     deg   met
phase_margin, 50 uA       at least 45    62.5     deg   met
phase_margin, 500 uA      at least 45    52.6     deg   met
phase_margin, 5 mA        at least 45    51.7     deg   met
lowest_phase, no load     at least -180  -161.4   deg   met
lowest_phase, 50 uA       at least -180  -161.9   deg   met
lowest_phase, 500 uA      at least -180  -161.5   deg   met
lowest_phase, 5 mA        at least -180  -152.3   deg   met
psrr_10k                  at least 40    67.8     dB    met
psrr_1m                   at least 12    18.3     dB    met
psrr_hf                   at least 0     -6.03    dB    missed
load_step_undershoot      at most 300    91.9     mV    met
load_step_overshoot       at most 300    50.6     mV    met
load_step_settle_rise     at most 12     0.059    mV    met
load_step_settle_fall     at most 12     0.076    mV    met
startup_settle            at most 12     0.041    mV    met
startup_peak              at most 1.26   1.2002   V     met
gate_recovery             at most 12     956.2    mV    missed
========================  =============  =======  ====  ============

1.4 Findings
------------

The rows that are not met at the crossings are summarised in the table below.

=====================  =================================  ===================  ============
Row                    Crossing                           Figure               Result
=====================  =================================  ===================  ============
phase_margin, 5 mA     ss_high_cold_bcs                   none                 not measured
lowest_phase, 5 mA     ss_high_cold_bcs                   none                 not measured
psrr_10k               ss_high_cold_bcs                   none                 not measured
psrr_1m                ss_high_cold_bcs                   none                 not measured
psrr_hf                ss_high_cold_bcs                   none                 not measured
psrr_hf                every other crossing               -7.79 to -4.59 dB    missed
gate_recovery          every crossing but ff_low_hot_bcs  536.6 to 1033.0 mV   missed
=====================  =================================  ===================  ============

Among the runs that gave a figure, every miss at the crossings is a row that
already misses at the locked corners (gate_recovery and psrr_hf). The one gap
is ss_high_cold_bcs, where the stability bench at 5 mA and the psrr bench
found no operating point. Gmin and source stepping both fail there, and the
decks allow no transient fallback, so phase_margin and lowest_phase at 5 mA
and the three psrr rows are not judged at that crossing. Apart from psrr_hf,
the open items record none of these rows as missed at the locked corners. The
regulator itself holds 5 mA at this corner, and the load_step bench settles
there at 1.2001 V on its 5 mA plateau. Scratch copies of the two generated
decks, run with the transient operating point allowed
(``optran 0 0 0 50n 300u 0``), found vout at 1.2001 V with the pass gate at
2.331 V, where the node set of the decks starts it at 2.50 V. That node set
is a fit to the four locked corners and lies 0.17 V high at ss and 3.6 V. The
copies gave a phase margin of 51.5 deg, a lowest phase of -165.0 deg, and
65.5, 18.5 and -6.42 dB for psrr_10k, psrr_1m and psrr_hf. These are not
sign-off figures, and the copies are not kept in the tree. The crossing stays
open until the benches reach this operating point themselves.

psrr_hf misses at every crossing that gave a figure, as it does at the locked
corners. The worst value, -7.79 dB at ss_low_cold_bcs, lies below the range
of -5.5 to -6.4 dB that the open item records for the locked corners.

gate_recovery misses at five crossings, worst at ss_low_cold_bcs with
1033.0 mV. It meets at ff_low_hot_bcs with 0.079 mV only by timing. A scratch
copy of that deck, with the waveform written out, shows vout falling from
2.5 V to 0.150 V at 41.5 us and coming back to 1.2000 V just before the strobe
at 50 us. The row judges one instant, so this pass is no evidence of
recovery.

The loop keeps its margin at every crossing that gave a figure. The lowest
phase margin is 47.4 deg at ff_low_hot_bcs and 5 mA, and the lowest phase
stays above -173 deg. The load step and start-up rows are met with wide
margin everywhere, the largest undershoot being 92.9 mV at ff_high_hot_wcs.


1.5 Later changes
-----------------

The figures above belong to the circuit of that commit. The gate clamp,
the return of Cc2 into yd, the start-up hold of stage 1 and the anti-windup
from the clamp (failure notes, section 1.16) were added after it. Before
the whole run was repeated (section 1.6), the stability and psrr benches
were run at ss_high_cold_bcs on the way. There the 5 mA operating point is
not found, on the extracted ldo_ea, in four attempts, and a fifth run on
the circuit with the start-up hold missed it too (section 1.6).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change to the node sets or options
     - Result at ss_high_cold_bcs, 5 mA
   * - 1
     - fits in vdd and iload for gate, ibias, sense and n1
     - no operating point
   * - 2
     - as 1 with the node set on nd, which made every locked corner converge
     - no operating point
   * - 3
     - as 2 with itl1 at 20000 and 200 gmin and source steps
     - no operating point
   * - 4
     - as 2 with the gate set to its settled 2.33 V
     - no operating point

Since even the settled gate value does not help, the fits of the other
nodes (n1, sense and nd, all fitted on the locked corners) must also lie
far from the solution at this slow, cold and high-supply point. The load
step bench, whose transient starts from the same node sets, regulates
there.

1.6 Run on the present circuit
------------------------------

The crossing configuration was run again, whole, on the sources of commit
5002147, which hold the start-up hold of stage 1 and the anti-windup from
the gate clamp (``make crossings CROSSINGS_JOBS=8``, 1 min 46 s of wall
time, ldo_ea extracted). The table below gives the figures, with the margin
and the lowest phase as the worst over the four loads.

==========================  =========  =========  =========  =========  =========  =========
Row                         ff_low     ff_low     ss_high    ss_low     ff_high    tt_low
                            hot bcs    cold wcs   cold bcs   cold bcs   hot wcs    hot
==========================  =========  =========  =========  =========  =========  =========
phase margin (deg)          56.7       52.2       54.3       53.0       54.5       54.4
lowest phase (deg)          -163.5     -168.9     -168.5     -168.4     -163.6     -163.1
psrr_10k (dB)               69.8       59.8       none       66.0       63.0       67.1
psrr_1m (dB)                21.4       14.3       none       18.7       17.7       19.4
psrr_hf (dB)                1.8        4.3        none       3.2        3.2        3.2
load step rise / fall (mV)  90 / 47    71 / 43    79 / 39    73 / 42    100 / 46   96 / 54
startup peak (V)            1.2007     1.2003     1.2003     1.2003     1.2005     1.2005
startup settle (mV)         0.003      3.709      0.011      0.011      0.750      0.091
gate_recovery (mV)          0.286      7.509      0.526      0.218      39.16      0.413
==========================  =========  =========  =========  =========  =========  =========

At ss_high_cold_bcs the margin and lowest phase cover 0 to 500 uA, since the
stability bench at 5 mA and the psrr bench still find no operating point
there. psrr_hf now holds at every crossing that gave a figure, and
gate_recovery misses only at ff_high_hot_wcs. There vout falls from 3.6 V
through the wcs divider alone (about 26 us), crosses 1.2 V at 40.5 us and
dips to 1.123 V at 46 us, the dip of the release row, so it still reads
1.161 V at the strobe (scratch copy of the deck with the waveform written
out). The output discharge that once shortened that fall was removed
(failure notes, section 1.16). Both cases are in the pending list.


1.7 Run on the load-independent first stage
-------------------------------------------

The crossing configuration was run again, whole, on the sources of commit
c371524, which hold the first stage of the offset budget, section 1.2, the
sense filter and keep-alive, and Cc1 and Cc2 of 2.0 and 3.6 pF (``make
crossings CROSSINGS_JOBS=8``, 1 min 35 s of wall time, ldo_ea extracted).
The table below gives the figures, with the margin and the lowest phase as
the worst over the loads that gave a value.

==========================  =========  =========  =========  =========  =========  =========
Row                         ff_low     ff_low     ss_high    ss_low     ff_high    tt_low
                            hot bcs    cold wcs   cold bcs   cold bcs   hot wcs    hot
==========================  =========  =========  =========  =========  =========  =========
phase margin (deg)          54.5       49.9       51.9       51.3       52.5       52.5
lowest phase (deg)          -162.3     -178.2     -171.9     -176.7     -165.3     -161.8
psrr_10k (dB)               67.5       57.2       none       63.2       60.5       64.9
psrr_1m (dB)                20.3       15.1       none       20.0       18.0       18.4
psrr_hf (dB)                0.7        3.8        none       2.8        2.2        1.6
load step rise / fall (mV)  92 / 40    67 / 35    60 / 30    70 / 33    117 / 38   120 / 45
startup peak (V)            1.2001     1.2000     1.2001     1.2001     1.2001     1.2001
startup settle (mV)         0.001      3.769      0.013      0.013      0.822      0.060
gate_recovery (mV)          0.079      0.028      0.072      0.053      0.013      0.045
==========================  =========  =========  =========  =========  =========  =========

Every row that gave a figure is met at every crossing. gate_recovery now
holds at ff_high_hot_wcs as well (0.013 mV against 39.2 mV before), since
the sense keep-alive has the adaptive tails ready when the gate is released
(failure notes, section 1.19). At ss_high_cold_bcs the stability bench finds
no operating point at 50 uA and 5 mA and the psrr bench none at 5 mA, so the
margin and lowest phase there cover no load and 500 uA only. The decks no
longer set n1, but the node sets of the gate, sense and nd are still the
fits to the locked corners, and the crossing stays in the pending list.

1.8 Run on the gate holder, the discharge and the own operating points
----------------------------------------------------------------------

The crossing configuration was run again, whole, on the sources of commit
7a4844b. They hold the gate holder and its replica release, the discharge at
vout, the output path's resistance, and operating points taken from the
regulator's own start-up, ngspice's transient operating point in 10 ns
steps over 60 us, with no node set fitted to a corner. The run was
``signoff run -j 8 -v signoff/crossings/mystic_rail.toml``, with 11 min 19 s
of wall time and ldo_ea extracted. The configuration now also runs the
release and fast_ramp benches with their own rows. The table below gives
the figures, with the margin and the lowest phase as the worst over the
loads.

==========================  =========  =========  =========  =========  =========  =========
Row                         ff_low     ff_low     ss_high    ss_low     ff_high    tt_low
                            hot bcs    cold wcs   cold bcs   cold bcs   hot wcs    hot
==========================  =========  =========  =========  =========  =========  =========
phase margin (deg)          55.1       50.5       52.5       51.9       53.1       53.1
lowest phase (deg)          -162.4     -178.2     -180.07    -176.8     -165.3     -161.9
psrr_10k (dB)               67.5       57.2       62.1       63.3       60.5       64.9
psrr_1m (dB)                20.4       15.1       20.7       20.0       18.0       18.4
psrr_hf (dB)                0.11       2.93       1.84       2.08       1.56       0.96
load step rise / fall (mV)  94 / 40    68 / 35    60 / 30    71 / 34    119 / 38   122 / 45
startup peak (V)            1.2001     1.2000     1.2001     1.2001     1.2001     1.2001
startup settle (mV)         0.001      3.956      0.013      0.013      0.803      0.059
gate_recovery (mV)          0.079      0.030      0.072      0.053      0.000      0.045
release_lowest (V)          1.1990     1.1920     1.1937     1.1938     1.1911     1.1942
fast_ramp_peak (V)          1.2001     1.1859     1.2000     1.1999     1.1969     1.1997
==========================  =========  =========  =========  =========  =========  =========

Every bench now finds its operating point at every crossing and load,
ss_high_cold_bcs included, where the stability bench found none at 50 uA
and 5 mA and the psrr bench none at 5 mA before (section 1.7). With those
points measured, one row is missed: the lowest loop phase at ss_high_cold_bcs,
5 mA, reads -180.07 degrees where the loop gain exceeds 1, against -180; the
phase margin there is 52.5 degrees or more. It stays in signoff/pending as
crossing_ss_high_cold_bcs, with this figure. gate_recovery is met at 3.6 V on
the fast crossing (ff_high_hot_wcs, 0.000 mV), release_lowest at every
crossing (1.1911 V worst) and the fast-ramp row at every crossing (1.2001 V
worst). The run ends in SIGNOFF FAIL for the lock check, as in section 1.2,
and for this row.
