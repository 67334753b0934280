#!/usr/bin/env python3
"""Measures the substrate-tie distance (LU.b) and the wide-line spacing rules of IHP SG13G2 on a GDS."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
TIE_REACH_UM = 20.0

# layer, width above which a line is wide, parallel run above which the rule applies, space
WIDE_LINES = [
    ("Metal1", (8, 0), 0.3, 1.0, 0.22),
    ("Metal1", (8, 0), 10.0, 10.0, 0.6),
    *[(f"Metal{n}", (layer, 0), 0.39, 1.0, 0.24) for n, layer in ((2, 10), (3, 30), (4, 50), (5, 67))],
    *[(f"Metal{n}", (layer, 0), 10.0, 10.0, 0.6) for n, layer in ((2, 10), (3, 30), (4, 50), (5, 67))],
    ("TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(cell.begin_shapes_rec(index))
    result.merge()
    return result


def circle(radius, sides=64):
    # inscribed, so a point counts as reached only inside the true radius
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / sides)),
                                round(radius * math.sin(2 * math.pi * k / sides))) for k in range(sides)])


def tie_distance(layout, cell):
    """N+ active outside NWell that lies farther than 20 um from every P+ substrate tie."""
    activ, psd, nwell = (region(layout, cell, layer) for layer in (ACTIV, PSD, NWELL))
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell
    reach = ties.minkowski_sum(circle(TIE_REACH_UM / layout.dbu)) if not ties.is_empty() else db.Region()
    far = nplus - reach
    return [p.bbox().to_dtype(layout.dbu) for p in far.each()]


def wide_spacing(layout, cell):
    """Edge pairs closer than the rule's space where one edge belongs to a wide line."""
    found = []
    for name, layer, width, run, space in WIDE_LINES:
        metal = region(layout, cell, layer)
        if metal.is_empty():
            continue
        half = round(width / 2 / layout.dbu)
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        pairs = metal.space_check(round(space / layout.dbu), False, db.Metrics.Euclidian, None,
                                  round(run / layout.dbu) + 1, None)
        edges = wide.edges()
        for pair in pairs.each():
            touching = db.Edges([pair.first, pair.second]).interacting(edges)
            if not touching.is_empty():
                found.append((f"{name} wider than {width:g} um, run over {run:g} um: space {space:g} um",
                              pair.bbox().to_dtype(layout.dbu)))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the only top cell)")
    args = parser.parse_args()

    path = Path(args.gds)
    if not path.is_file():
        sys.exit(f"kit_rules: no such layout: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        sys.exit(f"kit_rules: can't read {path}: {error}")
    if args.top:
        if not layout.has_cell(args.top):
            sys.exit(f"kit_rules: no cell {args.top} in {path}")
        cell = layout.cell(args.top)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            sys.exit(f"kit_rules: {path} has {len(tops)} top cells; name one with --top")
        cell = tops[0]
    if cell.bbox().empty():
        sys.exit(f"kit_rules: cell {cell.name} in {path} is empty")

    violations = [(f"LU.b: N+ active farther than {TIE_REACH_UM:g} um from a substrate tie", box)
                  for box in tie_distance(layout, cell)]
    violations += wide_spacing(layout, cell)
    for rule, box in violations:
        print(f"{rule} at {box}")
    print(f"kit_rules: {cell.name}: {len(violations)} violations")
    sys.exit(1 if violations else 0)


if __name__ == "__main__":
    main()
