import importlib.machinery
import importlib.util
import math
import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db

GRID = 0.005

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "IND.pin": (27, 2),
    "PWell.block": (46, 21),
    "TopMetal1": (126, 0),
    "TopMetal1.text": (126, 25),
    "TopMetal2": (134, 0),
    "TopMetal2.text": (134, 25),
}

CONTACT = 0.16
CONTACT_SPACE = 0.2
CONTACT_ENCLOSURE = 0.07
CONTACT_TO_GATE = 0.11
VIA1 = 0.19
VIA1_SPACE = 0.22
VIA1_ENCLOSURE = 0.05
ACTIV_SPACE = 0.21
METAL1_SPACE = 0.18
PSD_SPACE = 0.31


class LayoutError(Exception):
    pass


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def kit_package(name, folder):
    if name in sys.modules:
        return sys.modules[name]
    spec = importlib.machinery.PathFinder.find_spec(name, [str(folder)])
    if spec is None:
        raise LayoutError(f"no package {name} of the kit under {folder}")
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    try:
        spec.loader.exec_module(module)
    except BaseException:
        del sys.modules[name]
        raise
    return module


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set, so the kit's PCells can't be found")
    klayout_tech = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout"
    if not (klayout_tech / "python" / "sg13g2_pycell_lib").is_dir():
        raise LayoutError(f"no ihp-sg13g2 PCell library under {klayout_tech}")
    # The kit's package imports cni and pypreprocessor by their top-level names, so each of the three is loaded
    # from its folder by its spec and entered under that name before the kit's package runs.
    for name, folder in (("cni", klayout_tech / "python" / "pycell4klayout-api" / "source" / "python"),
                         ("pypreprocessor", klayout_tech / "python")):
        kit_package(name, folder)

    # Import the kit's package with a temp folder of its own. It writes each preprocessed PCell
    # module under a fixed name in the temp folder and deletes it after, so two imports at once
    # remove each other's files.
    earlier = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="grelna-pycell-") as folder:
        tempfile.tempdir = folder
        try:
            kit_package("sg13g2_pycell_lib", klayout_tech / "python")
        finally:
            tempfile.tempdir = earlier

    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise LayoutError("the kit's PCell library SG13_dev did not register")
    return library


def new_layout(top_name):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout, layout.create_cell(top_name)


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def rect(cell, name, left, bottom, right, top):
    box = db.DBox(snap(left), snap(bottom), snap(right), snap(top))
    if box.width() <= 0 or box.height() <= 0:
        raise LayoutError(f"empty {name} box {left}, {bottom}, {right}, {top} in {cell.name}")
    cell.shapes(layer(cell.layout(), name)).insert(box)
    return box


def label(cell, name, text, x, y):
    cell.shapes(layer(cell.layout(), name)).insert(db.DText(text, snap(x), snap(y)))


def place_pcell(cell, library, pcell, parameters, x, y):
    variant = cell.layout().create_cell(pcell, library.name(), parameters)
    if variant is None:
        raise LayoutError(f"the kit has no PCell {pcell}")
    cell.insert(db.DCellInstArray(variant.cell_index(), db.DTrans(snap(x), snap(y))))
    return variant


def shapes_of(cell, name):
    region = db.Region(cell.begin_shapes_rec(layer(cell.layout(), name)))
    return sorted((polygon.bbox().to_dtype(cell.layout().dbu) for polygon in region.merged().each()),
                  key=lambda box: (box.left, box.bottom))


def fit(length, size, space, enclosure):
    """Number of cuts of one size in a row of the given length, and the offset that centres them."""
    count = max(0, int((length - 2 * enclosure + space) / (size + space) + 1e-6))
    used = count * size + (count - 1) * space if count else 0
    return count, (length - used) / 2


def cut_row(cell, name, size, space, enclosure, left, bottom, right, top):
    """Fills a box with a grid of square cuts at the given spacing, each at least enclosure from the box edge."""
    columns, x_offset = fit(right - left, size, space, enclosure)
    rows, y_offset = fit(top - bottom, size, space, enclosure)
    if not columns or not rows:
        raise LayoutError(f"no {name} fits in {left:.3f}, {bottom:.3f}, {right:.3f}, {top:.3f} in {cell.name}")
    for column in range(columns):
        for row in range(rows):
            x = snap(left + x_offset + column * (size + space))
            y = snap(bottom + y_offset + row * (size + space))
            rect(cell, name, x, y, x + size, y + size)
    return columns * rows


def via1_stack(cell, left, bottom, right, top):
    """Metal1 and Metal2 over the box, joined by as many Via1 cuts as fit."""
    rect(cell, "Metal1", left, bottom, right, top)
    rect(cell, "Metal2", left, bottom, right, top)
    return cut_row(cell, "Via1", VIA1, VIA1_SPACE, VIA1_ENCLOSURE, left, bottom, right, top)


def poly_contacts(cell, left, bottom, right, top):
    """GatPoly pad with contacts and Metal1 over it."""
    rect(cell, "GatPoly", left, bottom, right, top)
    rect(cell, "Metal1", left, bottom, right, top)
    return cut_row(cell, "Cont", CONTACT, CONTACT_SPACE, CONTACT_ENCLOSURE, left, bottom, right, top)


def ring_opening(implant):
    """Width of a cut through a ptap ring. The implant grows into the cut from both ends, so pSD.b sets it."""
    width = max(ACTIV_SPACE, METAL1_SPACE, PSD_SPACE + 2 * implant)
    return math.ceil(width / (2 * GRID) - 1e-6) * 2 * GRID


def guard_ring(cell, left, bottom, right, top, width, implant=0.1, opening=None):
    """A ptap ring whose inner edge is the given box: Activ, pSD, a contact row and Metal1 all the way round.

    With opening, the top row is cut at x = opening, so that the ring carries no loop current.
    """
    dbu = cell.layout().dbu
    outer = db.DBox(left - width, bottom - width, right + width, top + width)
    ring = db.Region(outer.to_itype(dbu)) - db.Region(db.DBox(left, bottom, right, top).to_itype(dbu))

    # bottom and top rows run over the corners, the sides fill in between
    rows = [(outer.left, outer.bottom, outer.right, bottom)]
    if opening is None:
        rows.append((outer.left, top, outer.right, outer.top))
    else:
        half = ring_opening(implant) / 2
        cut = db.DBox(snap(opening - half), top, snap(opening + half), outer.top)
        ring -= db.Region(cut.to_itype(dbu))
        rows += [(outer.left, top, cut.left, outer.top), (cut.right, top, outer.right, outer.top)]
    inset = CONTACT_SPACE - CONTACT_ENCLOSURE
    rows += [(outer.left, bottom + inset, left, top - inset), (right, bottom + inset, outer.right, top - inset)]

    cell.shapes(layer(cell.layout(), "Activ")).insert(ring)
    cell.shapes(layer(cell.layout(), "Metal1")).insert(ring)
    cell.shapes(layer(cell.layout(), "pSD")).insert(ring.sized(round(implant / dbu)))
    for x1, y1, x2, y2 in rows:
        cut_row(cell, "Cont", CONTACT, CONTACT_SPACE, CONTACT_ENCLOSURE, x1, y1, x2, y2)
    return outer


def write(layout, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.stem + ".part.gds")
    layout.write(str(partial))
    partial.replace(path)
