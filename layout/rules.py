# ------------------------------------------------------------------------------
# rules.py    latch-up tie distance and wide-metal spacing in a GDS
# ------------------------------------------------------------------------------

import argparse
import math
import os
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Rules (um)
# ------------------------------------------------------------------------------

TIE_DISTANCE = 20.0

# layer         GDS       wider than   run above   space
WIDE_METAL = [
    ("Metal1",    (8, 0),    0.30,        1.0,        0.22),
    ("Metal1",    (8, 0),    10.0,        10.0,       0.60),
    ("Metal2",    (10, 0),   0.39,        1.0,        0.24),
    ("Metal2",    (10, 0),   10.0,        10.0,       0.60),
    ("Metal3",    (30, 0),   0.39,        1.0,        0.24),
    ("Metal3",    (30, 0),   10.0,        10.0,       0.60),
    ("Metal4",    (50, 0),   0.39,        1.0,        0.24),
    ("Metal4",    (50, 0),   10.0,        10.0,       0.60),
    ("Metal5",    (67, 0),   0.39,        1.0,        0.24),
    ("Metal5",    (67, 0),   10.0,        10.0,       0.60),
    ("TopMetal2", (134, 0),  5.0,         50.0,       5.00),
]

ACTIV   = (1, 0)
CONT    = (6, 0)
PSD     = (14, 0)
NWELL   = (31, 0)
FILLER  = 22        # datatype of metal fill, which counts as metal


class RuleError(Exception):
    pass


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def read(path, top_name=None):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable ({error})")
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise RuleError(f"{path}: no cell {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells, name one with --top")
        top = tops[0]
    if top.bbox().empty():
        raise RuleError(f"{path}: cell {top.name} is empty")
    return layout, top


def region(layout, top, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def disc(radius, points=128):
    """A polygon inside the circle, so that reach is never overstated."""
    dbu_points = [db.Point(round(radius * math.cos(2 * math.pi * k / points)),
                           round(radius * math.sin(2 * math.pi * k / points))) for k in range(points)]
    return db.Polygon(dbu_points)


def check_ties(layout, top):
    """LU.b: every part of N+ active outside an N-well within reach of a tie."""
    activ = region(layout, top, *ACTIV)
    psd = region(layout, top, *PSD)
    nwell = region(layout, top, *NWELL)
    contacts = region(layout, top, *CONT)
    nplus = activ - psd - nwell
    ties = ((activ & psd) - nwell).interacting(contacts)
    reach = ties.minkowski_sum(disc(TIE_DISTANCE / layout.dbu)) if not ties.is_empty() else db.Region()
    far = (nplus - reach).merged()
    return [("LU.b", f"N+ active farther than {TIE_DISTANCE:g} um from a substrate tie", box)
            for box in (p.bbox() for p in far.each())]


def check_wide_metal(layout, top):
    """Space beside lines wider than a width, over a parallel run above a length."""
    found = []
    cache = {}
    for name, (layer, datatype), width, run, space in WIDE_METAL:
        if (layer, datatype) not in cache:
            metal = region(layout, top, layer, datatype) + region(layout, top, layer, FILLER)
            cache[(layer, datatype)] = metal.merged()
        metal = cache[(layer, datatype)]
        if metal.is_empty():
            continue
        half = round(width / 2 / layout.dbu)
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        pairs = metal.separation_check(
            wide, round(space / layout.dbu), False, db.Metrics.Projection, None,
            round(run / layout.dbu) + 1, None)
        for pair in pairs.each():
            found.append((f"{name} wide", f"under {space:g} um beside a line wider than {width:g} um, "
                          f"run above {run:g} um", pair.bbox()))
    return found


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Latch-up tie distance and wide-metal spacing.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to check (default: the only top cell)")
    args = parser.parse_args()
    try:
        layout, top = read(args.gds, args.top)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    violations = check_ties(layout, top) + check_wide_metal(layout, top)
    for rule, text, box in violations:
        scale = layout.dbu
        print(f"{rule:16s} {text} at ({box.left * scale:.3f}, {box.bottom * scale:.3f}; "
              f"{box.right * scale:.3f}, {box.top * scale:.3f})")
    size = top.dbbox()
    print(f"rules: {top.name} {size.width():.1f} x {size.height():.1f} um, "
          f"{len(violations)} violation{'s' if len(violations) != 1 else ''}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
