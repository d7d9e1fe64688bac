# ------------------------------------------------------------------------------
# ldo_ea.py    KLayout script of the drawn error amplifier
# ------------------------------------------------------------------------------

import os
import re

import pya

ROOT    = os.environ.get("LDO_ROOT", os.getcwd())
OUTPUT  = os.path.join(ROOT, os.environ.get("LDO_GDS", "build/layout/ldo_ea.gds"))
SOURCES = ["build/ldo_stage1.spice", "build/ldo_stage2.spice", "netlist/ldo_ea.spice"]
TOP     = "ldo_ea"

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

# Rows from the bottom up, alternately routed down and up, so that each
# channel serves the row above it and the row below it. A group is a run of
# units named by device, "-" being a dummy tied to the rail. A device that
# appears n times is drawn as n units of w/n, which share its fingers when n
# divides ng and have one finger each otherwise.
ROWS = [
    # kind    side    groups
    ("nmos", "down", ["- MKA MKB MKB MKA -", "MNS"]),
    ("nmos", "up",   ["- MKB MKA MKA MKB -", "- MCA MCB MCB MCA -", "MSF MSS", "MT2A MT2"]),
    ("nmos", "down", ["- MDQA MDQB -", "MCS"]),
    ("nmos", "up",   ["- MDQB MDQA -", "- MDA MDB MDB MDA -", "- MNBI MNBO MNBO MNBI -",
                      "- MNCI MNCO MNCO MNCI -", "MWL MWS MWZ", "MNK"]),
    ("pmos", "down", ["- MPU MPU MPU MPU MPA MPU MPU MPU MPU -",
                      "- MPD MPD MPD MPD MPB MPD MPD MPD MPD -"]),
    ("pmos", "up",   ["- MLA MLB MLB MLA -", "MT1 MPS MPF", "MGU MSH MCH", "MCL MCL MCL MCL",
                      "MCD1 MCD1 MCD1 MCD1 MCD1", "MCD2"]),
    ("pair", "down", ["- MIA MIB MIB MIA -"]),
    ("pair", "up",   ["- MIB MIA MIA MIB -"]),
]

# MIM capacitors stacked from the bottom left of the trunk bus, off every
# transistor row; plates that share a top net must be neighbours
CAPS = ["C1", "cc1", "cc2"]

# The input pair sits in a well of its own, tied to its tail, so that vin
# ripple does not reach vfb through the gate-to-body capacitance.
RAILS = {"nmos": "vss", "pmos": "vin", "pair": "xstage1_tail"}
PCELLS = {"nmos": ("nmosHV", "sg13_hv_nmos"), "pmos": ("pmosHV", "sg13_hv_pmos"),
          "pair": ("pmosHV", "sg13_hv_pmos")}
NWELL_KINDS = ("pmos", "pair")

# ------------------------------------------------------------------------------
# Dimensions (um)
# ------------------------------------------------------------------------------

GRID        = 0.005
UNIT_GAP    = 0.50    # active to active inside a group
GROUP_GAP   = 2.00
ROW_GAP     = 1.00    # between back-to-back rows
GATE_GAP    = 0.25    # active edge to gate bar
GATE_BAR    = 0.40
CHANNEL_END = 0.80    # row edge to the first track
TRACK_W     = 0.30
TRACK_SPACE = 0.40
RAIL_W      = 1.00
RAIL_SPACE  = 0.60
TAP_W       = 0.80
WELL_GAP    = 3.00    # substrate rail to well rail
WELL_SPLIT  = 4.00    # well rail to the rail of a well on another net (NW.b1)
WELL_MARGIN = 1.00    # N-well beyond its taps
RING_MARGIN = 1.50    # ring bar to the nearest unit
TRUNK_W     = 0.30
TRUNK_PITCH = 0.90
BUS_MARGIN  = 2.00
CAP_GAP     = 4.00    # M5 plate to M5 plate
CAP_SIDE_GAP = 3.00   # M5 plate to the leftmost trunk
STRAP_W     = 2.00    # plate strap to its trunk
STRAP_INSET = 1.00    # plate edge to its strap
MIM_M5      = 0.60    # M5 beyond the MIM
TM1_INSET   = 0.31    # PCell's TopMetal1 inside the MIM
VIA         = 0.19
VIA_PAD     = 0.29
CONT        = 0.16

