import math
import os
import re
import shutil
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from conftest import LIMITS, ROOT, run_command
from grelna import devices, divider, ngspice, spiral
from grelna.design import DesignError, load
from grelna.divider import DividerError

CASES = ROOT / "tests" / "cases" / "design"
DESIGN = ROOT / "design" / "lna.toml"
F0 = 2.44e9
OMEGA = 2 * math.pi * F0
RL = 50.0

# the tank of the design file at tt and a stiffer one, both within reach
TARGETS = [(907.5e-6, 6484e-6), (5e-3, 30e-3), (15e-3, 12e-3)]
DIVIDERS = [(1.5e-12, 0.5e-12), (0.5e-12, 1.5e-12), (3e-12, 3e-12)]
PRINTED = ["c1_ff", "c2_ff", "g_us", "b_us", "m3_gds_us", "m3_cdd_ff", "ld2_l_nh", "ld2_q", "r_tank_ohm", "m3_vds_v",
           "m3_vgs_v", "m3_drain_load_re_ohm", "m3_drain_load_im_ohm"]


def circuit(omega, c1, c2, rl=RL):
    """C2 in series with R_L and C1 in parallel, a second calculation to the module's."""
    return 1 / (1 / (1j * omega * c2) + 1 / (1 / rl + 1j * omega * c1))


@pytest.mark.parametrize("c1, c2", DIVIDERS)
def test_thesis_forms_are_the_parallel_form_of_the_circuit(c1, c2):
    admittance = circuit(OMEGA, c1, c2)
    assert divider.load_impedance(OMEGA, c1, c2) == pytest.approx(1 / admittance.real, rel=1e-12)
    assert divider.equivalent_capacitance(OMEGA, c1, c2) == pytest.approx(admittance.imag / OMEGA, rel=1e-12, abs=0)
    assert divider.admittance(F0, c1, c2) == pytest.approx(admittance, rel=1e-12)


@pytest.mark.parametrize("g, b", TARGETS)
def test_closed_form_gives_back_its_target_through_5_3_and_5_4(g, b):
    c1, c2 = divider.solve(g, b, F0)
    assert c1 > 0 and c2 > 0
    assert 1 / divider.load_impedance(OMEGA, c1, c2) == pytest.approx(g, rel=1e-10)
    assert OMEGA * divider.equivalent_capacitance(OMEGA, c1, c2) == pytest.approx(b, rel=1e-10)


@pytest.mark.parametrize("c1, c2", DIVIDERS)
def test_5_3_and_5_4_of_a_divider_solve_back_to_it(c1, c2):
    g = 1 / divider.load_impedance(OMEGA, c1, c2)
    b = OMEGA * divider.equivalent_capacitance(OMEGA, c1, c2)
    assert divider.solve(g, b, F0) == pytest.approx((c1, c2), rel=1e-10, abs=0)


def square(c1, c2):
    return (OMEGA * RL * (c1 + c2)) ** 2


@pytest.mark.parametrize("c1, c2", [(100e-12, 100e-12), (200e-12, 20e-12), (20e-12, 200e-12)])
def test_approximations_hold_where_the_square_is_large(c1, c2):
    assert square(c1, c2) > 2e4
    assert divider.approximate_impedance(c1, c2) == pytest.approx(divider.load_impedance(OMEGA, c1, c2), rel=1e-4)
    assert divider.approximate_capacitance(c1, c2) == pytest.approx(
        divider.equivalent_capacitance(OMEGA, c1, c2), rel=5e-4, abs=0)


@pytest.mark.parametrize("c1, c2", [(1.5e-12, 0.5e-12), (0.5e-12, 1.5e-12), (1e-12, 1e-12)])
def test_approximations_miss_where_the_square_is_near_one(c1, c2):
    assert square(c1, c2) < 3
    impedance = divider.approximate_impedance(c1, c2) / divider.load_impedance(OMEGA, c1, c2)
    capacitance = divider.approximate_capacitance(c1, c2) / divider.equivalent_capacitance(OMEGA, c1, c2)

    # (5.5) is (5.3) times x^2 / (1 + x^2), and (5.6) lies C2^2 / ((1 + x^2)(C1 + C2)) under (5.4)
    assert impedance == pytest.approx(square(c1, c2) / (1 + square(c1, c2)), rel=1e-12)
    assert impedance < 0.95 and capacitance < 0.95


def susceptance_for(g, resistance):
    """The B at which the target's series form has the given resistance."""
    return math.sqrt(g / resistance - g ** 2)


