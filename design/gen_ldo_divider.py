#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gen_ldo_divider.py    writes the ldo_divider xschem schematic
# ----------------------------------------------------------------------------

import pathlib
import sys

OUTPUT = pathlib.Path(__file__).with_name("ldo_divider.sch")

PORTS = [
    ("iopin", "vout"),
    ("opin",  "vfb"),
    ("iopin", "vin"),
    ("iopin", "vss"),
    ("iopin", "vddd"),
    ("ipin",  "trim4"),
    ("ipin",  "trim3"),
    ("ipin",  "trim2"),
    ("ipin",  "trim1"),
    ("ipin",  "trim0"),
]

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

# rhigh lengths are fitted to the kit's r3_cmc model at res_typ and 27 C. The
# symbol's value formula reads 2 % low on the 2 um segments.
TAPS           = 32
SEGMENTS       = 8
STRING_W       = "2u"
UPPER_L        = "20.335u"
LOWER_L        = "20.38u"
UNIT_W         = "10u"
UNIT_L         = "1.765u"

SWITCH_W       = "2u"
SWITCH_L       = "0.45u"
INPUT_N_W      = "0.5u"
INPUT_P_W      = "1u"
PAIR_W         = "2u"
PAIR_L         = "0.45u"
LATCH_W        = "0.3u"
LATCH_L        = "2u"
BUFFER_N_W     = "0.5u"
BUFFER_P_W     = "1u"
PRESET_W       = "0.3u"
PRESET_L       = "1u"
SENSE_W        = "1u"
SENSE_L        = "1u"
LOAD_W         = "0.3u"
LOAD_L         = "20u"
LOAD_STACK     = 6

VFB_WIRE       = "20f"
VOUT_WIRE      = "30f"

# code 16 at power-up without vddd
PRESET_ONE     = {4}

# ----------------------------------------------------------------------------
# Schematic writer
# ----------------------------------------------------------------------------


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.7 file_version=1.2}",
                      "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0

    def text(self, x, y, words, size=0.2):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, x, y, net, right=False):
        self.labels += 1
        rotation = 2 if right else 0
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} {rotation} 0 "
                          f"{{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def pin(self, x, y, kind, net, index):
        self.lines.append(f"C {{devices/{kind}.sym}} {x} {y} 0 0 "
                          f"{{name=p{index} lab={net}}}")

    def mos(self, x, y, kind, name, w, l, drain, gate, source, body, reason):
        model = f"sg13_hv_{kind}"
        self.lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 "
                          f"{{name={name}\nl={l}\nw={w}\nng=1\nm=1\n"
                          f"model={model}\nspiceprefix=X\n}}")
        upper, lower = (drain, source) if kind == "nmos" else (source, drain)
        self.label(x + 20, y - 30, upper, right=True)
        self.label(x - 20, y, gate)
        self.label(x + 20, y + 30, lower, right=True)
        self.label(x + 20, y, body, right=True)
        self.text(x - 20, y + 45, reason, 0.15)

    def rhigh(self, x, y, name, w, l, top, bottom, reason):
        self.lines.append(f"C {{sg13g2_pr/rhigh.sym}} {x} {y} 0 0 "
                          f"{{name={name}\nw={w}\nl={l}\nmodel=rhigh\n"
                          f"body=vss\nspiceprefix=X\nb=0\nm=1\n}}")
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)
        self.text(x + 15, y + 40, reason, 0.15)

    def wire_load(self, x, y, name, value, net, reason):
        self.lines.append(f"C {{devices/capa.sym}} {x} {y} 0 0 "
                          f"{{name={name}\nm=1\nvalue={value}\n}}")
        self.label(x, y - 30, net)
        self.label(x, y + 30, "vss")
        self.text(x + 15, y + 40, reason, 0.15)

    def write(self, path):
        path.write_text("\n".join(self.lines) + "\n")


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------


def string(sheet):
    sheet.text(0, -200, "rhigh string, 240 kohm at tt", 0.3)

    upper = ["vout"] + [f"upper{i}" for i in range(1, SEGMENTS)] + ["tap0"]
    for i in range(SEGMENTS):
        sheet.rhigh(0, i * 120, f"R_upper{i}", STRING_W, UPPER_L,
                    upper[i], upper[i + 1],
                    "116 kohm in 8, 2 um wide for flicker")

    for i in range(TAPS - 1):
        column, row = divmod(i, 16)
        sheet.rhigh(300 + column * 300, row * 120, f"R_unit{i}", UNIT_W, UNIT_L,
                    f"tap{i}", f"tap{i + 1}",
                    "258 ohm step, 10 um wide so steps match")

    lower = ["tap31"] + [f"lower{i}" for i in range(1, SEGMENTS)] + ["vss"]
    for i in range(SEGMENTS):
        sheet.rhigh(900, i * 120, f"R_lower{i}", STRING_W, LOWER_L,
                    lower[i], lower[i + 1],
                    "116 kohm in 8, 120 kohm below tap16")

    sheet.wire_load(0, 1100, "C_wire_vout", VOUT_WIRE, "vout",
                    "wire estimate, 300 um to the pass device at 0.1 fF/um")


