import errno
import math
import os
import re
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

import spiral_cases as cases
from conftest import ROOT
from grelna import cli, ngspice, spiral
from grelna.layout import draw
from grelna.spiral import SpiralError

CASES = ROOT / "tests" / "cases" / "spiral"
MODEL = ROOT / "models" / "inductor2.lib"
F = 2.4e9
NAMES = ["l_nh", "rs_ohm", "q", "cp1_ff", "rp1_ohm", "cp2_ff", "rp2_ohm"]


def run(capsys, *arguments):
    status = cli.main(["pi", *map(str, arguments)])
    captured = capsys.readouterr()
    printed = {}
    for line in captured.out.splitlines():
        match = re.fullmatch(r"(\w+) = (.+)", line)
        assert match, line
        printed[match[1]] = match[2] if match[2].startswith("not resolved") else float(match[2])
    return status, printed, captured.err


def expected(pi, swap=False):
    values = {"l_nh": pi.l * 1e9, "rs_ohm": pi.rs, "q": pi.q(F), "cp1_ff": pi.cp1 * 1e15, "rp1_ohm": pi.rp1,
              "cp2_ff": pi.cp2 * 1e15, "rp2_ohm": pi.rp2}
    if swap:
        values["cp1_ff"], values["cp2_ff"] = values["cp2_ff"], values["cp1_ff"]
        values["rp1_ohm"], values["rp2_ohm"] = values["rp2_ohm"], values["rp1_ohm"]
    return values


def assert_close(printed, values, tolerance):
    assert list(printed) == NAMES
    for name in NAMES:
        assert printed[name] == pytest.approx(values[name], rel=tolerance), name


def same_touchstone(written, committed):
    written_lines, committed_lines = written.splitlines(), committed.splitlines()
    assert len(written_lines) == len(committed_lines)
    for new_line, old_line in zip(written_lines, committed_lines):
        try:
            new_numbers, old_numbers = np.array(new_line.split(), float), np.array(old_line.split(), float)
        except ValueError:
            assert new_line == old_line
        else:
            assert np.allclose(new_numbers, old_numbers, rtol=1e-12, atol=0), new_line


# Compare the numbers at 1e-12, since numpy releases differ in the last digit of the model's complex arithmetic.
def test_committed_cases_match_their_generator(tmp_path):
    cases.write(tmp_path)
    for path in sorted(CASES.glob("*.s2p")):
        same_touchstone((tmp_path / path.name).read_text(), path.read_text())
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(path.name for path in CASES.glob("*.s2p"))


def test_committed_model_matches_its_generator():
    assert MODEL.read_text() == spiral.spice_model()
    assert MODEL.read_text().startswith("* inductor2, the stated Pi model of the kit's spiral, written by grelna "
                                        "inductor-model")


@pytest.mark.parametrize("case, swap", [("pi_unequal", False), ("pi_swapped", True)])
def test_extraction_recovers_unequal_sides(capsys, case, swap):
    status, printed, error = run(capsys, CASES / f"{case}.s2p", "--freq", F)
    assert status == 0 and error == ""
    assert_close(printed, expected(cases.UNEQUAL, swap), 0.01)


@pytest.mark.parametrize("case", ["pi_unequal_ma", "pi_unequal_db"])
def test_extraction_from_rounded_magnitude_and_angle(capsys, case):
    status, printed, _ = run(capsys, CASES / f"{case}.s2p", "--freq", F)
    assert status == 0
    assert_close(printed, expected(cases.UNEQUAL), 0.01)


def test_rounded_file_leaves_missing_branches_unresolved(capsys):
    _, printed, _ = run(capsys, CASES / "series_only_ma.s2p", "--freq", F)
    assert printed["l_nh"] == pytest.approx(4.7, rel=1e-3)
    assert all(printed[name].startswith("not resolved") for name in ("cp1_ff", "rp1_ohm", "cp2_ff", "rp2_ohm"))


@pytest.mark.parametrize("form, record, bound", [
    ("RI", "0.12 0.345", math.hypot(0.005, 0.0005)),
    ("MA", "0.5 45.0", 0.05 + 0.5 * math.radians(0.05)),
    ("DB", "-6.0 45.0", 10 ** (-6 / 20) * (math.log(10) / 20 * 0.05 + math.radians(0.05))),
])
def test_precision_is_half_a_unit_in_the_last_place(tmp_path, form, record, bound):
    path = tmp_path / "one.s2p"
    path.write_text(f"# Hz S {form} R 50\n2.4e9 {record} 0.25 0 0.25 0 {record}\n")
    bounds = spiral.precision(path, spiral.twoport.read_touchstone(path))
    assert bounds[0, 0, 0] == pytest.approx(bound)
    assert bounds[0, 1, 1] == pytest.approx(bound)

    # the zero angle printed short takes the finest place of its record
    assert bounds[0, 1, 0] < 0.01


def test_deembedding_recovers_the_spiral(capsys):
    status, printed, _ = run(capsys, CASES / "raw.s2p", "--freq", F, "--open", CASES / "open.s2p",
                             "--short", CASES / "short.s2p")
    assert status == 0
    assert_close(printed, expected(cases.UNEQUAL), 0.01)
    _, bare, _ = run(capsys, CASES / "raw.s2p", "--freq", F)
    assert bare["cp1_ff"] > 1.2 * printed["cp1_ff"]