def test_series_resistance_just_under_r_l_is_reached():
    g = 5e-3
    b = susceptance_for(g, RL * 0.999)
    c1, c2 = divider.solve(g, b, F0)
    assert 0 < c1 < 0.1e-12 and c2 > 0
    assert abs(circuit(OMEGA, c1, c2) - complex(g, b)) < 1e-9 * abs(complex(g, b))


def test_series_resistance_just_over_r_l_is_refused():
    g = 5e-3
    with pytest.raises(DividerError, match=r"its series form has 50\.05 ohm, not under R_L = 50 ohm"):
        divider.solve(g, susceptance_for(g, RL * 1.001), F0)


def test_conductance_just_under_one_over_r_l_needs_a_large_c2():
    """C2 goes to infinity where G reaches 1/R_L, for every B > 0, since R_L with C1 alone gives G = 1/R_L."""
    ordinary = divider.solve(0.5 / RL, 20e-3, F0)[1]
    c1, c2 = divider.solve(0.999 / RL, 20e-3, F0)
    assert c2 > 100 * ordinary
    assert abs(circuit(OMEGA, c1, c2) - complex(0.999 / RL, 20e-3)) < 1e-7 * abs(complex(0.999 / RL, 20e-3))


def test_conductance_just_over_one_over_r_l_needs_a_negative_c2_and_is_refused():
    with pytest.raises(DividerError, match=r"it would need C2 = -\d") as error:
        divider.solve(1.001 / RL, 20e-3, F0)
    assert "less conductance than 1/R_L = 20000 uS" in str(error.value)


@pytest.mark.parametrize("sign", [1, -1])
def test_only_a_capacitive_susceptance_is_reached(sign):
    if sign > 0:
        assert all(value > 0 for value in divider.solve(5e-3, 30e-3, F0))
    else:
        with pytest.raises(DividerError, match=r"it would need C2 = -\d"):
            divider.solve(5e-3, -30e-3, F0)


BAD = [-1e-3, 0, math.nan, math.inf, "1e-3", True, None]


@pytest.mark.parametrize("name, words", [("g", "the conductance G"), ("frequency", "the frequency"),
                                         ("rl", "the load R_L")])
@pytest.mark.parametrize("value", BAD)
def test_bad_positive_input_is_refused_naming_it(name, words, value):
    arguments = dict(g=5e-3, b=30e-3, frequency=F0, rl=RL)
    arguments[name] = value
    with pytest.raises(DividerError, match=re.escape(f"{words} = {value!r} is not")):
        divider.solve(**arguments)


@pytest.mark.parametrize("value", [math.nan, math.inf, "30e-3", True, None])
def test_bad_susceptance_is_refused_naming_it(value):
    with pytest.raises(DividerError, match=re.escape(f"the susceptance B = {value!r} is not a finite number")):
        divider.solve(5e-3, value, F0)


@pytest.mark.parametrize("function", [divider.load_impedance, divider.equivalent_capacitance])
@pytest.mark.parametrize("position, name", [(0, "omega"), (1, "C1"), (2, "C2"), (3, "R_L")])
@pytest.mark.parametrize("value", BAD)
def test_thesis_forms_refuse_bad_input(function, position, name, value):
    arguments = [OMEGA, 1e-12, 1e-12, RL]
    arguments[position] = value
    with pytest.raises(DividerError, match=re.escape(f"{name} = {value!r} is not")):
        function(*arguments)


@pytest.mark.parametrize("value", [0, -1e-12, math.nan, "1e-12"])
def test_approximations_refuse_bad_input(value):
    with pytest.raises(DividerError, match="C1 = "):
        divider.approximate_capacitance(value, 1e-12)
    with pytest.raises(DividerError, match="C2 = "):
        divider.approximate_impedance(1e-12, value)


def points(*pairs):
    return [(vds, {"vgs_v": vgs}) for vds, vgs in pairs]


@pytest.mark.parametrize("reverse", [False, True])
def test_nearest_drain_takes_the_smaller_distance_in_either_order(reverse):
    for pairs, wanted in ((((0.55, 0.576), (0.6, 0.576)), 0.6), (((0.55, 0.574), (0.6, 0.574)), 0.55)):
        chosen = points(*pairs)
        if reverse:
            chosen.reverse()
        assert divider.nearest_drain(chosen)[0] == wanted


