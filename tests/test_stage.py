import math
import os
import shutil
import tomllib
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq, minimize_scalar

from conftest import LIMITS, ROOT, run_command
from grelna import coupling, devices, ngspice, spiral, stage
from grelna.design import DesignError, load
from grelna.stage import StageError

CASES = ROOT / "tests" / "cases" / "design"
DESIGN = ROOT / "design" / "lna.toml"
GM, CGS, RG, RS = 3.7e-3, 47e-15, 1.8, 50.0
OMEGA = 2 * math.pi * 2.44e9
F0 = 2.44e9
PRINTED = ["f0_ghz", "cp_ff", "cin_ff", "lg_nh", "rlg_ohm", "cex_ff", "cgs_ff", "gm_ms", "ls_nh", "rls_ohm", "rg_ohm",
           "cgd_ff", "m1_drain_load_re_ohm", "m1_drain_load_im_ohm", "zin_re_ohm", "zin_im_ohm", "s11_f0_db", "s11_band_low_db",
           "s11_band_high_db", "gm_eff_ms", "lg_q", "ls_q", "lg_cox_ff", "lg_rsub_ohm", "lg_csub_ff", "ls_cox_ff",
           "ls_rsub_ohm", "ls_csub_ff"]

# substrate branches of the order of the stated model's for 15 nH and 1.6 nH, with unequal values at both spirals
SHUNTS = dict(lg_cox=128e-15, lg_rsub=676.0, lg_csub=78e-15, ls_cox=152e-15, ls_rsub=825.0, ls_csub=64e-15)
NO_SHUNTS = dict(lg_cox=0.0, lg_rsub=1e3, lg_csub=0.0, ls_cox=0.0, ls_rsub=1e3, ls_csub=0.0)


def thesis_case():
    ls = stage.match_ls(RS, GM, CGS, RG)
    return ls, stage.lg_for_resonance(OMEGA, ls, CGS)


def thesis_zin(omega, lg, ls, cp):
    """Exact input impedance of the network of Figure 5.2, with Cp from the gate to ground."""
    gate = 1 / (1j * omega * CGS) + 1j * omega * ls + GM * ls / CGS + RG
    shunted = 1 / (1j * omega * cp + 1 / gate)
    return 1j * omega * lg + shunted, gate, shunted


def thesis_gm(omega, lg, ls, cp):
    impedance, gate, shunted = thesis_zin(omega, lg, ls, cp)
    current = 1 / (RS + impedance)
    return abs(GM * current * shunted / gate / (1j * omega * CGS))


def simple(**changes):
    values = dict(cp=100e-15, cin=2e-12, lg=15e-9, rlg=OMEGA * 15e-9 / 8.5, rg=0.0, cex=0.0, cgs=28e-15, cgd=0.0,
                  cgb=0.0, cdb=0.0, gm=GM, gmb=0.0, gds=0.0, ls=0.0, rls=0.0, gd=3.6e-3, cd=20e-15, **NO_SHUNTS)
    values.update(changes)
    return stage.Network(**values)


def closed_form_zin(network, frequency):
    """Series and parallel reduction of a network without Cgd, Cgb and gds, a second calculation to the nodal one.
    The spirals' substrate branches come from the spiral model's own admittance."""
    omega = 2 * math.pi * frequency
    gate_spiral = spiral.Spiral(network.lg, network.rlg, network.lg_cox, network.lg_rsub, network.lg_csub, frequency)
    source_spiral = spiral.Spiral(network.ls, network.rls, network.ls_cox, network.ls_rsub, network.ls_csub,
                                  frequency)
    branch = network.rg + 1 / (1j * omega * network.cgs)
    parallel = 1 / (1j * omega * network.cex + 1 / branch)
    degeneration = 1 / (1 / (network.rls + 1j * omega * network.ls) + source_spiral.shunt(frequency))
    gate = parallel + degeneration * (1 + network.gm * parallel / (branch * 1j * omega * network.cgs)) \
        / (1 + network.gmb * degeneration)
    gate = 1 / (1 / gate + gate_spiral.shunt(frequency))
    middle = 1 / (1 / (network.rlg + 1j * omega * network.lg + gate) + gate_spiral.shunt(frequency))
    series = 1 / (1j * omega * network.cin) + middle
    return 1 / (1j * omega * network.cp + 1 / series)


