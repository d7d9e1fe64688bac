# ------------------------------------------------------------------------------
# regulator.py    nodal equations of the three stages and their supplies
# ------------------------------------------------------------------------------

import numpy as np

from mystic_rail import loop, psrr
from mystic_rail.model import ModelError
from mystic_rail.model import network as nodal
from mystic_rail.model.network import Network

CAPACITANCE_HZ = 1e6
NODES = ("vref_f", "vfb", "ncg", "n1", "n1r", "ncb", "da", "nd", "yd", "gate_ea", "gate", "vout",
         "sense", "vcasn", "pbias")
SUPPLIES = ("vin_bias", "vin_ea", "vin_pass", "vin_divider")
DRIVEN = SUPPLIES + ("vref",)

# Supply paths of the budget, as columns and the rows they reach. ldo_ea has
# one vin pin, so its column is split by row into stage 1 and stage 2.
PATHS = {
    "pass":    ("vin_pass",    NODES),
    "stage2":  ("vin_ea",      ("ncb", "da", "nd", "yd", "gate_ea")),
    "stage1":  ("vin_ea",      ("vref_f", "vfb", "ncg", "n1", "n1r")),
    "bias":    ("vin_bias",    NODES),
    "divider": ("vin_divider", NODES),
}

# ---------------------------------------------------------------- elements
# Each element is the current into its row node per volt at its column node,
# g + sC, read from the block simulation at the operating point. A name is
# ROW.LABEL. Every node with a pole below a few hundred MHz is held, because
# the 5 mA crossover lies near 40 MHz. Note that vcasn must be held: it sits
# on a weak diode under the gates of four cascodes, and left out it reads as
# a 4 MHz pole in every entry of the nd and gate_ea rows.
ELEMENTS = {
    "vref_f": {
        "vref_f":   "filter",            # Rf to the reference, Cf, pair gates
        "vref":     "filter_input",      # Rf and the 10 kohm source
        "vfb":      "pair_gates",        # Cgs of MIA and MIB through the tail
        "ncg":      "mia_cgd",
        "sense":    "sense_coupling",
        "pbias":    "tail_coupling",
        "vin_bias": "bias_supply",
        "vin_ea":   "stage1_supply",
    },
    "vfb": {
        "vfb":         "divider",        # 1/R of the divider at the tap, tree and MIB
        "vout":        "divider_ratio",  # -beta/R
        "vref_f":      "pair_gates",
        "ncg":         "mib_coupling",
        "sense":       "sense_coupling",
        "vin_bias":    "bias_supply",
        "vin_ea":      "stage1_supply",
        "vin_divider": "tree_gates",     # level shifters at vin drive the tree
    },
    "ncg": {
        "vref_f":   "pair_ref",          # gm1/2 of MIA
        "vfb":      "pair_fb",           # -gm1/2 through the tail
        "ncg":      "common_gate",       # gm of MCA, sinks, Cc1
        "n1":       "mca_drain",
        "n1r":      "mirror_coupling",
        "ncb":      "wire_coupling",
        "vout":     "cc1",               # -sCc1
        "sense":    "summed_bias",       # MSS into psum and nsum
        "vcasn":    "mca_gate",
        "pbias":    "pbias_coupling",
        "vin_bias": "bias_supply",
        "vin_ea":   "stage1_supply",
    },
    "n1": {
        "ncg":      "cc1_buffer",        # -gm of MCA: the Cc1 current into n1
        "n1":       "output",            # output conductance, C1, stage 2 pair
        "n1r":      "mirror",            # gm of MLA, less sC1
        "da":       "mda_cgd",
        "vcasn":    "mca_gate",
        "pbias":    "pbias_coupling",
        "vin_ea":   "stage1_supply",     # MLA and MLB from vin
    },
    "n1r": {
        "vref_f":   "pair_ref",
        "vfb":      "pair_fb",           # gm1/2 of MIB through MCB
        "n1":       "c1",                # -sC1
        "n1r":      "diode",             # gm of MLB, C1
        "ncb":      "mdb_cgd",
        "da":       "wire_coupling",
        "sense":    "summed_bias",
        "vcasn":    "mcb_gate",
        "pbias":    "pbias_coupling",
        "vin_bias": "bias_supply",
        "vin_ea":   "stage1_supply",
    },
    "ncb": {
        "ncg":      "wire_coupling",
        "n1":       "pair",              # gm_d/2 of MDB against the tail
        "n1r":      "pair_reference",
        "ncb":      "diode",             # gm of MPB, Cgs of MPD
        "da":       "tail_coupling",
        "nd":       "mpd_cgd",
        "gate_ea":  "gate_coupling",
        "vout":     "vout_coupling",
        "sense":    "adaptive_tail",     # MT2A
        "vin_ea":   "stage2_supply",
    },
    "da": {
        "ncg":      "wire_coupling",
        "n1":       "pair",              # gm_d/2 of MDA against the tail
        "n1r":      "pair_reference",
        "ncb":      "tail_coupling",
        "da":       "diode",             # gm of MPA, Cgs of MPU
        "gate_ea":  "mpu_cgd",
        "vout":     "vout_coupling",
        "sense":    "adaptive_tail",
        "vin_ea":   "stage2_supply",
    },
    "nd": {
        "ncb":      "mirror",            # gm of MPD, eight times MPB
        "nd":       "diode",             # MNBI through MNCI, Cgs of MNBI and MNBO
        "vcasn":    "mnci_gate",
        "vin_ea":   "stage2_supply",
    },
    "yd": {
        "ncg":      "wire_coupling",
        "nd":       "mnbo",              # gm of MNBO
        "yd":       "cascode_source",    # gm + gds of MNCO, gds of MNBO, Cc2
        "gate_ea":  "mnco_drain",
        "vout":     "cc2",               # -sCc2
        "vcasn":    "mnco_gate",
    },
    "gate_ea": {
        "da":       "pullup",            # gm of MPU
        "yd":       "cascode",           # -(gm + gds) of MNCO: the Cc2 current
        "gate_ea":  "output",            # output conductance of MPU, MGU and MNCO
        "vcasn":    "mnco_gate",
        "pbias":    "mgu_gate",
        "vin_ea":   "pullup_supply",     # MPU and MGU from vin
    },
    "gate": {
        "gate":     "c2",                # Cgs + Cgd of MP and MS, wire
        "vout":     "mp_cgd",            # -sCgd
        "vin_pass": "mp_cgs",            # -sCgs
    },
    "vout": {
        "vfb":         "divider_return",
        "ncg":         "cc1",
        "yd":          "cc2",
        "gate":        "mp_gm",          # gm of MP, less sCgd
        "vout":        "load",           # gds of MP, divider, CL, Cc1, Cc2
        "vin_pass":    "mp_source",      # -(gm + gds) of MP
        "vin_divider": "tree_gates",
    },
    "sense": {
        "ncg":      "ncg_coupling",
        "n1r":      "n1r_coupling",
        "gate":     "ms_gm",             # gm of MS through the cascode MSC
        "vout":     "msc_gate",
        "sense":    "diode",             # MS0, adaptive gates, wire
        "vin_pass": "ms_source",
    },
    "vcasn": {
        "ncg":      "mca_cgs",
        "n1":       "mca_cgd",
        "n1r":      "mcb_cgd",
        "yd":       "mnco_cgs",
        "gate_ea":  "mnco_cgd",
        "sense":    "wire_coupling",
        "vcasn":    "diode",             # MB4, gates of MCA, MCB, MNCI and MNCO
        "pbias":    "mirror",            # gm of MB3
        "vin_bias": "bias_supply",
    },
    "pbias": {
        "n1r":      "wire_coupling",
        "pbias":    "diode",             # MB2, gates of MB3, MT1 and MGU
        "vin_bias": "bias_supply",
    },
}


