import re
from pathlib import Path

import pytest

from grelna import cli, netlist
from grelna.design import load

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "lna.toml"


def elements(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def test_input_pair_netlist_follows_the_design():
    design = load(DESIGN)
    text = netlist.render("input_pair", design)
    assert ".subckt input_pair gate source cascode drain vss" in text
    devices = elements(text)
    assert devices["XM1"][1:5] == ["mid", "gate", "source", "vss"]
    assert devices["XM2"][1:5] == ["drain", "cascode", "mid", "vss"]
    for name, device in (("XM1", design.m1), ("XM2", design.m2)):
        values = dict(re.match(r"(\w+)=(\S+)", word).groups() for word in devices[name][6:])
        assert devices[name][5] == device.model
        assert float(values["w"].removesuffix("u")) == pytest.approx(device.w_um)
        assert float(values["l"].removesuffix("u")) == pytest.approx(device.l_um)
        assert int(values["ng"]) == device.fingers


def test_unknown_cell():
    with pytest.raises(ValueError, match="no template for the cell 'nocell'"):
        netlist.render("nocell", load(DESIGN))


def test_command_writes_the_cells(tmp_path):
    assert cli.main(["netlist", "--design", str(DESIGN), "--out", str(tmp_path)]) == 0
    assert (tmp_path / "input_pair.spice").read_text() == netlist.render("input_pair", load(DESIGN))


def test_bad_design_keeps_what_was_written(tmp_path, capsys):
    written = tmp_path / "input_pair.spice"
    written.write_text("* earlier netlist\n")
    garbled = ROOT / "tests" / "cases" / "design" / "garbled.toml"
    assert cli.main(["netlist", "--design", str(garbled), "--out", str(tmp_path)]) == 1
    assert "garbled.toml is not valid TOML" in capsys.readouterr().err
    assert written.read_text() == "* earlier netlist\n"