def test_q_is_positive_where_4_8_as_written_is_negative():
    y = cases.UNEQUAL.admittance(F)
    assert y[0, 1].imag / y[0, 1].real < 0
    q = next(element for element in spiral.extract(y, F) if element.name == "q")
    assert q.value == pytest.approx(2 * math.pi * F * cases.UNEQUAL.l / cases.UNEQUAL.rs)


def test_missing_branches_are_not_resolved(capsys):
    status, printed, _ = run(capsys, CASES / "series_only.s2p", "--freq", F)
    assert status == 0
    assert printed["l_nh"] == pytest.approx(4.7, rel=1e-6)
    for name in ("cp1_ff", "rp1_ohm", "cp2_ff", "rp2_ohm"):
        assert printed[name].startswith("not resolved, Im(Y")
        assert "within 10 times the data's precision" in printed[name]


def test_lossless_shunt_gives_its_capacitance_and_no_resistance(capsys):
    _, printed, _ = run(capsys, CASES / "lossless_shunt.s2p", "--freq", F)
    assert printed["cp1_ff"] == pytest.approx(85, rel=1e-6)
    assert printed["rp1_ohm"].startswith("not resolved, Re(Y11 + Y12)")
    assert printed["rp2_ohm"] == pytest.approx(1300, rel=1e-6)


@pytest.mark.parametrize("side", [1, 2])
def test_resolution_limit_on_each_side(side):
    series = 1 / (3.9 + 1j * 2 * math.pi * F * 4.7e-9)
    error = np.array([1e-12, 1e-6, 1e-6])
    for factor, resolved in ((9.0, False), (11.0, True)):
        branch = factor * 1e-6 * (1 + 1j)
        y = np.array([[series, -series], [-series, series]], dtype=complex)
        y[side - 1, side - 1] += branch
        elements = {element.name: element for element in spiral.extract(y, F, error)}
        assert (elements[f"cp{side}_ff"].value is not None) is resolved
        assert (elements[f"rp{side}_ohm"].value is not None) is resolved
        other = 3 - side
        assert elements[f"cp{other}_ff"].value is None


def ngspice_touchstone(folder, body, name, frequencies="3 2.3e9 2.5e9", corner="typ"):
    library = ngspice.kit_root() / "libs.tech" / "ngspice" / "models" / "cornerRES.lib"
    deck = "\n".join([f"* {name}", f".lib {library} res_{corner}", body, ".control",
                      "pre_set num_threads=1", f"sp lin {frequencies}", "let Rbase = 50", f"wrs2p {name}.s2p",
                      ".endc", ".end", ""])
    ngspice.run(deck, folder, f"{name}.sp", [f"{name}.s2p"])
    return Path(folder) / f"{name}.s2p"


PORTS = "vport1 one 0 dc 0 ac 1 portnum 1 z0 50\nvport2 two 0 dc 0 ac 1 portnum 2 z0 50"


def pi_netlist(first, second, pi):
    return "\n".join([f"lseries {first} middle {pi.l:g}", f"rseries middle {second} {pi.rs:g}",
                      f"cshunt1 {first} shunt1 {pi.cp1:g}", f"rshunt1 shunt1 0 {pi.rp1:g}",
                      f"cshunt2 {second} shunt2 {pi.cp2:g}", f"rshunt2 shunt2 0 {pi.rp2:g}"])


@pytest.mark.parametrize("swap", [False, True])
def test_pi_network_that_ngspice_wrote_is_recovered(tmp_path, capsys, swap):
    ends = ("two", "one") if swap else ("one", "two")
    path = ngspice_touchstone(tmp_path, PORTS + "\n" + pi_netlist(*ends, cases.UNEQUAL), "pi")
    status, printed, _ = run(capsys, path, "--freq", F)
    assert status == 0
    assert_close(printed, expected(cases.UNEQUAL, swap), 0.01)


def test_spiral_deembedded_from_ngspice_raw_open_and_short(tmp_path, capsys):
    (first_c, first_r), (second_c, second_r) = cases.PADS
    (first_lead, first_l), (second_lead, second_l) = cases.LEADS
    pads = (f"cpad1 one pad1 {first_c:g}\nrpad1 pad1 0 {first_r:g}\n"
            f"cpad2 two pad2 {second_c:g}\nrpad2 pad2 0 {second_r:g}")
    leads = (f"rlead1 one lead1 {first_lead:g}\nllead1 lead1 dut1 {first_l:g}\n"
             f"rlead2 two lead2 {second_lead:g}\nllead2 lead2 dut2 {second_l:g}")
    raw = ngspice_touchstone(tmp_path, "\n".join([PORTS, pads, leads, pi_netlist("dut1", "dut2", cases.UNEQUAL)]),
                             "raw")
    opened = ngspice_touchstone(tmp_path, "\n".join([PORTS, pads]), "open")
    shorted = ngspice_touchstone(tmp_path, "\n".join([PORTS, pads, leads, "vshort1 dut1 0 0", "vshort2 dut2 0 0"]),
                                 "short")
    status, printed, _ = run(capsys, raw, "--freq", F, "--open", opened, "--short", shorted)
    assert status == 0
    assert printed["l_nh"] == pytest.approx(cases.UNEQUAL.l * 1e9, rel=0.01)
    assert printed["rs_ohm"] == pytest.approx(cases.UNEQUAL.rs, rel=0.01)


