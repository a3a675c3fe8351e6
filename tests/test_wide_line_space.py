import json
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

import layout_cases
from grelna.rules import gds, wide_line_space

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "wide_line_space"
RULE = "grelna.rules.wide_line_space"

LAYERS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0), "IND": (27, 0)}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal2"]
GRID = 5
CHILD = "wide"

CASE_NAMES = sorted(path.stem for path in CASES.glob("*.toml"))


def nm(value):
    return round(value * 1000)


def on_grid(value):
    assert nm(value) % GRID == 0, f"{value} um is off the {GRID} nm grid"
    return nm(value)


def draw_case(case, path, name=CHILD):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for shape in case["shapes"]:
        cell.shapes(layout.layer(*LAYERS[shape["layer"]])).insert(db.Box(*map(on_grid, shape["box"])))
    return layout_cases.write(layout, cell, case, path)


def load(name):
    return layout_cases.load(CASES, name)


def run(capsys, *arguments):
    code = wide_line_space.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def parse(out):
    values = {}
    for line in out.splitlines():
        name, separator, value = line.partition(" = ")
        assert separator and name not in values, f"unparsed or repeated line {line!r}"
        values[name] = value
    return values


def expected(case, path):
    values = {"gds": str(path), "cell": case.get("parent", CHILD)}
    values.update({f"{metal}_wide_lines": "0" for metal in METALS})
    values["topmetal2_wide_lines_in_ind"] = "0"
    values.update(case["report"])
    return values


@pytest.fixture
def kit_layers():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


@pytest.mark.parametrize("name", CASE_NAMES)
def test_case(tmp_path, capsys, name):
    case = load(name)
    path = draw_case(case, tmp_path / f"{name}.gds")
    code, out, err = run(capsys, path)
    assert err == ""
    assert parse(out) == expected(case, path)
    assert code == case["code"]


def test_every_metal_class_has_its_four_cases():
    for stem in ("metal1_e", "metal1_f", "topmetal2"):
        for variant in ("past", "space_at", "width_at", "run_at"):
            assert f"{stem}_{variant}" in CASE_NAMES
    for klass in ("e", "f"):
        for variant in ("past", "space_at", "width_at", "run_at"):
            assert any(f"metal{number}_{klass}_{variant}" in CASE_NAMES for number in range(2, 6))
    assert any(name.startswith("metal5_") for name in CASE_NAMES)


def test_rules_hold_the_kit_values():
    deck = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks"
    values = json.loads((deck / "sg13g2_tech_default.json").read_text())["drc_rules"]
    keys = {"M1.e": "M1_e", "M1.f": "M1_f", "TM2.bR": "TM2_bR"}
    for _, rules in wide_line_space.METALS.values():
        for rule in rules:
            key = keys.get(rule.name, f"Mn_{rule.name[-1]}")
            assert (rule.width, rule.run, rule.space) == (values[f"{key}_w"], values[f"{key}_cr"], values[key])


def test_cell_is_found_by_the_name_given(tmp_path, capsys):
    gds_file = draw_case(load("metal2_e_past_nested"), tmp_path / "nested.gds")
    code, out, err = run(capsys, gds_file, "--cell", CHILD)
    values = parse(out)
    assert code == 1 and err == "" and values["cell"] == CHILD
    assert (values["metal2_worst_x_um"], values["metal2_worst_y_um"]) == ("1.5025", "0.5125")


def test_layer_map_is_read_from_the_path_given(tmp_path, capsys, kit_layers):
    case = load("metal1_e_past")
    path = draw_case(case, tmp_path / "past.gds")
    code, out, err = run(capsys, path, "--layers", kit_layers)
    assert code == 1 and err == "" and parse(out) == expected(case, path)


def test_command_line_exits_with_the_verdict(tmp_path):
    gds_file = draw_case(load("metal1_e_past"), tmp_path / "past.gds")
    done = subprocess.run([sys.executable, "-m", RULE, str(gds_file)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and done.stderr == ""
    assert "metal1_worst_space_um = 0.215\n" in done.stdout


def unreadable(capsys, *arguments):
    code, out, err = run(capsys, *arguments)
    assert code == gds.UNREADABLE and out == ""
    assert err.endswith(", wide line space not checked\n")
    return err


def test_missing_gds_fails_naming_it(tmp_path, capsys):
    gds_file = tmp_path / "absent.gds"
    assert f"{gds_file}: no such file" in unreadable(capsys, gds_file)


def test_missing_cell_fails_naming_it(tmp_path, capsys):
    gds_file = draw_case(load("metal1_e_past"), tmp_path / "past.gds")
    assert f"{gds_file}: no cell nocell" in unreadable(capsys, gds_file, "--cell", "nocell")


def test_two_top_cells_without_a_name_fail(tmp_path, capsys):
    layout = db.Layout()
    layout.create_cell("one")
    layout.create_cell("two")
    gds_file = tmp_path / "two_tops.gds"
    layout.write(str(gds_file))
    assert f"{gds_file}: 2 top cells" in unreadable(capsys, gds_file)


def test_garbled_gds_fails_naming_it(tmp_path, capsys):
    gds_file = tmp_path / "garbled.gds"
    gds_file.write_bytes(bytes(range(256)) * 4)
    assert f"{gds_file}: not a GDS file" in unreadable(capsys, gds_file)


def test_cut_short_gds_fails_naming_it(tmp_path, capsys):
    whole = draw_case(load("metal1_f_worse_than_e"), tmp_path / "whole.gds")
    gds_file = tmp_path / "cut_short.gds"
    gds_file.write_bytes(whole.read_bytes()[:200])
    assert f"{gds_file}: not a readable GDS file" in unreadable(capsys, gds_file)


def test_garbled_layer_map_fails_naming_it(tmp_path, capsys):
    gds_file = draw_case(load("metal1_e_past"), tmp_path / "past.gds")
    layers = tmp_path / "garbled.lyp"
    layers.write_bytes(bytes(range(256)) * 4)
    assert f"{layers}: not a readable layer map" in unreadable(capsys, gds_file, "--layers", layers)


def test_layer_map_without_ind_fails_naming_it(tmp_path, capsys, kit_layers):
    gds_file = draw_case(load("metal1_e_past"), tmp_path / "past.gds")
    text = kit_layers.read_text()
    assert "<name>IND.drawing</name>" in text
    layers = tmp_path / "no_ind.lyp"
    layers.write_text(text.replace("<name>IND.drawing</name>", "<name>IND.unnamed</name>"))
    assert f"{layers} has no layer IND.drawing" in unreadable(capsys, gds_file, "--layers", layers)


def test_missing_kit_fails_naming_its_layer_map(tmp_path, capsys, monkeypatch):
    gds_file = draw_case(load("metal1_e_past"), tmp_path / "past.gds")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    err = unreadable(capsys, gds_file)
    assert f"{tmp_path / 'nokit'}" in err and "no such layer map" in err


def test_place_that_cannot_be_measured_fails(tmp_path, capsys, monkeypatch):
    gds_file = draw_case(load("metal1_e_past"), tmp_path / "past.gds")
    monkeypatch.setattr(wide_line_space, "boundary", lambda region: [])
    assert f"{gds_file}: no edge of the layout holds the measured edge" in unreadable(capsys, gds_file)
