import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

import layout_cases
from grelna.rules import guard_ring

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "guard_ring"
RULE = "grelna.rules.guard_ring"

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0)}
GRID = 5
GATE = 130
ENDCAP = 180
CONTACT = 160
IMPLANT = 100
WIDTH = 0.5
PITCH = 0.36

CASE_NAMES = ["closed_ring", "activ_gap", "psd_gap", "metal1_open", "metal1_open_long", "side_without_contacts",
              "bare_left_and_bottom", "bare_right_and_top", "ring_round_m1", "ring_round_m2", "two_rings",
              "spare_ring_left", "spare_ring_right", "reach_met", "reach_exceeded", "no_transistor", "one_transistor",
              "nested"]


def nm(value):
    return round(value * 1000)


def across(inner, outer, side, length):
    """A box of the given length that crosses the ring and its pSD at the middle of one side."""
    x = inner.center().x // GRID * GRID
    y = inner.center().y // GRID * GRID
    margin = 2 * IMPLANT
    return {"left": db.Box(outer.left - margin, y, inner.left + margin, y + length),
            "right": db.Box(inner.right - margin, y, outer.right + margin, y + length),
            "bottom": db.Box(x, outer.bottom - margin, x + length, inner.bottom + margin),
            "top": db.Box(x, inner.top - margin, x + length, outer.top + margin)}[side]


