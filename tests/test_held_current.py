import math
import re
import shutil
from pathlib import Path

import pytest

from grelna import bench, corners, held_current, netlist, ngspice
from grelna.design import load
from grelna.held_current import HeldError, Law, Range, Row

import bench_cases

CASES = Path(__file__).resolve().parent / "cases" / "held_current"
S21 = Row("s21", "sp", "s21_min_db", "min", 10.0, 1.0)
NF = Row("nf", "noise", "nf_max_db", "max", 6.0, 1.0)


def kit(folder, corner_file="cornerRES.lib", model_file="resistors_mod.lib"):
    models = folder / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    shutil.copy(CASES / corner_file, models / "cornerRES.lib")
    shutil.copy(CASES / model_file, models / "resistors_mod.lib")
    return folder


@pytest.fixture(scope="module")
def sheet():
    return held_current.read_sheet()


def test_inverse_r_law_at_ss_hot_follows_the_hand_calculation(sheet, known):
    # 286 ohm per square at wcs, raised by 170 ppm/K and 0.4 ppm/K2 over the 58 K from 27 to 85 C
    hand = 13.5 * 260 / (286 * (1 + 170e-6 * 58 + 0.4e-6 * 58 ** 2))
    assert hand == pytest.approx(12.1367, abs=1e-4)
    assert Law("inverse_r", 13.5).current_ua(known["ss_hot"], sheet) == pytest.approx(hand, rel=1e-9)


def test_inverse_r_law_at_tt_is_the_nominal(sheet, known):
    assert Law("inverse_r", 13.5).current_ua(known["tt"], sheet) == pytest.approx(13.5, rel=1e-12)


def test_flat_law_and_edges_at_a_crossing(sheet, known):
    corner = known["sf_hot_rlow"]
    assert Law("flat", 13.5).current_ua(corner, sheet) == 13.5
    assert Law("upper", 13.5, 0.08).current_ua(corner, sheet) == pytest.approx(14.58)
    assert Law("lower", 13.5, 0.08).current_ua(corner, sheet) == pytest.approx(12.42)


def rppd_ohm(corner, folder):
    """A 400 um rppd's resistance in ngspice at the corner's resistor spread and temperature."""
    models = ngspice.kit_root() / "libs.tech" / "ngspice"
    deck = "\n".join([
        "rppd at one corner", f".lib {models / 'models' / 'cornerRES.lib'} res_{corner.res}", f".temp {corner.temp:g}",
        "X1 a 0 0 rppd w=1u l=400u", "v1 a 0 1", ".control", f"pre_osdi {models / 'osdi' / 'r3_cmc.osdi'}", "op",
        "let resistance = -1 / i(v1)", "print resistance", ".endc", ".end", ""])
    log = ngspice.run(deck, folder, "rppd.sp")
    return bench.figures(log, ["resistance"], folder)["resistance"]


@pytest.mark.parametrize("res, temp", [("typ", 85.0), ("bcs", 85.0), ("wcs", -20.0)])
def test_sheet_follows_an_rppd_in_ngspice(sheet, tmp_path, res, temp):
    corner = corners.Corner("moved", "tt", 1.2, temp, res, "typ")
    reference = corners.Corner("reference", "tt", 1.2, 27.0, "typ", "typ")
    ratio = rppd_ohm(corner, tmp_path / "moved") / rppd_ohm(reference, tmp_path / "reference")

    # the contacts' own coefficient moves the 400 um resistor's ratio by under 0.05 %
    assert ratio == pytest.approx(sheet.at(corner) / sheet.at(reference), rel=5e-4)


def test_sheet_read_from_the_case_kit(tmp_path):
    sheet = held_current.read_sheet(kit(tmp_path))
    assert sheet.ohm == {"typ": 260.0, "wcs": 286.0, "bcs": 234.0}
    assert (sheet.tc1, sheet.tc2) == (170e-6, 0.4e-6)


@pytest.mark.parametrize("files, words", [
    (("cornerRES_no_wcs.lib", "resistors_mod.lib"), "has no section res_wcs"),
    (("cornerRES_garbled.lib", "resistors_mod.lib"), "rsh_rppd = 26O.0 is not a number"),
    (("cornerRES.lib", "resistors_mod_no_tc1.lib"), "holds 0 values of tc1, not one"),
])
def test_garbled_kit_is_refused(tmp_path, files, words):
    with pytest.raises(HeldError, match=words):
        held_current.read_sheet(kit(tmp_path, *files))


def test_missing_kit_file_is_refused(tmp_path):
    folder = kit(tmp_path)
    (folder / "libs.tech" / "ngspice" / "models" / "resistors_mod.lib").unlink()
    with pytest.raises(HeldError, match="resistors_mod.lib does not exist"):
        held_current.read_sheet(folder)


