import math
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from grelna import cli, netlist, spiral
from grelna.design import SPIRALS, load
from grelna.layout import draw

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "design"
DESIGNS = {"design": ROOT / "design" / "lna.toml", "other": CASES / "spirals_other.toml"}

# PWB.f of the SG13G2 Layout Rules (section 5.2)
BLOCK_TO_TIE = 0.24


def draw_spiral(out, design, cell, environment=None):
    return subprocess.run([sys.executable, "-m", "grelna.layout.spiral", "--design", str(design), "--cell", cell,
                           "--out", str(out)], cwd=ROOT, capture_output=True, text=True, env=environment)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("spirals")
    library = draw.kit_library()
    cells = {}
    for key, design in DESIGNS.items():
        for name in SPIRALS:
            out = folder / f"{key}_{name}.gds"
            done = draw_spiral(out, design, name)
            assert done.returncode == 0, done.stderr
            layout = db.Layout()
            layout.read(str(out))
            cells[key, name] = layout
    assert library.name() == "SG13_dev"
    return cells


def region(cell, number, datatype):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(number, datatype))).merged()


def top_labels(top):
    return {shape.text.string: (top.layout().get_info(index), shape.text.position())
            for index in top.layout().layer_indexes() for shape in top.shapes(index).each() if shape.is_text()}


def lead_texts(variant):
    """x of the PCell's LA and LB texts on IND:text, in dbu."""
    layer = variant.layout().layer(27, 25)
    return {shape.text.string: shape.text.position().x for shape in variant.shapes(layer).each() if shape.is_text()}


def variant_of(layout):
    variants = [cell for cell in layout.each_cell() if cell.is_pcell_variant()]
    assert len(variants) == 1
    return variants[0]


def micron(value):
    return float(value.removesuffix("u"))


@pytest.mark.parametrize("key", DESIGNS)
@pytest.mark.parametrize("name", SPIRALS)
def test_cell_is_drawn_with_its_ports_on_metal(drawn, key, name):
    layout = drawn[key, name]
    top = layout.top_cell()
    assert top.name == f"spiral_{name}"
    labels = top_labels(top)
    assert {"p", "m", "vss"} <= set(labels)

    # p on LA, m on LB, each on its lead's top metal and outside IND, where the kit's deck connects it
    lead = "TopMetal2" if load(DESIGNS[key]).spirals[name].nr_r == 1 else "TopMetal1"
    metal = {"TopMetal1": 126, "TopMetal2": 134}[lead]
    leads = lead_texts(variant_of(layout))
    inductor = region(top, 27, 0)
    for port, side in (("p", "LA"), ("m", "LB")):
        info, point = labels[port]
        assert (info.layer, info.datatype) == (metal, 25)
        assert point.x == leads[side]
        spot = db.Region(db.Box(point, point).enlarged(1, 1))
        assert not region(top, metal, 0).interacting(spot).is_empty()
        assert inductor.interacting(spot).is_empty()

    info, point = labels["vss"]
    assert (info.layer, info.datatype) == (8, 25)
    assert not region(top, 8, 0).interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty()


@pytest.mark.parametrize("key", DESIGNS)
def test_pcell_parameters_follow_the_design(drawn, key):
    sizes = load(DESIGNS[key]).spirals
    for name in SPIRALS:
        size, variant = sizes[name], variant_of(drawn[key, name])
        assert variant.pcell_declaration().name() == "inductor2"
        parameters = variant.pcell_parameters_by_name()
        assert micron(parameters["w"]) == pytest.approx(size.w_um, abs=1e-9)
        assert micron(parameters["s"]) == pytest.approx(size.s_um, abs=1e-9)
        assert micron(parameters["d"]) == pytest.approx(size.d_um, abs=1e-9)
        assert parameters["nr_r"] == size.nr_r

        # the PCell's own label gives w and s to 0.1 um and d to 0.01 um
        texts = [shape.text.string for shape in variant.shapes(variant.layout().layer(63, 0)).each() if shape.is_text()]
        found = dict(re.findall(r"(\w+)=(\S+)", next(text for text in texts if "turns=" in text)))
        assert float(found["width"]) == pytest.approx(size.w_um, abs=0.051)
        assert float(found["space"]) == pytest.approx(size.s_um, abs=0.051)
        assert float(found["diameter"]) == pytest.approx(size.d_um, abs=1e-9)
        assert int(found["turns"]) == size.nr_r


