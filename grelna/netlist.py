import math
from pathlib import Path

import jinja2

from . import coupling, files, pad
from .design import SPIRALS, DesignError

CELLS = ("input_pair", *(f"spiral_{name}" for name in SPIRALS), "second_stage", "bias", "rf_pad", "lna")
BENCHES = ("sp", "noise", "dc", "ip3", "startup")

# cap_cmim of SG13G2: 1.5 fF/um2 of area and 0.04 fF/um of edge (the kit's cmim_core model), drawn square
CMIM_AREA_FF = 1.5
CMIM_EDGE_FF = 0.04
CMIM_GRID_UM = 0.005

# The kit's cap_cmim PCell draws at most 8 pF (cmim_maxC), so a larger capacitor is drawn as equal instances.
CMIM_MAX_FF = 8000.0

# the frequency step of the benches, on which the band edges and f0 must fall
BAND_STEP_GHZ = 0.01

# The two tones of the ip3 bench sit this far apart about f0, so that both tones and both third-order products
# fall on a 5 MHz grid and one 200 ns window holds whole periods of all four.
TONE_SPACING_GHZ = 0.01

templates = jinja2.Environment(loader=jinja2.PackageLoader("grelna", "templates"), undefined=jinja2.StrictUndefined,
                               keep_trailing_newline=True, trim_blocks=True)


def cmim_side(capacitance_ff):
    """The side of a square cap_cmim of the given capacitance, on the kit's 5 nm grid."""
    side = (-4 * CMIM_EDGE_FF + math.sqrt(16 * CMIM_EDGE_FF ** 2 + 4 * CMIM_AREA_FF * capacitance_ff)) / (2 * CMIM_AREA_FF)
    return round(side / CMIM_GRID_UM) * CMIM_GRID_UM


def cmim_capacitance(side_um):
    return CMIM_AREA_FF * side_um ** 2 + CMIM_EDGE_FF * 4 * side_um


def _need(design, cell, *sections):
    for section in sections:
        if getattr(design, section) is None:
            raise DesignError(f"{design.path} has no [{section}] table, which the cell {cell} needs")


def cmim_parts(capacitance_ff):
    """The count of equal square instances that draw the capacitance within the PCell's largest value, and their
    side."""
    count = max(1, math.ceil(capacitance_ff / CMIM_MAX_FF))
    side = cmim_side(capacitance_ff / count)
    if cmim_capacitance(side) > CMIM_MAX_FF:
        side -= CMIM_GRID_UM
    return count, side


def sides(design):
    """The count and side of the cap_cmim instances of every capacitor of the block, by the name the templates give
    it."""
    wanted = {"cin": design.input.cin_ff, "cex": design.input.cex_ff, "cc": design.capacitors["cc_ff"],
              "cx": design.capacitors["cx_ff"], "cb": design.capacitors["cb_ff"], "c1": design.output.c1_ff,
              "c2": design.output.c2_ff}
    return {name: cmim_parts(value) for name, value in wanted.items()}


# the design tables each cell needs beside the devices of [m1] and [m2], and the cells that hold a cap_cmim
NEEDS = {"input_pair": (), "second_stage": ("m3", "resistors", "input", "capacitors", "output"),
         "bias": ("bias", "resistors", "input", "capacitors", "output"), "rf_pad": ("input", "capacitors", "output"),
         "lna": ()}
SIDED = ("second_stage", "bias", "rf_pad")


def render(cell, design):
    if cell not in CELLS:
        raise ValueError(f"no template for the cell {cell!r}; the cells are {', '.join(CELLS)}")
    if cell.startswith("spiral_"):
        name = cell.removeprefix("spiral_")
        if design.spirals is None:
            raise DesignError(f"{design.path} has no [spirals] table, which the cell {cell} needs")
        return templates.get_template("spiral.spice.j2").render(design=design, cell=cell, name=name,
                                                                size=design.spirals[name])
    _need(design, cell, *NEEDS[cell])
    return templates.get_template(f"{cell}.spice.j2").render(design=design, m1=design.m1, m2=design.m2,
                                                             sides=sides(design) if cell in SIDED else {})


