import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

import layout_cases
from grelna.rules import latchup_tie

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "latchup_tie"
RULE = "grelna.rules.latchup_tie"

LAYERS = {"Activ": (1, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0)}
CONTACT = 0.16
IMPLANT = 0.1
CELL = "tile"

CASE_NAMES = ["strip_at_limit", "strip_past_limit", "strip_1nm_past_limit", "two_ties_near_first",
              "two_ties_near_second", "two_areas_far_first", "two_areas_far_second", "nplus_in_nwell", "tie_in_nwell",
              "between_two_ties", "one_end_tie_30um", "uncontacted_tie", "no_tie", "empty_cell", "no_nplus", "nested",
              "corner"]

LAYER_MAP = """<?xml version="1.0" encoding="utf-8"?>
<layer-properties>
{}</layer-properties>
"""


def nm(value):
    return round(value * 1000)


def draw_case(case, path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)
    shapes = {layer: cell.shapes(layout.layer(*pair)) for layer, pair in LAYERS.items()}

    # ties
    for tie in case.get("tie", []):
        box = db.Box(*map(nm, tie["box"]))
        implant = nm(tie.get("implant", IMPLANT))
        shapes["Activ"].insert(box)
        shapes["pSD"].insert(box.enlarged(implant, implant))
        if tie.get("contact", True):
            shapes["Cont"].insert(db.Box(nm(CONTACT), nm(CONTACT)).moved(box.center().x, box.center().y))

    # n+ areas and wells
    for area in case.get("nplus", []):
        shapes["Activ"].insert(db.Box(*map(nm, area["box"])))
    for well in case.get("nwell", []):
        shapes["NWell"].insert(db.Box(*map(nm, well["box"])))

    return layout_cases.write(layout, cell, case, path)


def load(name):
    return layout_cases.load(CASES, name)


def parse(out):
    values = {}
    for line in out.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals and name.isidentifier() and value, line
        values[name] = value
    return values


def run(capsys, *arguments):
    code = latchup_tie.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def write_layer_map(path, names):
    entries = "".join(f"<properties><name>{name}</name><source>{LAYERS[name.split('.')[0]][0]}/0@1</source>"
                      f"</properties>\n" for name in names)
    path.write_text(LAYER_MAP.format(entries))
    return path


@pytest.fixture(scope="module")
def strip(tmp_path_factory):
    return draw_case(load("strip_past_limit"), tmp_path_factory.mktemp("strip") / "strip.gds")


@pytest.mark.parametrize("name", CASE_NAMES)
def test_case(tmp_path, capsys, name):
    case = load(name)
    gds = draw_case(case, tmp_path / f"{name}.gds")
    code, out, err = run(capsys, gds)
    values = parse(out)
    expected = {"gds": str(gds), "cell": CELL, "limit_um": "20.000"} | case["expect"]
    assert {name: values.get(name) for name in expected} == expected
    assert code == {"pass": 0, "fail": 1}[values["verdict"]]
    assert err == ""


def test_corner_distance_is_the_euclidean_one(tmp_path, capsys):
    case = load("corner")
    tie, area = case["tie"][0]["box"], case["nplus"][0]["box"]
    code, out, _ = run(capsys, draw_case(case, tmp_path / "corner.gds"))
    assert code == 0
    assert float(parse(out)["worst_distance_um"]) == pytest.approx(math.hypot(area[2] - tie[2], area[3] - tie[3]),
                                                                    abs=0.0005)


def test_cell_is_found_by_the_name_given(tmp_path, capsys):
    gds = draw_case(load("nested"), tmp_path / "nested.gds")
    code, out, _ = run(capsys, gds, "--cell", CELL)
    values = parse(out)
    assert code == 1 and values["cell"] == CELL
    assert (values["worst_x_um"], values["worst_y_um"]) == ("19.505", "0.500")


def test_kit_layer_map_given_by_name_reads_as_the_default(strip, capsys):
    default = run(capsys, strip)
    named = run(capsys, strip, "--layers", latchup_tie.gds.kit_layers_path())
    assert default == named and default[0] == 1


