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
WIDE_NAMES = {name for name, *_ in WIDE_METAL}

ACTIV   = (1, 0)
CONT    = (6, 0)
PSD     = (14, 0)
NWELL   = (31, 0)
FILLER  = 22        # datatype of metal fill, which counts as metal

TIE_LAYERS = {"Activ": ACTIV, "Cont": CONT, "pSD": PSD, "NWell": NWELL}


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


def drawn(layout, top, name, spec, not_drawn):
    """Whether a layer that a check reads is there.

    A layer named in not_drawn must be absent and is skipped; any other layer
    that is absent stops the check, since a check on a missing layer passes
    whatever the block holds.
    """
    layer, datatype = spec
    shapes = region(layout, top, layer, datatype)
    if name in WIDE_NAMES:
        shapes += region(layout, top, layer, FILLER)
    if name in not_drawn:
        if not shapes.is_empty():
            raise RuleError(f"{name} is drawn, but named as not drawn")
        return False
    if shapes.is_empty():
        raise RuleError(f"{name} is absent; name it with --not-drawn if the block does not use it")
    return True


def disc(radius, points=128):
    """A polygon inside the circle, so that reach is never overstated."""
    dbu_points = [db.Point(round(radius * math.cos(2 * math.pi * k / points)),
                           round(radius * math.sin(2 * math.pi * k / points))) for k in range(points)]
    return db.Polygon(dbu_points)


def check_ties(layout, top, not_drawn=()):
    """LU.b: every part of N+ active outside an N-well within reach of a tie."""
    for name, spec in TIE_LAYERS.items():
        drawn(layout, top, name, spec, not_drawn)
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


def check_wide_metal(layout, top, not_drawn=(), skipped=None):
    """Space beside lines wider than a width, over a parallel run above a length."""
    found = []
    cache = {}
    for name, (layer, datatype), width, run, space in WIDE_METAL:
        if not drawn(layout, top, name, (layer, datatype), not_drawn):
            if skipped is not None and name not in skipped:
                skipped.append(name)
            continue
        if (layer, datatype) not in cache:
            metal = region(layout, top, layer, datatype) + region(layout, top, layer, FILLER)
            cache[(layer, datatype)] = metal.merged()
        metal = cache[(layer, datatype)]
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
    parser.add_argument("--not-drawn", nargs="*", default=[], metavar="LAYER",
                        help="layers that the block does not use, reported as not drawn")
    args = parser.parse_args()
    unknown = [n for n in args.not_drawn if n not in WIDE_NAMES and n != "NWell"]
    if unknown:
        print(f"rules: no check reads {' '.join(unknown)}", file=sys.stderr)
        return 2
    skipped = []
    try:
        layout, top = read(args.gds, args.top)
        violations = check_ties(layout, top, args.not_drawn) + check_wide_metal(layout, top, args.not_drawn, skipped)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    for name in skipped:
        print(f"rules: {name} wide not drawn, not checked")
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
