# ------------------------------------------------------------------------------
# parameters.py    parameter file of the model, written and read strictly
# ------------------------------------------------------------------------------

import json
import math
from pathlib import Path

import numpy as np

from mystic_rail import ExtractionError, waves
from mystic_rail.model import ModelError, mismatch
from mystic_rail.model.decks import NETS, PINNED, SUPPLY_SOURCES, TAPS
from mystic_rail.model.regulator import CAPACITANCE_HZ, ELEMENTS, NODES, NOISE_ENTRIES, element_names

CONDUCTANCE_HZ = 100.0
CHECK_HZ = 10e6
LOADS = ("0", "500u", "5m")
LOAD_AMPERE = {"0": 0.0, "500u": 500e-6, "5m": 5e-3}
BLOCKS = ("ea", "bias", "divider", "pass", "environment")
FORMAT = "mystic_rail model parameters 4"


# ---------------------------------------------------------------- admittances
def admittances(folder):
    """Elements {name: (g, c, tau)} from the pin currents and node voltages."""
    folder = Path(folder)
    drives = PINNED + ["lead"] + list(SUPPLY_SOURCES)
    currents, voltages = [], []
    try:
        for name in drives:
            frequency, current = waves.read(folder / f"current_{name}.dat", len(PINNED) + 1, "complex",
                                            minimum=20)
            scale, voltage = waves.read(folder / f"voltage_{name}.dat", len(NETS), "complex", minimum=20)
            if not np.array_equal(frequency, scale):
                raise ModelError(f"{folder}: current and voltage sweeps of {name} differ")

            # into the circuit at each node; the lead's current leaves the
            # pass side and enters ldo_ea
            pins = {node: -current[k] for k, node in enumerate(PINNED)}
            lead = current[-1]
            pins["gate"] = pins["gate"] - lead
            pins["gate_ea"] = lead
            currents.append(np.array([pins[node] for node in NODES]))
            voltages.append(np.array([voltage[list(NETS).index(node)] for node in NODES]))
    except ExtractionError as error:
        raise ModelError(str(error)) from None

    # currents into the circuit = [Y S] [v; supplies], one equation per drive
    sources = np.zeros((len(drives), len(SUPPLY_SOURCES), len(frequency)))
    for k in range(len(SUPPLY_SOURCES)):
        sources[len(PINNED) + 1 + k, k] = 1.0
    applied = np.concatenate([np.array(voltages), sources], axis=1)
    columns = list(NODES) + list(SUPPLY_SOURCES)

    matrices = {}
    for hertz in (CONDUCTANCE_HZ, CAPACITANCE_HZ, CHECK_HZ):
        point = int(np.argmin(np.abs(np.log(frequency / hertz))))
        if abs(math.log10(frequency[point] / hertz)) > 1e-3:
            raise ModelError(f"{folder}: sweep has no point at {hertz:g} Hz")
        matrices[hertz] = np.linalg.solve(applied[:, :, point], np.array(currents)[:, :, point]).T

    elements = {}
    for row, labels in ELEMENTS.items():
        for column, label in labels.items():
            position = NODES.index(row), columns.index(column)
            g = float(matrices[CONDUCTANCE_HZ][position].real)
            c = float(matrices[CAPACITANCE_HZ][position].imag / (2 * math.pi * CAPACITANCE_HZ))
            elements[f"{row}.{label}"] = [g, c, lag(g, c, matrices[CHECK_HZ][position], row == column)]
    return elements


def lag(g, c, measured, diagonal):
    """tau of an entry that lags, or 0 for one that is g + sC.

    An entry whose C has the sign opposite to g is either a transconductance
    through a node that the model does not hold, g/(1 + s tau) with
    tau = -c/g, or a transconductance beside a capacitor across the same two
    nodes, g - s|C| (the mirror MLA beside C1). The two agree at the fitting
    frequencies and part above them, so the one nearer the admittance
    measured at CHECK_HZ is taken.
    """
    omega = 2 * math.pi * CHECK_HZ
    if diagonal or g * c >= 0 or abs(g) <= 2 * math.pi * CAPACITANCE_HZ * abs(c):
        return 0.0
    tau = -c / g
    lagging = abs(measured - g / (1 + 1j * omega * tau))
    capacitive = abs(measured - (g + 1j * omega * c))
    return tau if lagging < capacitive else 0.0