def test_thesis_forms_reduce_without_cp():
    ls, lg = thesis_case()
    assert stage.resonance(lg, ls, CGS, 0.0) == pytest.approx(1 / math.sqrt((ls + lg) * CGS), rel=1e-12)
    assert stage.resonance(lg, ls, CGS, 0.0) == pytest.approx(OMEGA, rel=1e-12)
    assert stage.input_resistance(OMEGA, lg, ls, CGS, GM, RG, 0.0) == pytest.approx(GM * ls / CGS + RG, rel=1e-12)
    assert stage.input_resistance(OMEGA, lg, ls, CGS, GM, RG, 0.0) == pytest.approx(RS, rel=1e-12)
    assert stage.gain_peak(lg, ls, CGS, GM, RS, 0.0) == pytest.approx(OMEGA, rel=1e-12)
    assert stage.effective_gm(OMEGA, lg, ls, CGS, GM, RS, RG, 0.0) == pytest.approx(
        GM / (OMEGA * (RS + GM * ls / CGS + RG) * CGS), rel=1e-12)
    assert stage.voltage_gain(GM / CGS, OMEGA, 1000.0, RS) == pytest.approx(GM / CGS / OMEGA * 10, rel=1e-12)


def test_series_impedance_matches_the_nodal_network():
    ls, lg = thesis_case()
    network = simple(cp=0.0, cin=1e-6, lg=lg, rlg=0.0, rg=RG, cgs=CGS, ls=ls)
    for frequency in (2.0e9, 2.44e9, 3.0e9):
        omega = 2 * math.pi * frequency
        expected = stage.series_impedance(omega, lg, ls, CGS, GM, RG) + 1 / (1j * omega * 1e-6)
        assert abs(network.zin(frequency) - expected) < 1e-9 * abs(expected)
    assert abs(network.zin(F0) - RS) < 1e-3


@pytest.mark.parametrize("cp", [50e-15, 100e-15])
def test_forms_with_cp_match_the_exact_network_of_figure_5_2(cp):
    ls, lg = thesis_case()
    predicted = stage.resonance(lg, ls, CGS, cp)
    assert predicted < 0.8 * OMEGA
    exact = brentq(lambda omega: thesis_zin(omega, lg, ls, cp)[0].imag, 0.9 * predicted, 1.1 * predicted)
    assert predicted == pytest.approx(exact, rel=5e-3)
    assert stage.input_resistance(exact, lg, ls, CGS, GM, RG, cp) == pytest.approx(
        thesis_zin(exact, lg, ls, cp)[0].real, abs=1.0)

    predicted = stage.gain_peak(lg, ls, CGS, GM, RS, cp)
    peak = minimize_scalar(lambda omega: -thesis_gm(omega, lg, ls, cp), bounds=(0.9 * predicted, 1.1 * predicted),
                           method="bounded", options={"xatol": 1e-3}).x
    assert predicted == pytest.approx(peak, rel=5e-3)
    assert stage.effective_gm(predicted, lg, ls, CGS, GM, RS, RG, cp) == pytest.approx(
        thesis_gm(peak, lg, ls, cp), rel=0.01)


def test_cp_lowers_the_resonance_and_the_real_part():
    ls, lg = thesis_case()
    for smaller, larger in ((50e-15, 100e-15), (100e-15, 200e-15)):
        assert stage.resonance(lg, ls, CGS, larger) < stage.resonance(lg, ls, CGS, smaller)
        omega = stage.resonance(lg, ls, CGS, larger)
        assert stage.input_resistance(omega, lg, ls, CGS, GM, RG, larger) < \
            stage.input_resistance(omega, lg, ls, CGS, GM, RG, smaller)


def test_gate_resistance_forms():
    assert stage.nqs_gate_resistance(4e-3) == pytest.approx(50.0)
    assert stage.poly_gate_resistance(40.0, 20, 0.13) == pytest.approx(7.0 * 40 / (3 * 400 * 0.13))