def contacts(shapes, inner, width, pitch, bare):
    """Contacts on the middle line of the ring, one in each corner and along each side at most pitch apart."""
    line = inner.enlarged(width // 2, width // 2)
    corners = [db.Point(line.left, line.bottom), db.Point(line.right, line.bottom),
               db.Point(line.right, line.top), db.Point(line.left, line.top)]
    centres = list(corners)
    for side, start, end in (("bottom", 0, 1), ("right", 1, 2), ("top", 2, 3), ("left", 3, 0)):
        if side in bare:
            continue
        first, last = corners[start], corners[end]
        steps = round(first.distance(last)) // GRID
        count = -(-steps * GRID // pitch)
        direction = (last - first) * (1 / first.distance(last))

        # flooring each place to the grid keeps every gap at or under the pitch
        for number in range(1, count):
            centres.append(first + direction * (number * steps // count * GRID))
    for centre in centres:
        shapes.insert(db.Box(CONTACT, CONTACT).moved(centre.x, centre.y))


def draw_case(case, path, name="input_pair"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    shapes = {layer: cell.shapes(layout.layer(*pair)) for layer, pair in LAYERS.items()}

    # devices
    for device in case.get("device", []):
        box = db.Box(*map(nm, device["box"]))
        shapes["Activ"].insert(box)
        for gate in range(device["gates"]):
            x = (box.left + box.width() * (gate + 1) // (device["gates"] + 1)) // GRID * GRID
            shapes["GatPoly"].insert(db.Box(x - GATE // 2, box.bottom - ENDCAP, x + GATE // 2, box.top + ENDCAP))

    # rings
    for ring in case.get("ring", []):
        inner = db.Box(*map(nm, ring["box"]))
        width = nm(ring.get("width", WIDTH))
        outer = inner.enlarged(width, width)
        band = db.Region(outer) - db.Region(inner)
        layers = {"Activ": band, "Metal1": band, "pSD": band.sized(IMPLANT)}
        for cut in ring.get("cuts", []):
            opening = db.Region(across(inner, outer, cut["side"], nm(cut["length"])))
            layers[cut["layer"]] = layers[cut["layer"]] - opening
        for layer, region in layers.items():
            shapes[layer].insert(region)
        contacts(shapes["Cont"], inner, width, nm(ring.get("pitch", PITCH)), ring.get("bare", []))

    return layout_cases.write(layout, cell, case, path)


def load(name):
    return layout_cases.load(CASES, name)


def run(capsys, *arguments):
    code = guard_ring.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return code, captured.out + captured.err


@pytest.fixture(scope="module")
def real_layout(tmp_path_factory):
    out = tmp_path_factory.mktemp("real") / "input_pair.gds"
    done = subprocess.run([sys.executable, "-m", "grelna.layout.input_pair", "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return out


@pytest.mark.parametrize("name", CASE_NAMES)
def test_case(tmp_path, capsys, name):
    case = load(name)
    gds = draw_case(case, tmp_path / f"{name}.gds")
    code, out = run(capsys, gds)
    assert len(out.splitlines()) == 1
    assert out.startswith(f"input_pair in {gds}: ")
    for word in case["words"]:
        assert word in out
    if case["expect"] == "pass":
        assert code == 0 and "guard ring" not in out
    else:
        assert code == 1 and "guard ring" in out


def test_cell_is_found_by_the_name_given(tmp_path, capsys):
    gds = draw_case(load("closed_ring"), tmp_path / "pair.gds", name="pair")
    code, out = run(capsys, gds, "--cell", "pair")
    assert code == 0 and out.startswith(f"pair in {gds}: closed ptap ring") and "guard ring" not in out


def test_gds_without_the_cell_fails_naming_it(tmp_path, capsys):
    gds = draw_case(load("closed_ring"), tmp_path / "pair.gds", name="pair")
    code, out = run(capsys, gds)
    assert code == 2 and f"{gds}: no cell input_pair" in out and "guard ring" in out


def test_missing_gds_fails_naming_it(tmp_path, capsys):
    gds = tmp_path / "absent.gds"
    code, out = run(capsys, gds)
    assert code == 2 and f"{gds}: no such file" in out and "guard ring" in out


def test_garbled_file_fails_naming_it(tmp_path, capsys):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(bytes(range(256)) * 4)
    code, out = run(capsys, gds)
    assert code == 2 and f"{gds}: not a GDS file" in out and "guard ring" in out


def test_cut_short_gds_fails_naming_it(tmp_path, capsys):
    whole = draw_case(load("closed_ring"), tmp_path / "whole.gds")
    gds = tmp_path / "cut_short.gds"
    gds.write_bytes(whole.read_bytes()[:600])
    code, out = run(capsys, gds)
    assert code == 2 and f"{gds}: not a readable GDS file" in out and "guard ring" in out


@pytest.mark.parametrize("order", [("closed_ring", "two_rings"), ("two_rings", "closed_ring")])
def test_a_failing_file_fails_the_run_in_either_order(tmp_path, capsys, order):
    files = [draw_case(load(name), tmp_path / f"{name}.gds") for name in order]
    code, out = run(capsys, *files)
    lines = out.splitlines()
    assert code == 1 and len(lines) == 2
    for name, line in zip(order, lines):
        assert str(tmp_path / f"{name}.gds") in line
        assert ("guard ring" in line) == (name == "two_rings")


@pytest.mark.parametrize("missing_first", [True, False])
def test_exit_code_is_the_worst_in_either_order(tmp_path, capsys, missing_first):
    failing = draw_case(load("two_rings"), tmp_path / "two_rings.gds")
    files = [tmp_path / "absent.gds", failing] if missing_first else [failing, tmp_path / "absent.gds"]
    code, out = run(capsys, *files)
    assert code == 2 and len(out.splitlines()) == 2 and "absent.gds" in out and "two_rings.gds" in out


def test_real_layout_passes(real_layout):
    done = subprocess.run([sys.executable, "-m", RULE, str(real_layout)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.startswith(f"input_pair in {real_layout}: closed ptap ring round 6 transistor areas")
    assert "guard ring" not in done.stdout + done.stderr


def test_real_layout_without_left_contacts_fails(real_layout, tmp_path, capsys):
    layout = db.Layout()
    layout.read(str(real_layout))
    top = layout.cell("input_pair")
    ring = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["pSD"]))).bbox()
    shapes = top.shapes(layout.layer(*LAYERS["Cont"]))
    left = [shape for shape in shapes.each() if shape.bbox().right < ring.left + nm(IMPLANT + WIDTH)]
    assert left
    for shape in left:
        shapes.erase(shape)
    gds = tmp_path / "no_left_contacts.gds"
    layout.write(str(gds))
    code, out = run(capsys, gds)
    assert code == 1 and "guard ring contacts missing" in out