@pytest.mark.parametrize("temperature, corner", [(27, "typ"), (85, "wcs"), (-20, "bcs")])
def test_written_model_gives_back_its_own_elements(tmp_path, capsys, temperature, corner):
    body = "\n".join([PORTS, f".include {MODEL}", f".temp {temperature}",
                      "xspiral one two 0 inductor2 w=8e-6 s=2.1e-6 d=150e-6 nr_r=6"])
    path = ngspice_touchstone(tmp_path, body, "model", "1 2.44e9 2.44e9", corner)
    status, printed, _ = run(capsys, path, "--freq", 2.44e9)
    assert status == 0
    stated = spiral.model(8, 2.1, 150, 6, 2.44e9, temperature, corner)
    values = dict(expected(stated.pi()), q=stated.q())
    assert_close(printed, values, 0.02)


@pytest.mark.parametrize("temperature, corner", [(85, "wcs"), (-20, "bcs")])
def test_written_model_matches_the_python_model_from_0_1_to_10_ghz(tmp_path, temperature, corner):
    body = "\n".join([PORTS, f".include {MODEL}", f".temp {temperature}",
                      "xspiral one two 0 inductor2 w=8e-6 s=2.1e-6 d=150e-6 nr_r=6"])
    path = ngspice_touchstone(tmp_path, body, "sweep", "34 0.1e9 10e9", corner)
    network = spiral.twoport.read_touchstone(path)
    simulated = spiral.twoport.s_to_y(network.s, 50.0, network.frequency)
    stated = spiral.model(8, 2.1, 150, 6, 2.44e9, temperature, corner)
    for frequency, y in zip(network.frequency, simulated):
        wanted = stated.admittance(frequency)
        for row in range(2):
            for column in range(2):
                assert abs(y[row, column] - wanted[row, column]) <= 0.01 * abs(wanted[row, column]), \
                    (frequency, row, column)


def test_series_resistance_at_85_c_and_wcs_matches_a_hand_calculation():
    # one turn of w = 8, s = 2.1 and d = 150 um on TopMetal2: the centre-line octagon less the gap, and two leads of 31 um
    length = 8 * math.tan(math.pi / 8) * (150 + 8) - 2.1 + 2 * 31
    sheet = 14.5e-3 * (1 + 3800e-6 * (85 - 27))
    direct = sheet * length / 8
    depth = math.sqrt(2 * sheet * 3e-6 / (2 * math.pi * 2.44e9 * 4e-7 * math.pi))
    skin = (3e-6 / depth) / (1 - math.exp(-3e-6 / depth))
    shape = spiral.geometry(8, 2.1, 150, 1)
    assert spiral.series_resistance(shape, 0, 85, "wcs") == pytest.approx(direct, rel=1e-3)
    assert spiral.series_resistance(shape, 2.44e9, 85, "wcs") == pytest.approx(direct * skin, rel=1e-3)
    assert direct == pytest.approx(1.29, abs=0.01)
    cool = spiral.series_resistance(shape, 0, 27, "typ")
    assert spiral.series_resistance(shape, 0, 85, "wcs") / cool == pytest.approx(14.5 / 11 * 1.2204, rel=1e-3)


def test_resistance_follows_corner_and_temperature_in_both_orders():
    shape = spiral.geometry(8, 2.1, 150, 6)
    low, typical, high = (spiral.series_resistance(shape, 2.44e9, 27, corner) for corner in ("bcs", "typ", "wcs"))
    assert low < typical < high
    cold, hot = (spiral.series_resistance(shape, 2.44e9, temperature) for temperature in (-20, 85))
    assert cold < typical < hot
    assert spiral.model(8, 2.1, 150, 6, 2.44e9, 85, "wcs").l == spiral.model(8, 2.1, 150, 6, 2.44e9).l


def drawn(w, s, d, turns):
    library = draw.kit_library()
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("top")
    cell = layout.create_cell("inductor2", library.name(), {"w": f"{w}u", "s": f"{s}u", "d": f"{d}u", "nr_r": turns})
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    areas = {}
    for name, key in (("TopMetal2", (134, 0)), ("TopMetal1", (126, 0))):
        index = layout.find_layer(*key)
        region = db.Region(top.begin_shapes_rec(index)).merged() if index is not None else db.Region()
        areas[name] = region.area() * 1e-6
    return areas