def test_closed_form_agrees_with_the_nodal_network():
    network = simple(rg=2.0, cex=240e-15, ls=1.6e-9, rls=3.0, gmb=0.45e-3, **SHUNTS)
    for frequency in (2.40e9, 2.44e9, 2.48e9):
        assert abs(network.zin(frequency) - closed_form_zin(network, frequency)) < 1e-9


def coupled_zin(network, frequency):
    """The input of a network without shunts, Cex, Cgd, Cgb, gmb and gds, with Lg and Ls coupled, by the loop:
    the source current is the gate current times 1 + gm / (j omega Cgs), and each coil sees M times the other's."""
    omega = 2 * math.pi * frequency
    gain = 1 + network.gm / (1j * omega * network.cgs)
    coupled = 1j * omega * network.m_lg_ls
    loop = (network.rlg + 1j * omega * network.lg + coupled * gain + 1 / (1j * omega * network.cgs)
            + (network.rls + 1j * omega * network.ls) * gain + coupled)
    series = 1 / (1j * omega * network.cin) + loop
    return 1 / (1j * omega * network.cp + 1 / series)


@pytest.mark.parametrize("mutual", [0.12e-9, -0.12e-9, 0.0])
def test_mutual_of_lg_and_ls_enters_the_nodal_network_as_the_loop_gives(mutual):
    network = simple(ls=1.6e-9, rls=OMEGA * 1.6e-9 / 6, m_lg_ls=mutual)
    for frequency in (2.0e9, F0, 2.9e9):
        assert network.zin(frequency) == pytest.approx(coupled_zin(network, frequency), rel=1e-9)


def test_design_takes_the_mutual_of_its_floorplan():
    design = load(DESIGN)
    expected = next(pair.m for pair in coupling.couplings(design) if pair.first == "lg" and pair.second == "ls")
    assert stage.lg_ls_mutual(design) == expected != 0
    assert stage.lg_ls_mutual(load(CASES / "input_full.toml")) == 0


def test_ngspice_moves_with_the_mutual_as_the_equations_do(tables, known, tmp_path):
    sized = stage.size(load(DESIGN), known["tt"], tables)
    network = sized.network
    flipped = replace(sized, network=replace(network, m_lg_ls=-network.m_lg_ls))
    checked = stage.ac_check(sized, tmp_path / "plain")
    opposite = stage.ac_check(flipped, tmp_path / "flipped")
    change = network.zin(F0) - flipped.network.zin(F0)
    assert abs(change) > 1
    assert checked["zin_re_ohm"] - opposite["zin_re_ohm"] == pytest.approx(change.real, rel=0.1)
    assert checked["zin_im_ohm"] - opposite["zin_im_ohm"] == pytest.approx(change.imag, rel=0.1)


@pytest.mark.parametrize("element", ["lg_cox", "ls_cox"])
def test_each_spirals_substrate_branch_moves_the_input(element):
    with_shunts = simple(rg=2.0, cex=240e-15, ls=1.6e-9, rls=3.0, gmb=0.45e-3, **SHUNTS)
    without = replace(with_shunts, **{element: 0.0})
    assert abs(with_shunts.zin(F0) - without.zin(F0)) > 0.1
    assert abs(without.zin(F0) - closed_form_zin(without, F0)) < 1e-9


def test_solution_gives_50_ohm_when_put_back():
    solved = stage.solve(simple(rg=2.0, gmb=0.45e-3, **SHUNTS), F0, 8.5)
    assert abs(closed_form_zin(solved, F0) - 50) < 1e-6
    assert solved.ls > 0 and solved.cex > 0
    assert solved.rls == pytest.approx(OMEGA * solved.ls / 8.5)


def critical_cp(network):
    """With Ls = 0 the gate side is a pure reactance, so the match needs Re of the series branch 50/(1 + (50 w Cp)^2)."""
    return math.sqrt(50 / network.rlg - 1) / (50 * OMEGA)


def test_cp_just_inside_the_match_solves():
    network = simple()
    solved = stage.solve(replace(network, cp=critical_cp(network) * 0.99), F0, 8.5)
    assert 0 < solved.ls < 0.1e-9 and solved.cex >= 0
    assert abs(solved.zin(F0) - 50) < 1e-6


