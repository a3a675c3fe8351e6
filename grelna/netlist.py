from pathlib import Path

import jinja2

from .design import SPIRALS, DesignError

CELLS = ("input_pair", *(f"spiral_{name}" for name in SPIRALS))

templates = jinja2.Environment(loader=jinja2.PackageLoader("grelna", "templates"), undefined=jinja2.StrictUndefined,
                               keep_trailing_newline=True, trim_blocks=True)


def render(cell, design):
    if cell not in CELLS:
        raise ValueError(f"no template for the cell {cell!r}; the cells are {', '.join(CELLS)}")
    if cell.startswith("spiral_"):
        name = cell.removeprefix("spiral_")
        if design.spirals is None:
            raise DesignError(f"{design.path} has no [spirals] table, which the cell {cell} needs")
        return templates.get_template("spiral.spice.j2").render(design=design, cell=cell, name=name,
                                                                size=design.spirals[name])
    return templates.get_template(f"{cell}.spice.j2").render(design=design, m1=design.m1, m2=design.m2)


def write_cells(design, folder):
    # Render every cell before writing any, so that a bad design file keeps all earlier netlists.
    texts = {cell: render(cell, design) for cell in CELLS}
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell, text in texts.items():
        path = folder / f"{cell}.spice"
        partial = path.with_name(path.name + ".part")
        partial.write_text(text)
        partial.replace(path)
        written.append(path)
    return written
