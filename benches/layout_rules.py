#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import klayout.db as db
import klayout.tl as tl

# KIT LAYERS (name, layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# WIDE-LINE RULES (layer, wider than um, run above um, space um)
WIDE_RULES = [("Metal1", 0.3, 1.0, 0.22), ("Metal1", 10.0, 10.0, 0.6)]
for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
    WIDE_RULES += [(metal, 0.39, 1.0, 0.24), (metal, 10.0, 10.0, 0.6)]
WIDE_RULES.append(("TopMetal2", 5.0, 50.0, 5.0))

SEARCH_UM = 10.0  # wide-line margins are looked for up to this far and capped there
CIRCLE_POINTS = 512


class RulesError(Exception):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise RulesError(f"{path}: no such GDS")
    # The reader warns on stdout, where the bench reads figures; its exception carries the cause.
    tl.Logger.set_verbosity(-1)
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RulesError(f"{path}: unreadable GDS ({str(error).strip()})")
    tops = layout.top_cells()
    if not tops:
        raise RulesError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise RulesError(f"{path}: several top cells ({names})")
    top = tops[0]
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        regions[name] = region.merged()
    return layout.dbu, regions


# LU.B
def circle(radius):
    # Circumscribed polygon, so a point it leaves out is farther than radius from the tie.
    outer = radius / math.cos(math.pi / CIRCLE_POINTS)
    points = [db.Point(round(outer * math.cos(2 * math.pi * (k + 0.5) / CIRCLE_POINTS)),
                       round(outer * math.sin(2 * math.pi * (k + 0.5) / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def grown(region, radius):
    # Polygons plus a stadium round each edge: the same as a Minkowski sum with the disc, and far
    # quicker on a tie ring with a hole.
    disc = circle(radius)
    result = region.dup()
    for edge in region.edges().each():
        result.insert(disc.minkowski_sum(edge, False))
    return result


def lu_b(dbu, layers):
    # Well and tie derivations follow the kit's DRC deck: N+ is Activ without pSD or nSD.block,
    # a tie is Activ with pSD, and both count only in the substrate (outside NWell and PWell.block).
    substrate_only = layers["NWell"] + layers["PWell.block"]
    nplus = layers["Activ"] - layers["pSD"] - layers["nSD.block"] - substrate_only
    ties = (layers["Activ"] & layers["pSD"]) - substrate_only
    if nplus.is_empty():
        raise RulesError("no N+ active outside NWell")
    if ties.is_empty():
        raise RulesError("N+ active outside NWell but no substrate tie")

    # Binary search, in database units, for the smallest tie growth that covers every N+ point
    box = nplus.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height()))
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - grown(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high * dbu


# WIDE-LINE SPACING
def wide_space_margin(dbu, layers):
    margins = []
    found_wide = False
    for name, width, run, space in WIDE_RULES:
        metal = layers[name]
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue
        found_wide = True
        # Shielding off: with it, a wide line's own edges hide it from a wide neighbour, and no
        # pair between two wide lines is found. Farther pairs that it lets through never set the minimum.
        pairs = metal.separation_check(wide, round((space + SEARCH_UM) / dbu), False, db.Metrics.Euclidian,
                                       None, round(run / dbu) + 1, None, False)
        margins += [pair.distance() * dbu - space for pair in pairs.each()]
    if not found_wide:
        raise RulesError("no wide line on Metal1 to Metal5 or TopMetal2")
    return min(margins + [SEARCH_UM])


def measure(path):
    dbu, layers = load(path)
    return lu_b(dbu, layers), wide_space_margin(dbu, layers)


def main(argv):
    if len(argv) < 2:
        sys.exit("usage: layout_rules.py LAYOUT.gds [LAYOUT.gds ...]")
    distances, margins = [], []
    try:
        for path in argv[1:]:
            distance, margin = measure(path)
            print(f"# {path}: LU.b {distance:.3f} um, wide-line spacing margin {margin:.3f} um")
            distances.append(distance)
            margins.append(margin)
    except RulesError as error:
        sys.exit(f"rules: {error}")
    print(f"lu_b_um = {max(distances):.3f}")
    print(f"wide_space_margin_um = {min(margins):.3f}")


if __name__ == "__main__":
    main(sys.argv)