@pytest.mark.parametrize("w, s, d, turns, tolerance", [
    (2, 2.1, 40, 1, 0.005), (8, 2.1, 150, 2, 0.005), (8, 2.1, 150, 3, 0.005), (5, 3, 100, 4, 0.005),
    (10, 2.1, 200, 5, 0.005), (6, 2.5, 120, 7, 0.005), (2, 2.1, 200, 12, 0.005), (30, 2.1, 420, 3, 0.005),
])
def test_drawn_lengths_match_the_pcell(w, s, d, turns, tolerance):
    areas = drawn(w, s, d, turns)
    shape = spiral.geometry(w, s, d, turns)
    assert shape.top_length_um * w == pytest.approx(areas["TopMetal2"], rel=tolerance)
    assert shape.lower_length_um * w == pytest.approx(areas["TopMetal1"], rel=0.005, abs=1e-6)


@pytest.mark.parametrize("arguments, words", [
    ((1.9, 2.1, 100, 3), "w = 1.9 um is outside 2 to 30 um"),
    ((31, 2.1, 400, 3), "w = 31 um is outside"),
    ((8, 2.0, 150, 3), "s = 2 um is outside 2.1 to 30 um"),
    ((8, 2.1, 150, 0), "nr_r = 0 is outside 1 to 12 turns"),
    ((8, 2.1, 150, 13), "nr_r = 13 is outside"),
    ((8, 2.1, 150, 2.5), "nr_r = 2.5 is not a whole number"),
    ((8, 2.1, 600, 3), "d = 600 um is outside"),
    ((8, 2.1, float("nan"), 3), "d = nan is not a number"),
])
def test_pcell_parameters_outside_the_range_are_refused(arguments, words):
    with pytest.raises(SpiralError, match=re.escape(words)):
        spiral.geometry(*arguments)


def test_diameter_just_under_the_pcell_minimum_is_refused():
    least = spiral.minimum_diameter(8, 2.1, 3)
    assert spiral.geometry(8, 2.1, least, 3).d_um == pytest.approx(least)
    with pytest.raises(SpiralError, match="the PCell would draw its minimum instead"):
        spiral.geometry(8, 2.1, least - 0.02, 3)


@pytest.mark.parametrize("corner, temperature, words", [("nokit", 27, "none of typ, bcs, wcs"),
                                                       ("typ", -300, "out of reason")])
def test_unknown_corner_and_temperature_are_refused(corner, temperature, words):
    with pytest.raises(SpiralError, match=words):
        spiral.model(8, 2.1, 150, 3, 2.44e9, temperature, corner)


@pytest.mark.parametrize("arguments, words", [
    (["missing.s2p", "--freq", F], "missing.s2p does not exist"),
    (["garbled.s2p", "--freq", F], "garbled.s2p"),
    (["pi_unequal.s2p", "--freq", 2.6e9], "2.6e+09 Hz is outside the 2.3e+09 to 2.5e+09 Hz of"),
    (["pi_unequal.s2p", "--freq", 2.2e9], "2.2e+09 Hz is outside"),
    (["pi_unequal.s2p", "--freq", 2.42e9], "is not a point of"),
    (["raw.s2p", "--freq", F, "--open", "open_other.s2p", "--short", "short.s2p"],
     "open_other.s2p holds other frequencies than"),
    (["raw.s2p", "--freq", F, "--open", "open.s2p", "--short", "open_other.s2p"],
     "open_other.s2p holds other frequencies than"),
    (["raw.s2p", "--freq", F, "--open", "open.s2p"], "needs both an open and a short file"),
])
def test_bad_input_fails_with_a_message(capsys, arguments, words):
    arguments = [str(CASES / argument) if str(argument).endswith(".s2p") else argument for argument in arguments]
    status, printed, error = run(capsys, *arguments)
    assert status == 1 and printed == {}
    assert words in error


def test_inductor_model_command_writes_the_file(tmp_path, capsys):
    assert cli.main(["inductor-model", "--out", str(tmp_path / "inductor2.lib")]) == 0
    assert (tmp_path / "inductor2.lib").read_text() == MODEL.read_text()


def test_inductor_model_into_a_folder_is_refused(tmp_path, capsys):
    out = tmp_path / "inductor2.lib"
    out.mkdir()
    assert cli.main(["inductor-model", "--out", str(out)]) == 1
    assert capsys.readouterr().err == f"grelna: {out} is a folder, so the model was not written\n"
    assert list(tmp_path.iterdir()) == [out] and list(out.iterdir()) == []


def test_inductor_model_into_a_missing_folder_is_refused(tmp_path, capsys):
    out = tmp_path / "none" / "inductor2.lib"
    assert cli.main(["inductor-model", "--out", str(out)]) == 1
    assert capsys.readouterr().err == (f"grelna: the folder {tmp_path / 'none'} of {out} does not exist, so the model "
                                       f"was not written\n")
    assert list(tmp_path.iterdir()) == []


def test_inductor_model_into_a_pipe_is_refused(tmp_path, capsys):
    out = tmp_path / "inductor2.lib"
    os.mkfifo(out)
    assert cli.main(["inductor-model", "--out", str(out)]) == 1
    assert capsys.readouterr().err == f"grelna: {out} is not a file, so the model was not written\n"
    assert list(tmp_path.iterdir()) == [out] and out.is_fifo()


