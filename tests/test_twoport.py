import errno
import math
import re
from pathlib import Path

import numpy as np
import pytest
import skrf
from skrf import network as skrf_network
from skrf.tlineFunctions import zl_2_Gamma0

import twoport_cases as cases
from grelna import cli, twoport

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "twoport"
FIXTURE = ROOT / "tests" / "fixtures" / "ntwk1.s2p"
NETWORKS = ["passive_reciprocal", "passive_nonreciprocal", "unilateral_amplifier", "k_dip"]
REFERENCES = [50.0, 75.0]
SOURCE = 30 - 20j
LOAD = 80 + 40j


def network(name, z0):
    frequency, s = cases.NETWORKS[name]()
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=z0)


def one_port(frequency, reflection, z0):
    reflection = np.broadcast_to(reflection, frequency.shape).reshape(-1, 1, 1)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=reflection, z0=z0)


def impedance(reflection, z0):
    return z0 * (1 + reflection) / (1 - reflection)


def numbers(text):
    return [word for word in re.split(r"\s+", text) if word]


def run(capsys, *arguments):
    status = cli.main(["twoport", *map(str, arguments)])
    captured = capsys.readouterr()
    printed = {}
    for line in captured.out.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+) at (\S+) Hz", line)
        assert match, line
        printed[match[1]] = (float(match[2]), float(match[3]))
    return status, printed, captured.err


def load_plane_mu(ntwk):
    """mu as the distance from the centre of the Smith chart to scikit-rf's load stability circle."""
    points = ntwk.stability_circle(target_port=1)[:-1]
    centre = points.mean(axis=0)
    radius = abs(points[0] - centre)
    return abs(abs(centre) - radius)


def test_committed_cases_match_their_generator(tmp_path):
    written = cases.write(tmp_path)
    assert written == sorted(path.name for path in CASES.iterdir())
    for name in written:
        fresh, committed = numbers((tmp_path / name).read_text()), numbers((CASES / name).read_text())
        assert len(fresh) == len(committed), name
        for new, old in zip(fresh, committed):
            try:
                assert float(new) == pytest.approx(float(old), rel=1e-12, abs=1e-15), name
            except ValueError:
                assert new == old, name


@pytest.mark.parametrize("z0", REFERENCES)
@pytest.mark.parametrize("name", NETWORKS)
def test_conversions_match_scikit_rf(name, z0):
    frequency, s = cases.NETWORKS[name]()
    z = twoport.s_to_z(s, z0, frequency)
    y = twoport.s_to_y(s, z0, frequency)
    np.testing.assert_allclose(z, skrf_network.s2z(s, z0), rtol=1e-9, atol=1e-9 * z0)
    np.testing.assert_allclose(y, skrf_network.s2y(s, z0), rtol=1e-9, atol=1e-9 / z0)
    np.testing.assert_allclose(twoport.z_to_s(z, z0), skrf_network.z2s(z, z0), atol=1e-9)
    np.testing.assert_allclose(twoport.y_to_s(y, z0), skrf_network.y2s(y, z0), atol=1e-9)
    np.testing.assert_allclose(twoport.z_to_s(z, z0), s, atol=1e-9)
    np.testing.assert_allclose(twoport.y_to_s(y, z0), s, atol=1e-9)


@pytest.mark.parametrize("name", NETWORKS)
def test_change_of_reference_matches_scikit_rf(name):
    frequency, s = cases.NETWORKS[name]()
    np.testing.assert_allclose(twoport.renormalise(s, 50.0, 75.0), skrf_network.renormalize_s(s, 50.0, 75.0),
                               atol=1e-12)
    np.testing.assert_allclose(twoport.renormalise(twoport.renormalise(s, 50.0, 75.0), 75.0, 50.0), s, atol=1e-12)


def test_one_matrix_converts_without_a_frequency_axis():
    frequency, s = cases.passive_reciprocal()
    np.testing.assert_allclose(twoport.s_to_z(s[3]), twoport.s_to_z(s)[3])


