# ------------------------------------------------------------------------------
# mismatch.py    dies drawn device by device from the kit's mismatch law
# ------------------------------------------------------------------------------
#
# Each MOS of the regulator draws a threshold shift and a current factor
# from the kit's law, and each rhigh segment of the divider a relative
# resistance. A MOS draw acts as a current in parallel with the device,
#
#     di = gm dVT + Id dbeta/beta,
#
# which the model carries to vout through the device's own sensitivity,
# dvout/di, simulated at each condition (AC at 0.1 Hz, one device at a
# time). The ladder's draws change the string ratio exactly. The die is
# searched at 27 C and 3.3 V and its code held at the corner.

import math
import re
from pathlib import Path

import numpy as np

from mystic_rail.model import ModelError, trim

KIT_MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
KIT_LAW_FILE = "sg13g2_moshv_mismatch.lib"
RESISTOR_LAW_FILE = "resistors_mod_mismatch.lib"
# the weff of rhigh is w less 0.04 um, as in its model subcircuit
RHIGH_NARROWING = 0.04e-6
CONDITIONS = ("search", "0", "5m")
DIES = 500
DIE_SEED = 27
CONFIDENCE = 0.95

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not match:
        raise ModelError(f"'{text}' is not a number")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


# ---------------------------------------------------------------- the kit's law
def kit_law(models):
    """{kind: (sigma VT in V, sigma beta relative)} at 1 um^2, and the rhigh law.

    Read from the kit's mismatch libraries in `models`; the MOS sigmas scale as
    1/sqrt(m W L), W the width of all fingers together.
    """
    models = Path(models)
    text = _read(models / KIT_LAW_FILE)
    law = {}
    for kind, short in (("sg13_hv_nmos", "nmos"), ("sg13_hv_pmos", "pmos")):
        values = []
        for parameter in ("delvto", "factuo"):
            match = re.search(rf"^\.param\s+sg13g2_hv_{short}_{parameter}_mm\s*=\s*(\S+)", text, re.MULTILINE)
            if not match:
                raise ModelError(f"{KIT_LAW_FILE}: no {short} {parameter} mismatch")
            values.append(spice_number(match.group(1)))
        law[kind] = tuple(values)

    # rhigh: relative sigma of rsh in percent at 1 um^2, and the absolute
    # sigmas of w and l in um, in the rhigh section of the resistor library
    text = _read(models / RESISTOR_LAW_FILE)
    start = text.find(".subckt rhigh")
    end = text.find(".ends", start)
    section = text[start:end] if start >= 0 and end > start else ""
    numbers = {}
    for name in ("smm_rsh", "smm_w", "smm_l"):
        match = re.search(rf"^\+\s*{name}\s*=\s*(\S+)", section, re.MULTILINE)
        if not match:
            raise ModelError(f"{RESISTOR_LAW_FILE}: no {name} in the rhigh section")
        numbers[name] = spice_number(match.group(1))
    law["rhigh"] = (numbers["smm_rsh"] / 100, numbers["smm_w"] * 1e-6, numbers["smm_l"] * 1e-6)
    return law


def _read(path):
    if not path.is_file():
        raise ModelError(f"{path}: the kit's mismatch library is missing")
    return path.read_text(errors="replace")


def mos_sigma(law, kind, w, l, m=1):
    """(sigma VT, sigma beta) of one device."""
    vt, beta = law[kind]
    root = math.sqrt(m * w * l * 1e12)
    return vt / root, beta / root


def rhigh_sigma(law, w, l):
    """Relative sigma of one rhigh segment: sheet, width and length terms in quadrature.

    The model subcircuit scales them as smm_rsh/sqrt(W L), smm_w/(W sqrt(L))
    and smm_l/(L sqrt(W)), W and L in um.
    """
    sheet, width, length = law["rhigh"]
    weff, leff = (w - RHIGH_NARROWING) * 1e6, l * 1e6
    return math.sqrt((sheet / math.sqrt(weff * leff)) ** 2 + (width * 1e6 / (weff * math.sqrt(leff))) ** 2
                     + (length * 1e6 / (leff * math.sqrt(weff))) ** 2)


# ---------------------------------------------------------------- the netlist, flattened
def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """{name: (ports, instance lines)} of every .subckt in `text`."""
    found, current = {}, None
    for line in _logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word]
            found[current] = (ports, [])
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            found[current][1].append(line)
    return found


