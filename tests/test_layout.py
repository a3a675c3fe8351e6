import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "design"
LABELS = {"gate", "source", "cascode", "drain", "vss"}


def draw(tmp_path, design, environment=None):
    out = tmp_path / "input_pair.gds"
    done = subprocess.run([sys.executable, "-m", "grelna.layout.input_pair", "--design", str(design), "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True, env=environment)
    return done, out


def test_input_pair_is_drawn_with_its_ports(tmp_path):
    done, out = draw(tmp_path, ROOT / "design" / "lna.toml")
    assert done.returncode == 0, done.stderr
    layout = db.Layout()
    layout.read(str(out))
    top = layout.top_cell()
    assert top.name == "input_pair"
    labels = {shape.text.string for index in layout.layer_indexes() for shape in top.shapes(index).each() if shape.is_text()}
    assert LABELS <= labels


def test_odd_fingers_fail_and_keep_the_earlier_layout(tmp_path):
    earlier = tmp_path / "input_pair.gds"
    earlier.write_bytes(b"earlier")
    done, out = draw(tmp_path, CASES / "odd_fingers.toml")
    assert done.returncode == 1
    assert "21 fingers" in done.stderr and "even" in done.stderr
    assert out.read_bytes() == b"earlier"


def test_garbled_design_fails_naming_it(tmp_path):
    done, out = draw(tmp_path, CASES / "garbled.toml")
    assert done.returncode == 1
    assert "garbled.toml is not valid TOML" in done.stderr
    assert not out.exists()


def test_missing_kit_fails_naming_it(tmp_path):
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    done, out = draw(tmp_path, ROOT / "design" / "lna.toml", environment)
    assert done.returncode == 1
    assert "no ihp-sg13g2 PCell library under" in done.stderr and "nokit" in done.stderr
    assert not out.exists()


def test_kit_import_keeps_out_of_the_shared_temp_folder(tmp_path):
    # a folder in place of each fixed file name makes the kit fail wherever it writes there
    shared = tmp_path / "shared_temp"
    shared.mkdir()
    modules = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / "ihp"
    blocked = [shared / f"{module.stem}_pre.py" for module in modules.glob("*_code.py")]
    assert blocked, f"no PCell modules under {modules}"
    for name in blocked:
        name.mkdir()

    environment = dict(os.environ, TMPDIR=str(shared))
    done, out = draw(tmp_path, ROOT / "design" / "lna.toml", environment)
    assert done.returncode == 0, done.stderr
    assert out.exists()
