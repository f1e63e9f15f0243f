"""Measure latch-up rule LU.b and the wide-metal spacing rules of SG13G2 on a GDS file.

Run with the Python that carries the klayout module: $PYTHON_EXE measure/kit_rules.py LAYOUT.gds
"""

import math
import sys

import klayout.db as db

# LAYERS
ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
         "TopMetal2": (134, 0)}

TIE_REACH = 20.0
CIRCLE_POINTS = 64

# Wide-metal rules: layer, width above which a line counts as wide, parallel run above which it applies, space
WIDE_RULES = [("Metal1", 0.3, 1.0, 0.22)] \
    + [(name, 0.39, 1.0, 0.24) for name in ("Metal2", "Metal3", "Metal4", "Metal5")] \
    + [(name, 10.0, 10.0, 0.6) for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")] \
    + [("TopMetal2", 5.0, 50.0, 5.0)]


class LayoutError(Exception):
    pass


def read(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: not readable as a layout ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


def units(layout, microns):
    return int(round(microns / layout.dbu))


# LU.B
def disk(layout, radius):
    """A polygon inside the circle of the radius, so the reach is never overstated."""
    points = [db.Point(units(layout, radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)) * 0.999,
                       units(layout, radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)) * 0.999)
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def tie_reach_violations(layout, top):
    """N+ areas outside an n-well, in part farther than TIE_REACH from a contacted P+ tie outside the well."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(region(layout, top, CONT))
    if nplus.is_empty():
        return 0
    if ties.is_empty():
        return nplus.count()
    reach = ties.minkowski_sum(disk(layout, TIE_REACH))
    reach.merge()
    return (nplus - reach).count()


# WIDE-METAL SPACING
def wide_space_violations(layout, top, layer, width, run, space):
    """Pairs of facing edges closer than the space over a projected run above the run length, where one
    edge bounds a part of the line wider than the width."""
    metal = region(layout, top, layer)
    if metal.is_empty():
        return 0
    half = (units(layout, width) + 1) // 2
    wide = metal.sized(-half).sized(half) & metal
    wide_edges = wide.edges() & metal.edges()
    if wide_edges.is_empty():
        return 0
    pairs = wide_edges.separation_check(metal.edges(), units(layout, space), False, db.Metrics.Euclidian,
                                        None, units(layout, run) + 1, None)
    return pairs.count()


def measure(path):
    layout, top = read(path)
    figures = {"lu_b_violations": tie_reach_violations(layout, top)}
    for name, width, run, space in WIDE_RULES:
        key = f"{name.lower()}_wide{width:g}_space_violations".replace(".", "p")
        figures[key] = wide_space_violations(layout, top, METAL[name], width, run, space)
    figures["violations"] = sum(figures.values())
    return figures


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: kit_rules.py LAYOUT.gds")
    try:
        figures = measure(argv[1])
    except LayoutError as error:
        sys.exit(str(error))
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 1 if figures["violations"] else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