@pytest.mark.parametrize("z0", [0, -50, 50 + 1j, 50 + 1e-9j, math.nan, math.inf, "50", True, None])
def test_reference_that_is_not_real_and_positive_is_refused(z0):
    frequency, s = cases.passive_reciprocal()
    with pytest.raises(twoport.TwoPortError, match="reference impedance"):
        twoport.s_to_z(s, z0)


@pytest.mark.parametrize("z0", [1e-6, 50 + 0j, np.float64(75)])
def test_reference_just_inside_is_taken(z0):
    frequency, s = cases.passive_reciprocal()
    assert np.all(np.isfinite(twoport.s_to_z(s, z0)))


def test_open_has_no_z_and_the_error_names_its_frequency():
    frequency, s = cases.passive_reciprocal()
    s = s.copy()
    s[4] = [[1, 0], [0, 0]]
    with pytest.raises(twoport.TwoPortError, match=rf"no Z matrix, is singular at {frequency[4]:.10g} Hz$"):
        twoport.s_to_z(s, 50.0, frequency)
    with pytest.raises(twoport.TwoPortError, match="singular at point 4$"):
        twoport.s_to_z(s)
    assert np.all(np.isfinite(twoport.s_to_y(s, 50.0, frequency)))


def test_short_has_no_y_and_the_error_names_its_frequency():
    frequency, s = cases.passive_reciprocal()
    s = s.copy()
    s[0] = s[-1] = -np.eye(2)
    with pytest.raises(twoport.TwoPortError, match=rf"singular at {frequency[0]:.10g} Hz, {frequency[-1]:.10g} Hz$"):
        twoport.s_to_y(s, 50.0, frequency)


@pytest.mark.parametrize("values", [np.zeros((4, 3, 3)), np.zeros(2), [[1, 0], [0, math.nan]]])
def test_matrices_of_the_wrong_shape_or_not_finite_are_refused(values):
    with pytest.raises(twoport.TwoPortError):
        twoport.s_to_z(values)


@pytest.mark.parametrize("z0", REFERENCES)
def test_reflection_of_an_impedance_matches_scikit_rf(z0):
    load = np.array([0, 25, 75, 30 - 20j, 80 + 40j, 1e6j])
    np.testing.assert_allclose(twoport.gamma(load, z0), zl_2_Gamma0(z0, load), atol=1e-12)
    assert twoport.gamma(math.inf, z0) == 1
    with pytest.raises(twoport.TwoPortError, match="no reflection coefficient"):
        twoport.gamma(-z0, z0)


@pytest.mark.parametrize("z0", REFERENCES)
@pytest.mark.parametrize("name", NETWORKS)
def test_reflections_at_the_ports_match_scikit_rf(name, z0):
    ntwk = network(name, z0)
    source, load = twoport.gamma(SOURCE, z0), twoport.gamma(LOAD, z0)
    terminated = ntwk ** one_port(ntwk.f, load, z0)
    turned = ntwk.flipped() ** one_port(ntwk.f, source, z0)
    np.testing.assert_allclose(twoport.gamma_in(ntwk.s, load), terminated.s[:, 0, 0], atol=1e-12)
    np.testing.assert_allclose(twoport.gamma_out(ntwk.s, source), turned.s[:, 0, 0], atol=1e-12)


@pytest.mark.parametrize("z0", REFERENCES)
@pytest.mark.parametrize("name", NETWORKS)
def test_power_gains_match_scikit_rf(name, z0):
    """Each gain is |S21|^2 of the network renormalised by scikit-rf to the terminations, as power waves."""
    ntwk = network(name, z0)
    source, load = twoport.gamma(SOURCE, z0), twoport.gamma(LOAD, z0)

    def transducer(source_impedance, load_impedance):
        moved = ntwk.copy()
        moved.renormalize(np.stack([np.broadcast_to(source_impedance, ntwk.f.shape),
                                    np.broadcast_to(load_impedance, ntwk.f.shape)], axis=1), s_def="power")
        return abs(moved.s[:, 1, 0]) ** 2

    input_impedance = impedance(twoport.gamma_in(ntwk.s, load), z0)
    output_impedance = impedance(twoport.gamma_out(ntwk.s, source), z0)
    np.testing.assert_allclose(twoport.transducer_gain(ntwk.s, source, load), transducer(SOURCE, LOAD), rtol=1e-9)
    np.testing.assert_allclose(twoport.operating_gain(ntwk.s, load),
                               transducer(np.conj(input_impedance), LOAD), rtol=1e-9)
    np.testing.assert_allclose(twoport.available_gain(ntwk.s, source),
                               transducer(SOURCE, np.conj(output_impedance)), rtol=1e-9)


