import argparse
import math
import sys

import klayout.db as db

from . import gds

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)

# Every point of the ring lies within this distance of a contact, so the kit's 0.36 um contact pitch passes
# with room while a side left without contacts fails.
REACH = 0.5

# Reach is measured on a 0.01 nm grid with a polygon drawn round the circle, so that a ring which just meets
# the reach passes and one that misses it by a nanometre fails.
SCALE = 100
SIDES = 256

BRIDGE = 1.0

PASS, FAIL, UNREADABLE = gds.PASS, gds.FAIL, gds.UNREADABLE


def place(box, dbu):
    centre = box.center()
    return f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um"


def longest(pieces):
    return max((polygon.bbox() for polygon in pieces.each()), key=lambda box: max(box.width(), box.height()))


def where(box, pieces, dbu):
    others = f" and at {pieces.count() - 1} other places" if pieces.count() > 1 else ""
    return f"at {place(box, dbu)}{others}"


def enclosing(ptap, areas):
    """Each polygon of ptap with a hole, with the areas of the hole that holds the most."""
    rings = []
    for polygon in ptap.each():
        best = db.Region()
        for hole in range(polygon.holes()):
            inside = areas.inside(db.Region(db.Polygon(list(polygon.each_point_hole(hole)))))
            if inside.count() > best.count():
                best = inside
        if polygon.holes():
            rings.append((polygon, best))
    return sorted(rings, key=lambda ring: -ring[1].count())


def gap(ptap, activ, areas, dbu):
    """The place of the gap in a ptap ring that would hold every area if gaps up to twice BRIDGE were closed."""
    bridge = round(BRIDGE / dbu)
    closed = ptap.sized(bridge).sized(-bridge)
    for polygon, inside in enclosing(closed, areas):
        if inside.count() == areas.count():
            bridges = (db.Region(polygon) - ptap).merged()
            if not bridges.is_empty():
                piece = next(bridges.each())
                layer = "pSD" if (db.Region(piece) - activ).is_empty() else "Activ"
                return f"has a gap in {layer} at {place(piece.bbox(), dbu)}"
    return None


def uncontacted(ring, contacts, dbu):
    radius = REACH / dbu * SCALE / math.cos(math.pi / SIDES) + 2
    outward = [(radius * math.cos(2 * math.pi * step / SIDES), radius * math.sin(2 * math.pi * step / SIDES))
               for step in range(SIDES)]
    circle = db.Polygon([db.Point(int(math.copysign(math.ceil(abs(x)), x)), int(math.copysign(math.ceil(abs(y)), y)))
                         for x, y in outward])
    scale = db.ICplxTrans(SCALE)
    covered = contacts.transformed(scale).minkowski_sum(circle)
    return (ring.transformed(scale) - covered).merged(), dbu / SCALE


def judge(layout, cell):
    dbu = layout.dbu
    activ, psd = gds.region(layout, cell, ACTIV), gds.region(layout, cell, PSD)
    gatpoly, metal1 = gds.region(layout, cell, GATPOLY), gds.region(layout, cell, METAL1)
    cont = gds.region(layout, cell, CONT)

    # transistor areas
    areas = (activ - psd).overlapping(gatpoly)
    if areas.count() < 2:
        return FAIL, (f"guard ring not checked, it needs the n-type transistor areas of M1 and M2 (Activ outside "
                      f"pSD crossed by GatPoly) and the cell has {areas.count()}")

    # the ring
    ptap = (activ & psd).merged()
    rings = enclosing(ptap, areas)
    if not rings or rings[0][1].count() < areas.count():
        opening = gap(ptap, activ, areas, dbu)
        if opening:
            return FAIL, f"guard ring {opening}"
        if not rings:
            return FAIL, "guard ring not found, no ptap (Activ in pSD) closes round the transistor areas"
        outside = areas - rings[0][1]
        separate = f" ({len(rings)} separate rings)" if len(rings) > 1 else ""
        return FAIL, (f"guard ring leaves {outside.count()} of {areas.count()} transistor areas outside{separate}, "
                      f"the first at {place(next(outside.each()).bbox(), dbu)}")
    ring = db.Region(rings[0][0])
    problems = []

    # metal1 over the ring
    open_metal = (ring - metal1).merged()
    if not open_metal.is_empty():
        box = longest(open_metal)
        problems.append(f"Metal1 open over {box.width() * dbu:.3f} by {box.height() * dbu:.3f} um "
                        f"{where(box, open_metal, dbu)}")

    # contact reach
    contacts = cont.inside(ring).inside(metal1)
    missing, unit = uncontacted(ring, contacts, dbu)
    if not missing.is_empty():
        box = longest(missing)
        problems.append(f"contacts missing over {max(box.width(), box.height()) * unit:.3f} um "
                        f"{where(box, missing, unit)}")

    if problems:
        return FAIL, "guard ring " + ", ".join(problems)
    return PASS, f"closed ptap ring round {areas.count()} transistor areas, {contacts.count()} contacts"


def check(path, name):
    try:
        layout, cell = gds.read(path, name)
    except gds.Unreadable as error:
        return UNREADABLE, f"{error}, guard ring not checked"
    verdict, text = judge(layout, cell)
    return verdict, f"{name} in {path}: {text}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Checks that one closed, contacted ptap ring encloses every "
                                                 "n-type transistor of a cell.")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--cell", default="input_pair")
    arguments = parser.parse_args(argv)
    worst = PASS
    for path in arguments.gds:
        verdict, text = check(path, arguments.cell)
        print(text, file=sys.stderr if verdict == UNREADABLE else sys.stdout, flush=True)
        worst = max(worst, verdict)
    return worst


if __name__ == "__main__":
    sys.exit(main())