def test_missing_gds_fails_naming_it(tmp_path, capsys):
    gds = tmp_path / "absent.gds"
    code, out, err = run(capsys, gds)
    assert code == 2 and out == "" and f"{gds}: no such file" in err


def test_missing_cell_fails_naming_it(strip, capsys):
    code, out, err = run(capsys, strip, "--cell", "absent")
    assert code == 2 and out == "" and f"{strip}: no cell absent" in err


def test_two_top_cells_without_a_name_fail(tmp_path, capsys):
    layout = db.Layout()
    layout.read(str(draw_case(load("strip_past_limit"), tmp_path / "one.gds")))
    layout.create_cell("spare")
    gds = tmp_path / "two_tops.gds"
    layout.write(str(gds))
    code, out, err = run(capsys, gds)
    assert code == 2 and out == "" and f"{gds}: 2 top cells" in err


def test_garbled_gds_fails_naming_it(tmp_path, capsys):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(bytes(range(256)) * 4)
    code, out, err = run(capsys, gds)
    assert code == 2 and out == "" and f"{gds}: not a GDS file" in err


def test_cut_short_gds_fails_naming_it(strip, tmp_path, capsys):
    gds = tmp_path / "cut_short.gds"
    gds.write_bytes(strip.read_bytes()[:300])
    code, out, err = run(capsys, gds)
    assert code == 2 and out == "" and f"{gds}: not a readable GDS file" in err


def test_garbled_layer_map_fails_naming_it(strip, tmp_path, capsys):
    layers = tmp_path / "garbled.lyp"
    layers.write_bytes(bytes(range(256)) * 4)
    code, out, err = run(capsys, strip, "--layers", layers)
    assert code == 2 and out == "" and f"{layers}: not a readable layer map" in err


def test_layer_map_without_nwell_fails_naming_it(strip, tmp_path, capsys):
    layers = write_layer_map(tmp_path / "short.lyp", ["Activ.drawing", "Cont.drawing", "pSD.drawing"])
    code, out, err = run(capsys, strip, "--layers", layers)
    assert code == 2 and out == "" and f"{layers} has no layer NWell.drawing" in err


def test_own_layer_map_with_every_layer_is_read(strip, tmp_path, capsys):
    layers = write_layer_map(tmp_path / "full.lyp", ["Activ.drawing", "Cont.drawing", "pSD.drawing", "NWell.drawing"])
    code, out, _ = run(capsys, strip, "--layers", layers)
    assert code == 1 and parse(out)["worst_distance_um"] == "20.005"


def test_missing_layer_map_fails_naming_it(strip, tmp_path, capsys):
    layers = tmp_path / "absent.lyp"
    code, out, err = run(capsys, strip, "--layers", layers)
    assert code == 2 and out == "" and f"{layers}: no such layer map" in err


def test_wrong_kit_fails_naming_its_layer_map(strip, tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    code, out, err = run(capsys, strip)
    assert code == 2 and out == "" and f"{tmp_path / 'nokit'}" in err and "no such layer map" in err


def test_unset_kit_fails(strip, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    code, out, err = run(capsys, strip)
    assert code == 2 and out == "" and "PDK_ROOT is not set" in err


def test_cell_too_wide_for_the_fine_grid_fails(tmp_path, capsys):
    case = {"tie": [{"box": [-1.0, 0.0, -0.5, 1.0]}], "nplus": [{"box": [150000.0, 0.0, 150001.0, 1.0]}]}
    gds = draw_case(case, tmp_path / "wide.gds")
    code, out, err = run(capsys, gds)
    assert code == 2 and out == "" and f"{gds}: the cell spans too far" in err


def test_script_runs_on_its_own(tmp_path):
    gds = draw_case(load("one_end_tie_30um"), tmp_path / "one_end_tie_30um.gds")
    done = subprocess.run([sys.executable, "-m", RULE, str(gds)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and done.stderr == ""
    assert parse(done.stdout)["worst_distance_um"] == "30.500"