def test_gains_meet_at_a_conjugate_match_and_order_elsewhere():
    frequency, s = cases.passive_reciprocal()
    source, load = twoport.gamma(SOURCE), twoport.gamma(LOAD)
    transducer = twoport.transducer_gain(s, source, load)
    assert np.all(transducer <= twoport.operating_gain(s, load) + 1e-12)
    assert np.all(transducer <= twoport.available_gain(s, source) + 1e-12)
    matched = np.conj(twoport.gamma_out(s, source))
    np.testing.assert_allclose(twoport.transducer_gain(s, source, matched), twoport.available_gain(s, source))


@pytest.mark.parametrize("z0", REFERENCES)
@pytest.mark.parametrize("name", NETWORKS)
def test_stability_figures_match_scikit_rf(name, z0):
    ntwk = network(name, z0)
    np.testing.assert_allclose(twoport.rollet_k(ntwk.s), ntwk.stability, rtol=1e-9)
    np.testing.assert_allclose(twoport.delta(ntwk.s), np.linalg.det(ntwk.s), atol=1e-12)
    np.testing.assert_allclose(twoport.mu(ntwk.s), load_plane_mu(ntwk), rtol=1e-9)


@pytest.mark.parametrize("name", NETWORKS)
def test_mu_gives_the_verdict_of_k_and_delta(name):
    frequency, s = cases.NETWORKS[name]()
    stable = (twoport.rollet_k(s) > 1) & (abs(twoport.delta(s)) < 1)
    assert np.array_equal(twoport.mu(s) > 1, stable)


def test_k_dips_below_one_at_one_frequency_only():
    frequency, s = cases.k_dip()
    k = twoport.rollet_k(s)
    assert frequency[k < 1].tolist() == [2.44e9]
    assert k[k < 1] == pytest.approx(0.99, abs=1e-9)
    assert np.all(k[k >= 1] >= 1.01 - 1e-9)
    assert frequency[twoport.mu(s) < 1].tolist() == [2.44e9]


def test_unilateral_amplifier_is_stable_without_bound():
    frequency, s = cases.unilateral_amplifier()
    assert np.all(np.isposinf(twoport.rollet_k(s)))
    np.testing.assert_allclose(twoport.mu(s), 1 / abs(s[:, 1, 1]))


def tones(coefficients, amplitude, bins=(9, 10), points=1024):
    """Spectrum of a polynomial driven by equal tones on whole cycles of one common period, as peak amplitudes."""
    phase = 2 * np.pi * np.arange(points) / points
    drive = sum(amplitude * np.cos(bin * phase) for bin in bins)
    output = sum(coefficient * drive ** power for power, coefficient in enumerate(coefficients, start=1))
    return 2 * np.abs(np.fft.rfft(output)) / points


def measured_iip3(coefficients, amplitude):
    spectrum = tones(coefficients, amplitude)
    return amplitude * math.sqrt(spectrum[10] / spectrum[11])


def measured_compression(coefficients):
    linear = abs(coefficients[0])
    low, high = 0.0, math.sqrt(abs(coefficients[0] / coefficients[2]))
    for _ in range(200):
        middle = (low + high) / 2
        gain = tones(coefficients, middle, bins=(10,))[10] / (linear * middle)
        low, high = (middle, high) if gain > 10 ** (-1 / 20) else (low, middle)
    return low


