# mystic-rail

mystic-rail is a capacitor-less 1.2 V low-dropout regulator for IHP SG13G2,
delivered as a hard macro with production trim. It runs from the 2.5 to 3.6 V
input that a buck converter shares and feeds a sensor front end that holds
100 pF on chip and draws 0 to 5 mA. All devices inside the macro are sg13_hv
MOS, rhigh and cap_cmim.

The loop has three gain stages with nested Miller compensation. Cc1 returns
from vout through the common-gate source of the folded first stage, and Cc2
enters the diode node ncb of the second stage's pull-down mirror, so both act
as current buffers. A sense device beside the pass transistor adds a copy of
the load current to both stage tails. The feedback divider is an rhigh string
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
   │               ncg │               ncb   │                     ├── vout ─► 0-5 mA, 100 pF
   │                   └────── Cc1 ──────────┼───── Cc2 ───────────┤
   └──── tree ◄── 32-tap ladder ◄── rhigh divider, 240 kohm ◄──────┘
           ▲
 trim[4:0] ── level shifters (vddd to vin)
```

## 1 Results at the typical corner

The table below gives the first cut at tt (3.3 V, 27 C). Every figure comes
from the schematic (xschem leaf cells with the kit's models, junction areas
from the kit's model and estimated wire loads) and was printed by
`signoff run signoff/mystic_rail.toml`, which also runs the slow and fast
corners. Rows marked pending are listed in `signoff/pending`.

| figure | limit | tt | state |
|---|---|---|---|
| output error after trim, code held from 27 C and 3.3 V, 0 and 5 mA (trim) | 10 mV | 0.038 mV, code 16 | met at every corner |
| output error after trim, fixed-seed mismatch run of 16 dies (trim) | 10 mV | 10.1 mV worst, codes 12 to 19 | pending |
| output error before trim, code 16 (trim) | reported | 0.038 mV | reported |
| phase margin, gate-lead probe, 0 / 50u / 500u / 5m (stability) | 45 deg | 27.4 / 32.0 / 37.6 / 43.2 deg | pending |
| phase margin, vfb probe, second reading (stability) | none | 33.2 / 63.9 / 74.2 / 60.7 deg | reported |
| PSRR at 10 kHz, 5 mA (psrr) | 40 dB | 63.2 dB | met at every corner |
| PSRR at 1 MHz, 5 mA (psrr) | 12 dB | 17.5 dB | pending, 9.0 dB at ss_cold |
| output noise, 10 Hz to 100 kHz, 5 mA (noise) | 60 uV, stretch | 88 uV | missed |
| load step deviation, 0.1 to 5 mA / 5 to 0.1 mA (load_step) | 300 mV | 262 / 273 mV | pending, 301 mV at ff_hot |
| load step, distance from final after 10 us (load_step) | 12 mV | 0.09 / 0.09 mV | met |
| start-up peak and error at 50 us (startup) | 1.26 V, 12 mV | 1.200 V, 0.13 mV | met |
| start-up with vref first, late vddd and a vin dropout (startup_sequence) | 1.26 V, 12 mV | 1.200 V, 0.13 mV | met |
| recovery from a gate held at vss, error at 50 us (gate_recovery) | 12 mV | 0.04 mV | pending, 16.6 mV at ss_cold |
| quiescent current, no load (quiescent) | 80 uA | 18.2 uA | met |
| output at codes 0, 16 and 31 (divider) | +/-40 mV | 1.1601 / 1.2000 / 1.2400 V | met |

At tt the untrimmed output is within a tenth of a millivolt, because the
schematic has no offset and the ladder was fitted at tt, so the search keeps
code 16. In the fixed-seed mismatch run the untrimmed error spreads to
10.3 mV and the search ends at codes 12 to 19. The start-up sequence and gate
recovery rows are the project's own, added for cases found in the design
review.

## 2 Using it

`signoff` is a tool that the project needs: it judges every row of the
specification, and only its last line SIGNOFF PASS is a sign-off. The first
cut ends in SIGNOFF OPEN, with every open item in `signoff/pending`.

Two commands set up a fresh machine and use it. The first builds the netlists
and the co-simulation library, then runs the regulator at tt with the trim
search acting and prints its results:

    bash .ci/setup && make typical

The second runs the tests: the netlists, the bit-walk of the co-simulated
vectors, the check of the generated divider schematic, pytest, and
`signoff run` on each configuration in `signoff/`:

    bash .ci/setup && make check

The tools ngspice, xschem, Verilator and signoff must be on the machine, with
the IHP SG13G2 kit under `PDK_ROOT`.

## 3 Files

The sources are laid out as follows.

| folder | contents |
|---|---|
| design/ | xschem leaf cells; ldo_divider.sch is written by gen_ldo_divider.py |
| netlist/ | hand-written SPICE of ldo_ea and the macro mystic_rail |
| rtl/ | trim search and its co-simulation wrapper |
| benches/ | ngspice testbenches |
| mystic_rail/ | Python extraction of phase margin, PSRR and load-step figures |
| tests/ | pytest cases; tests/cases holds small ngspice decks run by the tests |
| signoff/ | configuration, the copy of the locked limits, pending list |
| doc/ | design review table, trim budget and design failure notes |

Estimated wire loads in the schematics are plain capacitors named as wire
estimates, each with the route length it stands for. MOS junction areas and
perimeters are computed by the kit's model subcircuits from w and ng.