# ---------------------------------------------------------------- noise
def raw_ascii(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: missing")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        values = [token for line in lines[lines.index("Values:") + 1:] for token in line.split()]
    except (StopIteration, ValueError, IndexError):
        raise ModelError(f"{path}: not an ASCII raw file") from None

    # each point is its index followed by one value per variable
    if len(values) != points * (count + 1):
        raise ModelError(f"{path}: {len(values)} values, expected {points * (count + 1)}")
    try:
        table = np.array(values, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise ModelError(f"{path}: unreadable value") from None
    return names, table


def noise_densities(path):
    """Output noise power density by block, V^2/Hz, and the reference gain."""
    names, table = raw_ascii(path)
    column = {name: k for k, name in enumerate(names)}
    for needed in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if needed not in column:
            raise ModelError(f"{path}: no vector '{needed}'")
    frequency = table[:, column["frequency"]]

    # A device's total is the shortest name on its path; the longer ones are
    # its generators. Top-level elements of the bench have no path.
    totals = {}
    for name in names:
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        path = name.rpartition(".")[0] or name
        if path not in totals or len(name) < len(totals[path]):
            totals[path] = name
    power = {block: np.zeros(len(frequency)) for block in BLOCKS}
    for path, name in totals.items():
        parts = path.split(".")
        block = parts[1][1:] if len(parts) > 2 and parts[1][1:] in BLOCKS else "environment"
        power[block] += table[:, column[name]] ** 2
    total = table[:, column["onoise_spectrum"]] ** 2
    summed = sum(power.values())
    if not np.allclose(summed, total, rtol=0.02):
        raise ModelError(f"{path}: device densities do not add up to the output density")
    gain = table[:, column["onoise_spectrum"]] / table[:, column["inoise_spectrum"]]
    return frequency, power, gain


# ---------------------------------------------------------------- file
def write(path, parameters):
    Path(path).write_text(json.dumps({"format": FORMAT, **parameters}, indent=1) + "\n")


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"parameter {where} is not a finite number: {value!r}")
    return float(value)


def _numbers(value, where, length=None):
    if not isinstance(value, list) or (length is not None and len(value) != length) or not value:
        raise ModelError(f"parameter {where} must be a list of {length or 'some'} numbers")
    return [_number(item, f"{where}[{k}]") for k, item in enumerate(value)]


def _field(table, key, where):
    if not isinstance(table, dict) or key not in table:
        raise ModelError(f"parameter file has no {where}{key}")
    return table[key]


def read(path):
    """The parameter file, checked entry by entry. Nothing is defaulted."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: parameter file missing")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: not a parameter file ({error})") from None
    if _field(data, "format", "") != FORMAT:
        raise ModelError(f"{path}: format is not '{FORMAT}'")

    parameters = {"corner": _field(data, "corner", "")}
    loads = {}
    for load in LOADS:
        table = _field(_field(data, "loads", ""), load, "loads.")
        elements = {}
        for name in element_names():
            elements[name] = tuple(_numbers(_field(_field(table, "elements", f"loads.{load}."), name,
                                                   f"loads.{load}.elements."),
                                            f"loads.{load}.elements.{name}", 3))
        operating = _field(table, "operating", f"loads.{load}.")
        loads[load] = {
            "elements": elements,
            "vout": _number(_field(operating, "vout", "operating."), "vout"),
            "offset": _number(_field(operating, "offset", "operating."), "offset"),
            "vref_f": _number(_field(operating, "vref_f", "operating."), "vref_f"),
            "taps": _numbers(_field(operating, "taps", "operating."), f"loads.{load}.operating.taps", TAPS),
        }
    parameters["loads"] = loads

    noise = _field(data, "noise", "")
    frequency = _numbers(_field(noise, "frequency", "noise."), "noise.frequency")
    parameters["noise"] = {
        "frequency": np.array(frequency),
        "output_density": {block: np.array(_numbers(_field(_field(noise, "output_density", "noise."), block,
                                                           "noise.output_density."),
                                                    f"noise.output_density.{block}", len(frequency)))
                           for block in BLOCKS},
        "transfer": {entry: np.array(_numbers(_field(_field(noise, "transfer", "noise."), entry, "noise.transfer."),
                                              f"noise.transfer.{entry}", len(frequency)))
                     for entry in sorted(set(NOISE_ENTRIES.values()))},
    }

    parameters["dies"] = _dies(_field(data, "dies", ""))
    return parameters


def _dies(table):
    """Devices, the kit's law and each condition's sensitivities, checked entry by entry."""
    law = _field(table, "law", "dies.")
    kinds = mismatch.KIT_MOS
    checked = {kind: tuple(_numbers(_field(law, kind, "dies.law."), f"dies.law.{kind}", 2)) for kind in kinds}
    checked["rhigh"] = tuple(_numbers(_field(law, "rhigh", "dies.law."), "dies.law.rhigh", 3))
    devices = _field(table, "devices", "dies.")
    if not isinstance(devices, list) or not devices:
        raise ModelError("parameter dies.devices must list the devices")
    listed = []
    for k, device in enumerate(devices):
        where = f"dies.devices[{k}]."
        kind = _field(device, "kind", where)
        if kind not in kinds:
            raise ModelError(f"parameter {where}kind is not a kit MOS: {kind!r}")
        listed.append({"path": str(_field(device, "path", where)), "kind": kind,
                       "w": _number(_field(device, "w", where), where + "w"),
                       "l": _number(_field(device, "l", where), where + "l"),
                       "m": int(_number(_field(device, "m", where), where + "m"))})
    segments = _field(table, "segments", "dies.")
    sizes = {}
    for name, count in (("upper", None), ("lower", None), ("units", TAPS - 1)):
        parts = _field(segments, name, "dies.segments.")
        if not isinstance(parts, list) or not parts or (count and len(parts) != count):
            raise ModelError(f"parameter dies.segments.{name} must list {count or 'some'} segments")
        sizes[name] = [tuple(_numbers(part, f"dies.segments.{name}[{k}]", 2)) for k, part in enumerate(parts)]
    conditions = {}
    for condition in mismatch.CONDITIONS:
        entry = _field(_field(table, "conditions", "dies."), condition, "dies.conditions.")
        where = f"dies.conditions.{condition}"
        conditions[condition] = {
            "vout": _number(_field(entry, "vout", where + "."), where + ".vout"),
            "vfb": _number(_field(entry, "vfb", where + "."), where + ".vfb"),
            "taps": _numbers(_field(entry, "taps", where + "."), where + ".taps", TAPS),
            **{key: _numbers(_field(entry, key, where + "."), f"{where}.{key}", len(listed))
               for key in ("gm", "id", "sensitivity")},
        }
    return {"law": checked, "devices": listed, "segments": sizes, "conditions": conditions}


# ---------------------------------------------------------------- operating point
REGULATING = (1.1, 1.3)
TREE_TOLERANCE = 1e-3


def operating(values, where):
    """Operating point from the printed values of decks.operating_names().

    An operating point that Newton's method missed comes from a transient, so
    it is checked: vout must regulate and vfb must sit on tap 16, the code of
    the node sets, which a level shifter left in the wrong state would miss.
    """
    vout, vfb, vref_f, gate, offset = values[:5]
    if not REGULATING[0] < vout < REGULATING[1]:
        raise ModelError(f"{where}: vout is {vout:.4f} V, not regulating")
    if abs(vfb - values[5 + 16]) > TREE_TOLERANCE:
        raise ModelError(f"{where}: vfb {vfb:.4f} V is not on tap 16 ({values[5 + 16]:.4f} V)")
    return {"vout": vout, "vfb": vfb, "vref_f": vref_f, "gate": gate, "offset": offset,
            "taps": list(values[5:])}