LAYERS = {
    "activ": (1, 0),  "poly": (5, 0),  "cont": (6, 0),  "psd": (14, 0),
    "nwell": (31, 0), "tgo":  (44, 0),
    "m1":    (8, 0),  "v1":   (19, 0), "m2":   (10, 0), "v2":  (29, 0),
    "m3":    (30, 0), "v3":   (49, 0), "m4":   (50, 0), "v4":  (66, 0),
    "m5":    (67, 0), "tv1":  (125, 0), "tm1": (126, 0),
}
PINS  = {"m4": (50, 2), "tm1": (126, 2)}
TEXTS = {"m4": (50, 25), "tm1": (126, 25)}


class LayoutError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def spice_value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[a-z]?)[a-z]*", text.lower())
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
             "k": 1e3, "meg": 1e6, "": 1.0}
    return float(match.group(1)) * scale[match.group(2)]


def read_subckts(path):
    lines = []
    for raw in open(path):
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    subckts, current = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = {"ports": words[2:], "parts": []}
            subckts[words[1]] = current
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current["parts"].append(words)
    return subckts


def read_devices():
    """MOS and MIM devices of the top cell, flattened, by instance name."""
    cells = {}
    for path in SOURCES:
        cells.update(read_subckts(os.path.join(ROOT, path)))
    devices = {}

    def walk(cell, prefix, netmap):
        for words in cells[cell]["parts"]:
            if not words[0].lower().startswith("x"):
                continue
            nodes = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            model, nodes = nodes[-1], [netmap.get(n, prefix + n) for n in nodes[:-1]]
            if model in cells:
                walk(model, prefix + words[0] + "_", dict(zip(cells[model]["ports"], nodes)))
                continue
            name = words[0][1:]
            if name in devices:
                raise LayoutError(f"device {name} appears twice")
            if int(params.get("m", "1")) != 1:
                raise LayoutError(f"{words[0]}: m is not drawn")
            devices[name] = {
                "model": model, "nodes": nodes,
                "w": spice_value(params["w"]) * 1e6, "l": spice_value(params["l"]) * 1e6,
                "ng": int(params.get("ng", "1")),
            }

    ports = cells[TOP]["ports"]
    walk(TOP, "", {p: p for p in ports})
    return ports, devices


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def snap(value):
    return round(round(value / GRID) * GRID, 6)


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2, cell=None):
        spec = LAYERS[layer] if isinstance(layer, str) else layer
        shapes = (cell or self.cell).shapes(self.layout.layer(*spec))
        shapes.insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def square(self, layer, x, y, size, cell=None):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, cell)

    def via(self, lower, upper, x, y, pads=(), cell=None):
        cut = {"m1": "v1", "m2": "v2", "m3": "v3", "m4": "v4"}[lower]
        self.square(cut, x, y, VIA, cell)
        for metal in pads:
            self.square(metal, x, y, VIA_PAD, cell)

    def label(self, metal, text, x, y):
        self.square(PINS[metal], x, y, 0.2)
        shapes = self.cell.shapes(self.layout.layer(*TEXTS[metal]))
        shapes.insert(pya.DText(text, pya.DTrans(pya.DVector(snap(x), snap(y)))))


def boxes(layout, cell, layer):
    index = layout.find_layer(*LAYERS[layer])
    found = [] if index is None else [s.dbbox() for s in cell.shapes(index).each() if not s.is_text()]
    return sorted(found, key=lambda b: (b.left, b.bottom))


