#!/usr/bin/env python3
"""Measure latch-up rule LU.b and the wide-metal spacing rules of IHP SG13G2 on a GDS.

Prints "name = number" margins in um (positive is inside the rule) and exits 1 when
a margin is negative, 2 when the layout cannot be read.
"""

import argparse
import sys

import numpy
import klayout.db as db

# layer numbers from the kit's KLayout layer definitions
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

LU_B_REACH = 20.0
EDGE_STEP = 0.05
AREA_STEP = 0.1

# (name, layer, width above, run above, space)
WIDE_RULES = [
    ("m1_wide", (8, 0), 0.3, 1.0, 0.22),
    ("m1_huge", (8, 0), 10.0, 10.0, 0.6),
] + [
    (f"m{index}_{kind}", layer, width, run, space)
    for index, layer in [(2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0))]
    for kind, width, run, space in [("wide", 0.39, 1.0, 0.24), ("huge", 10.0, 10.0, 0.6)]
] + [
    ("tm2_wide", (134, 0), 5.0, 50.0, 5.0),
]
PROBE = 2.0


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def sample_points(polygons):
    """Points on the edges (every EDGE_STEP) and inside (every AREA_STEP) of polygons, in um."""
    points = []
    for polygon in polygons:
        for edge in polygon.each_edge():
            count = max(1, int(numpy.ceil(edge.length() / EDGE_STEP)))
            for step in range(count + 1):
                points.append((edge.p1.x + (edge.p2.x - edge.p1.x) * step / count,
                               edge.p1.y + (edge.p2.y - edge.p1.y) * step / count))
        box = polygon.bbox()
        for x in numpy.arange(box.left, box.right, AREA_STEP):
            for y in numpy.arange(box.bottom, box.top, AREA_STEP):
                if polygon.inside(db.DPoint(x, y)):
                    points.append((x, y))
    return numpy.array(points, dtype=float)


def distance_to_edges(points, starts, ends):
    """Smallest distance from each point to any of the segments."""
    best = numpy.full(len(points), numpy.inf)
    span = ends - starts
    length2 = numpy.maximum((span ** 2).sum(axis=1), 1e-12)
    for first in range(0, len(points), 4096):
        chunk = points[first:first + 4096, None, :]
        along = numpy.clip(((chunk - starts) * span).sum(axis=2) / length2, 0.0, 1.0)
        nearest = starts + along[..., None] * span
        gap = numpy.sqrt(((chunk - nearest) ** 2).sum(axis=2)).min(axis=1)
        best[first:first + 4096] = gap
    return best


def lu_b_margin(layout, cell):
    activ = region(layout, cell, ACTIV)
    nactiv = activ - region(layout, cell, PSD) - region(layout, cell, NSD_BLOCK)
    pactiv = activ & region(layout, cell, PSD)
    frame = db.Region(cell.bbox().enlarged(1, 1))
    pwell = frame - region(layout, cell, NWELL) - region(layout, cell, PWELL_BLOCK)
    nfet = (nactiv & pwell).merged()
    ptap = (pactiv & pwell).merged()
    if nfet.is_empty():
        return None
    if ptap.is_empty():
        return -numpy.inf

    dbu = layout.dbu
    polygons = [polygon.to_dtype(dbu) for polygon in nfet.each()]
    points = sample_points(polygons)
    edges = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y)
             for polygon in ptap.each() for edge in polygon.to_dtype(dbu).each_edge()]
    edges = numpy.array(edges, dtype=float)
    farthest = distance_to_edges(points, edges[:, :2], edges[:, 2:]).max()
    return LU_B_REACH - farthest


def wide_margin(layout, cell, layer, width, run, space):
    metal = region(layout, cell, layer)
    if metal.is_empty():
        return None
    half = int(round(width / 2 / layout.dbu))
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return None
    reach = int(round((space + PROBE) / layout.dbu))
    limit = int(round(run / layout.dbu)) + 1
    # unshielded, or a wide line beside another wide line hides behind its own coincident edges
    pairs = metal.separation_check(wide, reach, False, db.Metrics.Euclidian, None, limit, None, False)
    gaps = [pair.distance() * layout.dbu for pair in pairs.each()]
    if not gaps:
        return None
    return min(gaps) - space


def fail(message):
    print(f"check_rules: {message}", file=sys.stderr)
    sys.exit(2)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the only top cell)")
    options = parser.parse_args()

    layout = db.Layout()
    try:
        layout.read(options.gds)
    except RuntimeError as error:
        fail(f"cannot read {options.gds}: {error}")
    if options.cell:
        cell = layout.cell(options.cell)
        if cell is None:
            fail(f"no cell {options.cell} in {options.gds}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            fail(f"{options.gds} has {len(tops)} top cells, name one with --cell")
        cell = tops[0]

    margins = {"lu_b_margin_um": lu_b_margin(layout, cell)}
    for name, layer, width, run, space in WIDE_RULES:
        margin = wide_margin(layout, cell, layer, width, run, space)
        if margin is not None:
            margins[f"{name}_margin_um"] = margin
    wide = [margin for name, margin in margins.items() if name != "lu_b_margin_um"]
    margins["wide_space_margin_um"] = min(wide) if wide else None

    failed = False
    for name, margin in margins.items():
        if margin is None:
            print(f"{name} = none")
            continue
        print(f"{name} = {margin:.3f}")
        failed |= margin < 0
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