def test_failed_model_write_keeps_the_earlier_file_and_leaves_no_part(tmp_path, capsys, monkeypatch):
    out = tmp_path / "inductor2.lib"
    out.write_text("* earlier model\n")

    def full(self, target):
        raise OSError(errno.ENOSPC, "No space left on device")

    monkeypatch.setattr(Path, "replace", full)
    assert cli.main(["inductor-model", "--out", str(out)]) == 1
    assert capsys.readouterr().err == f"grelna: {out} could not be written (No space left on device)\n"
    assert list(tmp_path.iterdir()) == [out] and out.read_text() == "* earlier model\n"


def test_relaxation_time_of_the_substrate():
    stated = spiral.model(8, 2.1, 150, 6, 2.44e9)
    assert stated.rsub * stated.csub == pytest.approx(0.5 * 8.8541878128e-12 * 11.9, rel=1e-9, abs=0)
    assert stated.rsub * stated.csub == pytest.approx(52.7e-12, rel=1e-3, abs=0)


def test_substrate_branch_tends_to_the_bare_resistor_far_below_the_relaxation():
    stated = spiral.model(8, 2.1, 150, 6, 2.44e9)
    folded = stated.pi(1e7)
    assert folded.rp1 == pytest.approx(2 * stated.rsub, rel=1e-4)
    assert folded.cp1 == pytest.approx(stated.cox / 2, rel=1e-3, abs=0)
    assert folded.rp1 == folded.rp2 and folded.cp1 == folded.cp2


def test_substrate_branch_tends_to_cox_in_series_with_csub_far_above_the_relaxation():
    stated = spiral.model(8, 2.1, 150, 6, 2.44e9)
    folded = stated.pi(1e13)
    series = 1 / (2 / stated.cox + 2 / stated.csub)
    assert folded.cp1 == pytest.approx(series, rel=1e-4, abs=0)
    assert folded.rp1 < 1e-4 * 2 * stated.rsub


def test_folded_branch_at_f0_lies_between_its_limits():
    stated = spiral.model(8, 2.1, 150, 6, 2.44e9)
    folded = stated.pi()
    assert 1 / (2 / stated.cox + 2 / stated.csub) < folded.cp1 < stated.cox / 2
    assert 0 < folded.rp1 < 2 * stated.rsub


@pytest.mark.parametrize("temperature, resistivity", [(85, 73.75), (-20, 34.37)])
def test_substrate_resistance_follows_the_mobility_law(temperature, resistivity):
    # 50 ohm cm at 300.15 K times (T / 300.15 K) to the 2.2, spread from a disc of the octagon's area
    hand = 50 * ((temperature + 273.15) / 300.15) ** 2.2
    assert hand == pytest.approx(resistivity, abs=0.01)
    shape = spiral.geometry(8, 2.1, 150, 6)
    radius = math.sqrt(2 * (math.sqrt(2) - 1) * (shape.outer_um * 1e-6) ** 2 / math.pi)
    assert spiral.substrate_resistance(shape, temperature) == pytest.approx(hand * 1e-2 / (4 * radius), rel=1e-9)
    cool = spiral.substrate_resistance(shape)
    assert (spiral.substrate_resistance(shape, temperature) > cool) is (temperature > 27)
    assert spiral.substrate_capacitance(shape) == pytest.approx(4 * radius * 8.8541878128e-12 * 11.9, rel=1e-9, abs=0)


def test_self_resonance_matches_a_hand_calculation_from_l_and_cox():
    stated = spiral.model(7, 2.1, 203.53, 6, 2.44e9, 85, "wcs")
    hand = 1 / (2 * math.pi * math.sqrt(stated.l * stated.cox / 2))
    assert stated.self_resonance() == pytest.approx(hand, rel=0.01)
    assert stated.self_resonance() < hand
    shorted = stated.admittance(stated.self_resonance(), substrate=False)[0, 0]
    assert abs(shorted.imag) < 1e-6 * abs(shorted.real) + 1e-12


def candidate(q, outer=300.0, w=8.0):
    stated = spiral.Spiral(l=10e-9, rs=2 * math.pi * 2.44e9 * 10e-9 / q, cox=100e-15, rsub=900.0, csub=60e-15,
                           frequency=2.44e9)
    return spiral.Candidate(w, 2.1, 200.0, 5, outer, stated)


def test_best_takes_the_higher_q_in_both_orders():
    low, high = candidate(8.0), candidate(8.5, outer=400.0)
    assert spiral.best([low, high]) is high
    assert spiral.best([high, low]) is high


def test_best_takes_the_smaller_outline_at_equal_q_in_both_orders():
    small, large = candidate(8.0, outer=250.0), candidate(8.0, outer=260.0)
    assert spiral.best([small, large]) is small
    assert spiral.best([large, small]) is small


def test_best_of_nothing_is_refused():
    with pytest.raises(SpiralError, match="no candidate"):
        spiral.best([])


SMALL_GRID = [(6.0, 2.1, 4), (8.0, 2.1, 4), (8.0, 2.1, 5)]


def nearest(words):
    match = re.search(r"the nearest L that one reaches is ([\d.]+) nH", words)
    assert match, words
    return float(match[1])