@pytest.mark.parametrize("reverse", [False, True])
def test_nearest_drain_takes_the_lower_on_a_tie(reverse):
    chosen = points((0.5, 0.625), (0.75, 0.625))
    if reverse:
        chosen.reverse()
    assert divider.nearest_drain(chosen)[0] == 0.5


def test_nearest_drain_of_nothing_fails():
    with pytest.raises(DividerError, match="no drain voltage"):
        divider.nearest_drain([])


def test_resonance_takes_the_falling_crossing_nearest_f0():
    frequency = [2.0e9, 2.1e9, 2.2e9, 2.3e9, 2.4e9, 2.5e9, 2.6e9, 2.7e9]
    values = [-1.0, 1.0, 3.0, 1.0, -1.0, -3.0, 1.0, -1.0]
    assert divider.falling_crossing(frequency, values, 2.44e9) == pytest.approx(2.35e9)
    assert divider.falling_crossing(frequency, values, 2.62e9) == pytest.approx(2.65e9)

    # a rising crossing is a series resonance, not the tank's
    assert divider.falling_crossing(frequency, values, 2.06e9) == pytest.approx(2.35e9)
    with pytest.raises(DividerError, match="does not fall through zero"):
        divider.falling_crossing(frequency, [-1.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0], 2.44e9)


@pytest.fixture(scope="module")
def matched(tables, known):
    return divider.size(load(DESIGN), known["tt"], tables)


@pytest.mark.parametrize("figure, offset, passes", [
    ("resonance_ghz", 0.0099, True), ("resonance_ghz", -0.0099, True),
    ("resonance_ghz", 0.0101, False), ("resonance_ghz", -0.0101, False),
    ("m3_drain_load_re_ohm", 0.0199, True), ("m3_drain_load_re_ohm", -0.0199, True),
    ("m3_drain_load_re_ohm", 0.0201, False), ("m3_drain_load_re_ohm", -0.0201, False),
])
def test_cross_check_tolerance(matched, figure, offset, passes):
    checked = {"resonance_ghz": 2.44, "m3_drain_load_re_ohm": 1 / (2 * matched.tank().real)}
    checked[figure] *= 1 + offset
    if passes:
        divider.judge(matched, checked)
    else:
        with pytest.raises(DividerError, match=rf"disagrees with the equations: {figure} = .* beyond"):
            divider.judge(matched, checked)


def test_cross_check_of_nan_fails(matched):
    with pytest.raises(DividerError, match="m3_drain_load_re_ohm = nan"):
        divider.judge(matched, {"resonance_ghz": 2.44, "m3_drain_load_re_ohm": math.nan})


def run(capsys, *arguments):
    return run_command(capsys, "divider", *arguments)


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_command_on_the_design_file(tables, known, capsys, corner):
    status, printed, error = run(capsys, "--design", DESIGN, "--corner", corner, "--tables", tables,
                                 "--limits", LIMITS)
    assert status == 0
    assert set(PRINTED) <= set(printed)

    # M3 at the grid's drain voltage nearest its own gate voltage
    design = load(DESIGN)
    table = devices.open_table(tables, "sg13_lv_pmos", corner)
    tried = [(vds, table.at_current(0.13, vds, design.stack_current_ua / 20, width_um=20)) for vds in (0.3, 0.6)]
    vds, point = min(tried, key=lambda pair: abs(pair[1]["vgs_v"] - pair[0]))
    assert printed["m3_vds_v"] == vds
    assert f"M3 is read at VDS = {vds:g} V, the tables' drain voltage nearest its VGS of" in error
    gds, cdd = point["gds_us_per_um"] * 20e-6, point["cdd_ff_per_um"] * 20e-15
    assert printed["m3_gds_us"] == pytest.approx(gds * 1e6, rel=1e-5)
    assert printed["m3_cdd_ff"] == pytest.approx(cdd * 1e15, rel=1e-5)

    # the ld2 spiral at the corner's metal and temperature
    size = design.spirals["ld2"]
    stated = spiral.model(size.w_um, size.s_um, size.d_um, size.nr_r, F0, known[corner].temp, known[corner].res)
    assert printed["ld2_l_nh"] == pytest.approx(stated.l * 1e9, rel=1e-5)
    assert printed["ld2_q"] == pytest.approx(stated.q(), rel=1e-5)
    own = stated.admittance(F0)[0, 0]
    tank = own + gds + 1j * OMEGA * cdd
    assert printed["g_us"] == pytest.approx(tank.real * 1e6, rel=1e-5)
    assert printed["b_us"] == pytest.approx(tank.imag * 1e6, rel=1e-5)
    assert printed["r_tank_ohm"] == pytest.approx(1 / tank.real, rel=1e-5)

    # the printed divider cancels the tank's susceptance and presents its conductance
    c1, c2 = printed["c1_ff"] * 1e-15, printed["c2_ff"] * 1e-15
    drain = 1 / (tank + circuit(OMEGA, c1, c2))
    assert drain.real == pytest.approx(printed["r_tank_ohm"] / 2, rel=1e-4)
    assert abs(drain.imag) < 1e-3 * drain.real
    assert printed["m3_drain_load_re_ohm"] == pytest.approx(printed["r_tank_ohm"] / 2, rel=1e-5)


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_ngspice_cross_check_agrees(tables, known, tmp_path, capsys, corner):
    status, printed, error = run(capsys, "--design", DESIGN, "--corner", corner, "--tables", tables,
                                 "--limits", LIMITS, "--check", tmp_path)
    assert status == 0, error
    assert printed["ac_resonance_ghz"] == pytest.approx(2.44, rel=0.01)
    assert printed["ac_m3_drain_load_re_ohm"] == pytest.approx(printed["r_tank_ohm"] / 2, rel=0.02)
    assert (tmp_path / corner / "divider.sp").is_file()


