# mystic-rail

mystic-rail is a capacitor-less 1.2 V low-dropout regulator for IHP SG13G2,
delivered as a hard macro with production trim. It runs from the 2.5 to 3.6 V
input that a buck converter shares and feeds a sensor front end that holds
100 pF on chip and draws 0 to 5 mA. All devices inside the macro are sg13_hv
MOS, rhigh and cap_cmim.

The loop has three gain stages with nested Miller compensation. Cc1 returns
from vout through the common-gate source of the folded first stage, and Cc2
enters yd, the source of the output cascode of the second stage's pull-down
mirror, which is referenced to vss, so both act
as current buffers. The poles and zeros are placed so that only two poles lie
below the first zero at every load (doc/loop_analysis.rst). A sense device
beside the pass transistor adds a copy of the load current to the first
stage's summed bias and to the second stage's wide pair. In the first stage
the tail, the folding sinks and the mirror all follow that one summed bias,
and the input pair, sinks and mirror share one inversion coefficient, so the
offset that the trim code cancels does not move with the load
(doc/offset_budget.rst). The input pair sits in a well of its own, tied to
its tail, and the sense node is filtered and kept biased at no load. A clamp
holds the pass gate near the conduction edge of MP, and its current beyond
a small dead zone holds n1 at the clamp's edge, so the loop recovers without
dead time after the pass device has been driven off; the same current,
three times, discharges vout, so when vout is high the loop itself pulls it
down. While the input is too low for the second stage, a gate holder beside
MP holds the pass gate at vin, n1 is held on n1r, the clamp is held off and
the reference filter is held empty, so a fast input ramp does not carry the
output up or wind the loop up. A slow input ramp with no load fails this: the
output follows the input up to about the detector's release level before the
loop takes over. The slow-ramp rows are measured into 240 ohm. A capacitor
keeps the holder on for about 3 us after the start-up detector lets go, and a
replica of the holder releases the rest with the gate. The load current reaches the pins
over about 0.7 and 1.2 ohm of top metal, and the divider and both
compensation capacitors take vout at the pin. The error
amplifier ldo_ea, with both stages, Cc1, Cc2 and C1, is drawn by a KLayout
script and signed off extracted. The feedback divider is an rhigh string
with a 32-tap ladder, selected by a five-level NMOS tree from level-shifted
trim pins. A successive-approximation search in SystemVerilog trims the output
on the tester, one compare bit per strobe.

```
 vref ─[Rf]─┬─ vref_f ─┐                                          vin
           [Cf]        │                                           │
            │      ┌───┴────┐  n1, n1r  ┌─────────┐  gate    ┌─────┴─────┐
           vss     │ stage1 ├───────────┤ stage2  ├──────────┤ MP   MS   ├─ sense ─► ldo_bias
  vfb ─────────────┤        │           │         │          └─────┬─────┘
   ▲               └───┬────┘           └────┬────┘                │
   │               ncg │               yd    │                     ├── vout ─► 0-5 mA, 100 pF
   │                   └────── Cc1 ──────────┼───── Cc2 ───────────┤
   └──── tree ◄── 32-tap ladder ◄── rhigh divider, 240 kohm ◄──────┘
           ▲
 trim[4:0] ── level shifters (vddd to vin)
```

A Python model (mystic_rail/model) fills a nodal network of the regulator
from block simulations at each corner, prints its gm, capacitances, poles
and zeros at both loop breaks, carries each block's noise to vout, and trims
500 dies drawn device by device from the kit's mismatch law. The datasheet
(doc/datasheet.rst) gives the ratings, pins, operating conditions,
electrical characteristics with their minimum, typical and maximum, the
model's figures, typical curves, application notes, the trim summary and
the layout, and the production trim procedure with its binning is in
doc/trim_procedure.rst.

## 1 Pins

The macro has the following pins.