@pytest.mark.parametrize("kind, nominal, spread, words", [
    ("linear", 13.5, 0.0, "no law 'linear'"),
    ("flat", -13.5, 0.0, "is not a positive number"),
    ("flat", math.nan, 0.0, "is not a positive number"),
    ("upper", 13.5, 1.0, "is not a fraction"),
    ("lower", 13.5, -0.01, "is not a fraction"),
    ("flat", 13.5, 0.08, "takes no spread"),
])
def test_bad_law_is_refused(kind, nominal, spread, words):
    with pytest.raises(HeldError, match=words):
        Law(kind, nominal, spread)


def cells_of(tmp_path, reference):
    path = tmp_path / f"{reference}.toml"
    text, count = re.subn(r'(?m)^reference = "\w+"$', f'reference = "{reference}"', bench_cases.DESIGN.read_text())
    assert count == 1
    path.write_text(text)
    return netlist.write_cells(load(path), tmp_path / reference)[0].parent


def test_held_cells_put_the_source_in_place_of_mp1(tmp_path):
    cells = cells_of(tmp_path, "constant_gm")
    held = held_current.held_cells(cells, tmp_path / "held", 13.5)
    text = (held / "bias.spice").read_text()
    assert "IHELD vdd bias_cascode dc 13.5u" in text
    assert "XMP1 " not in text and "XMP2 " in text
    assert (cells / "bias.spice").read_text().count("XMP1 ") == 1


def test_held_cells_put_one_source_in_place_of_the_flat_output_mirror(tmp_path):
    cells = cells_of(tmp_path, "flat")
    text = (held_current.held_cells(cells, tmp_path / "held", 13.96) / "bias.spice").read_text()
    assert text.count("IHELD vdd bias_cascode dc 13.96u") == 1
    assert "XMOP " not in text and "XMOC " not in text and "XMPP1 " in text


def test_held_cells_refuse_a_bias_without_mp1(tmp_path):
    cells = cells_of(tmp_path, "rref")
    with pytest.raises(HeldError, match="holds 0 lines of MP1 or of MOP and MOC"):
        held_current.held_cells(cells, tmp_path / "held", 13.5)


def test_held_cells_refuse_a_missing_bias(tmp_path):
    (tmp_path / "cells").mkdir()
    with pytest.raises(HeldError, match="bias.spice does not exist"):
        held_current.held_cells(tmp_path / "cells", tmp_path / "held", 13.5)


@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_worst_picks_the_least_and_the_greatest_in_either_order(order):
    figures = {"tt": {"sp": {"s21_min_db": 12.6}, "noise": {"nf_max_db": 4.7}},
               "ss_cold": {"sp": {"s21_min_db": 10.6}, "noise": {"nf_max_db": 5.1}}}
    results = {corner: figures[corner] for corner in order}
    assert held_current.worst(S21, results) == (10.6, "ss_cold")
    assert held_current.worst(NF, results) == (5.1, "ss_cold")


def test_worst_refuses_a_missing_figure():
    results = {"tt": {"sp": {"s21_min_db": 12.6}}, "ss_cold": {"sp": {}}}
    with pytest.raises(HeldError, match="the sp bench at ss_cold gave no s21_min_db"):
        held_current.worst(S21, results)


def test_worst_refuses_a_missing_bench_and_a_nan():
    with pytest.raises(HeldError, match="the noise bench at tt gave no nf_max_db"):
        held_current.worst(NF, {"tt": {"sp": {"s21_min_db": 12.6}}})
    with pytest.raises(HeldError, match="gave s21_min_db = nan"):
        held_current.worst(S21, {"tt": {"sp": {"s21_min_db": math.nan}}})
    with pytest.raises(HeldError, match="no corner's results"):
        held_current.worst(S21, {})


def test_row_holds_at_its_limit_and_not_just_past_it():
    assert held_current.holds(S21, 10.0) and not held_current.holds(S21, 9.999)
    assert held_current.holds(NF, 6.0) and not held_current.holds(NF, 6.001)


@pytest.mark.parametrize("points", [
    [(12.0, 9.0), (13.0, 11.0), (14.0, 13.0)],
    [(14.0, 13.0), (12.0, 9.0), (13.0, 11.0)],
])
def test_range_of_a_rising_row_starts_at_the_interpolated_crossing(points):
    assert held_current.holding_ranges(S21, points) == [Range(12.5, 14.0, False, True)]


def test_range_of_a_falling_max_row_ends_at_the_interpolated_crossing():
    points = [(12.0, 5.0), (13.0, 5.5), (14.0, 6.5)]
    assert held_current.holding_ranges(NF, points) == [Range(12.0, 13.5, True, False)]