def draw_tap(canvas, kind, x1, y1, x2, y2, crossings=()):
    """Substrate or well tie; no contacts where another tie crosses it."""
    canvas.box("activ", x1, y1, x2, y2)
    if kind == "nmos":
        canvas.box("psd", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    canvas.box("m1", x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07)
    horizontal = (x2 - x1) >= (y2 - y1)
    start, length = (x1, x2 - x1) if horizontal else (y1, y2 - y1)
    count = int((length - 0.3) / 0.5) + 1
    first = start + (length - (count - 1) * 0.5) / 2
    for k in range(count):
        along = first + k * 0.5
        if horizontal:
            canvas.square("cont", along, (y1 + y2) / 2, CONT)
        elif all(abs(along - c) > TAP_W / 2 + 0.3 for c in crossings):
            canvas.square("cont", (x1 + x2) / 2, along, CONT)


# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------

class Unit:
    """A PCell transistor with its gate bar and a via on every terminal.

    Drawn gate up: the active spans y = 0 to height and the gate bar ends at
    reach. Terminals are (terminal, x, y) in these coordinates.
    """

    def __init__(self, canvas, kind, sizes, nets, name):
        w, l, ng = sizes
        layout = canvas.layout
        params = {"w": f"{w:.2f}u", "l": f"{l:.2f}u", "ng": str(ng)}
        device = layout.create_cell(PCELLS[kind][0], "SG13_dev", params)
        if device is None:
            raise LayoutError("no SG13_dev library: KLAYOUT_PATH must name the kit's klayout folder")
        self.cell = layout.create_cell(name)
        self.cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans()))

        activ = max(boxes(layout, device, "activ"), key=lambda b: b.area())
        fingers = [b for b in boxes(layout, device, "poly") if b.height() > activ.height()]
        stripes = [b for b in boxes(layout, device, "m1") if b.height() >= activ.height() - 0.001]
        if len(fingers) != ng or len(stripes) != ng + 1:
            raise LayoutError(f"{name}: the PCell drew {len(fingers)} gates and {len(stripes)} stripes")
        self.width, self.height, self.nets = activ.width(), activ.height(), nets

        # gate bar
        bar_bottom = activ.top + GATE_GAP
        bar_top = bar_bottom + GATE_BAR
        middle = (bar_bottom + bar_top) / 2
        for finger in fingers:
            canvas.box("poly", finger.left, finger.top - 0.05, finger.right, bar_top, self.cell)
            count = max(1, int((finger.width() - 0.14 - CONT) / 0.40) + 1)
            first = finger.center().x - (count - 1) * 0.20
            for k in range(count):
                canvas.square("cont", first + k * 0.40, middle, CONT, self.cell)
        left, right = fingers[0].left, fingers[-1].right
        canvas.box("poly", left, bar_bottom, right, bar_top, self.cell)
        canvas.box("m1", left, bar_bottom + 0.02, right, bar_top - 0.02, self.cell)
        gate_x = fingers[0].center().x
        canvas.via("m1", "m2", gate_x, middle, cell=self.cell)
        self.terminals = [("g", gate_x, middle)]
        self.reach = bar_top

        # sources and drains alternate from the left
        via_y = activ.top - 0.25 if self.height >= 0.6 else activ.center().y
        for index, stripe in enumerate(stripes):
            x = stripe.center().x
            canvas.via("m1", "m2", x, via_y, pads=("m1",), cell=self.cell)
            self.terminals.append(("d" if index % 2 else "s", x, via_y))


def unit_sizes(device, count):
    """w, l and fingers of one of count units that make up a device."""
    ng = device["ng"]
    fingers = ng // count if ng % count == 0 else 1
    return round(device["w"] / count, 2), device["l"], fingers


def row_units(kind, groups, devices):
    """(group, device, sizes, nets) of a row, dummies sized as a neighbour finger."""
    placed = " ".join(" ".join(g) for _, _, g in ROWS).split()
    rail = RAILS[kind]
    units = []
    for group_index, group in enumerate(groups):
        sized = []
        for name in group.split():
            if name == "-":
                sized.append(None)
                continue
            device = devices.get(name)
            if device is None:
                raise LayoutError(f"the placement names {name}, which no netlist holds")
            if device["model"] != PCELLS[kind][1]:
                raise LayoutError(f"{name} is {device['model']}, placed in a {kind} row")
            d, g, s, b = device["nodes"]
            sized.append((name, unit_sizes(device, placed.count(name)), {"d": d, "g": g, "s": s, "b": b}))
        for index, item in enumerate(sized):
            if item is None:
                w, l, ng = next(x for x in sized[index + 1:] + sized[:index][::-1] if x)[1]
                item = ("dummy", (round(w / ng, 2), l, 1), dict.fromkeys("dgsb", rail))
            units.append((group_index,) + item)
    return units


# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