def test_target_just_inside_and_just_past_the_greatest_reachable_l():
    with pytest.raises(SpiralError) as refused:
        spiral.search(100, max_outer_um=200, srf_min_hz=0, grid=SMALL_GRID)
    most = nearest(str(refused.value))
    inside = spiral.search(most * 1.004, max_outer_um=200, srf_min_hz=0, grid=SMALL_GRID)
    assert inside.outer_um <= 200 and inside.spiral.l * 1e9 == pytest.approx(most, rel=1e-3)
    with pytest.raises(SpiralError) as past:
        spiral.search(most * 1.006, max_outer_um=200, srf_min_hz=0, grid=SMALL_GRID)
    assert nearest(str(past.value)) == pytest.approx(most, rel=1e-3)


def test_target_just_inside_and_just_past_the_least_reachable_l():
    with pytest.raises(SpiralError) as refused:
        spiral.search(0.01, srf_min_hz=0, grid=SMALL_GRID)
    least = nearest(str(refused.value))
    inside = spiral.search(least * 0.996, srf_min_hz=0, grid=SMALL_GRID)
    assert inside.d_um == pytest.approx(spiral.minimum_diameter(inside.w_um, inside.s_um, inside.turns), abs=0.01)
    with pytest.raises(SpiralError, match="nearest L"):
        spiral.search(least * 0.994, srf_min_hz=0, grid=SMALL_GRID)


def test_self_resonance_just_above_and_just_below_the_floor():
    grid = [(8.0, 2.1, 5)]
    free = spiral.search(12, srf_min_hz=0, grid=grid)
    below = spiral.search(12, srf_min_hz=free.srf * 0.9999, grid=grid)
    assert below.d_um == free.d_um
    above = spiral.search(12, srf_min_hz=free.srf * 1.0001, grid=grid)
    assert above.d_um < free.d_um and above.srf >= free.srf * 1.0001
    with pytest.raises(SpiralError, match="self-resonance above"):
        spiral.search(12, srf_min_hz=free.srf * 1.02, grid=grid)


def test_search_meets_every_bound_and_takes_the_highest_q():
    found, _ = spiral.candidates(10e-9, 2.44e9, 300, 5e9, 85, "wcs")
    chosen = spiral.best(found)
    assert len(found) > 1
    assert all(abs(one.spiral.l / 10e-9 - 1) <= 0.005 for one in found)
    assert all(one.outer_um <= 300 and one.srf >= 5e9 for one in found)
    assert chosen.q == max(one.q for one in found)
    for one in found:
        assert one.d_um == round(one.d_um, 2) and round(one.w_um * 100) == one.w_um * 100


@pytest.mark.parametrize("target", [-15, 0, float("nan"), float("inf")])
def test_bad_target_is_refused(target):
    with pytest.raises(SpiralError, match="target L must be a positive number"):
        spiral.search(target)


def spiral_command(capsys, *arguments):
    status = cli.main(["spiral", *map(str, arguments)])
    captured = capsys.readouterr()
    printed = dict(line.split(" = ", 1) for line in captured.out.splitlines())
    return status, printed, captured.err


@pytest.mark.parametrize("arguments, words", [
    ((), "one of the arguments --l --tune-ff is required"),
    (("--l", "fifteen"), "invalid float value: 'fifteen'"),
    (("--l", "15", "--tune-ff", "400"), "not allowed with argument"),
])
def test_missing_or_garbled_target_fails(capsys, arguments, words):
    with pytest.raises(SystemExit) as stopped:
        cli.main(["spiral", *arguments])
    assert stopped.value.code == 2
    assert words in capsys.readouterr().err


def test_negative_target_fails_naming_it(capsys):
    status, printed, error = spiral_command(capsys, "--l", -15)
    assert status == 1 and printed == {}
    assert "target L must be a positive number, not -15" in error


def test_unknown_corner_fails_naming_it(capsys):
    status, printed, error = spiral_command(capsys, "--l", 15, "--corner", "nokit")
    assert status == 1 and printed == {}
    assert "corner 'nokit' is not in" in error


def test_spiral_command_gives_15_nh_in_ngspice_above_the_floor(tmp_path, capsys):
    status, printed, _ = spiral_command(capsys, "--l", 15)
    assert status == 0
    names = ["corner", "freq_ghz", "w_um", "s_um", "d_um", "nr_r", "l_nh", "rs_ohm", "q_tt", "q_ss_hot", "cox_ff",
             "cp1_ff", "rp1_ohm", "srf_ghz", "outer_um"]
    assert list(printed) == names
    assert printed["corner"] == "ss_hot" and printed["freq_ghz"] == "2.44"
    assert float(printed["srf_ghz"]) > 5
    assert float(printed["q_ss_hot"]) < float(printed["q_tt"])
    hand = 1 / (2 * math.pi * math.sqrt(float(printed["l_nh"]) * 1e-9 * float(printed["cox_ff"]) * 1e-15 / 2))
    assert float(printed["srf_ghz"]) * 1e9 == pytest.approx(hand, rel=0.01)

    # the written subcircuit at the printed geometry, extracted from ngspice's Y parameters
    size = " ".join(f"{name}={float(printed[key])}e-6" for name, key in (("w", "w_um"), ("s", "s_um"), ("d", "d_um")))
    body = "\n".join([PORTS, f".include {MODEL}", ".temp 85",
                      f"xspiral one two 0 inductor2 {size} nr_r={printed['nr_r']}"])
    path = ngspice_touchstone(tmp_path, body, "searched", "1 2.44e9 2.44e9", "wcs")
    status, extracted, _ = run(capsys, path, "--freq", 2.44e9)
    assert status == 0
    assert extracted["l_nh"] == pytest.approx(15, rel=0.01)
    assert extracted["rs_ohm"] == pytest.approx(float(printed["rs_ohm"]), rel=0.01)


