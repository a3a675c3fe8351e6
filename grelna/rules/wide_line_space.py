import argparse
import sys
from pathlib import Path
from typing import NamedTuple

import klayout.db as db

from . import gds

PASS, FAIL, UNREADABLE = gds.PASS, gds.FAIL, gds.UNREADABLE


class Unmeasured(Exception):
    pass


class Rule(NamedTuple):
    name: str
    width: float
    run: float
    space: float


class Place(NamedTuple):
    rule: Rule
    space: int
    pair: db.EdgePair


def metal_rules(number):
    return [Rule(f"M{number}.e", 0.39, 1.0, 0.24), Rule(f"M{number}.f", 10.0, 10.0, 0.6)]


METALS = {
    "metal1": ("Metal1.drawing", [Rule("M1.e", 0.3, 1.0, 0.22), Rule("M1.f", 10.0, 10.0, 0.6)]),
    **{f"metal{number}": (f"Metal{number}.drawing", metal_rules(number)) for number in range(2, 6)},
    "topmetal2": ("TopMetal2.drawing", [Rule("TM2.bR", 5.0, 50.0, 5.0)]),
}
IND = "IND.drawing"

# Spaces are measured up to twice the metal's greatest limit, so that a layout which holds the rule
# still shows its closest approach beside a wide line.
REACH = 2

# The middle of a run or a space often falls on half a database unit, so places carry one digit more.
PLACE_DIGITS = 4


def um(value, dbu, digits=3):
    return f"{value * dbu:.{digits}f}"


def wide_part(region, rule, dbu):
    """The parts of region wider than the rule's width, opened as the kit's deck does with sized(-w/2).sized(w/2)."""
    half = round(rule.width / 2 / dbu)
    return region.sized(-half).sized(half)


def projection(a, b):
    """The part of a, as fractions of its length, that b projects onto, clipped to a."""
    length = a.sq_length()
    return sorted(min(1.0, max(0.0, (point - a.p1).sprod(a.d()) / length)) for point in (b.p1, b.p2))


def point_on(edge, fraction):
    return db.DPoint(edge.p1.x + edge.dx() * fraction, edge.p1.y + edge.dy() * fraction)


def boundary(region):
    return [edge for polygon in region.each() for edge in polygon.each_edge()]


def whole_edge(part, edges):
    """The edge of edges that holds part, which the check reports cut down to the stretch within its distance."""
    middle = point_on(part, 0.5)
    best = None
    for edge in edges:
        if edge.dx() * part.dy() != edge.dy() * part.dx() or edge.d().sprod(part.d()) <= 0:
            continue

        # near parts of edges at 45 degrees end on rounded points, so they may lie a unit off the edge
        offset = abs(edge.dx() * (middle.y - edge.p1.y) - edge.dy() * (middle.x - edge.p1.x)) / edge.length()
        along = (middle.x - edge.p1.x) * edge.dx() + (middle.y - edge.p1.y) * edge.dy()
        if offset <= 1 and -edge.length() <= along <= edge.sq_length() + edge.length():
            if best is None or offset < best[0]:
                best = (offset, edge)
    if best is None:
        raise Unmeasured(f"no edge of the layout holds the measured edge {part}")
    return best[1]


def width_at(point, edge, wide):
    """The width of the wide region from a point of its edge, straight across into the material."""
    normal = db.DVector(edge.dy(), -edge.dx()) * (1 / edge.length())
    box = wide.bbox()
    length = box.width() + box.height()
    start = db.Point(round(point.x), round(point.y))
    end = db.Point(round(point.x + normal.x * length), round(point.y + normal.y * length))
    inside = db.Edges([db.Edge(start, end)]) & wide
    pieces = [piece for piece in inside.each() if piece.p1.distance(start) <= 1]
    if not pieces:
        raise Unmeasured(f"no width found across the wide edge {edge} at {start}")
    return max(piece.length() for piece in pieces)


def closest(metal, wide_regions, rules, reach, dbu):
    """Every place beside a wide line within reach, and the worst of them."""
    places = []
    for rule, wide in zip(rules, wide_regions):
        if wide.is_empty():
            continue

        # A run of exactly the rule's run passes, so the least run checked is one unit longer.
        run = round(rule.run / dbu) + 1

        # Shielding is off because with it on, as in the kit's deck, two wide lines that face each other are
        # not measured at all.
        pairs = metal.separation_check(wide, reach, min_projection=run, shielded=False)

        # a gap between two wide lines is found once from each side, and counts once
        seen = set()
        for pair in pairs.each():
            sides = frozenset((str(pair.first), str(pair.second)))
            if sides not in seen:
                seen.add(sides)
                places.append(Place(rule, pair.distance(), pair))

    def key(place):
        centre = place.pair.bbox().center()
        first, second = place.pair.first, place.pair.second
        return (place.space - round(place.rule.space / dbu), place.space, centre.y, centre.x,
                first.p1.x, first.p1.y, first.p2.x, first.p2.y, second.p1.x, second.p1.y, second.p2.x, second.p2.y)

    return places, min(places, key=key, default=None)