def tree(sheet):
    sheet.text(1300, -200, "tap selector, trim0 at the taps, trim4 at the root", 0.3)

    inputs = [f"tap{i}" for i in range(TAPS)]
    for level in range(5):
        pairs = len(inputs) // 2
        outputs = ["vfb"] if pairs == 1 else [f"sel{level + 1}_{j}" for j in range(pairs)]
        for j in range(pairs):
            for phase, gate in enumerate((f"bit{level}_n", f"bit{level}")):
                index = 2 * j + phase
                sheet.mos(1300 + level * 300, index * 120 * 2 ** level, "nmos",
                          f"M_tree{level}_{index}", SWITCH_W, SWITCH_L,
                          inputs[index], gate, outputs[j], "vss",
                          "5 in series, 5.3 kohm at ss_cold")
        inputs = outputs

    sheet.wire_load(2800, 0, "C_wire_vfb", VFB_WIRE, "vfb",
                    "wire estimate, 200 um to the stage 1 input at 0.1 fF/um")


def shifter(sheet, bit, x, y):
    trim, trim_n = f"trim{bit}", f"trim{bit}_n"
    latch_n, latch_p = f"latch{bit}_n", f"latch{bit}_p"
    sheet.text(x, y - 120, f"level shifter, trim{bit}", 0.3)

    sheet.mos(x, y, "pmos", f"M_in_p{bit}", INPUT_P_W, "0.4u",
              trim_n, trim, "vddd", "vddd", "minimum, drives one pair gate")
    sheet.mos(x, y + 120, "nmos", f"M_in_n{bit}", INPUT_N_W, "0.45u",
              trim_n, trim, "vss", "vss", "minimum, drives one pair gate")

    sheet.mos(x + 250, y, "pmos", f"M_latch_p{bit}", LATCH_W, LATCH_L,
              latch_p, latch_n, "vin", "vin", "weak, pair flips it from vddd 0.85 V")
    sheet.mos(x + 500, y, "pmos", f"M_latch_n{bit}", LATCH_W, LATCH_L,
              latch_n, latch_p, "vin", "vin", "weak, pair flips it from vddd 0.85 V")
    sheet.mos(x + 250, y + 120, "nmos", f"M_pair_p{bit}", PAIR_W, PAIR_L,
              latch_p, trim_n, "vss", "vss", "flips latch down to vddd 0.85 V")
    sheet.mos(x + 500, y + 120, "nmos", f"M_pair_n{bit}", PAIR_W, PAIR_L,
              latch_n, trim, "vss", "vss", "flips latch down to vddd 0.85 V")

    preset = latch_n if bit in PRESET_ONE else latch_p
    sheet.mos(x + 750, y + 120, "nmos", f"M_preset{bit}", PRESET_W, PRESET_L,
              preset, "vddd_low", "vss", "vss", "sets code 16 while vddd is off")

    for column, (source, output) in enumerate(((latch_n, f"bit{bit}"),
                                               (latch_p, f"bit{bit}_n"))):
        sheet.mos(x + 1000 + column * 250, y, "pmos", f"M_buf_p{bit}_{column}",
                  BUFFER_P_W, "0.4u", output, source, "vin", "vin",
                  "drives 1 to 16 tree gates")
        sheet.mos(x + 1000 + column * 250, y + 120, "nmos", f"M_buf_n{bit}_{column}",
                  BUFFER_N_W, "0.45u", output, source, "vss", "vss",
                  "drives 1 to 16 tree gates")


def detector(sheet, x, y):
    sheet.text(x, y - 120, "vddd detector, vddd_low high while vddd is off", 0.3)

    nodes = ["vin"] + [f"load{i}" for i in range(1, LOAD_STACK)] + ["vddd_low"]
    for i in range(LOAD_STACK):
        sheet.mos(x, y + i * 120, "pmos", f"M_load{i}", LOAD_W, LOAD_L,
                  nodes[i + 1], "vddd", nodes[i], "vin",
                  "120 um in all, under 0.15 uA with vddd up")
    sheet.mos(x, y + LOAD_STACK * 120, "nmos", "M_sense", SENSE_W, SENSE_L,
              "vddd_low", "vddd", "vss", "vss", "trips at vddd 0.61 to 0.76 V")


def main():
    sheet = Sheet()
    sheet.text(-400, -500, "generated by design/gen_ldo_divider.py, edit the script instead")
    sheet.text(-400, -440, "----------------------------------------------------------------\n"
                           "ldo_divider.sch    feedback divider, trim tree, level shifters\n"
                           "----------------------------------------------------------------")
    sheet.text(-400, -330, "MOS junction areas are left to the kit's model, which computes "
                           "them from w and ng when as and ad are not given.", 0.15)

    for index, (kind, net) in enumerate(PORTS, start=1):
        sheet.pin(-400, -250 + index * 30 + 400, kind, net, index)

    string(sheet)
    tree(sheet)
    for bit in range(5):
        shifter(sheet, bit, 3300, bit * 400)
    detector(sheet, 3300, 2200)

    if "--check" in sys.argv[1:]:
        check = OUTPUT.with_suffix(".check")
        sheet.write(check)
        same = check.read_text() == OUTPUT.read_text()
        check.unlink()
        if not same:
            sys.exit(f"{OUTPUT} differs from what the script writes")
        return
    sheet.write(OUTPUT)


if __name__ == "__main__":
    main()