def _instance(line):
    words = line.split()
    positional = [word.lower() for word in words if "=" not in word]
    values = {}
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            values[key.lower()] = value
    return positional[0], positional[1:-1], positional[-1], values


class Device:
    def __init__(self, path, kind, nets, w, l, ng, m):
        self.path, self.kind, self.nets = path, kind, nets
        self.w, self.l, self.ng, self.m = w, l, ng, m

    @property
    def drain(self):
        return self.nets[0]

    @property
    def source(self):
        return self.nets[2] if self.kind in KIT_MOS else self.nets[1]

    def operating(self, quantity):
        """ngspice's name of an operating-point quantity of the kit's compiled model."""
        return f"@n.{self.path}.n{self.kind}[{quantity}]"


def flatten(netlist_text, top_lines):
    """Kit MOS and rhigh devices under the instances of `top_lines`, with flattened nets.

    A net of a subcircuit that is not a port is named PATH.NET, as ngspice
    names it; ground stays 0.
    """
    cells = subcircuits(netlist_text)
    devices = []

    def walk(line, prefix, mapping):
        name, nets, model, values = _instance(line)
        path = f"{prefix}.{name}" if prefix else name
        resolved = [mapping.get(net, net if not prefix or net == "0" else f"{prefix}.{net}") for net in nets]
        if model in KIT_MOS or model == "rhigh":
            for key in ("w", "l"):
                if key not in values:
                    raise ModelError(f"{path}: no {key} on a kit device")
            devices.append(Device(path, model, resolved, spice_number(values["w"]), spice_number(values["l"]),
                                  int(spice_number(values.get("ng", "1"))), int(spice_number(values.get("m", "1")))))
        elif model in cells:
            ports, body = cells[model]
            if len(ports) != len(resolved):
                raise ModelError(f"{path}: {len(resolved)} nets for the {len(ports)} ports of {model}")
            inner = dict(zip(ports, resolved))
            for child in body:
                walk(child, path, inner)

    for line in top_lines:
        walk(line, "", {})
    return devices


def mos_in_loop(devices):
    """MOS of bias, error amplifier and pass device that can carry current.

    A device whose drain and source are one net (a dummy) carries none. The
    divider's tree and level shifters are left out: the tree feeds the pair's
    gate and the shifters are static CMOS, so neither carries a DC current
    and a draw of theirs moves no node of the loop.
    """
    return [device for device in devices
            if device.kind in KIT_MOS and device.drain != device.source and not device.path.startswith("xdivider.")]


def branches(devices):
    """Distinct (drain, source) net pairs of `devices`, and each device's pair and sign.

    A device whose nets are those of a branch in the other order (the
    extractor names either end the drain) has its current in the opposite sense.
    """
    pairs, placed = [], []
    for device in devices:
        forward, backward = (device.drain, device.source), (device.source, device.drain)
        if forward in pairs:
            placed.append((pairs.index(forward), 1.0))
        elif backward in pairs:
            placed.append((pairs.index(backward), -1.0))
        else:
            pairs.append(forward)
            placed.append((len(pairs) - 1, 1.0))
    return pairs, placed


def ladder_segments(devices):
    """rhigh segments of the divider's upper string, units and lower string, by name."""
    segments = {"upper": [], "lower": [], "units": {}}
    for device in devices:
        if device.kind != "rhigh" or not device.path.startswith("xdivider."):
            continue
        leaf = device.path.rsplit(".", 1)[-1]
        match = re.fullmatch(r"xr_(upper|lower|unit)(\d+)", leaf)
        if not match:
            raise ModelError(f"{device.path}: a divider resistor of no known string")
        if match.group(1) == "unit":
            segments["units"][int(match.group(2))] = device
        else:
            segments[match.group(1)].append(device)
    if sorted(segments["units"]) != list(range(trim.CODES - 1)) or not segments["upper"] or not segments["lower"]:
        raise ModelError("the divider's strings are not 31 units between an upper and a lower string")
    return segments


