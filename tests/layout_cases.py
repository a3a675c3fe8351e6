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


def gds_real(value):
    """An eight-byte GDS real: sign, excess-64 exponent of 16, and a 56-bit mantissa."""
    if value == 0:
        return bytes(8)
    sign, value, exponent = (0x80 if value < 0 else 0), abs(value), 64
    while value >= 1:
        value, exponent = value / 16, exponent + 1
    while value < 1 / 16:
        value, exponent = value * 16, exponent - 1
    return bytes([sign | exponent]) + round(value * 2 ** 56).to_bytes(7, "big")


def with_units(path, out, user, meters):
    """A copy of a GDS file whose UNITS record holds the given unit in user units and in metres."""
    data = path.read_bytes()
    start = data.index(b"\x00\x14\x03\x05") + 4
    out.write_bytes(data[:start] + gds_real(user) + gds_real(meters) + data[start + 16:])
    return out
