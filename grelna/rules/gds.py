import os
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

PASS, FAIL, UNREADABLE = 0, 1, 2

GDS_HEADER = b"\x00\x06\x00\x02"

# The rules count distances on grids up to 100 times finer than the database unit in 32-bit coordinates, so a
# unit finer than 0.01 nm is refused with one coarser than 1 um, and a zeroed or negative UNITS record as well.
DBU_MIN_UM = 1e-5
DBU_MAX_UM = 1.0


class Unreadable(Exception):
    pass


def kit_layers_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise Unreadable("PDK_ROOT is not set, so the kit's layer map can't be found")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def layers(path=None):
    """Layer names such as Activ.drawing against their GDS layer and datatype, from a KLayout layer properties file."""
    path = kit_layers_path() if path is None else Path(path)
    try:
        tree = ElementTree.parse(path)
    except FileNotFoundError:
        raise Unreadable(f"{path}: no such layer map") from None
    except (ElementTree.ParseError, OSError) as error:
        raise Unreadable(f"{path}: not a readable layer map ({error})") from None
    found = {}
    for entry in tree.getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name or not source:
            continue
        try:
            layer, datatype = (int(part) for part in source.split("@")[0].strip().split("/"))
        except ValueError:
            raise Unreadable(f"{path}: layer {name} has the source {source!r}, which is not LAYER/DATATYPE") from None
        found[name.strip()] = (layer, datatype)
    if not found:
        raise Unreadable(f"{path}: no layer with a name and a source")
    return found


def pick(table, names, path=None):
    missing = [name for name in names if name not in table]
    if missing:
        where = path if path is not None else "the layer map"
        raise Unreadable(f"{where} has no layer {', '.join(missing)}")
    return {name: table[name] for name in names}


def read(path, name=None):
    """The layout of a GDS file and one of its cells: the named one, or the only top cell."""
    path = Path(path)
    if not path.is_file():
        raise Unreadable(f"{path}: no such file")
    with path.open("rb") as stream:
        header = stream.read(4)

    # read only a file that opens with the GDS HEADER record, since klayout reads other layout formats as well
    if header != GDS_HEADER:
        raise Unreadable(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unreadable(f"{path}: not a readable GDS file ({str(error).split(', in file')[0]})") from None
    if not DBU_MIN_UM <= layout.dbu <= DBU_MAX_UM:
        raise Unreadable(f"{path}: the UNITS record gives a database unit of {layout.dbu:g} um, outside "
                         f"{DBU_MIN_UM:g} to {DBU_MAX_UM:g} um")
    if name is None:
        tops = [cell.name for cell in layout.top_cells()]
        if len(tops) != 1:
            raise Unreadable(f"{path}: {len(tops)} top cells ({', '.join(tops) or 'none'}), name one with --cell")
        name = tops[0]
    cell = layout.cell(name)
    if cell is None:
        raise Unreadable(f"{path}: no cell {name}")
    return layout, cell


def region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def report(values):
    for name, value in values.items():
        print(f"{name} = {value}", flush=True)