def element_names():
    return [f"{row}.{label}" for row, columns in ELEMENTS.items() for label in columns.values()]


def element_position(name):
    row, label = name.split(".", 1)
    for column, known in ELEMENTS[row].items():
        if known == label:
            return row, column
    raise ModelError(f"unknown element '{name}'")


# ---------------------------------------------------------------- network
def network(elements):
    """The regulator's nodal network from one load's elements {name: (g, c, tau)}.

    An entry with tau is a transconductance through a node that the model
    does not hold (a tail, xd or sx), g/(1 + s tau), because g + sC would
    grow without bound above that node's pole; parameters.lag says which
    entries lag. Every other entry is g + sC.
    """
    circuit = Network(NODES, DRIVEN)
    for row, columns in ELEMENTS.items():
        for column, label in columns.items():
            g, c, tau = elements[f"{row}.{label}"]
            if tau:
                circuit.entry(row, column, g, tau=tau)
            else:
                circuit.entry(row, column, g, c)
    return circuit


def closed(circuit):
    """The network with the gate lead closed: gate_ea and gate merged."""
    merged = Network([node for node in NODES if node != "gate_ea"], DRIVEN)
    source = circuit.index["gate_ea"]
    target = circuit.index["gate"]
    keep = [k for k in range(len(circuit.index)) if k != source]
    # Merging adds entries, so it is done on the admittances, one frequency at
    # a time, through a network whose matrix is given directly.
    return Merged(merged, circuit, source, target, keep)


class Merged(Network):
    def __init__(self, shape, circuit, source, target, keep):
        self.nodes, self.driven, self.index = shape.nodes, shape.driven, shape.index
        self._circuit, self._source, self._target, self._keep = circuit, source, target, keep

    def matrix(self, frequency):
        full = self._circuit.matrix(frequency).copy()
        full[self._target] += full[self._source]
        full[:, self._target] += full[:, self._source]
        return full[np.ix_(self._keep, self._keep)]


