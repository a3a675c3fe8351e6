import klayout.db as db
import pytest

import layout_cases
from grelna.rules import gds, guard_ring, latchup_tie, wide_line_space

RULES = {"guard_ring": guard_ring, "latchup_tie": latchup_tie, "wide_line_space": wide_line_space}


@pytest.fixture
def plain(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("input_pair")
    for pair in ((1, 0), (14, 0), (8, 0)):
        cell.shapes(layout.layer(*pair)).insert(db.Box(0, 0, 2000, 2000))
    path = tmp_path / "plain.gds"
    layout.write(str(path))
    return path


def test_units_are_read_from_the_record(plain, tmp_path):
    layout, _ = gds.read(layout_cases.with_units(plain, tmp_path / "fine.gds", 1e-4, 1e-10))
    assert layout.dbu == pytest.approx(1e-4)


@pytest.mark.parametrize("meters", [1e-6, 1.01e-11])
def test_units_just_inside_the_range_are_read(plain, tmp_path, meters):
    layout, _ = gds.read(layout_cases.with_units(plain, tmp_path / "edge.gds", 1e-3, meters))
    assert layout.dbu == pytest.approx(meters * 1e6)


@pytest.mark.parametrize("meters", [1.01e-6, 0.99e-11])
def test_units_just_past_the_range_are_refused(plain, tmp_path, meters):
    garbled = layout_cases.with_units(plain, tmp_path / "past.gds", 1e-3, meters)
    with pytest.raises(gds.Unreadable, match=r"past\.gds: the UNITS record gives a database unit of .* um, outside"):
        gds.read(garbled)


@pytest.mark.parametrize("units", [(0.0, 0.0), (1e-3, -1e-9)], ids=["zeroed", "negative"])
@pytest.mark.parametrize("rule", RULES)
def test_every_rule_refuses_garbled_units(plain, tmp_path, capsys, rule, units):
    garbled = layout_cases.with_units(plain, tmp_path / "garbled.gds", *units)
    code = RULES[rule].main([str(garbled)])
    captured = capsys.readouterr()
    said = captured.err
    assert code == gds.UNREADABLE and captured.out == ""
    assert f"{garbled}: the UNITS record gives a database unit of" in said
    assert "verdict" not in said and len(said.splitlines()) == 1
