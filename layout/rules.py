# Own count of LU.b and wide-line spacing violations on a GDS with one top cell
import math
import sys

import klayout.db as db

# layers and values as the kit's KLayout deck has them (layers_def.drc, sg13g2_tech_default.json)
ACTIV, CONT, NSD_BLOCK, PSD = (1, 0), (6, 0), (7, 21), (14, 0)
NWELL, PWELL_BLOCK, DIGISUB, IND = (31, 0), (46, 21), (60, 0), (27, 0)
METAL1, TOPMETAL2 = (8, 0), (134, 0)
METAL2_TO_5 = [(10, 0), (30, 0), (50, 0), (67, 0)]

LU_B = 20.0  # LU_b: max. distance from any part of N+ Activ in PWell to a substrate tie
# (space, width, parallel run): the space applies beside a line wider than width,
# over a parallel run longer than run (M1_e, Mn_e, M1_f = Mn_f, TM2_bR).
M1_E = (0.22, 0.3, 1.0)
MN_E = (0.24, 0.39, 1.0)
MX_F = (0.6, 10.0, 10.0)
TM2_BR = (5.0, 5.0, 50.0)


def region(layout, layer):
    """Flat merged region of one layer (empty when the GDS lacks it)."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def halo(shapes, radius):
    """Everything within radius of shapes (dbu), with a 64-gon inscribed in the circle.

    The 64-gon is exact along the axes and diagonals and at most 0.12 % short between,
    so it flags rather than misses a region at the limit.
    """
    circle = db.Polygon([db.Point(round(radius * math.cos(math.pi * k / 32)),
                                  round(radius * math.sin(math.pi * k / 32))) for k in range(64)])
    return shapes.minkowski_sum(circle).merged()


def lu_b(layout, um):
    """Count the parts of N+ Activ in PWell farther than LU_B from every substrate tie.

    As the deck: PWell is everything outside NWell, PWell.block and the 1-grid-step
    edge of DigiSub; N+ is Activ not under pSD or nSD.block (gates included); a tie
    is Activ under pSD in PWell. Unlike the deck, a tie must hold a Cont, and each
    part of an N+ region that is too far counts, not only whole regions with no tie
    in reach.
    """
    digisub = region(layout, DIGISUB)
    outside = region(layout, NWELL) + region(layout, PWELL_BLOCK) + (digisub - digisub.sized(-1))
    activ = region(layout, ACTIV) - outside
    psd = region(layout, PSD)
    nplus = activ - (psd + region(layout, NSD_BLOCK))
    ties = (activ & psd).overlapping(region(layout, CONT))
    return (nplus - halo(ties, um(LU_B))).merged().count()


def wide_space(layout, um, layer, rule, exclude=None):
    """Count spaces below rule[0] between a layer and its parts wider than rule[1],
    over a parallel run above rule[2] (one grid step more), as the deck's sep with
    projection_limits does. Unlike the deck, the check is not shielded: the deck's
    shielded sep misses the gap between two lines that are both wide."""
    space, width, run = rule
    shapes = region(layout, layer)
    wide = shapes - region(layout, exclude) if exclude else shapes
    wide = wide.sized(-um(width / 2)).sized(um(width / 2))
    pairs = shapes.separation_check(wide, um(space), min_projection=um(run) + 1, shielded=False)
    # A gap between two wide lines gives an edge pair from each side: merge them into one.
    return pairs.polygons(1).merged().count()


def measure(layout):
    """Figures of a layout with one top cell, as a dict name -> count."""
    def um(value):
        return int(round(value / layout.dbu))

    return {
        "lu_b_violations": lu_b(layout, um),
        "m1_wide_space_violations": wide_space(layout, um, METAL1, M1_E),
        "mx_wide_space_violations": sum(wide_space(layout, um, m, MN_E) for m in METAL2_TO_5),
        "m_wide10_space_violations": sum(wide_space(layout, um, m, MX_F)
                                         for m in [METAL1] + METAL2_TO_5),
        "tm2_wide_space_violations": wide_space(layout, um, TOPMETAL2, TM2_BR, exclude=IND),
    }


def main(argv):
    if len(argv) != 2:
        print("usage: python3 layout/rules.py FILE.gds", file=sys.stderr)
        return 2
    layout = db.Layout()
    try:
        layout.read(argv[1])
    except Exception as error:  # klayout raises RuntimeError for missing and garbled files
        print(f"rules: cannot read {argv[1]}: {error}", file=sys.stderr)
        return 1
    tops = layout.top_cells()
    if len(tops) != 1:
        print(f"rules: {argv[1]} has {len(tops)} top cells, not exactly one", file=sys.stderr)
        return 1
    if layout.top_cell().bbox().empty():
        print(f"rules: the top cell of {argv[1]} is empty", file=sys.stderr)
        return 1
    figures = measure(layout)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