# ---------------------------------------------------------------- figures
def supply_response(circuit, frequency, path=None):
    """vout per volt of vin ripple, on every path or on one of PATHS."""
    if path is None:
        return closed(circuit).voltage(frequency, "vout", voltages={name: 1.0 for name in SUPPLIES})
    column, rows = PATHS[path]
    alone = Network(NODES, DRIVEN)
    alone.g, alone.c, alone.tau = circuit.g.copy(), circuit.c.copy(), circuit.tau.copy()
    position = circuit.index[column]
    for node in NODES:
        if node not in rows:
            alone.g[circuit.index[node], position] = 0.0
            alone.c[circuit.index[node], position] = 0.0
    return closed(alone).voltage(frequency, "vout", voltages={column: 1.0})


def psrr_db(circuit, at):
    frequency = np.array([at * 0.999, at * 1.001])
    return psrr.psrr_db(frequency, supply_response(circuit, frequency), at)


def reference_gain(circuit, frequency):
    """vout per volt at the reference source, the loop closed."""
    return closed(circuit).voltage(frequency, "vout", voltages={"vref": 1.0})


def return_ratio(circuit, frequency):
    """Return ratio at the gate lead, by a Tian probe as in the stability bench."""
    first = circuit.solve(frequency, probe=("gate", "gate_ea", 1.0))
    second = circuit.solve(frequency, currents={"gate": 1.0}, probe=("gate", "gate_ea", 0.0))
    x = circuit.index["gate"]
    return loop.return_ratio(first[:, x], first[:, -1], second[:, x], second[:, -1])


def phase_margin(circuit, frequency):
    margin, unity = loop.phase_margin(frequency, return_ratio(circuit, frequency))
    return margin, unity


def output_resistance(circuit):
    """DC resistance at vout, the loop closed, from a test current."""
    response = closed(circuit).voltage([1e-3], "vout", currents={"vout": 1.0})
    return float(abs(response[0]))


def divider_current(elements, vout):
    """DC current of the divider string, from its conductances at vfb."""
    upper = -1 / elements["vfb.divider_ratio"][0]
    lower = 1 / (elements["vfb.divider"][0] + elements["vfb.divider_ratio"][0])
    if not (upper > 0 and lower > 0):
        raise ModelError("divider conductances at vfb are not those of a resistive string")
    return vout / (upper + lower)


def load_regulation(currents, resistances):
    """Fall of vout over the load range from the output resistance at each load.

    currents are those of MP (load and divider). The resistance falls about
    as a power of the current, so it is integrated piecewise as one; a
    straight line would overstate the first interval tenfold.
    """
    drop = 0.0
    for (low, high), (r_low, r_high) in zip(zip(currents, currents[1:]), zip(resistances, resistances[1:])):
        exponent = np.log(r_high / r_low) / np.log(high / low)
        if abs(exponent + 1) < 1e-9:
            drop += r_low * low * np.log(high / low)
        else:
            drop += r_low * low ** -exponent * (high ** (exponent + 1) - low ** (exponent + 1)) / (exponent + 1)
    return float(drop)


# Where each block's noise enters the network, as in the model's noise deck
NOISE_ENTRIES = {"environment": "vref", "bias": "vref_f", "ea": "vfb", "divider": "vfb", "pass": "vout"}


def entry_transfer(circuit, frequency, entry):
    """|vout| per unit at an entry: per volt at the reference, or per ampere into a node."""
    if entry == "vref":
        return np.abs(reference_gain(circuit, frequency))
    return np.abs(closed(circuit).voltage(frequency, "vout", currents={entry: 1.0}))


def output_noise(circuit, noise):
    """Output noise of the model and of the transistors over the band of the noise runs.

    Each block's output density from the transistors' .noise is divided by
    the transistors' transfer from its entry, which refers it to that entry,
    and multiplied by the model's transfer from the same entry. Returns
    ({'rms', 'power', 'blocks'}, {'rms', 'power'}), model then transistors,
    in V and V^2/Hz, with the model's rms of each block.
    """
    frequency = np.asarray(noise["frequency"])
    modelled = np.zeros(len(frequency))
    measured = np.zeros(len(frequency))
    by_block = {}
    rms = lambda power: float(np.sqrt(np.trapezoid(power, frequency)))
    for block, density in noise["output_density"].items():
        entry = NOISE_ENTRIES[block]
        ratio = entry_transfer(circuit, frequency, entry) / np.asarray(noise["transfer"][entry])
        carried = (np.asarray(density) * ratio) ** 2
        by_block[block] = rms(carried)
        modelled += carried
        measured += np.asarray(density) ** 2
    return ({"rms": rms(modelled), "power": modelled, "blocks": by_block},
            {"rms": rms(measured), "power": measured})