# ---------------------------------------------------------------- dies
def draw(law, devices, segments, dies=DIES, seed=DIE_SEED):
    """Standard draws of every device, fixed by the seed: {'vt', 'beta'} per MOS and one per segment."""
    generator = np.random.default_rng(seed)
    count = len(devices)
    vt = generator.standard_normal((dies, count))
    beta = generator.standard_normal((dies, count))
    sigma = np.array([mos_sigma(law, device.kind, device.w, device.l, device.m) for device in devices])
    strings = {}
    for name in ("upper", "lower"):
        parts = segments[name]
        relative = np.array([rhigh_sigma(law, part.w, part.l) for part in parts])
        # a string's resistance changes by the mean of its equal segments' changes
        strings[name] = (generator.standard_normal((dies, len(parts))) * relative).mean(axis=1)
    units = [segments["units"][k] for k in range(trim.CODES - 1)]
    relative = np.array([rhigh_sigma(law, unit.w, unit.l) for unit in units])
    strings["units"] = generator.standard_normal((dies, len(units))) * relative
    return {"vt": vt * sigma[:, 0], "beta": beta * sigma[:, 1], "strings": strings}


def offsets(draws, condition):
    """Shift of vfb at one condition for every die, from the device draws.

    condition holds per device gm, Id and the sensitivity dvout/di, and the
    nominal vfb/vout there, which refers the shift of vout to vfb.
    """
    gm, current, sensitivity = (np.asarray(condition[key]) for key in ("gm", "id", "sensitivity"))
    shift = draws["vt"] @ (gm * sensitivity) + draws["beta"] @ (current * sensitivity)
    return shift * condition["vfb"] / condition["vout"]


def die_strings(nominal, draws):
    upper, units, lower = nominal
    strings = draws["strings"]
    return (upper * (1 + strings["upper"]), units * (1 + strings["units"]), lower * (1 + strings["lower"]))


def population(conditions, draws):
    """Search every die at conditions['search'], hold its code, judge it at '0' and '5m'.

    Each condition is {'vfb', 'vout', 'taps', 'gm', 'id', 'sensitivity'}.
    Returns codes, errors and spreads in volts.
    """
    search = conditions["search"]
    nominal = trim.string_from_taps(search["vout"], search["taps"])
    step = trim.output(search["vfb"], *nominal, 17) - trim.output(search["vfb"], *nominal, 16)
    threshold = trim.TARGET + step / 2
    at_search = search["vfb"] + offsets(draws, search)
    upper, units, lower = die_strings(nominal, draws)
    dies = len(at_search)
    codes = np.array([trim.search(lambda code, k=k: trim.output(at_search[k], upper[k], units[k], lower[k], code)
                                  > threshold) for k in range(dies)])
    untrimmed = trim.output(at_search, upper, units, lower, 16) - trim.TARGET

    errors = {}
    for load in ("0", "5m"):
        condition = conditions[load]
        string = die_strings(trim.string_from_taps(condition["vout"], condition["taps"]), draws)
        feedback = condition["vfb"] + offsets(draws, condition)
        errors[load] = np.array([trim.output(feedback[k], string[0][k], string[1][k], string[2][k], codes[k])
                                 for k in range(dies)]) - trim.TARGET
    worst = np.maximum(np.abs(errors["0"]), np.abs(errors["5m"]))
    # the held code's error on the tester, at no load, and its drift to the corner
    tested = np.array([trim.output(at_search[k], upper[k], units[k], lower[k], codes[k])
                       for k in range(dies)]) - trim.TARGET
    return {"codes": codes, "untrimmed": untrimmed, "errors": errors, "worst": worst, "tested": tested,
            "drift": errors["0"] - tested}


# ---------------------------------------------------------------- yield
def binomial_interval(passed, total, confidence=CONFIDENCE):
    """Clopper-Pearson interval of a yield, as fractions."""
    if not 0 <= passed <= total or total < 1:
        raise ModelError(f"{passed} of {total} is not a count")
    tail = (1 - confidence) / 2

    def upper_tail(p, k):      # P(X >= k) for X ~ Binomial(total, p)
        return sum(math.comb(total, j) * p ** j * (1 - p) ** (total - j) for j in range(k, total + 1))

    def solve(target, k, rising):
        low, high = 0.0, 1.0
        for _ in range(80):
            middle = (low + high) / 2
            if (upper_tail(middle, k) < target) == rising:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    lower = 0.0 if passed == 0 else solve(tail, passed, True)
    upper = 1.0 if passed == total else solve(1 - tail, passed + 1, True)
    return lower, upper
