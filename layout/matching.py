# ------------------------------------------------------------------------------
# matching.py    centroids, orientation and coverage of matched groups
# ------------------------------------------------------------------------------

import argparse
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Matched groups of ldo_ea
# ------------------------------------------------------------------------------

# Each group is a device and its partner, with the drain, gate and source of
# each as the extracted netlist names them. Ratioed groups (MPA against MPU)
# are judged the same way, since a centroid layout centres both on one point.
GROUPS = [
    (("MIA",  "ncg",          "vref_f",       "xstage1_tail"),
     ("MIB",  "xstage1_ncgr", "vfb",          "xstage1_tail")),
    (("MKA",  "ncg",          "xstage1_nsum", "vss"),
     ("MKB",  "xstage1_ncgr", "xstage1_nsum", "vss")),
    (("MLA",  "n1",           "n1r",          "vin"),
     ("MLB",  "n1r",          "n1r",          "vin")),
    (("MCA",  "n1",           "vcasn",        "ncg"),
     ("MCB",  "n1r",          "vcasn",        "xstage1_ncgr")),
    (("MDA",  "xstage2_da",   "n1",           "xstage2_s2"),
     ("MDB",  "ncb",          "n1r",          "xstage2_s2")),
    (("MDQA", "xstage2_da",   "n1",           "xstage2_s2q"),
     ("MDQB", "ncb",          "n1r",          "xstage2_s2q")),
    (("MNBI", "xstage2_xd",   "xstage2_nd",   "vss"),
     ("MNBO", "yd",           "xstage2_nd",   "vss")),
    (("MNCI", "xstage2_nd",   "vcasn",        "xstage2_xd"),
     ("MNCO", "gate",         "vcasn",        "yd")),
    (("MPA",  "xstage2_da",   "xstage2_da",   "vin"),
     ("MPU",  "gate",         "xstage2_da",   "vin")),
    (("MPB",  "ncb",          "ncb",          "vin"),
     ("MPD",  "xstage2_nd",   "ncb",          "vin")),
]
AREA_TOLERANCE = 0.01    # netlist against GDS, relative

ACTIV = (1, 0)
MIM   = (36, 0)

# layer        GDS
METALS = [
    ("Metal1",    (8, 0)),
    ("Metal2",    (10, 0)),
    ("Metal3",    (30, 0)),
    ("Metal4",    (50, 0)),
    ("Metal5",    (67, 0)),
    ("TopMetal1", (126, 0)),
]


class MatchingError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise MatchingError(f"{path}: unreadable ({error})")
    top = layout.cell(top_name)
    if top is None:
        raise MatchingError(f"{path}: no cell {top_name}")
    return layout, top