@pytest.mark.parametrize("a1, a2, a3", [(10.0, 3.0, -4.0), (-10.0, 3.0, 4.0), (2.0, 0.0, -0.5)])
def test_iip3_and_compression_match_the_spectrum_of_the_polynomial(a1, a2, a3):
    intercept = twoport.iip3_amplitude(a1, a3)
    assert measured_iip3((a1, a2, a3), intercept / 30) == pytest.approx(intercept, rel=0.01)
    assert measured_compression((a1, a2, a3)) == pytest.approx(twoport.compression_amplitude(a1, a3), rel=1e-6)


def test_intermodulation_rises_three_to_one():
    coefficients = (10.0, 0.0, -4.0)
    low, high = tones(coefficients, 0.01), tones(coefficients, 0.02)
    assert 20 * math.log10(high[11] / low[11]) == pytest.approx(3 * 20 * math.log10(2), abs=0.01)


def test_compression_lies_below_the_intercept_by_the_known_step():
    assert 20 * math.log10(twoport.iip3_amplitude(10, -4) / twoport.compression_amplitude(10, -4)) \
        == pytest.approx(9.636, abs=0.001)


@pytest.mark.parametrize("a1, a3", [(10.0, 4.0), (-10.0, -4.0)])
def test_expansion_has_no_compression_point(a1, a3):
    with pytest.raises(twoport.DistortionError, match="same sign"):
        twoport.compression_amplitude(a1, a3)
    assert twoport.iip3_amplitude(a1, a3) == pytest.approx(math.sqrt(4 / 3 * 10 / 4))


def test_compression_just_inside_the_sign_change():
    assert twoport.compression_amplitude(10.0, -1e-12) > 1e5
    with pytest.raises(twoport.DistortionError, match="no third-order term"):
        twoport.compression_amplitude(10.0, 0.0)


@pytest.mark.parametrize("a1, a3", [(0.0, -1.0), (1.0, math.nan), (math.inf, -1.0), ("1", -1.0), (True, -1.0)])
def test_coefficients_that_are_not_usable_are_refused(a1, a3):
    with pytest.raises(twoport.DistortionError):
        twoport.iip3_amplitude(a1, a3)


def test_power_in_dbm_into_a_stated_resistance():
    assert twoport.amplitude_to_dbm(1.0, 50) == pytest.approx(10.0)
    assert twoport.amplitude_to_dbm(1.0, 100) == pytest.approx(10 * math.log10(5))
    assert twoport.dbm_to_amplitude(0.0, 50) == pytest.approx(math.sqrt(0.1))
    assert twoport.dbm_to_amplitude(twoport.amplitude_to_dbm(0.3, 75), 75) == pytest.approx(0.3)
    for bad in (0.0, -1.0, math.nan):
        with pytest.raises(twoport.DistortionError):
            twoport.amplitude_to_dbm(bad, 50)
    for bad in (0.0, -50.0, math.inf):
        with pytest.raises(twoport.DistortionError):
            twoport.dbm_to_amplitude(0.0, bad)


def test_cascade_matches_the_spectrum_of_two_stages():
    """The cascade of 5x - 0.8x^3 and 3y - 0.5y^3, whose third-order terms add in phase, against its spectrum."""
    first, second = (5.0, 0.0, -0.8), (3.0, 0.0, -0.5)
    first_dbm = twoport.amplitude_to_dbm(twoport.iip3_amplitude(first[0], first[2]))
    second_dbm = twoport.amplitude_to_dbm(twoport.iip3_amplitude(second[0], second[2]))
    gain_db = 20 * math.log10(first[0])
    expected = twoport.cascade_iip3_dbm(first_dbm, gain_db, second_dbm)

    amplitude = 1e-3
    phase = 2 * np.pi * np.arange(1024) / 1024
    drive = amplitude * (np.cos(9 * phase) + np.cos(10 * phase))
    middle = first[0] * drive + first[2] * drive ** 3
    output = second[0] * middle + second[2] * middle ** 3
    spectrum = np.abs(np.fft.rfft(output))
    measured = twoport.amplitude_to_dbm(amplitude * math.sqrt(spectrum[10] / spectrum[11]))
    assert measured == pytest.approx(expected, abs=0.05)
    assert expected < min(first_dbm, second_dbm - gain_db)