@pytest.mark.parametrize("key", DESIGNS)
@pytest.mark.parametrize("name", SPIRALS)
def test_ring_is_open_once_and_clear_of_the_block(drawn, key, name):
    top = drawn[key, name].top_cell()
    block = region(top, 46, 21)
    assert block.count() == 1

    # one piece without a hole round the block is a ring cut at one place
    for number, datatype in ((1, 0), (14, 0), (8, 0)):
        ring = region(top, number, datatype)
        assert ring.count() == 1, (number, datatype)
        assert next(ring.each()).holes() == 0, (number, datatype)
        assert block.bbox().enlarged(240, 240).inside(ring.bbox())

    activ = region(top, 1, 0)
    assert (activ & block).is_empty()
    assert activ.separation_check(block, round(BLOCK_TO_TIE * 1000)).is_empty()
    assert not activ.separation_check(block, round(BLOCK_TO_TIE * 1000) + 5).is_empty()


def test_ring_opening_follows_the_implant():
    assert draw.ring_opening(0.1) == pytest.approx(0.51)
    assert draw.ring_opening(0.0) == pytest.approx(draw.PSD_SPACE)
    # rounded up to an even count of grid steps, so that both halves lie on the grid
    assert draw.ring_opening(0.102) == pytest.approx(0.52)


def test_opening_keeps_the_spacing_rules_at_their_least():
    layout, top = draw.new_layout("ring")
    draw.guard_ring(top, 0.0, 0.0, 20.0, 10.0, 0.5, opening=10.0)
    for name, space in (("Activ", draw.ACTIV_SPACE), ("Metal1", draw.METAL1_SPACE), ("pSD", draw.PSD_SPACE)):
        shapes = region(top, *draw.LAYERS[name])
        assert shapes.count() == 1
        assert shapes.space_check(round(space * 1000)).is_empty(), name
    # pSD sets the opening, so it sits at pSD.b exactly
    assert not region(top, *draw.LAYERS["pSD"]).space_check(round(draw.PSD_SPACE * 1000) + 5).is_empty()


def test_closed_ring_has_no_opening():
    layout, top = draw.new_layout("ring")
    draw.guard_ring(top, 0.0, 0.0, 20.0, 10.0, 0.5)
    ring = region(top, *draw.LAYERS["Activ"])
    assert ring.count() == 1 and next(ring.each()).holes() == 1


def instance(text):
    lines = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(lines) == 1
    return lines[0]


@pytest.mark.parametrize("key", DESIGNS)
@pytest.mark.parametrize("name", SPIRALS)
def test_netlist_follows_the_design(key, name):
    design = load(DESIGNS[key])
    size = design.spirals[name]
    text = netlist.render(f"spiral_{name}", design)
    assert f".subckt spiral_{name} p m vss" in text
    words = instance(text)
    assert words[1:5] == ["p", "m", "vss", "inductor2"]
    values = dict(word.split("=") for word in words[5:])
    assert set(values) == {"w", "s", "d", "nr_r"}
    assert micron(values["w"]) == pytest.approx(size.w_um, abs=1e-9)
    assert micron(values["s"]) == pytest.approx(size.s_um, abs=1e-9)
    assert micron(values["d"]) == pytest.approx(size.d_um, abs=1e-9)
    assert int(values["nr_r"]) == size.nr_r


def test_netlist_command_writes_the_spirals(tmp_path):
    assert cli.main(["netlist", "--design", str(DESIGNS["design"]), "--out", str(tmp_path)]) == 0
    for name in SPIRALS:
        assert (tmp_path / f"spiral_{name}.spice").read_text() == netlist.render(f"spiral_{name}", load(DESIGNS["design"]))


@pytest.mark.parametrize("design, message", [("garbled.toml", "garbled.toml is not valid TOML"),
                                             ("spirals_missing.toml", "spirals_missing.toml has no [spirals] table")])