def region(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def units(layout, top):
    """Active area of every unit by device name, with its orientation.

    The layout script names each unit cell DEVICE_ROW_INDEX; the active area
    is the unit's Activ taken into the top cell's coordinates.
    """
    activ = layout.find_layer(*ACTIV)
    if activ is None:
        raise MatchingError("the layout has no Activ")
    found = {}
    for instance in top.each_inst():
        name = instance.cell.name
        parts = name.rsplit("_", 2)
        if len(parts) != 3 or not (parts[1].isdigit() and parts[2].isdigit()):
            continue
        area = db.Region(instance.cell.begin_shapes_rec(activ)).merged()
        if area.is_empty():
            continue
        largest = max(area.each(), key=lambda polygon: polygon.area())
        box = db.Region(largest).transformed(instance.cplx_trans)
        orientation = (instance.trans.rot, instance.trans.is_mirror())
        found.setdefault(parts[0], []).append((box, orientation))
    return found


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def centroid(parts, dbu):
    area = sum(box.area() for box, _ in parts)
    x = sum(box.bbox().center().x * box.area() for box, _ in parts) / area
    y = sum(box.bbox().center().y * box.area() for box, _ in parts) / area
    return x * dbu, y * dbu


def orientation_shares(parts):
    area = sum(box.area() for box, _ in parts)
    shares = {}
    for box, orientation in parts:
        shares[orientation] = shares.get(orientation, 0.0) + box.area() / area
    return shares


def active_region(parts):
    active = db.Region()
    for box, _ in parts:
        active += box
    return active.merged()


def coverage(active, cover):
    """Fraction of a device's active area under a layer."""
    return (active & cover).area() / active.area()


def netlist_areas(path):
    """Gate area in um2 of the MOS devices of a SPICE netlist, by (drain, gate, source).

    Drain and source are stored in sorted order, since extraction may swap them.
    """
    try:
        text = open(path).read()
    except OSError as error:
        raise MatchingError(f"{path}: unreadable ({error.strerror})")
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    areas = {}
    for line in lines:
        words = line.split()
        if not words or not words[0].upper().startswith(("X", "M")):
            continue
        nodes = [w for w in words[1:] if "=" not in w]
        params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
        if len(nodes) < 5 or "mos" not in nodes[4].lower():
            continue
        try:
            w, l = (float(params[key].rstrip("u")) for key in ("w", "l"))
        except (KeyError, ValueError):
            raise MatchingError(f"{path}: cannot read the size of '{words[0]}'")
        drain, gate, source = nodes[0].lower(), nodes[1].lower(), nodes[2].lower()
        key = (tuple(sorted((drain, source))), gate)
        areas[key] = areas.get(key, 0.0) + w * l
    if not areas:
        raise MatchingError(f"{path}: no MOS device")
    return areas


def device_area(areas, terminals):
    name, drain, gate, source = terminals
    area = areas.get((tuple(sorted((drain.lower(), source.lower()))), gate.lower()), 0.0)
    if area <= 0:
        raise MatchingError(f"the netlist holds no device {name} ({drain}, {gate}, {source})")
    return area


def compare(layout, top, areas, groups=GROUPS):
    found = units(layout, top)
    dbu = layout.dbu
    covers = {name: region(layout, top, spec) for name, spec in METALS}
    covers["MIM"] = region(layout, top, MIM)
    rows = []
    for first, second in groups:
        for name in (first[0], second[0]):
            if name not in found:
                raise MatchingError(f"no unit of {name} in the layout")
        a, b = found[first[0]], found[second[0]]

        # the units measured are the devices that were extracted
        drawn_ratio = sum(box.area() for box, _ in a) / sum(box.area() for box, _ in b)
        netlist_ratio = device_area(areas, first) / device_area(areas, second)
        if abs(netlist_ratio / drawn_ratio - 1) > AREA_TOLERANCE:
            raise MatchingError(f"{first[0]}/{second[0]}: area ratio {drawn_ratio:.4f} in the GDS, "
                                f"{netlist_ratio:.4f} in the netlist")

        (xa, ya), (xb, yb) = centroid(a, dbu), centroid(b, dbu)
        shares_a, shares_b = orientation_shares(a), orientation_shares(b)
        keys = set(shares_a) | set(shares_b)
        imbalance = max(abs(shares_a.get(k, 0.0) - shares_b.get(k, 0.0)) for k in keys)
        active_a, active_b = active_region(a), active_region(b)
        cover_diff = {name: abs(coverage(active_a, cover) - coverage(active_b, cover))
                      for name, cover in covers.items()}
        rows.append({
            "group": f"{first[0]}/{second[0]}",
            "centroid_um": ((xa - xb) ** 2 + (ya - yb) ** 2) ** 0.5,
            "orientation": imbalance,
            "mim": cover_diff.pop("MIM"),
            "metal": max(cover_diff.values()),
        })
    return rows


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Matching of the drawn groups of ldo_ea.")
    parser.add_argument("gds")
    parser.add_argument("netlist", help="the extracted netlist whose devices the units must be")
    parser.add_argument("--top", default="ldo_ea")
    args = parser.parse_args()
    try:
        layout, top = read(args.gds, args.top)
        rows = compare(layout, top, netlist_areas(args.netlist))
    except MatchingError as error:
        print(f"matching: {error}", file=sys.stderr)
        return 2

    print(f"{'group':12s} {'centroid um':>12s} {'orientation':>12s} {'MIM cover':>10s} {'metal cover':>12s}")
    for row in rows:
        print(f"{row['group']:12s} {row['centroid_um']:12.4f} {row['orientation']:12.4f} "
              f"{row['mim']:10.4f} {row['metal']:12.4f}")
    print(f"centroid_offset_um = {max(r['centroid_um'] for r in rows):.4f}")
    print(f"orientation_imbalance = {max(r['orientation'] for r in rows):.4f}")
    print(f"mim_cover_difference = {max(r['mim'] for r in rows):.4f}")
    print(f"metal_cover_difference = {max(r['metal'] for r in rows):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