def describe(place, metal, wide, dbu):
    """Space, width, run and the middle of the run of one place, from the whole edges on each side."""
    a = whole_edge(place.pair.first, boundary(metal))
    b = whole_edge(place.pair.second, boundary(wide))
    on_a, on_b = projection(a, b), projection(b, a)
    run = max((on_a[1] - on_a[0]) * a.length(), (on_b[1] - on_b[0]) * b.length())
    middle_a, middle_b = point_on(a, sum(on_a) / 2), point_on(b, sum(on_b) / 2)
    return {
        "rule": place.rule.name,
        "space_um": um(place.space, dbu),
        "limit_um": f"{place.rule.space:.3f}",
        "width_um": um(width_at(middle_b, b, wide), dbu),
        "run_um": um(run, dbu),
        "x_um": um((middle_a.x + middle_b.x) / 2, dbu, PLACE_DIGITS),
        "y_um": um((middle_a.y + middle_b.y) / 2, dbu, PLACE_DIGITS),
    }


def judge(layout, cell, table):
    dbu = layout.dbu
    ind = gds.region(layout, cell, table[IND])
    values, failing, any_metal, any_wide = {}, [], False, False
    for name, (layer, rules) in METALS.items():
        metal = gds.region(layout, cell, table[layer])
        any_metal = any_metal or not metal.is_empty()

        # TopMetal2 under IND is left out of the wide lines, as section 6.12 of the rules and the kit's deck
        # (topmetal2_drw.not(ind_drw)) exempt the inductor from TM2.bR, while it still counts as a neighbour.
        source = metal - ind if name == "topmetal2" else metal
        wide_regions = [wide_part(source, rule, dbu) for rule in rules]
        values[f"{name}_wide_lines"] = wide_regions[0].count()
        if name == "topmetal2":
            values[f"{name}_wide_lines_in_ind"] = wide_part(metal & ind, rules[0], dbu).count()
        if wide_regions[0].is_empty():
            continue
        any_wide = True

        reach = round(REACH * max(rule.space for rule in rules) / dbu)
        places, worst = closest(metal, wide_regions, rules, reach, dbu)
        violations = sum(place.space < round(place.rule.space / dbu) for place in places)
        values[f"{name}_violations"] = violations
        if violations:
            failing.append(name)
        if worst is None:
            values[f"{name}_worst_space_um"] = f"none within {um(reach, dbu)} um"
            continue
        wide = wide_regions[rules.index(worst.rule)]
        for field, value in describe(worst, metal, wide, dbu).items():
            values[f"{name}_worst_{field}"] = value

    if not any_metal:
        return PASS, values | {"verdict": "pass", "note": "nothing to measure as the cell holds no metal"}
    if not any_wide:
        exempt = " but TopMetal2 under IND" if values["topmetal2_wide_lines_in_ind"] else ""
        return PASS, values | {"verdict": "pass", "note": f"nothing to measure as no metal holds a wide line{exempt}"}
    if failing:
        return FAIL, values | {"verdict": "fail", "failing": ", ".join(failing)}
    return PASS, values | {"verdict": "pass"}


def check(path, name, layers_path):
    try:
        layout, cell = gds.read(path, name)
        map_path = gds.kit_layers_path() if layers_path is None else Path(layers_path)
        table = gds.pick(gds.layers(map_path), [layer for layer, _ in METALS.values()] + [IND], map_path)
    except gds.Unreadable as error:
        print(f"{error}, wide line space not checked", file=sys.stderr, flush=True)
        return UNREADABLE
    try:
        verdict, values = judge(layout, cell, table)
    except Unmeasured as error:
        print(f"{path}: {error}, wide line space not checked", file=sys.stderr, flush=True)
        return UNREADABLE
    gds.report({"gds": path, "cell": cell.name, **values})
    return verdict


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measures the space beside wide metal lines against the kit's "
                                                 "rules M1.e, M1.f, Mn.e, Mn.f and TM2.bR.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="the cell to measure, by default the only top cell")
    parser.add_argument("--layers", help="the KLayout layer properties file, by default the kit's sg13g2.lyp")
    arguments = parser.parse_args(argv)
    return check(arguments.gds, arguments.cell, arguments.layers)


if __name__ == "__main__":
    sys.exit(main())