def test_cp_just_past_the_match_is_refused():
    network = simple()
    cp = critical_cp(network) * 1.01
    with pytest.raises(StageError, match=r"no Ls of more than 0 matches 50 ohm at 2.44 GHz .* Ls = -") as error:
        stage.solve(replace(network, cp=cp), F0, 8.5)
    assert f"leave for them, {50 / (1 + (50 * OMEGA * cp) ** 2):.3g} ohm" in str(error.value)


def critical_lg(network, ls_q=8.5):
    """With Cex = 0 and no Cp both conditions are linear in Lg and Ls."""
    slope = network.gm / network.cgs + OMEGA / ls_q
    reactance = 1 / (OMEGA * network.cgs) + 1 / (OMEGA * network.cin)
    return (reactance / OMEGA - 50 / slope) / (1 - OMEGA / (8.5 * slope))


def test_lg_just_inside_needs_a_small_cex():
    network = simple(cp=0.0, cgs=200e-15)
    lg = critical_lg(network) * 0.99
    solved = stage.solve(replace(network, lg=lg, rlg=OMEGA * lg / 8.5), F0, 8.5)
    assert 0 <= solved.cex < 10e-15


def test_lg_just_past_needs_a_negative_cex_and_is_refused():
    network = simple(cp=0.0, cgs=200e-15)
    lg = critical_lg(network) * 1.01
    with pytest.raises(StageError, match=r"no Cex of 0 or more .* Cex = -"):
        stage.solve(replace(network, lg=lg, rlg=OMEGA * lg / 8.5), F0, 8.5)


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_device_data_come_from_the_tables(tables, known, corner):
    design = load(DESIGN)
    base, m1, _, _ = stage.base_network(design, known[corner], tables)
    table = devices.open_table(tables, "sg13_lv_nmos", corner)
    point = table.at_current(0.13, design.input.m1_vds_v, design.stack_current_ua / 40, width_um=40)
    assert base.cgs == pytest.approx(point["cgs_ff_per_um"] * 40e-15, rel=1e-12, abs=0)
    assert base.cgd == pytest.approx(point["cgd_ff_per_um"] * 40e-15, rel=1e-12, abs=0)
    assert base.gm == pytest.approx(point["gm_ms_per_um"] * 40e-3, rel=1e-12)
    assert point["id_ua_per_um"] * 40 == pytest.approx(design.stack_current_ua, rel=1e-9)
    assert base.rg == pytest.approx(stage.poly_gate_resistance(40, 20, 0.13))


def test_nqs_option_adds_the_gate_resistance_of_3_5(tables, known):
    design = load(DESIGN)
    plain, _, _, _ = stage.base_network(design, known["tt"], tables)
    nqs = replace(design, input=replace(design.input, nqs_gate=True))
    with_nqs, _, _, _ = stage.base_network(nqs, known["tt"], tables)
    assert with_nqs.rg - plain.rg == pytest.approx(1 / (5 * plain.gm))


def stated(size, corner):
    return spiral.model(size.w_um, size.s_um, size.d_um, size.nr_r, F0, corner.temp, corner.res)


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_spirals_come_from_the_model_at_the_corner(tables, known, corner):
    design = load(DESIGN)
    network = stage.size(design, known[corner], tables).network
    gate, source = stated(design.spirals["lg"], known[corner]), stated(design.spirals["ls"], known[corner])
    assert network.lg == gate.l and network.rlg == gate.rs
    assert (network.lg_cox, network.lg_rsub, network.lg_csub) == (gate.cox, gate.rsub, gate.csub)
    assert (network.ls_cox, network.ls_rsub, network.ls_csub) == (source.cox, source.rsub, source.csub)
    quality = OMEGA * source.l / source.rs
    assert network.rls == pytest.approx(OMEGA * network.ls / quality, rel=1e-12)


def test_ss_hot_takes_the_hot_slow_metal(tables, known):
    design = load(DESIGN)
    typical = stage.size(design, known["tt"], tables).network
    hot = stage.size(design, known["ss_hot"], tables).network

    # 58 K and the worst-case sheet raise TopMetal1 1.42 times and TopMetal2 1.61 times, less a little skin effect
    assert hot.rlg > 1.3 * typical.rlg
    assert hot.lg_rsub > typical.lg_rsub and hot.ls_rsub > typical.ls_rsub
    assert hot.lg == typical.lg and hot.lg_cox == typical.lg_cox


