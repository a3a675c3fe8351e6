import errno
import re
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from grelna import cli, netlist
from grelna.design import DesignError, load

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


def sizes(words):
    values = dict(re.match(r"(\w+)=(\S+)", word).groups() for word in words[6:])
    return words[5], float(values["w"].removesuffix("u")), float(values["l"].removesuffix("u")), int(values["ng"])


def with_reference(tmp_path, name):
    """The design file with the given reference in place of the design's own choice."""
    case = tmp_path / "lna.toml"
    text, count = re.subn(r'(?m)^reference = "\w+"$', f'reference = "{name}"', DESIGN.read_text())
    assert count == 1
    case.write_text(text)
    return load(case)


def test_flat_reference_follows_the_design():
    design = load(DESIGN)
    assert design.bias.reference == "flat"
    flat = design.bias.flat
    text = netlist.render("bias", design)
    devices = elements(text)
    unit = flat.devices["ptat_unit"]
    assert sizes(devices["XMNP1"]) == (unit.model, unit.w_um, unit.l_um, unit.fingers)
    assert sizes(devices["XMNP2"]) == (unit.model, unit.w_um * flat.k, unit.l_um, unit.fingers * flat.k)
    assert devices["XMNP1"][1:5] == ["ptat_diode", "ptat_diode", "vss", "vss"]
    assert devices["XMNP2"][1:5] == ["ptat_pgate", "ptat_diode", "ptat_source", "vss"]
    assert devices["XMNC1"][1:5] == ["ctat_drain", "ctat_sense", "vss", "vss"]
    assert devices["XMNC2"][1:5] == ["ctat_pgate", "ctat_drain", "ctat_sense", "vss"]
    for name, key, gate in (("XMOP", "ptat_out", "ptat_pgate"), ("XMOC", "ctat_out", "ctat_pgate")):
        out = flat.devices[key]
        assert sizes(devices[name]) == (out.model, out.w_um, out.l_um, out.fingers)
        assert devices[name][1:5] == ["bias_cascode", gate, "vdd", "vdd"]
    for name, key in (("XRPTAT", "rptat"), ("XRCTAT", "rctat")):
        resistor = flat.resistors[key]
        assert devices[name][4:6] == ["rppd", f"w={resistor.w_um:.3f}u"] and devices[name][6] == f"l={resistor.l_um:.3f}u"
    assert not {"XMP1", "XMR1", "XMS1", "XRREF"} & set(devices)
    assert subcircuit_ports(text, "bias") == signoff_ports()["bias"]


def test_each_loop_has_a_start_up_of_its_own():
    devices = elements(netlist.render("bias", load(DESIGN)))
    for loop, sensed, gate in (("P", "ptat_diode", "ptat_pgate"), ("C", "ctat_sense", "ctat_pgate")):
        assert devices[f"XMS{loop}3"][1:5] == [f"{'ptat' if loop == 'P' else 'ctat'}_start", "pd", "vdd", "vdd"]
        assert devices[f"XMS{loop}2"][2] == sensed
        assert devices[f"XMS{loop}1"][1:3] == [gate, f"{'ptat' if loop == 'P' else 'ctat'}_start"]


def test_flat_reference_needs_its_table(tmp_path):
    case = tmp_path / "lna.toml"
    text = DESIGN.read_text()
    case.write_text(text[:text.index("\n[flat]\n")] + text[text.index("\n[resistors]\n"):])
    with pytest.raises(DesignError, match=r"\[bias\].reference is 'flat', but .*\[flat\] is missing"):
        load(case)


def test_beta_multiplier_follows_the_design(tmp_path):
    design = with_reference(tmp_path, "constant_gm")
    devices = elements(netlist.render("bias", design))
    replica, unit = design.bias.devices["mb1"], design.bias.devices["unit"]
    assert sizes(devices["XMB1"]) == (replica.model, replica.w_um, replica.l_um, replica.fingers)
    assert sizes(devices["XMR1"]) == (unit.model, unit.w_um, unit.l_um, unit.fingers)
    assert sizes(devices["XMK1"]) == (unit.model, unit.w_um * design.bias.k, unit.l_um, unit.fingers * design.bias.k)
    assert sizes(devices["XMR2"]) == sizes(devices["XMK2"]) == sizes(devices["XMB2"])
    assert devices["XMK1"][1:5] == ["wide_drain", "diode", "wide_source", "vss"]
    assert devices["XMR1"][1:5] == ["diode_source", "diode", "vss", "vss"]
    assert "XRREF" not in devices


def test_beta_multiplier_of_the_least_ratio_is_taken(tmp_path):
    case = tmp_path / "lna.toml"
    case.write_text(DESIGN.read_text().replace("\nk = 4\n", "\nk = 2\n"))
    design = load(case)
    assert design.bias.degenerated.fingers == 2 * design.bias.devices["unit"].fingers


def test_rref_form_builds_the_first_sizing(tmp_path):
    design = with_reference(tmp_path, "rref")
    devices = elements(netlist.render("bias", design))
    first = design.bias.rref["mb1"]
    assert sizes(devices["XMB1"]) == (first.model, first.w_um, first.l_um, first.fingers)
    assert "XRREF" in devices and "XMS1" not in devices
    assert subcircuit_ports(netlist.render("bias", design), "bias") == signoff_ports()["bias"]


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