def place_rows(canvas, devices):
    if len(ROWS) % 2:
        raise LayoutError("rows come in pairs, one routed down and one up")
    rows = []
    for index, (kind, side, groups) in enumerate(ROWS):
        if side != ("down" if index % 2 == 0 else "up"):
            raise LayoutError("rows must alternate down and up, starting with down")
        if index % 2 and kind != ROWS[index - 1][0]:
            raise LayoutError("back-to-back rows must be of one kind")
        units, x, last = [], 0.0, 0
        for group, name, sizes, nets in row_units(kind, groups, devices):
            if group != last:
                x += GROUP_GAP - UNIT_GAP
            last = group
            unit = Unit(canvas, kind, sizes, nets, f"{name}_{index}_{len(units)}")
            unit.x, unit.device = x, name
            x += unit.width + UNIT_GAP
            units.append(unit)
        rows.append({"kind": kind, "side": side, "units": units, "rail": RAILS[kind],
                     "width": x - UNIT_GAP, "depth": max(u.reach for u in units)})
    placed = {u.device for row in rows for u in row["units"]} | set(CAPS)
    missing = sorted(n for n in devices if n not in placed)
    if missing:
        raise LayoutError(f"the placement lacks {' '.join(missing)}")
    unknown = [n for n in CAPS if n not in devices]
    if unknown:
        raise LayoutError(f"the placement names {' '.join(unknown)}, which no netlist holds")
    return rows


def row_nets(row):
    nets = []
    for unit in row["units"]:
        for terminal, _, _ in unit.terminals:
            net = unit.nets[terminal]
            if net not in nets and net != row["rail"]:
                nets.append(net)
    return nets