def value(deck, name):
    line = next(line for line in deck.splitlines() if line.split()[:1] == [name])
    return line.split()


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_deck_holds_the_tank_and_the_divider(tables, known, tmp_path, monkeypatch, corner):
    solution = divider.size(load(DESIGN), known[corner], tables)
    decks = []

    def fake(deck, folder, name, outputs=()):
        decks.append(deck)
        raise ngspice.NgspiceError("not run")

    monkeypatch.setattr(ngspice, "run", fake)
    with pytest.raises(ngspice.NgspiceError):
        divider.ac_check(solution, tmp_path)
    deck = decks[0]
    assert f"cornerRES.lib res_{known[corner].res}\n" in deck
    assert f".temp {known[corner].temp}\n" in deck
    assert f".include {divider.MODEL}\n" in deck
    assert value(deck, "xld2") == ["xld2", "drain", "x", "0", "inductor2", "w=12.5e-6", "s=2.1e-6", "d=183.7e-6",
                                   "nr_r=5", "freq=2.44e+09"]
    assert value(deck, "vx")[1:] == ["x", "0", "dc", "0"]
    for name, first, second, wanted in (("rgds", "drain", "0", 1 / solution.gds), ("cdd", "drain", "0", solution.cdd),
                                        ("c2", "drain", "rfout", solution.c2), ("c1", "rfout", "0", solution.c1),
                                        ("rload", "rfout", "0", RL)):
        words = value(deck, name)
        assert words[1:3] == [first, second]
        assert float(words[3]) == pytest.approx(wanted, rel=1e-6)


@pytest.mark.parametrize("text, words", [
    ("frequency zd_re\n1 2\n", "zd.txt unread"),
    ("frequency zd_re zd_im\n1 2 x\n", "zd.txt unread"),
    ("frequency zd_re zd_im\n1 2 3\n", "holds 1 rows, not 401"),
    ("", "zd.txt unread"),
])
def test_unread_ac_output_fails(matched, tmp_path, monkeypatch, text, words):
    def fake(deck, folder, name, outputs=()):
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "zd.txt").write_text(text)
        return ""

    monkeypatch.setattr(ngspice, "run", fake)
    with pytest.raises(DividerError, match=words):
        divider.ac_check(matched, tmp_path)


@pytest.mark.parametrize("points, span", [(400, 0.2), (1, 0.2), (401, 0.0), (401, 1.0), (401, math.nan)])
def test_sweep_off_its_limits_is_refused(matched, tmp_path, points, span):
    with pytest.raises(DividerError, match="the sweep needs an odd count"):
        divider.ac_check(matched, tmp_path, points, span)


def test_current_that_m3_carries_at_no_drain_voltage_fails(tables, known):
    design = replace(load(DESIGN), stack_current_ua=1e6)
    with pytest.raises(DividerError, match=r"M3 carries 50000 uA/um at no drain voltage of .*sg13_lv_pmos\.tt\.tsv"):
        divider.size(design, known["tt"], tables)