CASES = ROOT / "tests" / "cases" / "design"

# the block's ports, from the plan's port table, with the register's bus d[4:0] written a bit a port
BLOCK_PORTS = ["rfin", "rfout", "vdd", "vss", "d[4]", "d[3]", "d[2]", "d[1]", "d[0]", "ld", "rst_n"]


def subcircuit_ports(text, cell):
    line = next(line for line in text.splitlines() if line.startswith(f".subckt {cell} "))
    return line.split()[2:]


def signoff_ports():
    configuration = tomllib.loads((ROOT / "signoff" / "lna.toml").read_text())
    return {entry["name"]: entry["ports"].split() for entry in configuration["cell"]}


def test_block_has_the_plan_ports():
    assert subcircuit_ports(netlist.render("lna", load(DESIGN)), "lna") == BLOCK_PORTS


@pytest.mark.parametrize("cell", netlist.CELLS)
def test_every_cell_has_the_ports_that_signoff_names(cell):
    assert subcircuit_ports(netlist.render(cell, load(DESIGN)), cell) == signoff_ports()[cell]


def own_multiples(text):
    """Instance lines of the project's own subcircuits that carry m=, which ngspice can drop without a word."""
    own = set(netlist.CELLS) | {"inductor2"}
    found = []
    for words in elements(text).values():
        subcircuit = [word for word in words[1:] if "=" not in word][-1]
        if subcircuit in own and any(word.lower().startswith("m=") for word in words):
            found.append(" ".join(words))
    return found


def test_no_own_subcircuit_instance_carries_m():
    design = load(DESIGN)
    for cell in netlist.CELLS:
        assert own_multiples(netlist.render(cell, design)) == [], cell
    assert own_multiples("XL1 p m vss inductor2 w=2u s=2.1u d=100u nr_r=3 m=2\n")
    assert own_multiples("XPAD rfin core vdd vss rf_pad M=1\n")
    assert not own_multiples("XM3 drain gate vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10 m=1\n")


def test_block_instances_reach_every_cell_once():
    text = netlist.render("lna", load(DESIGN))
    used = [words[-1] for words in elements(text).values()]
    assert sorted(used) == sorted(cell for cell in netlist.CELLS if cell != "lna")


@pytest.mark.parametrize("copies", [1, 10])
def test_bypass_of_node_x_is_drawn_as_its_count_of_equal_instances(copies):
    design = load(DESIGN)
    design = replace(design, bias=replace(design.bias, bypass_x_copies=copies))
    found = re.findall(r"(?m)^(XMCX\d+) vdd x vdd vdd sg13_lv_pmos w=870\.000u l=2\.000u ng=435 m=1$",
                       netlist.render("bias", design))
    assert found == [f"XMCX{index}" for index in range(1, copies + 1)]


@pytest.mark.parametrize("case, words", [
    ("block_no_output.toml", "has no [output] table, which the cell second_stage needs"),
    ("block_no_rd1.toml", "[resistors] has no rd1"),
    ("block_mb1_text.toml", "[bias].mb1.w_um must be a number, not '2.0'"),
    ("block_reference_unknown.toml", "[bias].reference is 'bandgap', which is none of constant_gm, rref, flat"),
    ("block_k_one.toml", "[bias].k = 1 leaves the beta multiplier no ratio; it must be 2 or more"),
    ("block_no_rref.toml", "[rref] is missing, which keeps the first sizing's reference buildable"),
    ("block_no_rs.toml", "[resistors] has no rs"),
    ("block_startup_unknown.toml", "[bias] holds startup_kick, which is none of"),
    ("block_bypass_copies_zero.toml", "[bias].bypass_x_copies must be positive, not 0"),
    ("block_bypass_copies_missing.toml", "[bias] has no bypass_x_copies"),
    ("block_bypass_copies_text.toml", "[bias].bypass_x_copies must be an integer, not '10'"),
    ("block_rb_narrow.toml", "[resistors].rb.w_um = 0.495 is under the kit's 0.5 um"),
    ("block_band_off_grid.toml", "the band 2.405 to 2.48 GHz and f0 = 2.44 GHz do not fall on the benches' 10 MHz steps"),
    ("block_m2_odd.toml", "[m2] has 21 fingers; the input pair is drawn with sources at both ends"),
    ("block_m1_unknown_key.toml", "[m1] holds m, which is none of"),
    ("block_supply_unknown_key.toml", "[supply] holds vdd_io, which is none of vdd"),
    ("block_spiral_unknown_key.toml", "[spirals].ld2 holds q, which is none of"),
])
def test_bad_block_design_fails_naming_the_entry(tmp_path, capsys, case, words):
    written = tmp_path / "lna.spice"
    written.write_text("* earlier netlist\n")
    assert cli.main(["netlist", "--design", str(CASES / case), "--out", str(tmp_path),
                     "--bench-out", str(tmp_path / "benches")]) == 1
    error = capsys.readouterr().err
    assert words in error and case in error and error.count("\n") == 1
    assert written.read_text() == "* earlier netlist\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["lna.spice"]