def stack(rows):
    """Gives each row its y and lays out the channels between the row pairs.

    Returns the tracks, each [net, y, width, {row: via offset}], and the tap
    strips under the rails as (kind, y).
    """
    tracks, taps, y = [], [], 0.0

    def add(net, width, users):
        nonlocal y
        tracks.append([net, y + width / 2, width, users])
        y += width

    for k in range(len(rows) // 2 + 1):
        below_index, above_index = 2 * k - 1, 2 * k
        below = rows[below_index] if k > 0 else None
        above = rows[above_index] if above_index < len(rows) else None
        shared = below and above and below["rail"] == above["rail"]
        y += CHANNEL_END
        if below:
            for net in row_nets(below):
                add(net, TRACK_W, {below_index: 0.0})
                y += TRACK_SPACE
            y += RAIL_SPACE - TRACK_SPACE
            # a shared rail takes each row's vias on its own half
            if shared:
                add(below["rail"], 2 * RAIL_W, {below_index: -RAIL_W / 2, above_index: RAIL_W / 2})
            else:
                add(below["rail"], RAIL_W, {below_index: 0.0})
            taps.append((below["kind"], tracks[-1][1]))
            y += RAIL_SPACE
        if above:
            if not shared:
                if below:
                    wells = below["kind"] in NWELL_KINDS and above["kind"] in NWELL_KINDS
                    y += WELL_SPLIT if wells else WELL_GAP
                add(above["rail"], RAIL_W, {above_index: 0.0})
                taps.append((above["kind"], tracks[-1][1]))
                y += RAIL_SPACE
            for net in reversed(row_nets(above)):
                add(net, TRACK_W, {above_index: 0.0})
                y += TRACK_SPACE
            y += CHANNEL_END - TRACK_SPACE
            above["y"] = y
            y += above["depth"] + ROW_GAP
            rows[above_index + 1]["y"] = y
            y += rows[above_index + 1]["depth"]
        else:
            y += CHANNEL_END - RAIL_SPACE
    return tracks, taps, y


# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------

def build(layout, top):
    canvas = Canvas(layout, top)
    ports, devices = read_devices()
    rows = place_rows(canvas, devices)
    tracks, taps, height = stack(rows)
    x_units = TAP_W + RING_MARGIN
    right = {}
    for row in rows:
        edge = x_units + row["width"] + RING_MARGIN + TAP_W
        right[row["kind"]] = max(right.get(row["kind"], 0.0), edge)

    # ------------------------------------------------------------------ units
    ends = []    # (net, x, y, row) of every terminal via
    for index, row in enumerate(rows):
        for unit in row["units"]:
            if row["side"] == "down":
                trans = pya.DTrans(pya.DTrans.M0, pya.DVector(x_units + unit.x, row["y"] + unit.reach))
            else:
                trans = pya.DTrans(pya.DVector(x_units + unit.x, row["y"] + row["depth"] - unit.reach))
            top.insert(pya.DCellInstArray(unit.cell.cell_index(), trans))
            for terminal, tx, ty in unit.terminals:
                point = trans * pya.DPoint(tx, ty)
                ends.append((unit.nets[terminal], point.x, point.y, index))

    # ------------------------------------------------------------------ Metal2 drops onto the tracks
    spans, drops = {}, []
    for net, x, y, index in ends:
        track = next((t for t in tracks if t[0] == net and index in t[3]), None)
        if track is None:
            raise LayoutError(f"no track for {net} beside row {index}")
        ty = track[1] + track[3].get(index, 0.0)
        canvas.box("m2", x - 0.1, min(y, ty) - 0.145, x + 0.1, max(y, ty) + 0.145)
        drops.append((x, min(y, ty), max(y, ty)))
        canvas.via("m2", "m3", x, ty)
        span = spans.setdefault(id(track), [x, x])
        span[0], span[1] = min(span[0], x), max(span[1], x)

    # ------------------------------------------------------------------ trunk bus
    count = {}
    for track in tracks:
        count[track[0]] = count.get(track[0], 0) + 1
    cap_nets = [n for name in CAPS for n in devices[name]["nodes"] if n in count]
    rails = set(RAILS.values())
    trunk_nets = [n for n in count if count[n] > 1 or n in ports or n in cap_nets]
    # the narrowest plate must still reach its trunk, so cap nets go leftmost
    trunk_nets.sort(key=lambda n: (n in cap_nets, n not in rails, n not in ports, n))
    trunks, x = {}, -BUS_MARGIN
    for net in trunk_nets:
        width = RAIL_W if net in rails else TRUNK_W
        trunks[net] = [x - width / 2, width, []]
        x -= width + TRUNK_PITCH - TRUNK_W
    bus_left = x + TRUNK_PITCH - TRUNK_W - BUS_MARGIN

    for track in tracks:
        net, ty, width = track[:3]
        span = spans.get(id(track), [x_units, x_units])
        left = trunks[net][0] - trunks[net][1] / 2 if net in trunks else span[0] - 0.2
        railed = [rows[i]["kind"] for i in track[3] if rows[i]["rail"] == net]
        kind = railed[0] if railed else None
        canvas.box("m3", left, ty - width / 2, right[kind] if kind else span[1] + 0.2, ty + width / 2)
        if net in trunks:
            tx, tw, extent = trunks[net]
            extent.append(ty)
            for dx in ([-0.25, 0.25] if tw > 0.5 else [0.0]):
                for dy in ([-0.25, 0.25] if width > 0.5 else [0.0]):
                    canvas.via("m3", "m4", tx + dx, ty + dy)

    # ------------------------------------------------------------------ ties, rings and wells
    for kind, ty in taps:
        draw_tap(canvas, kind, 0.0, ty - TAP_W / 2, right[kind], ty + TAP_W / 2)
        x = 0.6
        while x < right[kind] - 0.6:
            if all(abs(x - dx) > 0.7 or not low - 0.5 <= ty <= high + 0.5 for dx, low, high in drops):
                canvas.via("m1", "m2", x, ty)
                canvas.via("m2", "m3", x, ty)
                canvas.square("m2", x, ty, 0.40)
                x += 4.0
            else:
                x += 0.2
    for kind in RAILS:
        strips = [ty for k, ty in taps if k == kind]
        bottom, upper = min(strips) - TAP_W / 2, max(strips) + TAP_W / 2
        draw_tap(canvas, kind, 0.0, bottom, TAP_W, upper, strips)
        draw_tap(canvas, kind, right[kind] - TAP_W, bottom, right[kind], upper, strips)
        if kind in NWELL_KINDS:
            canvas.box("nwell", -WELL_MARGIN, bottom - WELL_MARGIN, right[kind] + WELL_MARGIN, upper + WELL_MARGIN)

    # thick oxide over each row, and the PMOS implant past the PCells' own
    for row in rows:
        x1, x2 = x_units, x_units + row["width"]
        y1, y2 = row["y"], row["y"] + row["depth"]
        canvas.box("tgo", x1 - 0.7, y1 - 0.7, x2 + 0.7, y2 + 0.7)
        if row["kind"] in NWELL_KINDS:
            canvas.box("psd", x1 - 0.6, y1 - 0.6, x2 + 0.6, y2 + 0.6)

    # ------------------------------------------------------------------ capacitors
    # Plates are stacked left of the trunk bus, so no matched group lies under
    # a plate; each plate reaches its trunks through straps across the bus.
    plates, y = [], 0.0
    cap_right = bus_left - CAP_SIDE_GAP
    for name in CAPS:
        device = devices[name]
        if device["model"] != "cap_cmim":
            raise LayoutError(f"{name} is {device['model']}, not a cap_cmim")
        cell = layout.create_cell("cmim", "SG13_dev", {"w": f"{device['w']:.2f}u", "l": f"{device['l']:.2f}u"})
        origin = pya.DVector(cap_right - MIM_M5 - device["w"], y + MIM_M5)
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(origin)))
        mim = pya.DBox(origin.x, origin.y, origin.x + device["w"], origin.y + device["l"])
        plates.append((device["nodes"], mim))
        y = mim.top + MIM_M5 + CAP_GAP
    height = max(height, y - CAP_GAP)
    block_left = min(mim.left for _, mim in plates) - MIM_M5

    # bottom plates: a Metal5 strap along the lower edge to the trunk
    for (_, bottom), mim in plates:
        if bottom not in trunks:
            raise LayoutError(f"no transistor reaches {bottom}, the bottom plate's net")
        tx, tw, extent = trunks[bottom]
        y1, y2 = mim.bottom + STRAP_INSET, mim.bottom + STRAP_INSET + STRAP_W
        canvas.box("m5", mim.right, y1, tx + tw / 2 + 0.5, y2)
        for dy in (0.5, STRAP_W - 0.5):
            canvas.via("m4", "m5", tx, y1 + dy)
        extent += [y1 + 0.5, y2 - 0.5]

    # top plates of one net are joined; a net with a trunk takes a TopMetal1
    # strap along the upper edge, and a net without one is pinned at the left edge
    for net in dict.fromkeys(nodes[0] for nodes, _ in plates):
        members = [i for i, (nodes, _) in enumerate(plates) if nodes[0] == net]
        if members != list(range(members[0], members[-1] + 1)):
            raise LayoutError(f"the plates on {net} must be neighbours in CAPS")
        mims = [plates[i][1] for i in members]
        for lower, upper in zip(mims, mims[1:]):
            canvas.box("tm1", lower.left + TM1_INSET, lower.top - 1.0, lower.left + 4.0, upper.bottom + 1.0)
        if net in trunks:
            tx, _, extent = trunks[net]
            mim = mims[-1]
            y1, y2 = mim.top - STRAP_INSET - STRAP_W, mim.top - STRAP_INSET
            landing = (y1 + y2) / 2
            canvas.box("tm1", mim.right - TM1_INSET - 1.0, y1, tx + 1.0, y2)
            canvas.square("m5", tx, landing, 1.6)
            canvas.square("tv1", tx, landing, 0.42)
            canvas.via("m4", "m5", tx, landing - 0.5)
            canvas.via("m4", "m5", tx, landing + 0.5)
            extent += [landing - 0.5, landing + 0.5]
        else:
            mim = mims[0]
            canvas.label("tm1", net, mim.left + TM1_INSET + 0.5, mim.center().y)

    # ------------------------------------------------------------------ trunks and ports
    # Port trunks run to the top edge of the block and are pinned there.
    for net, (tx, tw, extent) in trunks.items():
        y1, y2 = min(extent) - 0.5, max(extent) + 0.5
        if net in ports:
            y2 = height
        canvas.box("m4", tx - tw / 2, y1, tx + tw / 2, y2)
        if net in ports:
            canvas.label("m4", net, tx, y2 - 0.3)
    tops = {nodes[0] for nodes, _ in plates}
    bare = [p for p in ports if p not in trunks and p not in tops]
    if bare:
        raise LayoutError(f"ports with no metal: {' '.join(bare)}")
    units = sum(len(r["units"]) for r in rows)
    return units, max(right.values()) - block_left, height


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
units, width, height = build(layout, layout.create_cell(TOP))
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"{TOP}: {units} transistor units, {width:.1f} x {height:.1f} um, {OUTPUT}")