| pin | direction | level | function |
|---|---|---|---|
| vin | supply | 2.5 to 3.6 V | input, shared with the buck converter |
| vss | ground | 0 V | |
| vout | output | 1.2 V | regulated rail, 0 to 5 mA, 100 pF on chip outside the macro |
| vref | input | 0.6 V | reference from the chip's bandgap |
| ibias | input | 2 uA | bias current into the macro |
| trim4 to trim0 | input | vddd logic | trim code, held on the pins; code 16 is nominal |
| vddd | supply | 1.08 to 1.32 V | logic supply of the trim receivers |

## 2 Results at every corner

The table below gives the worst figure of each row at each locked corner, as
printed by `make check` (`signoff run` on each configuration in `signoff/`)
in the CI run on the sources of commit 9e3a12b.
In the regulator's configuration ldo_ea is extracted from its layout and
ldo_bias, ldo_pass and ldo_divider are schematics. `signoff run
signoff/ldo_ea.toml` judges the rows that bind the drawn core on the same
benches and ends in SIGNOFF PASS (zero DRC errors, LVS match). Where a row
has several loads, the worst of them is given. Rows marked pending are listed
in `signoff/pending`.

| figure | limit | tt | ss_cold | ss_hot | ff_hot | state |
|---|---|---|---|---|---|---|
| output error after trim, code held, 0 and 5 mA (mV) | 10 | 0.06 | 0.10 | 0.05 | 0.11 | met |
| output error after trim, mismatch run of 16 dies (mV) | 10 | 1.84 worst, 0 of 16 outside |  |  |  | met |
| output error before trim, code 16 (mV) | reported | 0.00 | 0.02 | 0.01 | 0.03 | reported |
| phase margin, gate-lead probe, worst of 0 to 5 mA (deg) | 45 | 52.6 | 49.3 | 51.4 | 55.6 | met |
| phase margin, loop broken at vfb, worst of 0 to 5 mA (deg, own row) | 45 | 66.4 | 60.2 | 71.6 | 72.7 | met |
| lowest loop phase where the loop gain exceeds 1 (deg, own row) | -180 | -172.0 | -176.0 | -161.1 | -165.9 | met |
| PSRR at 10 kHz, 5 mA (dB) | 40 | 60.8 | 58.2 | 62.8 | 65.6 | met |
| PSRR at 1 MHz, 5 mA (dB) | 12, stretch 20 | 18.8 | 15.4 | 16.6 | 21.7 | met, stretch missed |
| worst PSRR from 1 to 100 MHz, 5 mA (dB, own row) | 0 | 1.73 | 3.06 | 1.60 | 0.02 | met |
| output noise, 10 Hz to 100 kHz, 5 mA (uV, .noise) | 60, stretch | 68.3 | 62.8 | 83.2 | 76.0 | stretch missed |
| load step deviation, rise / fall (mV) | 300 | 78 / 35 | 90 / 38 | 150 / 50 | 78 / 34 | met |
| load step, distance from final after 10 us (mV) | 12 | 0.40 | 0.52 | 0.52 | 0.17 | met |
| start-up peak (V) and error at 50 us (mV) | 1.26, 12 | 1.200, 0.20 | 1.200, 4.41 | 1.200, 0.93 | 1.200, 0.00 | met |
| start-up with vref first, late vddd, vin dropout (V, mV, own rows) | 1.26, 12 | 1.200, 0.20 | 1.200, 4.42 | 1.200, 0.93 | 1.200, 0.00 | met |
| slow input ramp into 240 ohm, peak (V, own row) | 1.26 | 1.200 | 1.200 | 1.200 | 1.200 | met |
| slow input ramp, peak to peak over the 2.2 V dwell (mV, own row) | 12 | 0.00 | 0.04 | 0.00 | 0.00 | met |
| recovery from a gate held at vss, error at 50 us (mV, own row) | 12 | 0.04 | 0.03 | 0.02 | 0.13 | met |
| lowest output after release with vout at 1.35 V (V, own row) | 1.188 | 1.193 | 1.192 | 1.192 | 1.197 | met |
| highest output on input ramps of 1, 2 and 5 us to 3.3 and 3.6 V, 0 and 240 ohm (V, own row) | 1.26 | 1.199 | 1.187 | 1.197 | 1.200 | met |
| lowest saturation margin, no load and 5 mA, stage schematics (mV, own row) | 50 | -245 | -156 | -283 | -320 | pending |
| quiescent current, no load (uA; own row at every corner) | 80 | 38.8 | 33.6 | 35.6 | 43.6 | met |
| line regulation, 2.5 to 3.6 V, 0 and 5 mA (mV, own row) | 2 | 0.037 | 0.048 | 0.049 | 0.052 | met |
| lowest input, where vout falls 12 mV at 5 mA: the start-up detector's lockout (V, own row) | 2.4 | 1.760 | 2.040 | 1.777 | 1.455 | met |
| output before the code, vddd absent (V, own rows) | 1.15 to 1.25 | 1.2000 | 1.2000 | 1.2000 | 1.2001 | met |
| trim pin switching level, fraction of vddd (own rows, rising level pending) | 0.3 to 0.7 | 0.504 to 0.590 | 0.470 to 0.737 | 0.519 to 0.669 | 0.497 to 0.503 | pending at ss_cold |
| trim pin capacitance (fF) and current (nA, own rows) | 50, 10 | 7.1, 0.005 | 6.7, 0.004 | 6.6, 0.004 | 7.4, 0.005 | met |
| ibias pin voltage (V) and vref pin current (nA, own rows) | 1.2, 1 | 0.792, 0.010 | 0.865, 0.010 | 0.802, 0.010 | 0.706, 0.010 | met |
| largest gate-source / drain-body voltage at 3.6 V input (V, own rows from the kit's cards) | 3.0 / 1.6 | 3.60 / 3.60 | 3.60 / 3.60 | 3.60 / 3.60 | 3.60 / 3.60 | pending |
| output at codes 0 and 31 (V, divider bench, own rows) | 1.17, 1.23 | 1.1601 / 1.2400 | 1.1597 / 1.2386 | 1.1605 / 1.2395 | 1.1594 / 1.2408 | met |
| PSRR at 10 kHz, model against transistors (dB, model bench) | 3 | 0.61 | 0.25 | 0.68 | 1.25 | met |
| output noise density, model against transistors, worst frequency (dB, own row) | 2 | 3.6e-05 | 1.4e-04 | 4.1e-04 | 3.5e-05 | met |
| model closed-loop poles in the right half plane, 0 and 5 mA (own rows) | 0 | 0 | 0 | 0 | 0 | met |
| model output at codes 0 and 31 (V, own rows) | 1.17, 1.23 | 1.160 / 1.240 | 1.161 / 1.240 | 1.161 / 1.240 | 1.159 / 1.241 | met |
| model trim yield within 10 mV, 500 dies from the kit's law (%, model) | reported | 100 | 100 | 100 | 100 | reported |
| trim logic bench failures: every code, beyond both ends, chattering compare | 0 | 0 | | | | met |
| trim logic output bits X or Z after reset (Icarus) | 0 | 0 | | | | met |
| trim logic worst setup / hold slack, slow and fast Liberty, 5 % derate, 1 MHz (ns) | 0 | 498.19 / 0.096 | | | | met |
| trim logic violations after detailed routing | 0 | 0 | | | | met |

`signoff run signoff/ldo_ea.toml` also judges the project's own matching
rows on the drawn GDS (layout/matching.py): the centroids of every matched
group coincide (0 um against 0.05 um), each device of a group has the same
share of area in each orientation, and no matched device lies under a MIM
plate or under more metal than its partner.

The stretch rows gate nothing. The headroom row is open, with its cause and
attempts in doc/failure_notes.rst, section 1.21. The rating rows are open
because the specification's 3.6 V input exceeds the limits on the kit's
sg13_hv model cards (doc/datasheet.rst, section 4), and the rising
switching level of a trim pin misses its own 0.7 of vddd at ss_cold
(0.737). The 200 mismatch dies at
the operating point (`make mismatch-dies`, ldo_ea extracted) read 1.86 mV
worst after trim, none outside 10 mV, and 4.71 mV of sigma before trim,
within 10 % of the model's 500 dies (doc/trim_budget.rst, section 1.2). The
second fixed set of 16 mismatch dies (`make mismatch-second`, seed 7,
ldo_ea extracted) read 1.46 mV worst, 0 of 16 outside, on the circuit
before the gate holder; it was not rerun since. The crossings of process, supply, temperature and
passives outside the locked corners are recorded in doc/crossings.rst,
section 1.8.

Every AC deck, the load-step and trim decks and the model's decks take their
operating point from the regulator's own start-up (ngspice's transient
operating point, 10 ns steps over 60 us), with no node set fitted to a
corner. signoff notes this for each such bench ("converged only by
ngspice's transient fallback"); doc/failure_notes.rst, section 1.28, says
why, and doc/design_review.rst, section 1.10, how its settling was checked.

## 3 Using it

`signoff` is a tool that the project needs: it judges every row of the
specification, and only its last line SIGNOFF PASS is a sign-off. The
regulator's configuration ends in SIGNOFF OPEN, with every open item in
`signoff/pending`.

Two commands set up a fresh machine and use it. The first builds the
netlists, the co-simulation library and the layout of ldo_ea, then runs the
nominal regulator at tt (the ten benches named in TYPICAL_BENCHES of the
Makefile, four at a time, no mismatch run) and prints one table of their
figures, exiting 0 when every run worked:

    bash .ci/setup && make typical

The second runs the tests: the netlists, the bit-walk of the co-simulated
vectors, the check of the generated divider schematic, the project's own
layout rule check, pytest, and `signoff run` on each configuration in
`signoff/`:

    bash .ci/setup && make check

The tools ngspice, xschem, Verilator, Icarus Verilog, Yosys, OpenROAD,
KLayout, Magic, Netgen and signoff must be on the machine, with the IHP
SG13G2 kit under `PDK_ROOT` and OpenROAD-flow-scripts under `FLOW_HOME`.
`make crossings` runs the crossing corners by hand, outside CI, `make
mismatch-second` runs a second fixed set of 16 mismatch dies (seed 7) of the
trim bench on the extracted core, `make mismatch-dies` runs 200 mismatch
dies at their operating point (signoff/mismatch, about an hour on six
cores), both also outside CI, and `make datasheet` redraws the datasheet
plots from typical runs (it needs matplotlib, which the CI setup does not
install).

The trim logic has two command benches, which `signoff run` calls and
`make all` does not need. `make logic` runs the Icarus bench and reset test
(tb/run_logic.sh), and `make flow` takes trim_search through the stock ORFS
flow in build/flow (flow/run_flow.sh, about a minute); `make flow-picture`
also redraws doc/trim_search_routed.png.

## 4 Files

The sources are laid out as follows.

| folder | contents |
|---|---|
| design/ | xschem leaf cells; ldo_divider.sch is written by gen_ldo_divider.py |
| netlist/ | hand-written SPICE of ldo_ea and the macro mystic_rail |
| layout/ | KLayout script of ldo_ea, the LVS netlist writer, the own rule check, the matching check of the drawn groups and the picture script |
| rtl/ | trim search and its co-simulation wrapper |
| tb/ | SystemVerilog bench of the trim search around a regulator and tester model, Icarus reset test, their runner |
| flow/ | ORFS configuration, SDC, track and routing settings, run script and per-corner check of the trim search |
| benches/ | ngspice testbenches, the shared environment and block includes, the typical-run table |
| mystic_rail/ | Python extraction of phase margin, lowest phase, PSRR and load-step figures; the nodal model with its dies from the kit's mismatch law (mystic_rail/model); the ratings bench and the trim-point post script; datasheet plots |
| tests/ | pytest cases; tests/cases holds small decks, tests/faults the planted faults |
| signoff/ | configurations, the copies of the locked limits, pending list; signoff/crossings and signoff/mismatch are run by hand |
| doc/ | datasheet and its plots, trim procedure, loop analysis, offset budget, supply and noise budget, crossings, design review table, trim budget, failure notes, layout pictures |

Estimated wire loads in the schematics are plain capacitors named as wire
estimates, each with the route length it stands for; the drawn ldo_ea has
none, since its wiring is extracted. MOS junction areas and perimeters are
computed by the kit's model subcircuits from w and ng.
