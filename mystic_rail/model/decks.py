# ------------------------------------------------------------------------------
# decks.py    block simulations behind the model's parameters
# ------------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

from mystic_rail.model import ModelError
from mystic_rail.model.regulator import NOISE_ENTRIES

SIMULATOR_MINUTES = 5
PIN_FARAD = "1e-6"
IDLE_PIN_FARAD = "1e-18"
NOISE_BAND = (10, 100e3)
ERROR_PATTERNS = re.compile(r"^(error|.*\berror:|.*fatal|.*simulation\(s\) aborted)",
                            re.IGNORECASE | re.MULTILINE)

# Nets of the model's nodes in the schematic. The extracted ldo_ea is flat,
# so there a net inside stage 2 is xea.xstage2_NAME in place of xea.xstage2.NAME.
NETS = {
    "vref_f":  "vref_f",
    "vfb":     "vfb",
    "ncg":     "xea.ncg",
    "n1":      "xea.n1",
    "n1r":     "xea.n1r",
    "ncb":     "xea.ncb",
    "da":      "xea.xstage2.da",
    "nd":      "xea.xstage2.nd",
    "yd":      "xea.yd",
    "gate_ea": "gate_ea",
    "gate":    "gate",
    "vout":    "vout",
    "sense":   "sense",
    "vcasn":   "vcasn",
    "pbias":   "pbias",
}
PINNED = [node for node in NETS if node != "gate_ea"]
SUPPLY_SOURCES = {
    "vin_bias":    "vpath_bias",
    "vin_ea":      "vpath_ea",
    "vin_pass":    "vpath_pass",
    "vin_divider": "vpath_divider",
    "vref":        "vref_src",
}
TAPS = 32

# Time steps of ngspice's transient operating point, tried in turn: at some
# corners and dies the first stops with 'timestep too small'. The regulator
# settles within 60 us of its start-up, as the benches' operating point file
# says.
SETTLE_STEPS = ("50n", "20n", "10n")
SETTLE_TIME = "60u"


def nets(netlist):
    """NETS as named in `netlist`, the schematic or the extracted ldo_ea."""
    text = Path(netlist).read_text(errors="replace")
    if re.search(r"^\.subckt\s+ldo_stage2\b", text, re.IGNORECASE | re.MULTILINE):
        return dict(NETS)
    return {node: net.replace("xea.xstage2.", "xea.xstage2_") for node, net in NETS.items()}


# ---------------------------------------------------------------- shared text
def _includes(header, netlist, root):
    return (f".include {header}\n"
            f".include {netlist}\n"
            f".include {root}/benches/environment.spice\n"
            f".include {root}/benches/operating_point.spice\n")


def _blocks():
    """The macro built from its blocks, each with a vin net of its own.

    The gate lead holds a 0 V source, vlead, which the admittance deck drives
    as the series source of a Tian probe, so both sides of the lead are nodes.
    """
    return """
* blocks, each on its own vin
xbias    vin_bias    0 ibias vref vref_f sense pbias vcasn clr gh clrb ldo_bias
xea      vin_ea      0 vfb vref_f vout gate_ea ibias sense pbias vcasn clr clrb wl ldo_ea
xpass    vin_pass_w  gate vout_p sense 0 gh wl ldo_pass
xdivider vout vfb vin_divider 0 vddd trim4 trim3 trim2 trim1 trim0 ldo_divider
* wire estimates, as in the macro's netlist
rw_vin    vin_pass vin_pass_w 0.7
rw_vout   vout_p vout 1.2
cw_vout_p vout_p 0 40f
cw_vout   vout   0 40f
cw_vref_f vref_f 0 10f
cw_gate   gate   0 50f
vlead     gate gate_ea dc 0 ac 0
vpath_bias    vin_bias    vin dc 0 ac 0
vpath_ea      vin_ea      vin dc 0 ac 0
vpath_pass    vin_pass    vin dc 0 ac 0
vpath_divider vin_divider vin dc 0 ac 0

* load sink, as in the psrr bench
bload vout 0 i = {iload} * tanh(max(v(vout), 0) / 0.1)
"""


def _operating_prints():
    taps = " ".join(f"v(xdivider.tap{k})" for k in range(TAPS))
    return ("let offset_v = v(vfb) - v(vref_f)\n"
            "print v(vout) v(vfb) v(vref_f) v(gate) offset_v\n"
            f"print {taps}\n")