def test_bad_design_keeps_every_netlist(tmp_path, capsys, design, message):
    for cell in netlist.CELLS:
        (tmp_path / f"{cell}.spice").write_text("* earlier netlist\n")
    assert cli.main(["netlist", "--design", str(CASES / design), "--out", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err
    for cell in netlist.CELLS:
        assert (tmp_path / f"{cell}.spice").read_text() == "* earlier netlist\n"


@pytest.mark.parametrize("design, cell, message", [
    (CASES / "garbled.toml", "lg", "garbled.toml is not valid TOML"),
    (CASES / "spirals_missing.toml", "lg", "spirals_missing.toml has no [spirals] table"),
    (ROOT / "design" / "lna.toml", "lx", "no spiral cell 'lx'"),
])
def test_bad_input_fails_naming_it_and_keeps_the_earlier_layout(tmp_path, design, cell, message):
    earlier = tmp_path / "spiral.gds"
    earlier.write_bytes(b"earlier")
    done = draw_spiral(earlier, design, cell)
    assert done.returncode == 1
    assert message in done.stderr
    assert earlier.read_bytes() == b"earlier"


def test_missing_kit_fails_naming_it_and_keeps_the_earlier_layout(tmp_path):
    earlier = tmp_path / "spiral.gds"
    earlier.write_bytes(b"earlier")
    done = draw_spiral(earlier, DESIGNS["design"], "lg", dict(os.environ, PDK_ROOT=str(tmp_path / "nokit")))
    assert done.returncode == 1
    assert "no ihp-sg13g2 PCell library under" in done.stderr and "nokit" in done.stderr
    assert earlier.read_bytes() == b"earlier"


@pytest.mark.parametrize("key", DESIGNS)
@pytest.mark.parametrize("name", SPIRALS)
def test_filler_exclusion_lies_where_the_search_bounds_it(drawn, key, name):
    size = load(DESIGNS[key]).spirals[name]
    outer = spiral.geometry(size.w_um, size.s_um, size.d_um, size.nr_r).outer_um
    nofill = region(drawn[key, name].top_cell(), 5, 23).bbox()
    for extent in (nofill.width(), nofill.height()):
        assert extent / 1000 == pytest.approx(outer + 2 * spiral.NOFILL_MARGIN_UM, abs=0.011)
        assert extent / 1000 <= spiral.NOFILL_MAX_UM


@pytest.mark.parametrize("key", DESIGNS)
@pytest.mark.parametrize("name", SPIRALS)
def test_centre_line_runs_on_the_drawn_metal_from_la_to_lb(drawn, key, name):
    layout = drawn[key, name]
    top = layout.top_cell()
    size = load(DESIGNS[key]).spirals[name]
    shape = spiral.geometry(size.w_um, size.s_um, size.d_um, size.nr_r)
    runs = spiral.centre_line(shape)
    metals = {"TopMetal2": region(top, 134, 0), "TopMetal1": region(top, 126, 0)}

    # every point half a micron apart on its own metal
    for run in runs:
        for start, end in zip(run.points, run.points[1:]):
            steps = max(2, int(math.dist(start, end) / 0.5))
            for step in range(steps + 1):
                x = start[0] + (end[0] - start[0]) * step / steps
                y = start[1] + (end[1] - start[1]) * step / steps
                spot = db.Region(db.Box(round(x / layout.dbu), round(y / layout.dbu), round(x / layout.dbu),
                                        round(y / layout.dbu)).enlarged(1, 1))
                assert not (spot & metals[run.metal]).is_empty(), (run.metal, x, y)

    # one path from LA to LB
    for before, after in zip(runs, runs[1:]):
        assert before.points[-1] == pytest.approx(after.points[0], abs=1e-9)
    leads = lead_texts(variant_of(layout))
    assert runs[0].points[0][0] == pytest.approx(leads["LA"] * layout.dbu, abs=1e-6)
    assert runs[-1].points[-1][0] == pytest.approx(leads["LB"] * layout.dbu, abs=1e-6)


@pytest.mark.parametrize("key", DESIGNS)
@pytest.mark.parametrize("name", SPIRALS)
def test_cell_box_is_the_drawn_extent(drawn, key, name):
    size = load(DESIGNS[key]).spirals[name]
    box = drawn[key, name].top_cell().dbbox()
    expected = spiral.cell_box(spiral.geometry(size.w_um, size.s_um, size.d_um, size.nr_r))
    assert (box.left, box.bottom, box.right, box.top) == pytest.approx(expected, abs=1e-6)
