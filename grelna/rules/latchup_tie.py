import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

from . import gds

ACTIV, PSD, NWELL, CONT = "Activ.drawing", "pSD.drawing", "NWell.drawing", "Cont.drawing"

LIMIT = 20.0

# Ties are grown on a 0.1 nm grid by a 1024-sided polygon drawn round the circle. Its corners stand at most
# 0.26 nm outside the circle at 20 um, so an N+ point exactly 20 um from a tie passes and one 1 nm past it fails.
# Up to 100 um the worst distance comes out at most 0.7 nm short.
SCALE = 10
SIDES = 1024

# Thirty-two halvings take any distance that fits the 32-bit coordinates of the fine grid down to one step.
HALVINGS = 32

PASS, FAIL, UNREADABLE = gds.PASS, gds.FAIL, gds.UNREADABLE


def circle(radius):
    """A polygon that holds the circle of the given radius in fine grid steps, with its corners rounded to the grid."""
    outer = (radius + 1) / math.cos(math.pi / SIDES)
    return db.Polygon([db.Point(round(outer * math.cos(2 * math.pi * step / SIDES)),
                                round(outer * math.sin(2 * math.pi * step / SIDES)))
                       for step in range(SIDES)])


def uncovered(areas, ties, radius):
    """The parts of the areas farther than the radius from every tie."""

    # Sweep the circle along each edge on its own, since klayout's Minkowski sum of a whole polygon with a
    # circle of this many sides takes seconds.
    pen = circle(radius)
    covered = ties.dup()
    for polygon in ties.each():
        for edge in polygon.each_edge():
            covered.insert(pen.minkowski_sum(edge, False))
    return areas - covered


def worst_place(rest):
    piece = next(rest.merged().each())
    centre = piece.bbox().center()
    return centre if piece.inside(centre) else next(piece.each_point_hull())


def measure(areas, ties, dbu, path):
    """The distance in fine grid steps from the farthest point of the areas to the nearest tie, that point, and
    whether it lies past the limit."""
    box = areas.bbox() + ties.bbox()
    diagonal = math.ceil(math.hypot(box.width(), box.height()) * SCALE)
    reach = max(abs(box.left), abs(box.right), abs(box.bottom), abs(box.top)) * SCALE + circle(diagonal).bbox().right
    if reach >= 2 ** 31:
        raise gds.Unreadable(f"{path}: the cell spans too far to be measured on a grid of {1 / SCALE} database units")
    scale = db.ICplxTrans(SCALE)
    areas, ties = areas.transformed(scale), ties.transformed(scale)

    # the limit first, so that the verdict does not hang on the halvings
    limit = round(LIMIT / dbu * SCALE)
    past = uncovered(areas, ties, limit)
    if past.is_empty():
        least, most, rest = 0, min(limit, diagonal), areas
    else:
        least, most, rest = limit, diagonal, past

    # halvings
    for _ in range(HALVINGS):
        if most - least <= 1:
            break
        middle = (least + most) // 2
        left = uncovered(areas, ties, middle)
        if left.is_empty():
            most = middle
        else:
            least, rest = middle, left
    return most, worst_place(rest), not past.is_empty()


def judge(layout, cell, pairs, path):
    regions = {name: gds.region(layout, cell, pair) for name, pair in pairs.items()}
    activ, psd, nwell, cont = (regions[name] for name in (ACTIV, PSD, NWELL, CONT))
    areas = ((activ - psd) - nwell).merged()
    ties = ((activ & psd) - nwell).merged().overlapping(cont)
    values = {"gds": path, "cell": cell.name, "n_plus_areas": areas.count(), "ties": ties.count(),
              "limit_um": f"{LIMIT:.3f}"}

    if cell.bbox().empty():
        return PASS, values | {"verdict": "pass", "note": "empty cell, nothing to measure"}
    if areas.is_empty():
        return PASS, values | {"verdict": "pass", "note": "no N+ area, nothing to measure"}
    if ties.is_empty():
        return FAIL, values | {"verdict": "fail", "note": "no substrate tie, so no N+ area is within reach of one"}

    distance, point, broken = measure(areas, ties, layout.dbu, path)
    unit = layout.dbu / SCALE
    values |= {"worst_distance_um": f"{distance * unit:.3f}", "worst_x_um": f"{point.x * unit:.3f}",
               "worst_y_um": f"{point.y * unit:.3f}", "verdict": "fail" if broken else "pass"}
    return (FAIL if broken else PASS), values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measures the distance from every part of each N+ area outside "
                                                 "NWell to the nearest contacted substrate tie against rule LU.b.")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--layers", help="KLayout layer properties file, by default the kit's sg13g2.lyp")
    arguments = parser.parse_args(argv)
    try:
        where = Path(arguments.layers) if arguments.layers else gds.kit_layers_path()
        pairs = gds.pick(gds.layers(where), (ACTIV, PSD, NWELL, CONT), where)
        layout, cell = gds.read(arguments.gds, arguments.cell)
        verdict, values = judge(layout, cell, pairs, arguments.gds)
    except gds.Unreadable as error:
        print(f"latchup_tie: {error}, LU.b not checked", file=sys.stderr, flush=True)
        return UNREADABLE
    gds.report(values)
    return verdict


if __name__ == "__main__":
    sys.exit(main())