# ---------------------------------------------------------------- decks
# The trim search runs at 27 C and 3.3 V whatever the corner, as on the tester.
SEARCH_TEMPERATURE = 27
SEARCH_SUPPLY = 3.3


def _search_condition(search):
    """Lines that move a deck from the corner to the tester's condition."""
    if not search:
        return [], []
    return [f".param vin_offset = {{{SEARCH_SUPPLY} - vdd}}"], [f"option temp = {SEARCH_TEMPERATURE}"]


def settle_deck(header, netlist, root, load, step=SETTLE_STEPS[0], search=False):
    """The blocks without pins, to find the operating point for the pinned deck."""
    parameters, options = _search_condition(search)
    return "\n".join([f"* mystic_rail model: operating point at {load} A", _includes(header, netlist, root),
                      f".param iload={load}", *parameters, _blocks(), ".control", *options,
                      f"optran 0 0 0 {step} {SETTLE_TIME} 0", "op",
                      "set filetype=ascii", "write settled.raw", ".endc", ".end", ""])


def node_sets(names, values):
    """.nodeset lines for every node of a settled operating point.

    The pinned deck misses the operating point from the bench's node sets at
    some loads, so it is given every node; nodes inside the kit's compiled
    models and branch currents are left out.
    """
    lines = []
    for name, value in zip(names, values):
        match = re.fullmatch(r"v\(([^()#]+)\)", name) or re.fullmatch(r"([^()#:]+)", name)
        if match and not name.endswith("#branch") and "#" not in name:
            lines.append(f".nodeset v({match.group(1)})={value:.12g}")
    if not lines:
        raise ModelError("settled operating point holds no node voltages")
    return "\n".join(lines)


def admittance_deck(header, netlist, root, load, settled=""):
    """Node admittances of the regulator at its operating point.

    Every model node but gate_ea is tied through 1 uF to a source of its own,
    and gate_ea is moved by vlead. Each source
    is driven in turn and both the pin currents and the node voltages are
    written, so the admittances follow by solving the currents against the
    voltages. A stiffer pin loses the small entries to rounding.
    """
    lines = [f"* mystic_rail model: node admittances at {load} A", _includes(header, netlist, root),
             f".param iload={load}", _blocks(), "* operating point of the unpinned deck", settled, "* pins"]
    named = nets(netlist)
    for node in PINNED:
        lines.append(f"cpin_{node} {named[node]} pin_{node} {IDLE_PIN_FARAD}")
        lines.append(f"vpin_{node} pin_{node} 0 dc 0 ac 0")
    currents = " ".join(f"i(vpin_{node})" for node in PINNED) + " i(vlead)"
    voltages = " ".join(f"v({net})" for net in named.values())
    control = [".control", f"optran 1 1 1 50n {SETTLE_TIME} 0", "set wr_singlescale", "set wr_vecnames",
               "op", _operating_prints()]
    control += [f"alter cpin_{node} {PIN_FARAD}" for node in PINNED]
    drives = [(node, f"vpin_{node}") for node in PINNED] + [("lead", "vlead")] + list(SUPPLY_SOURCES.items())
    for name, source in drives:
        control += [f"alter {source} ac = 1",
                    "ac dec 10 10 100meg",
                    f"wrdata current_{name}.dat {currents}",
                    f"wrdata voltage_{name}.dat {voltages}",
                    f"alter {source} ac = 0"]
    control += [".endc", ".end", ""]
    return "\n".join(lines + control)


def psrr_deck(header, netlist, root, step=SETTLE_STEPS[0]):
    """The psrr bench's circuit, the macro at 5 mA."""
    return f"""* mystic_rail model: transistor supply rejection at 5 mA
{_includes(header, netlist, root)}.include {root}/netlist/mystic_rail.spice
.param iload=5m
.param vin_ac=1
xdut vin 0 vout vref ibias trim4 trim3 trim2 trim1 trim0 vddd mystic_rail
bload vout 0 i = {{iload}} * tanh(max(v(vout), 0) / 0.1)
.control
optran 0 0 0 {step} {SETTLE_TIME} 0
set wr_singlescale
set wr_vecnames
op
ac dec 20 100 100meg
wrdata psrr.dat v(vout)
.endc
.end
"""