@pytest.mark.parametrize("case, low, high", [
    ("input_lg_inside_high.toml", 0.0049, 0.005),
    ("input_lg_inside_low.toml", -0.005, -0.0049),
])
def test_lg_spiral_just_inside_the_tolerance_is_taken(tables, known, capsys, case, low, high):
    design = load(CASES / case)
    length = stated(design.spirals["lg"], known["tt"]).l
    assert low < length / (design.input.lg_nh * 1e-9) - 1 < high
    status, printed, error = run(capsys, "--design", CASES / case, "--corner", "tt", "--tables", tables,
                                 "--limits", LIMITS)
    assert status == 0 and error == ""
    assert printed["lg_nh"] == pytest.approx(length * 1e9, rel=1e-5)


@pytest.mark.parametrize("case, low, high", [
    ("input_lg_past_high.toml", 0.005, 0.0051),
    ("input_lg_past_low.toml", -0.0051, -0.005),
])
def test_lg_spiral_just_past_the_tolerance_is_refused(tables, known, capsys, case, low, high):
    design = load(CASES / case)
    length = stated(design.spirals["lg"], known["tt"]).l
    assert low < length / (design.input.lg_nh * 1e-9) - 1 < high
    status, printed, error = run(capsys, "--design", CASES / case, "--corner", "tt", "--tables", tables,
                                 "--limits", LIMITS)
    assert status == 1 and printed == {}
    assert case in error and f"L = {length * 1e9:.4f} nH" in error and "lg_nh = 15 nH" in error
    assert f"{(length / 15e-9 - 1) * 100:+.3f} %" in error and "grelna spiral --l 15" in error


def run(capsys, *arguments):
    return run_command(capsys, "input", *arguments)


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_printed_network_recomputes_to_the_printed_impedance(tables, capsys, corner):
    status, printed, error = run(capsys, "--design", DESIGN, "--corner", corner, "--tables", tables,
                                 "--limits", LIMITS)
    assert status == 0 and error == ""
    assert set(PRINTED) <= set(printed)
    network = stage.network_from_figures(printed)
    impedance = network.zin(printed["f0_ghz"] * 1e9)
    assert abs(impedance - complex(printed["zin_re_ohm"], printed["zin_im_ohm"])) < 2.5
    assert printed["s11_f0_db"] < -20
    assert printed["s11_band_low_db"] < -10 and printed["s11_band_high_db"] < -10


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_ngspice_network_resonates_where_the_equations_do(tables, known, tmp_path, corner):
    sized = stage.size(load(DESIGN), known[corner], tables)
    checked = stage.ac_check(sized, tmp_path)
    assert checked["resonance_ghz"] == pytest.approx(sized.frequency / 1e9, rel=0.02)
    assert checked["zin_re_ohm"] == pytest.approx(sized.network.zin(sized.frequency).real, rel=0.10)
    assert checked["m1_vds_v"] == pytest.approx(0.3, abs=0.005)


@pytest.mark.parametrize("case, words", [
    ("input_missing.toml", "has no [input] section"),
    ("input_zero_cp.toml", "cp_ff must be positive"),
    ("input_negative_spiral.toml", "[spirals].lg.w_um must be positive"),
    ("input_spiral_text.toml", "[spirals] has no ls = {w_um, s_um, d_um, nr_r}"),
    ("input_no_spirals.toml", "has no [spirals] section, which the input network needs"),
    ("input_negative_ls.toml", "ls_nh must be positive"),
    ("input_band.toml", "must lie inside band_ghz"),
    ("input_band_text.toml", "band_ghz must be two numbers"),
    ("input_nqs.toml", "nqs_gate must be true or false"),
    ("input_no_lg.toml", "has no lg_nh"),
])
def test_bad_input_section_fails_naming_the_file(tables, capsys, case, words):
    status, printed, error = run(capsys, "--design", CASES / case, "--corner", "tt", "--tables", tables,
                                 "--limits", LIMITS)
    assert status == 1 and printed == {}
    assert words in error and case in error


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