def test_resonance_with_a_load_matches_a_hand_calculation():
    stated = replace(spiral.model(8, 2.1, 150, 6, 2.44e9), rsub=1e-9)
    hand = 1 / (2 * math.pi * math.sqrt(stated.l * (stated.cox / 2 + 400e-15)))
    assert spiral.resonance(stated, 400e-15) == pytest.approx(hand, rel=0.01)
    assert spiral.resonance(stated) == pytest.approx(stated.self_resonance(), rel=1e-6)

    # the substrate's resistance hides part of the oxide, so the real spiral resonates higher
    assert spiral.resonance(spiral.model(8, 2.1, 150, 6, 2.44e9), 400e-15) > hand


def test_tune_resonates_the_load_at_the_frequency():
    chosen = spiral.tune(400, grid=[(8.0, 2.1, 4), (10.0, 2.1, 4), (10.0, 2.1, 5)])
    assert spiral.resonance(chosen.spiral, 400e-15) == pytest.approx(2.44e9, rel=0.005)


def test_tune_out_of_reach_is_refused_with_the_nearest_resonance():
    with pytest.raises(SpiralError, match="the nearest resonance reached is"):
        spiral.tune(5, max_outer_um=250, grid=[(8.0, 2.1, 4)])


@pytest.mark.parametrize("load", [-1, float("nan")])
def test_bad_load_is_refused(load):
    with pytest.raises(SpiralError, match="load capacitance must be a number of 0 or more"):
        spiral.tune(load)


def test_tune_with_no_allowed_geometry_is_refused():
    with pytest.raises(SpiralError, match="no inductor2 geometry meets an outer width of at most 150 um"):
        spiral.tune(5, max_outer_um=150, grid=[(8.0, 2.1, 4)])


def test_spiral_command_tunes_a_load(capsys):
    status, printed, _ = spiral_command(capsys, "--tune-ff", 434, "--corner", "tt")
    assert status == 0
    assert list(printed)[-1] == "resonance_ghz" and printed["corner"] == "tt" and printed["freq_ghz"] == "2.44"
    assert float(printed["resonance_ghz"]) == pytest.approx(2.44, rel=0.005)
    assert float(printed["outer_um"]) <= 339.98 and float(printed["srf_ghz"]) > 5


def test_spiral_command_keeps_the_self_resonance_above_the_frequency_of_use(capsys):
    status, printed, error = spiral_command(capsys, "--l", 15, "--freq", 5.8e9)
    assert status == 0 and error == ""
    assert printed["freq_ghz"] == "5.8" and float(printed["srf_ghz"]) > 5.8
    assert float(printed["l_nh"]) == pytest.approx(15, rel=0.005)


def test_spiral_command_with_no_spiral_above_the_frequency_of_use_fails(capsys):
    status, printed, error = spiral_command(capsys, "--l", 15, "--freq", 12e9)
    assert status == 1 and printed == {}
    assert error == ("grelna: no inductor2 geometry reaches 15 nH within 0.5% with an outer width of at most 339.98 um "
                     "and a self-resonance above the frequency of use, 12 GHz; the nearest L that one reaches is "
                     "13.62 nH\n")


def test_search_and_tune_refuse_a_self_resonance_below_the_frequency_of_use():
    grid = [(7.0, 2.1, 6), (5.5, 2.1, 6)]
    assert spiral.search(15, 2.44e9, srf_min_hz=0, grid=grid).srf < 5.8e9
    assert spiral.search(15, 5.8e9, srf_min_hz=0, grid=grid).srf > 5.8e9
    with pytest.raises(SpiralError, match="a self-resonance above the frequency of use, 9 GHz"):
        spiral.search(15, 9e9, srf_min_hz=0, grid=grid)

    # 12 turns resonate 10 fF at 4 GHz with their self-resonance at 2.43 GHz, and one turn reaches no lower than 37 GHz
    with pytest.raises(SpiralError, match="resonates with 10 fF within 0.5% of 4 GHz"):
        spiral.tune(10, 4e9, srf_min_hz=0, grid=[(6.5, 2.1, 12), (2.0, 2.1, 1)])