def noise_deck(header, netlist, root, settled, step=SETTLE_STEPS[0]):
    """.noise of the blocks at 5 mA, every device's output density kept.

    The first run is referred to the reference source, and one more to a
    current source at each node of NOISE_ENTRIES, so that the transistors'
    transfer from each entry to vout is known as onoise over inoise.
    """
    low, high = NOISE_BAND
    entries = sorted({entry for entry in NOISE_ENTRIES.values() if entry != "vref"})
    sources = "\n".join(f"inz_{entry} 0 {entry} dc 0 ac 0" for entry in entries)
    runs = [f"noise v(vout) vref_src dec 10 {low} {high:g} 1", "setplot noise1", "write noise.raw"]
    for k, entry in enumerate(entries, 2):
        runs += [f"noise v(vout) inz_{entry} dec 10 {low} {high:g}", f"setplot noise{k * 2 - 1}",
                 f"write noise_{entry}.raw"]
    return f"""* mystic_rail model: output noise by device at 5 mA
{_includes(header, netlist, root)}.param iload=5m
.param vref_ac=1
{_blocks().replace("vlead     gate gate_ea dc 0 ac 0", "vgate     gate_ea gate 0")}
* test sources of the noise entries
{sources}
{settled}
.option itl1=3000
.control
optran 1 1 1 {step} {SETTLE_TIME} 0
op
set filetype=ascii
{chr(10).join(runs)}
.endc
.end
"""


def blocks_instances():
    """The X lines of the macro built from its blocks, for flattening its devices."""
    return [line for line in _blocks().splitlines() if line[:1].lower() == "x"]


def sensitivity_deck(header, netlist, root, load, settled, devices, branches, search=False):
    """gm and Id of each device, and dvout/di of each branch, di a current from its first net to its second.

    The die's nominal operating point is taken by Newton's method from the
    settled node set of the same condition, and each AC run at 0.1 Hz, where
    no capacitor of the regulator acts, drives one branch's current source.
    Fingers and parallel devices share a branch, so it is simulated once.
    """
    parameters, options = _search_condition(search)
    lines = [f"* mystic_rail model: device sensitivities at {load} A", _includes(header, netlist, root),
             f".param iload={load}", *parameters, _blocks(), settled, ".option itl1=3000", "* branch currents"]
    lines += [f"iinj{k} {first} {second} dc 0 ac 0" for k, (first, second) in enumerate(branches)]
    control = [".control", *options, f"optran 1 1 1 50n {SETTLE_TIME} 0", "op", _operating_prints()]
    for k, device in enumerate(devices):
        control += [f"let gm{k} = {device.operating('gm')}", f"let id{k} = {device.operating('ids')}",
                    f"print gm{k} id{k}"]
    for k in range(len(branches)):
        control += [f"alter iinj{k} ac = 1", "ac lin 1 0.1 0.1", f"let s{k} = real(v(vout))", f"print s{k}",
                    f"alter iinj{k} ac = 0"]
    return "\n".join(lines + control + [".endc", ".end", ""])


def sensitivity_names(devices, branches):
    return ([f"gm{k}" for k in range(len(devices))] + [f"id{k}" for k in range(len(devices))]
            + [f"s{k}" for k in range(len(branches))])


# ---------------------------------------------------------------- running
def run_settled(folder, name, make_deck):
    """Run a deck that settles through the transient operating point.

    make_deck(step) gives the deck for one time step; each of SETTLE_STEPS is
    tried until one converges, and the last failure is raised.
    """
    for step in SETTLE_STEPS:
        try:
            return run(folder, name, make_deck(step))
        except ModelError as error:
            failure = error
    raise failure


def run(folder, name, text):
    """Write and run one deck in `folder`; return its log. Any failure raises."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=SIMULATOR_MINUTES * 60)
    except FileNotFoundError:
        raise ModelError("ngspice is not on the path") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"{deck}: no result in {SIMULATOR_MINUTES} minutes") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise ModelError(f"{deck}: ngspice exited with {result.returncode}, see {log}")
    found = ERROR_PATTERNS.search(output)
    if found:
        raise ModelError(f"{deck}: '{found.group(0).strip()}', see {log}")
    return output


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def printed(log, names, section=None):
    """Values that ngspice printed as 'name = value', in order of `names`."""
    values = {}
    for match in re.finditer(rf"^\s*([\w().]+)\s*=\s*({NUMBER})\s*$", log, re.MULTILINE):
        values.setdefault(match.group(1).lower(), float(match.group(2)))
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise ModelError(f"{section or 'log'}: no printed value of {', '.join(missing)}")
    return [values[name.lower()] for name in names]


def operating_names():
    return ["v(vout)", "v(vfb)", "v(vref_f)", "v(gate)", "offset_v"] + \
           [f"v(xdivider.tap{k})" for k in range(TAPS)]