# ---------------------------------------------------------------- the loop at its two breaks
# Each break is the entry that carries the loop across it, ROW.LABEL: the
# gm of MP (vout from the gate) and the divider's coupling (vfb from vout).
# With that entry's conductance set to zero the network is Y0, and Bode's
# return ratio is T = y Z0, with Z0 the transfer in Y0 from a current into
# the entry's row to the voltage at its column. Its poles are those of Y0 and
# its zeros those of Z0.
BREAKS = {"gate": "vout.mp_gm", "vfb": "vfb.divider_ratio"}


def opened(circuit, entry):
    """(Y0, y, tau): the network without the entry's conductance, and that conductance."""
    row, column = element_position(entry)
    left = Network(NODES, DRIVEN)
    left.g, left.c, left.tau = circuit.g.copy(), circuit.c.copy(), circuit.tau.copy()
    r, c = circuit.index[row], circuit.index[column]
    y, tau = circuit.g[r, c], circuit.tau[r, c]
    left.g[r, c], left.tau[r, c] = 0.0, 0.0
    return left, y, tau


def closed_descriptor(circuit):
    """(G, C, names) of the network with the gate lead closed: gate_ea merged into gate."""
    g, c, names = nodal.descriptor(circuit)
    source, target = names.index("gate_ea"), names.index("gate")
    for matrix in (g, c):
        matrix[target] += matrix[source]
        matrix[:, target] += matrix[:, source]
    keep = [k for k in range(len(names)) if k != source]
    return g[np.ix_(keep, keep)], c[np.ix_(keep, keep)], [names[k] for k in keep]


def break_return_ratio(circuit, name, frequency):
    """Bode's return ratio at a break, the lead closed."""
    row, column = element_position(BREAKS[name])
    left, y, tau = opened(circuit, BREAKS[name])
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    transfer = closed(left).voltage(frequency, column, currents={row: 1.0})
    return y / (1 + 2j * np.pi * frequency * tau) * transfer


def break_roots(circuit, name):
    """Poles and zeros of the return ratio at a break, in rad/s."""
    row, column = element_position(BREAKS[name])
    left, y, tau = opened(circuit, BREAKS[name])
    g, c, names = closed_descriptor(left)
    poles = nodal.pencil_roots(g, c)
    if tau:
        poles = np.array(sorted(list(poles) + [-1 / tau], key=abs))
    return poles, nodal.transfer_zeros(g, c, names.index(row), names.index(column))


def closed_loop_poles(circuit):
    g, c, _ = closed_descriptor(circuit)
    return nodal.pencil_roots(g, c)


# ---------------------------------------------------------------- named quantities
def quantities(elements, circuit):
    """The designer's quantities of one load, from its elements and network.

    gm1 and gm2 are short-circuit transconductances at 100 Hz: the current
    into n1 per volt at vfb with n1 held, and the current into the gate per
    volt at n1 with the gate held, vout held in both. C1 is the mirror's
    capacitor from n1 to n1r, CL all capacitance at vout less Cc1 and Cc2, C2
    all capacitance at the gate.
    """
    cc1 = -elements["vout.cc1"][1]
    cc2 = -elements["vout.cc2"][1]
    load = elements["vout.load"]
    upper = -elements["vfb.divider_ratio"][0]
    return {
        "gm1": short_circuit(circuit, "vfb", "n1", held=("vout",)),
        "gm2": short_circuit(circuit, "n1", "gate_ea", held=("vout", "gate")),
        "gm_mp": elements["vout.mp_gm"][0],
        "g_out": load[0],
        "g2": elements["gate_ea.output"][0],
        "cc1": cc1,
        "cc2": cc2,
        "c1": -elements["n1r.c1"][1],
        "cl": load[1] - cc1 - cc2,
        "c2": elements["gate.c2"][1],
        "beta": upper / elements["vfb.divider"][0],
    }


def short_circuit(circuit, driven, into, held=(), frequency=100.0):
    """Current into node `into`, held at 0 with the nodes `held`, per volt at node `driven`."""
    fixed = [driven, into, *held]
    free = [node for node in NODES if node not in fixed]
    index = [circuit.index[node] for node in free]
    matrix = circuit.matrix(frequency)
    voltages = np.zeros(len(circuit.index), dtype=complex)
    voltages[circuit.index[driven]] = 1.0
    solved = np.linalg.solve(matrix[np.ix_(index, index)], -matrix[np.ix_(index, [circuit.index[driven]])][:, 0])
    voltages[index] = solved
    # the current that the network draws from `into`, with the sign of a gm into it
    return float(-(matrix[circuit.index[into]] @ voltages).real)