@pytest.mark.parametrize("arguments, words", [
    (("--tune-ff", 1e308), "the load of 1e+308 fF is past the 1.277e+05 fF that the least inductance of the search "
                           "grid, 0.0333 nH, resonates at 2.44 GHz"),
    (("--tune-ff", 400, "--freq", 0), "the frequency must be a positive number, not 0.0"),
    (("--l", 15, "--freq", 1e308), "the frequency of use of 1e+308 Hz is not below 1.427e+12 Hz, the highest "
                                   "self-resonance of the search grid"),
    (("--l", 15, "--freq", 1e-300), "the frequency of use of 1e-300 Hz is so low that the square of its angular "
                                    "frequency underflows"),
    (("--tune-ff", 400, "--freq", 1e-300), "the frequency of use of 1e-300 Hz is so low that the square of its "
                                           "angular frequency underflows"),
])
def test_spiral_command_refuses_a_load_or_frequency_that_no_spiral_can_meet(capsys, arguments, words):
    status, printed, error = spiral_command(capsys, *arguments)
    assert status == 1 and printed == {}
    assert error == f"grelna: {words}\n"


@pytest.mark.parametrize("margin, past", [(0.999, False), (1.001, True)])
def test_load_just_within_and_just_past_what_the_least_inductance_resonates(margin, past):
    grid = [(8.0, 2.1, 4)]
    shape = spiral.geometry(8.0, 2.1, spiral.minimum_diameter(8.0, 2.1, 4), 4)
    largest = 1 / ((2 * math.pi * 2.44e9) ** 2 * spiral.inductance(shape)) * 1e15
    with pytest.raises(SpiralError) as refused:
        spiral.tune(largest * margin, grid=grid)
    assert ("least inductance of the search grid" in str(refused.value)) == past


def test_outer_width_just_within_and_just_past_the_filler_exclusion_rule():
    assert spiral.OUTER_MAX_UM == pytest.approx(400 - 2 * 30.01)
    grid = [(7.0, 2.1, 6)]
    assert spiral.search(15, max_outer_um=339.98, srf_min_hz=0, grid=grid).outer_um <= 339.98
    for outer in (339.99, 0, float("nan")):
        with pytest.raises(SpiralError, match="within the 339.98 um that GFil.i leaves the PCell"):
            spiral.search(15, max_outer_um=outer, grid=grid)
    with pytest.raises(SpiralError, match="GFil.i"):
        spiral.tune(400, max_outer_um=400, grid=grid)


@pytest.mark.parametrize("temperature, corner", [(85, "wcs"), (-20, "bcs"), (27, "typ"), (50, "typ")])
def test_written_model_makes_the_thermal_noise_of_its_real_part(tmp_path, temperature, corner):
    # A passive one-port at temperature T shows 4 k T Re(Z) of open-circuit noise, so a spiral whose resistors
    # turned noiseless, as ngspice does to a resistance written with temper, reads low here.
    library = ngspice.kit_root() / "libs.tech" / "ngspice" / "models" / "cornerRES.lib"
    deck = "\n".join(["* spiral noise", f".lib {library} res_{corner}", f".include {MODEL}", f".temp {temperature}",
                      "iprobe 0 one dc 0 ac 1", "xspiral one 0 0 inductor2 w=8e-6 s=2.1e-6 d=150e-6 nr_r=6",
                      ".control", "pre_set num_threads=1", "noise v(one) iprobe lin 2 2.44e9 2.45e9", "setplot noise1",
                      "let density = onoise_spectrum[0]^2", "print density", ".endc", ".end", ""])
    log = ngspice.run(deck, tmp_path, "noise.sp")
    density = float(re.search(r"^density = (\S+)", log, flags=re.MULTILINE)[1])
    stated = spiral.model(8, 2.1, 150, 6, 2.44e9, temperature, corner)
    impedance = 1 / stated.admittance(2.44e9)[0, 0]
    assert density == pytest.approx(4 * 1.380649e-23 * (temperature + 273.15) * impedance.real, rel=0.01, abs=0)


def test_written_model_holds_its_resistances_between_the_fitted_temperatures(tmp_path, capsys):
    body = "\n".join([PORTS, f".include {MODEL}", ".temp 50",
                      "xspiral one two 0 inductor2 w=8e-6 s=2.1e-6 d=150e-6 nr_r=6"])
    path = ngspice_touchstone(tmp_path, body, "between", "1 2.44e9 2.44e9", "typ")
    status, printed, _ = run(capsys, path, "--freq", 2.44e9)
    stated = spiral.model(8, 2.1, 150, 6, 2.44e9, 50, "typ")
    assert printed["rs_ohm"] == pytest.approx(stated.rs, rel=0.01)
    assert printed["rp1_ohm"] == pytest.approx(stated.pi().rp1, rel=0.01)


@pytest.mark.parametrize("frequency", [1e-100, 1.0])
def test_skin_factor_at_a_low_frequency_is_finite_and_near_one(frequency):
    factor = spiral.skin_factor(0.01, 3.0, frequency)
    assert math.isfinite(factor) and factor == pytest.approx(1.0, abs=1e-3)


def test_skin_factor_keeps_its_exact_form_at_the_frequency_of_use():
    thickness = 3e-6
    depth = math.sqrt(2 * 0.01 * thickness / (2 * math.pi * 2.44e9 * spiral.MU0))
    ratio = thickness / depth
    assert spiral.skin_factor(0.01, 3.0, 2.44e9) == ratio / (1 - math.exp(-ratio))