def test_range_of_a_row_that_holds_in_the_middle_has_two_crossings():
    margin, = [row for row in held_current.saturation_rows(50.0) if row.name == "m2_margin"]
    points = [(12.0, 40.0), (13.0, 60.0), (14.0, 60.0), (15.0, 20.0)]
    assert held_current.holding_ranges(margin, points) == [Range(12.5, 14.25, False, False)]


def test_range_just_past_the_limit_is_empty():
    assert held_current.holding_ranges(S21, [(12.0, 9.99), (13.0, 9.999)]) == []


def test_range_refuses_one_point_and_a_repeated_current():
    with pytest.raises(HeldError, match="needs two"):
        held_current.holding_ranges(S21, [(12.0, 11.0)])
    with pytest.raises(HeldError, match="judged twice"):
        held_current.holding_ranges(S21, [(12.0, 11.0), (12.0, 12.0)])


@pytest.mark.parametrize("names", [("s21", "iip3"), ("iip3", "s21")])
def test_window_edges_are_the_greatest_low_and_the_least_high_in_either_order(names):
    ranges = {"s21": [Range(12.4, 15.7, False, True)], "iip3": [Range(11.7, 14.6, True, False)]}
    assert held_current.window({name: ranges[name] for name in names}) == [Range(12.4, 14.6, False, False)]


@pytest.mark.parametrize("names", [("s21", "m2_margin"), ("m2_margin", "s21")])
def test_window_is_empty_where_ranges_do_not_meet_and_names_the_rows_that_close_it(names):
    ranges = {"s21": [Range(12.4, 15.7, False, True)], "m2_margin": [Range(11.7, 12.1, True, False)]}
    ordered = {name: ranges[name] for name in names}
    assert held_current.window(ordered) == []
    rows, gap, edges = held_current.closing(ordered)
    assert rows == ["s21", "m2_margin"]
    assert gap == pytest.approx(0.3)
    assert edges == (12.1, 12.4)


def test_window_names_a_row_that_holds_nowhere():
    ranges = {"s21": [Range(12.4, 15.7, False, True)], "iip3": []}
    assert held_current.window(ranges) == []
    assert held_current.closing(ranges) == (["iip3"], None, None)


def test_window_refuses_no_rows():
    with pytest.raises(HeldError, match="no row's range"):
        held_current.window({})


def test_envelope_of_the_fifth_review_window():
    nominal, spread = held_current.envelope(12.4, 14.6)
    assert nominal == pytest.approx(13.5)
    assert spread == pytest.approx(1.1 / 13.5)
    with pytest.raises(HeldError, match="has no envelope"):
        held_current.envelope(14.6, 12.4)


def test_cascode_scales_at_ff_hot_low_follow_the_hand_calculation(sheet, known):
    corner = known["ff_hot_low"]
    held = 260 / (234 * (1 + 170e-6 * 58 + 0.4e-6 * 58 ** 2))
    assert held_current.shift_scale("rppd", corner, sheet) == 1.0
    assert held_current.shift_scale("held", corner, sheet) == pytest.approx(held, rel=1e-9)
    assert held_current.shift_scale("ptat", corner, sheet) == pytest.approx(held * 358.15 / 300.15, rel=1e-9)


def test_cascode_scale_at_tt_is_one(sheet, known):
    for cascode in held_current.CASCODES:
        assert held_current.shift_scale(cascode, known["tt"], sheet) == pytest.approx(1.0, rel=1e-12)


def test_unknown_cascode_level_is_refused(sheet, known):
    with pytest.raises(HeldError, match="no cascode level 'diode'"):
        held_current.shift_scale("diode", known["tt"], sheet)


def test_held_cells_scale_rshift(tmp_path):
    cells = cells_of(tmp_path, "constant_gm")
    held = held_current.held_cells(cells, tmp_path / "held", 13.5, 1.1)
    length = load(bench_cases.DESIGN).resistors["rshift"].l_um * 1.1
    assert f"XRSHIFT bias_cascode mirror vss rppd w=0.500u l={length:.4f}u" in (held / "bias.spice").read_text()


def test_law_names_tell_the_kind_the_spread_and_the_nominal():
    assert Law("flat", 13.3).name == "flat_13.3ua"
    assert Law("upper", 13.96, 0.08595988538681949).name == "upper_8.6pct_13.96ua"
    assert Law("lower", 13.96, 0.08595988538681949).name != Law("upper", 13.96, 0.08595988538681949).name


def test_held_cells_refuse_a_flat_output_mirror_without_its_ctat_share(tmp_path):
    cells = cells_of(tmp_path, "flat")
    bias = cells / "bias.spice"
    bias.write_text(re.sub(r"(?m)^XMOC .*\n", "", bias.read_text()))
    with pytest.raises(HeldError, match="holds 1 lines of MP1 or of MOP and MOC"):
        held_current.held_cells(cells, tmp_path / "held", 13.96)