def test_second_stage_budget_inverts_the_cascade():
    needed = twoport.second_stage_iip3_dbm(-20.0, -12.0, 12.5)
    assert twoport.cascade_iip3_dbm(-12.0, 12.5, needed) == pytest.approx(-20.0)
    assert twoport.second_stage_iip3_dbm(-20.0, -19.99, 12.5) == pytest.approx(18.883, abs=0.001)
    for first in (-20.0, -20.01):
        with pytest.raises(twoport.DistortionError, match="not above the target"):
            twoport.second_stage_iip3_dbm(-20.0, first, 12.5)
    with pytest.raises(twoport.DistortionError):
        twoport.cascade_iip3_dbm(math.nan, 12.5, 0.0)


def test_touchstone_round_trip_at_another_reference(tmp_path):
    frequency, s = cases.passive_nonreciprocal()
    path = twoport.write_touchstone(twoport.TwoPort(frequency, s, 75.0, "gyrator"), tmp_path / "gyrator.s2p")
    read = twoport.read_touchstone(path)
    assert read.z0 == 75.0
    np.testing.assert_allclose(read.frequency, frequency)
    np.testing.assert_allclose(read.s, s, atol=1e-12)


def test_noise_block_after_the_network_is_read_past():
    plain = twoport.read_touchstone(CASES / "worst_first.s2p")
    noisy = twoport.read_touchstone(CASES / "with_noise.s2p")
    np.testing.assert_array_equal(noisy.frequency, plain.frequency)
    np.testing.assert_array_equal(noisy.s, plain.s)


def test_failed_write_keeps_the_file_already_written(tmp_path):
    frequency, s = cases.passive_reciprocal()
    path = twoport.write_touchstone(twoport.TwoPort(frequency, s, 50.0, "t"), tmp_path / "t.s2p")
    before = path.read_text()
    with pytest.raises(twoport.TouchstoneError, match="frequencies for"):
        twoport.write_touchstone(twoport.TwoPort(frequency[:-1], s, 50.0, "t"), path)
    with pytest.raises(twoport.TwoPortError, match="reference impedance"):
        twoport.write_touchstone(twoport.TwoPort(frequency, s, -50.0, "t"), path)
    assert path.read_text() == before


def test_touchstone_write_into_a_folder_leaves_no_part(tmp_path):
    frequency, s = cases.passive_reciprocal()
    path = tmp_path / "t.s2p"
    path.mkdir()
    with pytest.raises(twoport.TouchstoneError) as error:
        twoport.write_touchstone(twoport.TwoPort(frequency, s, 50.0, "t"), path)
    assert str(error.value) == f"{path} is a folder, so the Touchstone file was not written"
    assert list(tmp_path.iterdir()) == [path] and list(path.iterdir()) == []


def test_failed_touchstone_write_keeps_the_earlier_file_and_leaves_no_part(tmp_path, monkeypatch):
    frequency, s = cases.passive_reciprocal()
    path = tmp_path / "t.s2p"
    path.write_text("! earlier\n")

    def full(source, target):
        raise OSError(errno.ENOSPC, "No space left on device")

    monkeypatch.setattr(Path, "replace", full)
    with pytest.raises(twoport.TouchstoneError) as error:
        twoport.write_touchstone(twoport.TwoPort(frequency, s, 50.0, "t"), path)
    assert str(error.value) == f"{path} could not be written (No space left on device)"
    assert list(tmp_path.iterdir()) == [path] and path.read_text() == "! earlier\n"