def test_missing_tables_fail_naming_them(tmp_path, capsys):
    status, printed, error = run(capsys, "--design", DESIGN, "--corner", "tt", "--tables", tmp_path / "none",
                                 "--limits", LIMITS)
    assert status == 1 and printed == {}
    assert error == f"grelna: device tables folder {tmp_path / 'none'} does not exist; run make tables to write them\n"


def test_tables_that_are_no_folder_fail_naming_them(tmp_path, capsys):
    path = tmp_path / "design.toml"
    shutil.copy(CASES / "input_full.toml", path)
    before = path.read_text()
    status, printed, error = run(capsys, "--design", path, "--corner", "tt", "--tables", "/dev/null", "--limits",
                                 LIMITS, "--write")
    assert status == 1 and printed == {}
    assert error == "grelna: device tables folder /dev/null is not a folder; run make tables to write them\n"
    assert path.read_text() == before and list(tmp_path.iterdir()) == [path]


def test_write_keeps_every_other_entry_and_comment(tables, tmp_path, capsys):
    path = tmp_path / "design.toml"
    shutil.copy(CASES / "input_full.toml", path)
    before = path.read_text()
    status, printed, error = run(capsys, "--design", path, "--corner", "tt", "--tables", tables, "--limits", LIMITS)
    assert status == 0 and path.read_text() == before

    status, printed, error = run(capsys, "--design", path, "--corner", "tt", "--tables", tables, "--limits", LIMITS,
                                 "--write")
    assert status == 0 and "wrote ls_nh" in error
    after = path.read_text()
    added = [line for line in after.splitlines() if line not in before.splitlines()]
    assert [line.split(" = ")[0] for line in added] == ["ls_nh", "cex_ff"]
    assert load(path).input.ls_nh == pytest.approx(printed["ls_nh"], rel=1e-4)
    assert load(path).input.cex_ff == pytest.approx(printed["cex_ff"], rel=1e-4)
    assert "# the free choice of the match\nlg_nh = 15.0  # nH, the L of the lg spiral\n" in after
    assert after.endswith('[extra]\nnote = "kept"\n')

    # a second write replaces the two lines in place
    status, _, _ = run(capsys, "--design", path, "--corner", "ss_hot", "--tables", tables, "--limits", LIMITS,
                       "--write")
    again = path.read_text()
    assert status == 0 and again.count("ls_nh =") == 1 and again.count("cex_ff =") == 1
    assert len(again.splitlines()) == len(after.splitlines())


def test_write_of_values_that_already_hold_leaves_the_file(tables, tmp_path, capsys):
    path = tmp_path / "design.toml"
    shutil.copy(CASES / "input_full.toml", path)
    status, _, _ = run(capsys, "--design", path, "--corner", "tt", "--tables", tables, "--limits", LIMITS, "--write")
    assert status == 0
    written = path.read_text()
    solved = tomllib.loads(written)["input"]
    earlier = 1_000_000_000 * 10**9
    os.utime(path, ns=(earlier, earlier))

    status, _, error = run(capsys, "--design", path, "--corner", "tt", "--tables", tables, "--limits", LIMITS,
                           "--write")
    assert status == 0
    assert error == (f"grelna: design file {path} already holds ls_nh = {solved['ls_nh']}, cex_ff = "
                     f"{solved['cex_ff']}, so it is unchanged\n")
    assert path.read_text() == written and path.stat().st_mtime_ns == earlier
    assert list(tmp_path.iterdir()) == [path]


def test_write_without_an_input_line_changes_nothing(tables, known, tmp_path):
    path = tmp_path / "design.toml"
    text = (CASES / "input_full.toml").read_text().replace("[input]", "input = { }\n[input_network]")
    path.write_text(text)
    with pytest.raises(DesignError, match="has no \\[input\\] line"):
        stage.write_solution(path, stage.size(load(CASES / "input_full.toml"), known["tt"], tables))
    assert path.read_text() == text


