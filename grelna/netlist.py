from pathlib import Path

import jinja2

CELLS = ("input_pair",)

templates = jinja2.Environment(loader=jinja2.PackageLoader("grelna", "templates"), undefined=jinja2.StrictUndefined,
                               keep_trailing_newline=True, trim_blocks=True)


def render(cell, design):
    if cell not in CELLS:
        raise ValueError(f"no template for the cell {cell!r}; the cells are {', '.join(CELLS)}")
    return templates.get_template(f"{cell}.spice.j2").render(design=design, m1=design.m1, m2=design.m2)


def write_cells(design, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in CELLS:
        path = folder / f"{cell}.spice"
        partial = path.with_name(path.name + ".part")
        partial.write_text(render(cell, design))
        partial.replace(path)
        written.append(path)
    return written