@pytest.mark.parametrize("case, words", [
    ("garbled_letter.s2p", "line 7: 'O.25' is not a number"),
    ("garbled_short.s2p", "line 9: 8 values, where a two-port network record holds 9"),
    ("decreasing.s2p", "line 7: the frequency 2430000000.0 does not rise"),
    ("no_data.s2p", "holds no frequency point"),
    ("bad_option.s2p", "line 2: 'Q' is not a Touchstone option"),
    ("admittance.s2p", "holds Y parameters"),
    ("one_port.s1p", "is a 1-port file"),
    ("one_port_data.s2p", "line 3: 3 values"),
    ("nothing.s2p", "does not exist"),
    ("noise_short.s2p", "line 15: 4 values, where a two-port noise record holds 5"),
    ("zero_reference.s2p", "one that is real and positive is needed"),
])
def test_bad_touchstone_file_fails_naming_the_file(case, words):
    with pytest.raises(twoport.TouchstoneError) as error:
        twoport.read_touchstone(CASES / case)
    assert words in str(error.value)
    assert str(CASES / case) in str(error.value)


@pytest.mark.parametrize("low, high, words", [
    (2.3999e9, 2.48e9, "does not cover the band"),
    (2.40e9, 2.4801e9, "does not cover the band"),
    (2.48e9, 2.40e9, "not a rising pair"),
    (0.0, 2.40e9, "not a rising pair"),
])
def test_band_outside_the_file_is_refused(low, high, words):
    network = twoport.read_touchstone(CASES / "worst_first.s2p")
    with pytest.raises(twoport.TwoPortError, match=words):
        twoport.band(network, low, high)


def test_band_at_the_file_edges_takes_every_point():
    network = twoport.read_touchstone(CASES / "worst_first.s2p")
    assert twoport.band(network, 2.40e9, 2.48e9).all()


def test_band_between_two_points_is_refused():
    network = twoport.read_touchstone(CASES / "coarse.s2p")
    with pytest.raises(twoport.TouchstoneError, match="coarse.s2p has no point inside the band"):
        twoport.band(network, 2.40e9, 2.48e9)


@pytest.mark.parametrize("case, index", [("worst_first.s2p", 0), ("worst_last.s2p", -1)])
def test_command_finds_the_worst_point_at_either_end(capsys, case, index):
    status, printed, error = run(capsys, CASES / case, "--band", 2.40e9, 2.48e9)
    assert status == 0 and error == ""
    assert list(printed) == ["s11_max_db", "s21_min_db", "s22_max_db", "k_min", "mu_min", "delta_max"]
    network = twoport.read_touchstone(CASES / case)
    s = network.s[index]
    at = network.frequency[index]
    assert printed["s11_max_db"] == pytest.approx((20 * math.log10(abs(s[0, 0])), at))
    assert printed["s21_min_db"] == pytest.approx((20 * math.log10(abs(s[1, 0])), at))
    assert printed["s22_max_db"] == pytest.approx((20 * math.log10(abs(s[1, 1])), at))
    assert printed["k_min"] == pytest.approx((twoport.rollet_k(s), at))
    assert printed["mu_min"] == pytest.approx((twoport.mu(s), at))
    assert printed["delta_max"] == pytest.approx((abs(twoport.delta(s)), at))


def test_command_leaves_out_worse_points_just_outside_the_band(capsys):
    network = twoport.read_touchstone(CASES / "worse_outside.s2p")
    inside = network.s[5]
    assert abs(network.s[0, 0, 0]) > abs(inside[0, 0]) and abs(network.s[-1, 1, 0]) < abs(inside[1, 0])
    status, printed, error = run(capsys, CASES / "worse_outside.s2p", "--band", 2.40e9, 2.48e9)
    assert status == 0
    assert printed["s11_max_db"] == pytest.approx((20 * math.log10(abs(inside[0, 0])), 2.44e9))
    assert printed["s21_min_db"] == pytest.approx((20 * math.log10(abs(inside[1, 0])), 2.44e9))
    assert printed["s22_max_db"] == pytest.approx((20 * math.log10(abs(inside[1, 1])), 2.44e9))
    assert printed["k_min"][1] == 2.399e9
    assert printed["mu_min"][1] == 2.399e9
    assert printed["delta_max"][1] == 2.481e9

    status, printed, error = run(capsys, CASES / "worse_outside.s2p", "--band", 2.399e9, 2.481e9)
    assert printed["s11_max_db"][1] == printed["s21_min_db"][1] == 2.399e9