def test_resonance_takes_the_crossing_nearest_f0():
    frequency = np.linspace(2.0e9, 2.9e9, 10)
    first = np.array([-3, -2, -1, 1, 2, 3, 2, 1, -1, -2], dtype=float)
    assert stage.crossing_near(frequency, first, 2.3e9) == pytest.approx(2.25e9)
    assert stage.crossing_near(frequency, first, 2.8e9) == pytest.approx(2.75e9)
    with pytest.raises(StageError, match="does not cross zero"):
        stage.crossing_near(frequency, np.ones(10), 2.44e9)


def passive_admittance(deck, nodes, frequency):
    """The deck's resistors, capacitors and inductors at one frequency, reduced onto the given nodes and ground."""
    omega = 2 * math.pi * frequency
    branches = []
    for line in deck.split(".control")[0].splitlines():
        words = line.split()
        # the port's resistor and the bias feed belong to the bench, not to the network
        if len(words) != 4 or words[0][0] not in "rlc" or words[0] in ("rport", "rbias"):
            continue
        value = float(words[3])
        admittance = {"r": 1 / value, "l": 1 / (1j * omega * value), "c": 1j * omega * value}[words[0][0]]
        branches.append((words[1], words[2], admittance))
    inner = sorted({node for first, second, _ in branches for node in (first, second)} - set(nodes) - {"0"})
    order = list(nodes) + inner
    matrix = np.zeros((len(order), len(order)), dtype=complex)
    for first, second, admittance in branches:
        ends = [order.index(node) for node in (first, second) if node != "0"]
        for end in ends:
            matrix[end, end] += admittance
        if len(ends) == 2:
            matrix[ends[0], ends[1]] -= admittance
            matrix[ends[1], ends[0]] -= admittance
    outer = len(nodes)
    return matrix[:outer, :outer] - matrix[:outer, outer:] @ np.linalg.solve(matrix[outer:, outer:],
                                                                               matrix[outer:, :outer])


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_deck_holds_the_network_with_its_substrate_branches(tables, known, tmp_path, monkeypatch, corner):
    sized = stage.size(load(DESIGN), known[corner], tables)
    network = sized.network
    decks = []

    def fake(deck, folder, name, outputs=()):
        decks.append(deck)
        raise ngspice.NgspiceError("not run")

    monkeypatch.setattr(ngspice, "run", fake)
    with pytest.raises(ngspice.NgspiceError):
        stage.ac_check(sized, tmp_path)

    # the same network built from the stage's elements, with the spiral model's own substrate branches
    nodes = ("rfin", "lg_in", "gate", "gate_device", "source")
    gate_spiral = spiral.Spiral(network.lg, network.rlg, network.lg_cox, network.lg_rsub, network.lg_csub, F0)
    source_spiral = spiral.Spiral(network.ls, network.rls, network.ls_cox, network.ls_rsub, network.ls_csub, F0)
    expected = np.zeros((5, 5), dtype=complex)
    for first, second, admittance in (
            ("rfin", None, 1j * OMEGA * network.cp),
            ("rfin", "lg_in", 1j * OMEGA * network.cin),
            ("lg_in", "gate", 1 / (network.rlg + 1j * OMEGA * network.lg)),
            ("lg_in", None, gate_spiral.shunt(F0)),
            ("gate", None, gate_spiral.shunt(F0)),
            ("gate", "source", 1j * OMEGA * network.cex),
            ("gate", "gate_device", 1 / network.rg),
            ("source", None, 1 / (network.rls + 1j * OMEGA * network.ls)),
            ("source", None, source_spiral.shunt(F0))):
        index = nodes.index(first)
        expected[index, index] += admittance
        if second is not None:
            other = nodes.index(second)
            expected[other, other] += admittance
            expected[index, other] -= admittance
            expected[other, index] -= admittance
    written = passive_admittance(decks[0], nodes, F0)
    assert np.abs(written - expected).max() < 1e-6 * np.abs(expected).max()


def test_unread_ac_output_fails(tables, known, tmp_path, monkeypatch):
    sized = stage.size(load(DESIGN), known["tt"], tables)

    def fake(deck, folder, name, outputs=()):
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "zin.txt").write_text("frequency zin_re\n1 2\n")
        return "m1_id_ua = 250\n"

    monkeypatch.setattr(ngspice, "run", fake)
    with pytest.raises(StageError, match="zin.txt unread"):
        stage.ac_check(sized, tmp_path)