@pytest.mark.parametrize("option", ["--out", "--bench-out"])
def test_netlist_into_a_file_is_refused_before_any_is_written(tmp_path, capsys, option):
    folders = {"--out": tmp_path / "cells", "--bench-out": tmp_path / "benches"}
    folders[option].write_text("earlier\n")
    arguments = [word for pair in folders.items() for word in pair]
    assert cli.main(["netlist", "--design", str(DESIGN), *map(str, arguments)]) == 1
    assert capsys.readouterr().err == f"grelna: {folders[option]} is not a folder, so no netlist was written\n"
    assert list(tmp_path.iterdir()) == [folders[option]] and folders[option].read_text() == "earlier\n"


def test_netlist_that_is_a_folder_is_refused_before_any_is_written(tmp_path, capsys):
    earlier = tmp_path / "input_pair.spice"
    earlier.write_text("* earlier netlist\n")
    folder = tmp_path / "lna.spice"
    folder.mkdir()
    assert cli.main(["netlist", "--design", str(DESIGN), "--out", str(tmp_path),
                     "--bench-out", str(tmp_path / "benches")]) == 1
    assert capsys.readouterr().err == f"grelna: {folder} is a folder, so the netlist was not written\n"
    assert sorted(tmp_path.iterdir()) == [earlier, folder] and earlier.read_text() == "* earlier netlist\n"


def test_failed_netlist_write_keeps_the_earlier_file_and_leaves_no_part(tmp_path, capsys, monkeypatch):
    earlier = tmp_path / "input_pair.spice"
    earlier.write_text("* earlier netlist\n")

    def full(self, target):
        raise OSError(errno.ENOSPC, "No space left on device")

    monkeypatch.setattr(Path, "replace", full)
    assert cli.main(["netlist", "--design", str(DESIGN), "--out", str(tmp_path),
                     "--bench-out", str(tmp_path / "benches")]) == 1
    assert capsys.readouterr().err == f"grelna: {earlier} could not be written (No space left on device)\n"
    assert sorted(tmp_path.iterdir()) == [tmp_path / "benches", earlier]
    assert earlier.read_text() == "* earlier netlist\n" and list((tmp_path / "benches").iterdir()) == []


@pytest.mark.parametrize("value, count", [(8000.0, 1), (8000.5, 2), (18500.0, 3), (24000.0, 3), (24000.5, 4)])
def test_capacitor_past_the_pcell_largest_value_is_drawn_as_equal_instances(tmp_path, value, count):
    path = tmp_path / "design.toml"
    path.write_text(re.sub(r"(?m)^cx_ff = [0-9.]+$", f"cx_ff = {value}", DESIGN.read_text(), count=1))
    text = netlist.render("bias", load(path))
    found = re.findall(r"(?m)^(XCX\d*) x vss cap_cmim w=([0-9.]+)u l=([0-9.]+)u$", text)
    names = ["XCX"] if count == 1 else [f"XCX{index}" for index in range(1, count + 1)]
    assert [name for name, _, _ in found] == names
    assert len({(w, l) for _, w, l in found}) == 1
    side = float(found[0][1])
    assert float(found[0][2]) == side
    assert netlist.cmim_capacitance(side) <= netlist.CMIM_MAX_FF
    grid_ff = netlist.cmim_capacitance(side + netlist.CMIM_GRID_UM) - netlist.cmim_capacitance(side)
    assert count * netlist.cmim_capacitance(side) == pytest.approx(value, abs=count * grid_ff)


@pytest.mark.parametrize("pattern, new, words", [
    (r"(?m)^ptat_k = \d+$", "ptat_k = 1", "[flat].ptat_k = 1 leaves the beta multiplier no ratio"),
    (r"(?m)^ptat_k = \d+$", "ptat_k = 8.0", "[flat].ptat_k must be an integer, not 8.0"),
    (r"(?m)^rctat = .*\n", "", "[flat].rctat is missing, or not {w_um, l_um}"),
    (r"(?m)^rptat = \{w_um = [0-9.]+", "rptat = {w_um = 0.495", "[flat].rptat.w_um = 0.495 is under the kit's 0.5 um"),
    (r"(?m)^ptat_k = (\d+)$", r"ptat_k = \1\nptat_trim = 1", "[flat] holds ptat_trim, which is none of"),
    (r'(?m)^ctat_out = \{model = "sg13_lv_pmos"', 'ctat_out = {model = "nokit_pmos"',
     "[flat].ctat_out.model is 'nokit_pmos', which is none of"),
    (r"(?m)^ctat_sense = .*\n", "", "[flat].ctat_sense is missing"),
])
def test_bad_flat_reference_fails_naming_the_entry(tmp_path, pattern, new, words):
    case = tmp_path / "lna.toml"
    text, count = re.subn(pattern, new, DESIGN.read_text())
    assert count == 1
    case.write_text(text)
    with pytest.raises(DesignError) as raised:
        load(case)
    assert words in str(raised.value)