def test_command_judges_a_75_ohm_file_at_50_ohm(capsys):
    reference = run(capsys, CASES / "worst_first.s2p", "--band", 2.40e9, 2.48e9)[1]
    status, printed, error = run(capsys, CASES / "reference_75.s2p", "--band", 2.40e9, 2.48e9)
    assert status == 0
    for name, (value, frequency) in reference.items():
        assert printed[name] == pytest.approx((value, frequency), rel=1e-9)


def test_command_finds_the_dip_of_k(capsys):
    status, printed, error = run(capsys, CASES / "k_dip.s2p", "--band", 2.40e9, 2.48e9)
    assert printed["k_min"] == pytest.approx((0.99, 2.44e9))
    assert printed["mu_min"][0] < 1 and printed["mu_min"][1] == 2.44e9


def test_undefined_stability_fails_naming_its_frequency():
    frequency, s = cases.worst_first()
    s = s.copy()
    s[3] = [[1, 0], [2, 0.3]]
    network = twoport.TwoPort(frequency, s, 50.0, "lossless input")
    with pytest.raises(twoport.TwoPortError, match=rf"k_min is undefined at {frequency[3]:.10g} Hz"):
        twoport.figures(network, 2.40e9, 2.48e9)


def test_command_on_the_scikit_rf_example_matches_scikit_rf(capsys):
    status, printed, error = run(capsys, FIXTURE, "--band", 2.40e9, 2.48e9)
    assert status == 0
    ntwk = skrf.Network(str(FIXTURE))
    determinant = abs(ntwk.s[:, 0, 0] * ntwk.s[:, 1, 1] - ntwk.s[:, 0, 1] * ntwk.s[:, 1, 0])
    assert printed["k_min"][0] == pytest.approx(ntwk.stability.min(), abs=1e-6)
    assert printed["mu_min"][0] == pytest.approx(load_plane_mu(ntwk).min(), abs=1e-6)
    assert printed["delta_max"][0] == pytest.approx(determinant.max(), abs=1e-6)
    assert printed["s11_max_db"][0] == pytest.approx(ntwk.s_db[ntwk.f == 2.4e9, 0, 0][0], abs=1e-6)


@pytest.mark.parametrize("case", ["garbled_letter.s2p", "nothing.s2p", "one_port.s1p"])
def test_command_fails_on_a_bad_file_and_prints_no_figure(capsys, case):
    status = cli.main(["twoport", str(CASES / case), "--band", "2.40e9", "2.48e9"])
    captured = capsys.readouterr()
    assert status == 1
    assert captured.out == ""
    assert captured.err.startswith(f"grelna: Touchstone file {CASES / case}")


def refused(capsys, *arguments):
    status = cli.main(["twoport", *map(str, arguments)])
    captured = capsys.readouterr()
    assert status == 1
    assert captured.out == ""
    assert captured.err.count("\n") == 1
    return captured.err


@pytest.mark.filterwarnings("error")
@pytest.mark.parametrize("case, words", [
    ("zero.s2p", "s11_max_db is undefined at 2400000000 Hz"),
    ("tiny.s2p", "|S11| = 1.41e-320 at 2400000000 Hz underflows the stability figures, which need each |S| to be 0 "
                 "or within 5.95e-52 to 1.68e+51"),
    ("huge.s2p", "|S22| = 1e+308 at 2440000000 Hz overflows the stability figures"),
])
def test_command_refuses_values_that_the_figures_cannot_carry(capsys, case, words):
    error = refused(capsys, CASES / case, "--band", 2.40e9, 2.48e9)
    assert error.startswith(f"grelna: Touchstone file {CASES / case}: ")
    assert words in error