def _write(*groups):
    """Writes each group of texts, folder and suffix, once every folder and file of them is known to be writable, so
    that a refusal makes no folder and keeps all earlier netlists."""
    folders = [folder for _, folder, _ in groups]
    targets = {Path(folder) / f"{name}{suffix}": text
               for texts, folder, suffix in groups for name, text in texts.items()}
    for folder in folders:
        files.check_folder(folder, DesignError, "no netlist")

    # a folder still to be made holds nothing in the way
    for path in targets:
        if path.parent.is_dir():
            files.check_target(path, DesignError, "the netlist")

    for folder in folders:
        files.make_folder(folder, DesignError, "no netlist")
    return [files.replace_file(path, text, DesignError, "the netlist") for path, text in targets.items()]


def write_cells(design, folder):
    # Render every cell before writing any, so that a bad design file keeps all earlier netlists.
    return _write(({cell: render(cell, design) for cell in CELLS}, folder, ".spice"))


def bench_templates(folder):
    """The bench templates of the folder, which may include the package's templates, such as the couplings."""
    loader = jinja2.ChoiceLoader([jinja2.FileSystemLoader(str(folder)), jinja2.PackageLoader("grelna", "templates")])
    return jinja2.Environment(loader=loader, undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                              trim_blocks=True)


def render_bench(bench, design, folder, library=None):
    if bench not in BENCHES:
        raise ValueError(f"no bench {bench!r}; the benches are {', '.join(BENCHES)}")
    _need(design, bench, "input")
    estimate = pad.estimate(design.input.cp_ff * 1e-15, design.vdd, library)
    try:
        template = bench_templates(folder).get_template(f"{bench}.sp")
    except jinja2.TemplateNotFound:
        raise DesignError(f"no bench template {Path(folder) / (bench + '.sp')}") from None
    low, high = design.input.band_ghz
    f0 = design.input.f0_ghz
    points = round((high - low) / BAND_STEP_GHZ) + 1
    centre = round((f0 - low) / BAND_STEP_GHZ)
    if abs(low + (points - 1) * BAND_STEP_GHZ - high) > 1e-9 or abs(low + centre * BAND_STEP_GHZ - f0) > 1e-9:
        raise DesignError(f"{design.path}: the band {low:g} to {high:g} GHz and f0 = {design.input.f0_ghz:g} GHz "
                          f"do not fall on the benches' {BAND_STEP_GHZ * 1e3:g} MHz steps")
    tones = tuple(f"{round(f0 + side * TONE_SPACING_GHZ / 2, 6):g}" for side in (-1, 1))
    if design.floorplan is None:
        raise DesignError(f"{design.path} has no [floorplan] table, whose couplings the bench {bench} needs")
    return template.render(design=design, pad_ff=estimate * 1e15, budget_ff=design.input.cp_ff,
                           diodes_ff=design.input.cp_ff - estimate * 1e15, band=design.input.band_ghz, points=points,
                           centre=centre, tones=tones, couplings=coupling.couplings(design))


def write_benches(design, folder, templates_folder="benches", library=None):
    benches = {bench: render_bench(bench, design, templates_folder, library) for bench in BENCHES}
    return _write((benches, folder, ".sp"))


def write_all(design, cells_folder, benches_folder, templates_folder="benches", library=None):
    """Every cell and bench, all rendered before any is written, so that a bad design keeps what was there."""
    cells = {cell: render(cell, design) for cell in CELLS}
    benches = {bench: render_bench(bench, design, templates_folder, library) for bench in BENCHES}
    return _write((cells, cells_folder, ".spice"), (benches, benches_folder, ".sp"))
