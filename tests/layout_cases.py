import tomllib

import klayout.db as db

# a nested case puts its cell this far into a parent, so that the rules must flatten it
NESTING = db.Vector(20000, 10000)


def load(folder, name):
    return tomllib.loads((folder / f"{name}.toml").read_text())


def write(layout, cell, case, path):
    """Writes the case's cell, inside a parent cell where the case names one."""
    if "parent" in case:
        parent = layout.create_cell(case["parent"])
        parent.insert(db.CellInstArray(cell.cell_index(), db.Trans(NESTING)))
    layout.write(str(path))
    return path