@pytest.mark.filterwarnings("error")
def test_command_refuses_k_where_the_ports_are_apart(capsys):
    error = refused(capsys, CASES / "apart.s2p", "--band", 2.41e9, 2.48e9)
    assert error == f"grelna: Touchstone file {CASES / 'apart.s2p'}: k_min is undefined at 2400000000 Hz\n"


@pytest.mark.filterwarnings("error")
@pytest.mark.parametrize("z0, taken", [(1e308, False), (50 * 8192, True), (50 * 8192 * 1.001, False),
                                       (50 / 8192, True), (50 / 8192 / 1.001, False), (1e-300, False)])
def test_command_refuses_a_reference_too_far_from_the_file(capsys, z0, taken):
    arguments = (CASES / "worst_first.s2p", "--band", 2.40e9, 2.48e9, "--z0", repr(z0))
    if taken:
        status, printed, error = run(capsys, *arguments)
        assert status == 0 and error == "" and all(math.isfinite(value) for value, _ in printed.values())
        assert printed["k_min"][0] == pytest.approx(run(capsys, *arguments[:-2])[1]["k_min"][0], rel=1e-7)
    else:
        error = refused(capsys, *arguments)
        assert error.startswith(f"grelna: --z0 {z0:g} ohm differs by more than a factor of 8192 from the 50 ohm of "
                                f"Touchstone file {CASES / 'worst_first.s2p'}")


@pytest.mark.filterwarnings("error")
@pytest.mark.parametrize("entry, power, factor, taken", [
    ((1, 1), 1, 0.999, True), ((1, 1), 1, 1.001, False), ((0, 1), -1, 1.001, True), ((0, 1), -1, 0.999, False),
])
def test_magnitudes_just_within_and_just_past_the_figures_range(entry, power, factor, taken):
    frequency, s = cases.worst_first()
    s = s.copy()
    s[4][entry] = twoport.MAGNITUDE ** power * factor
    network = twoport.TwoPort(frequency, s, 50.0, "edge")
    if taken:
        assert all(math.isfinite(figure.value) for figure in twoport.figures(network, 2.40e9, 2.48e9))
    else:
        with pytest.raises(twoport.TwoPortError, match=rf"edge: \|S{entry[0] + 1}{entry[1] + 1}\| = \S+ at "
                                                       rf"{frequency[4]:.10g} Hz (over|under)flows"):
            twoport.figures(network, 2.40e9, 2.48e9)


@pytest.mark.filterwarnings("error")
def test_magnitude_that_the_change_of_reference_pushes_out_of_range_names_the_reference():
    frequency, s = cases.worst_first()
    s = s.copy()
    s[2] = [[0.5, 1e-51], [2.0, 0.5]]
    network = twoport.TwoPort(frequency, s, 50.0, "spread")
    assert all(math.isfinite(figure.value) for figure in twoport.figures(network, 2.40e9, 2.48e9))
    with pytest.raises(twoport.TwoPortError, match=rf"\|S12\| = 1.95e-54 at {frequency[2]:.10g} Hz at the reference "
                                                   "of 409600 ohm underflows"):
        twoport.figures(network, 2.40e9, 2.48e9, 50.0 * 8192)


def test_k_of_a_network_with_no_transmission_either_way_is_undefined():
    frequency, s = cases.passive_reciprocal()
    s = s.copy()
    s[:, 0, 1] = s[:, 1, 0] = 0
    assert np.all(np.isnan(twoport.rollet_k(s)))
    assert np.isnan(twoport.rollet_k(s[0]))


def test_command_prints_k_of_a_unilateral_file_as_unbounded(capsys):
    status = cli.main(["twoport", str(CASES / "unilateral_amplifier.s2p"), "--band", "2.40e9", "2.48e9"])
    captured = capsys.readouterr()
    assert status == 0 and captured.err == ""
    lines = captured.out.splitlines()
    assert "k_min = unbounded, since S12 is 0 at every point" in lines
    assert not any(re.search(r"\binf\b|\bnan\b", line) for line in lines)
