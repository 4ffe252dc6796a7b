import math
import sys
from pathlib import Path

import klayout.db as db

# LAYERS
ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

USAGE = "usage: rules.py LAYOUT.gds TOPCELL"

# LATCH-UP
TIE_DISTANCE = 20.0   # um, LU.b
CIRCLE_POINTS = 64

# N-WELL SPACING
# Wells of one net closer than NW.b are drawn as one, so two separate wells are taken as two nets (NW.b1). Neither
# Magic nor the kit's deck checks it, because the deck joins each PMOS's source and drain through its active area.
WELL_SPACE = 1.8      # um, NW.b1

# WIDE-LINE SPACING
# (layer, width above, parallel run above, least space), in um
WIDE_RULES = [("Metal1", 0.3, 1.0, 0.22), ("Metal1", 10.0, 10.0, 0.6)]
WIDE_RULES += [(name, width, run, space) for name in ("Metal2", "Metal3", "Metal4", "Metal5")
               for width, run, space in ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6))]
WIDE_RULES += [("TopMetal2", 5.0, 50.0, 5.0)]


class RuleError(Exception):
    pass


def load(path, top):
    if not Path(path).is_file():
        raise RuleError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path} cannot be read: {error}") from None
    cell = layout.cell(top)
    if cell is None:
        raise RuleError(f"{path} has no cell {top}")
    return layout, cell


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def circle(radius_dbu):
    """A polygon inscribed in the circle, so that sizing by it never claims more reach than the radius."""
    points = [db.Point(round(radius_dbu * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius_dbu * math.sin(2 * math.pi * k / CIRCLE_POINTS))) for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def tie_distance_misses(layout, cell):
    """N+ active areas outside an N-well with some part farther than 20 um from a contacted P+ tie."""
    active, contact = shapes(layout, cell, ACTIV), shapes(layout, cell, CONT)
    psd, nwell = shapes(layout, cell, PSD), shapes(layout, cell, NWELL)
    n_active = active - psd - nwell
    ties = (active & psd - nwell).interacting(contact)
    reach = db.Region()
    for tie in ties.each():
        reach.insert(tie.minkowski_sum(circle(TIE_DISTANCE / layout.dbu), False))
    uncovered = n_active - reach.merged()
    return uncovered.count()


def well_space_misses(layout, cell):
    """Pairs of separate N-wells closer than the space between wells of different nets."""
    nwell = shapes(layout, cell, NWELL)
    return nwell.isolated_check(int(round(WELL_SPACE / layout.dbu))).count()


def wide_space_misses(layout, cell, name, width, run, space):
    """Spacings under the rule's least space with a line wider than width beside it, over a run longer than run."""
    metal = shapes(layout, cell, METALS[name])
    half = int(round(width / layout.dbu)) // 2 + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return 0
    wide_edges = wide.edges()
    pairs = metal.space_check(int(round(space / layout.dbu)), False, db.Region.Projection, None,
                              int(round(run / layout.dbu)) + 1, None)
    misses = 0
    for pair in pairs.each():
        beside = db.Edges([pair.first, pair.second]) & wide_edges
        misses += not beside.is_empty()
    return misses


def main(argv):
    if len(argv) != 3:
        raise RuleError(USAGE)
    layout, cell = load(argv[1], argv[2])
    print(f"lu_b_violations = {tie_distance_misses(layout, cell)}")
    print(f"nw_b1_violations = {well_space_misses(layout, cell)}")
    total = 0
    for name, width, run, space in WIDE_RULES:
        count = wide_space_misses(layout, cell, name, width, run, space)
        label = f"{name.lower()}_w{width:g}_space".replace(".", "p")
        print(f"{label} = {count}")
        total += count
    print(f"wide_space_violations = {total}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except RuleError as error:
        sys.exit(f"rules: {error}")