def test_missing_ngspice_fails_the_check(tables, tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    status, printed, error = run(capsys, "--design", DESIGN, "--corner", "tt", "--tables", tables,
                                 "--limits", LIMITS, "--check", tmp_path)
    assert status == 1 and printed == {}
    assert "ngspice is not on PATH" in error


def test_missing_spiral_model_fails_the_check(matched, tmp_path, monkeypatch):
    monkeypatch.setattr(divider, "MODEL", tmp_path / "inductor2.lib")
    with pytest.raises(DividerError, match="inductor2.lib does not exist"):
        divider.ac_check(matched, tmp_path)


def test_disagreeing_check_fails_and_writes_nothing(tables, tmp_path, capsys, monkeypatch):
    path = tmp_path / "design.toml"
    shutil.copy(CASES / "divider_full.toml", path)
    before = path.read_text()
    monkeypatch.setattr(divider, "ac_check", lambda solution, folder: {
        "resonance_ghz": 2.44 * 1.02, "m3_drain_load_re_ohm": 1 / (2 * solution.tank().real),
        "m3_drain_load_im_ohm": 0.0})
    status, printed, error = run(capsys, "--design", path, "--corner", "tt", "--tables", tables, "--limits", LIMITS,
                                 "--check", tmp_path, "--write")
    assert status == 1
    assert printed["ac_resonance_ghz"] == pytest.approx(2.4888)
    assert "disagrees with the equations: resonance_ghz = 2.4888 lies +2.000 %" in error
    assert path.read_text() == before


def test_write_adds_output_and_keeps_every_other_line(tables, tmp_path, capsys):
    path = tmp_path / "design.toml"
    shutil.copy(CASES / "divider_full.toml", path)
    before = path.read_text()
    status, printed, error = run(capsys, "--design", path, "--corner", "tt", "--tables", tables, "--limits", LIMITS)
    assert status == 0 and path.read_text() == before

    status, printed, error = run(capsys, "--design", path, "--corner", "tt", "--tables", tables, "--limits", LIMITS,
                                 "--write")
    assert status == 0 and "wrote c1_ff" in error
    after = path.read_text()
    assert after.startswith(before)
    assert after.removeprefix(before) == (
        "\n[output]\n"
        "# Solved by grelna divider --corner tt --write, which matches the ld2 tank to 50 ohm at f0.\n"
        f"c1_ff = {round(printed['c1_ff'], 2)}\nc2_ff = {round(printed['c2_ff'], 2)}\n")
    written = tomllib.loads(after)["output"]
    assert written["c1_ff"] == pytest.approx(printed["c1_ff"], rel=1e-5)
    assert written["c2_ff"] == pytest.approx(printed["c2_ff"], rel=1e-5)

    # a second write replaces the lines in place, and its reason names its corner
    status, printed, _ = run(capsys, "--design", path, "--corner", "ss_hot", "--tables", tables, "--limits", LIMITS,
                             "--write")
    again = path.read_text()
    assert status == 0 and len(again.splitlines()) == len(after.splitlines())
    assert again.count("c1_ff =") == 1 and again.count("# Solved by grelna divider") == 1
    assert "--corner ss_hot --write" in again and "--corner tt" not in again
    assert tomllib.loads(again)["output"]["c2_ff"] == pytest.approx(printed["c2_ff"], rel=1e-5)


def test_write_of_values_that_already_hold_leaves_the_file(tables, tmp_path, capsys):
    path = tmp_path / "design.toml"
    shutil.copy(CASES / "divider_full.toml", path)
    status, _, _ = run(capsys, "--design", path, "--corner", "tt", "--tables", tables, "--limits", LIMITS, "--write")
    assert status == 0
    written = path.read_text()
    solved = tomllib.loads(written)["output"]
    earlier = 1_000_000_000 * 10**9
    os.utime(path, ns=(earlier, earlier))

    status, _, error = run(capsys, "--design", path, "--corner", "tt", "--tables", tables, "--limits", LIMITS,
                           "--write")
    assert status == 0
    assert error.splitlines()[-1] == (f"grelna: design file {path} already holds c1_ff = {solved['c1_ff']}, c2_ff = "
                                      f"{solved['c2_ff']}, so it is unchanged")
    assert path.read_text() == written and path.stat().st_mtime_ns == earlier
    assert list(tmp_path.iterdir()) == [path]


def test_write_into_an_output_table_keeps_its_other_entries(tables, tmp_path, capsys):
    path = tmp_path / "design.toml"
    shutil.copy(CASES / "divider_output.toml", path)
    before = path.read_text()
    status, printed, _ = run(capsys, "--design", path, "--corner", "tt", "--tables", tables, "--limits", LIMITS,
                             "--write")
    assert status == 0
    after = path.read_text()
    assert (f"[output]\n# the divider into the 50 ohm at rfout\n"
            "# Solved by grelna divider --corner tt --write, which matches the ld2 tank to 50 ohm at f0.\n"
            f"c1_ff = {round(printed['c1_ff'], 2)}  # fF, from C1 to vss\nc2_ff = {round(printed['c2_ff'], 2)}\n"
            "\n[extra]\n") in after
    removed = [line for line in before.splitlines() if line not in after.splitlines()]
    assert removed == ["c1_ff = 1.0  # fF, from C1 to vss", "c2_ff = 2.0"]


def test_output_that_is_no_table_is_refused_and_changes_nothing(tables, known, tmp_path):
    path = tmp_path / "design.toml"
    shutil.copy(CASES / "divider_output_text.toml", path)
    before = path.read_text()
    with pytest.raises(DesignError, match=r"\[output\] is not a table"):
        divider.size(load(path), known["tt"], tables)
    solution = divider.size(load(CASES / "divider_full.toml"), known["tt"], tables)
    with pytest.raises(DesignError, match="nothing was written"):
        divider.write_solution(path, solution)
    assert path.read_text() == before
    assert not path.with_name(path.name + ".part").exists()


@pytest.mark.parametrize("case, words", [
    ("divider_no_m3.toml", "has no [m3] section, which the divider needs"),
    ("divider_m3_text.toml", "[m3].w_um must be a number, not '20'"),
    ("divider_m3_length.toml", "[m3].l_um = 0.15 is not on the grid"),
    ("divider_no_input.toml", "has no [input] section, whose f0_ghz the divider needs"),
    ("divider_no_spirals.toml", "has no [spirals] section, whose ld2 the divider needs"),
    ("divider_ld2_large.toml", "not under R_L = 50 ohm"),
])
def test_bad_design_fails_naming_the_file(tables, capsys, case, words):
    status, printed, error = run(capsys, "--design", CASES / case, "--corner", "tt", "--tables", tables,
                                 "--limits", LIMITS)
    assert status == 1 and printed == {}
    assert words in error and case in error


def test_m3_loads_beside_m1_and_m2():
    design = load(CASES / "divider_full.toml")
    assert (design.m3.model, design.m3.w_um, design.m3.fingers, design.m3.l_um) == ("sg13_lv_pmos", 20.0, 10, 0.13)
    assert load(CASES / "divider_no_m3.toml").m3 is None


def test_missing_tables_fail_naming_them(tmp_path, capsys):
    status, printed, error = run(capsys, "--design", DESIGN, "--corner", "tt", "--tables", tmp_path / "none",
                                 "--limits", LIMITS)
    assert status == 1 and printed == {}
    assert error == f"grelna: device tables folder {tmp_path / 'none'} does not exist; run make tables to write them\n"


def test_tables_that_are_no_folder_fail_naming_them(tmp_path, capsys):
    path = tmp_path / "design.toml"
    shutil.copy(CASES / "divider_full.toml", path)
    before = path.read_text()
    status, printed, error = run(capsys, "--design", path, "--corner", "tt", "--tables", "/dev/null", "--limits",
                                 LIMITS, "--write")
    assert status == 1 and printed == {}
    assert error == "grelna: device tables folder /dev/null is not a folder; run make tables to write them\n"
    assert path.read_text() == before and list(tmp_path.iterdir()) == [path]


@pytest.mark.parametrize("case, words", [
    ("block_m2_odd.toml", "[m2] has 21 fingers; the input pair is drawn with sources at both ends"),
    ("block_m1_unknown_key.toml", "[m1] holds m, which is none of"),
    ("block_supply_unknown_key.toml", "[supply] holds vdd_io, which is none of vdd"),
    ("block_spiral_unknown_key.toml", "[spirals].ld2 holds q, which is none of"),
])
def test_design_that_the_reader_refuses_is_not_written(tables, tmp_path, capsys, case, words):
    path = tmp_path / case
    shutil.copy(CASES / case, path)
    before = path.read_text()
    status, printed, error = run(capsys, "--design", path, "--corner", "tt", "--tables", tables, "--limits", LIMITS,
                                 "--write")
    assert status == 1 and printed == {}
    assert words in error and case in error and error.count("\n") == 1
    assert path.read_text() == before and list(tmp_path.iterdir()) == [path]
