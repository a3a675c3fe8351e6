import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "ip3.py"
HEADER = " time                v(source)           v(rfout)           "
LOW, HIGH = 2.435e9, 2.445e9
LOWER, UPPER = 2 * LOW - HIGH, 2 * HIGH - LOW
TIME = 20e-9 + 5e-12 * np.arange(40001)
SMALL, LARGE = 0.01, 0.02
NAMES = ["iip3_dbm", "oip3_dbm", "im3_slope", "iip3_lower_dbm", "iip3_upper_dbm", "gain_db", "pin_small_dbm",
         "pin_large_dbm", "iip3_large_dbm"]


def load():
    spec = importlib.util.spec_from_file_location("ip3", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


ip3 = load()


def tone(frequency, time):
    return np.cos(2 * np.pi * frequency * time)


def write_bench(folder, response, levels=(SMALL, LARGE), time=TIME):
    """Both level files, with the source amplitude of each tone given open-circuit, as the deck writes them."""
    (folder / "ip3_tones.txt").write_text(f"{LOW:g} {HIGH:g}\n")
    for name, level in zip(("ip3_small.txt", "ip3_large.txt"), levels):
        source = level * (tone(LOW, time) + tone(HIGH, time))
        rows = np.column_stack([time, source, response(source, level, time)])
        np.savetxt(folder / name, rows, fmt="% .12e", header=HEADER, comments="")
    return folder


def tones_response(gain=2.0, products=(1e-5, 1e-5), slopes=(3.0, 3.0)):
    """Output tones at a set gain and products of a set size at SMALL, each rising at its own slope."""
    def response(source, level, time):
        rise = level / SMALL
        return gain * source + sum(size * rise ** slope * tone(frequency, time)
                                   for size, slope, frequency in zip(products, slopes, (LOWER, UPPER)))
    return response


def dbm(amplitude, resistance=50.0):
    return 10 * math.log10(amplitude ** 2 / (2 * resistance) / 1e-3)


def expected_iip3(gain, product, level):
    """IIP3 of one side from the plain powers, the input node taking half the source voltage."""
    pin = dbm(level / 2)
    return pin + (dbm(gain * level) - dbm(product)) / 2


def run(folder, capsys):
    status = ip3.main([str(folder)])
    out, err = capsys.readouterr()
    found = {}
    for line in out.splitlines():
        name, _, value = line.partition(" = ")
        found[name] = float(value)
    return status, found, err


def refused(folder, capsys, name):
    status, found, err = run(folder, capsys)
    assert status == 1 and found == {}
    assert str(folder / name) in err and err.count("\n") == 1
    return err


@pytest.mark.parametrize("a1, a3", [(1.0, -1000.0), (4.0, 2500.0)])
def test_polynomial_gives_the_intercept_of_the_thesis(tmp_path, capsys, a1, a3):
    # (2.57) puts IIP3 at the input node's amplitude sqrt(4/3 |a1/a3|), as power into 50 ohm
    intercept = math.sqrt(4 / 3 * abs(a1 / a3))
    intercept_dbm = dbm(intercept)

    # The matched 50 ohm input sees half the open-circuit source voltage, so the source runs at twice the node's
    # amplitude, 30 dB under the intercept and then 6 dB above that.
    node = intercept / 10 ** (30 / 20)

    def polynomial(source, level, time):
        return a1 * (source / 2) + a3 * (source / 2) ** 3

    status, found, err = run(write_bench(tmp_path, polynomial, (2 * node, 4 * node)), capsys)

    assert status == 0 and err == "" and list(found) == NAMES
    assert found["iip3_dbm"] == pytest.approx(intercept_dbm, abs=0.05)
    assert found["iip3_lower_dbm"] == pytest.approx(found["iip3_upper_dbm"], abs=1e-3)
    assert found["im3_slope"] == pytest.approx(3, abs=0.01)
    assert found["gain_db"] == pytest.approx(20 * math.log10(a1), abs=0.05)
    assert found["oip3_dbm"] == pytest.approx(found["iip3_dbm"] + found["gain_db"], abs=1e-3)
    assert found["pin_small_dbm"] == pytest.approx(dbm(node), abs=1e-3)
    assert found["pin_large_dbm"] - found["pin_small_dbm"] == pytest.approx(20 * math.log10(2), abs=1e-3)


def taken_or_refused(folder, capsys, taken, name, reason):
    if taken:
        assert run(folder, capsys)[0] == 0
    else:
        assert reason in refused(folder, capsys, name)


# One step short of 200 ns is refused. Steps longer by 2e-8 or 3e-8 of themselves put the window 4 fs or 6 fs
# past 200 ns, on either side of the 5 fs that is 1e-3 of a step.
@pytest.mark.parametrize("time, taken", [
    (TIME, True),
    (TIME[:-1], False),
    (20e-9 + 5e-12 * (1 + 2e-8) * np.arange(40001), True),
    (20e-9 + 5e-12 * (1 + 3e-8) * np.arange(40001), False),
])
def test_window_must_be_whole_periods(tmp_path, capsys, time, taken):
    write_bench(tmp_path, tones_response(), time=time)
    taken_or_refused(tmp_path, capsys, taken, "ip3_small.txt", "common period")


@pytest.mark.parametrize("shift, taken", [(4e-15, True), (6e-15, False)])
def test_steps_must_be_uniform(tmp_path, capsys, shift, taken):
    time = TIME.copy()
    time[100] += shift
    write_bench(tmp_path, tones_response(), time=time)
    taken_or_refused(tmp_path, capsys, taken, "ip3_small.txt", "linearize")


@pytest.mark.parametrize("tones, taken", [("2435000000.0005 2445000000", True), ("2435000000.002 2445000000", False)])
def test_tones_must_be_whole_hertz(tmp_path, capsys, tones, taken):
    write_bench(tmp_path, tones_response())
    (tmp_path / "ip3_tones.txt").write_text(tones + "\n")
    taken_or_refused(tmp_path, capsys, taken, "ip3_tones.txt", "whole number")


@pytest.mark.parametrize("rows, reason", [(15, "fewer than 16"), (16, "common period")])
def test_short_file_is_refused_below_sixteen_samples(tmp_path, capsys, rows, reason):
    write_bench(tmp_path, tones_response(), time=TIME[:rows])
    assert reason in refused(tmp_path, capsys, "ip3_small.txt")


@pytest.mark.parametrize("products, worse", [((2e-5, 1e-5), 0), ((1e-5, 2e-5), 1)])
def test_worse_product_is_reported(tmp_path, capsys, products, worse):
    status, found, _ = run(write_bench(tmp_path, tones_response(products=products)), capsys)
    sides = [found["iip3_lower_dbm"], found["iip3_upper_dbm"]]
    assert status == 0
    assert sides[1 - worse] - sides[worse] == pytest.approx(20 * math.log10(2) / 2, abs=1e-3)
    assert found["iip3_dbm"] == sides[worse]
    assert found["iip3_dbm"] == pytest.approx(expected_iip3(2.0, products[worse], SMALL), abs=1e-3)
    assert found["oip3_dbm"] == pytest.approx(found["iip3_dbm"] + found["gain_db"], abs=1e-3)
    assert found["iip3_large_dbm"] == pytest.approx(
        expected_iip3(2.0, products[worse] * (LARGE / SMALL) ** 3, LARGE), abs=1e-3)


@pytest.mark.parametrize("side", [0, 1])
@pytest.mark.parametrize("slope, taken", [(2.65, False), (2.75, True), (3.25, True), (3.35, False)])
def test_slope_limits(tmp_path, capsys, side, slope, taken):
    slopes = [3.0, 3.0]
    slopes[side] = slope
    write_bench(tmp_path, tones_response(slopes=slopes))
    if taken:
        status, found, _ = run(tmp_path, capsys)
        assert status == 0 and found["im3_slope"] == pytest.approx(slope, abs=1e-3)
    else:
        assert "small-signal range" in refused(tmp_path, capsys, "ip3_large.txt")


@pytest.mark.parametrize("slopes, farther", [((2.8, 3.1), 2.8), ((3.1, 2.8), 2.8), ((2.9, 3.2), 3.2),
                                             ((3.2, 2.9), 3.2)])
def test_slope_farther_from_three_is_reported(tmp_path, capsys, slopes, farther):
    status, found, _ = run(write_bench(tmp_path, tones_response(slopes=slopes)), capsys)
    assert status == 0 and found["im3_slope"] == pytest.approx(farther, abs=1e-3)


def replace_line(number, text):
    def change(lines):
        lines[number] = text
        return lines
    return change


def swap_lines(lines):
    lines[100], lines[101] = lines[101], lines[100]
    return lines


@pytest.mark.parametrize("name, change, reason", [
    ("ip3_small.txt", lambda lines: [], "is empty"),
    ("ip3_large.txt", lambda lines: lines[:1], "fewer than 16"),
    ("ip3_small.txt", lambda lines: lines[:-1] + [lines[-1][:-30]], "holds 2 of 3 numbers"),
    ("ip3_large.txt", replace_line(0, " time v(source) v(rfin)"), "header"),
    ("ip3_small.txt", replace_line(100, " 2.0495e-08 nan 1e-3"), "not finite"),
    ("ip3_large.txt", replace_line(100, " 2.0495e-08 volts 1e-3"), "not a number"),
    ("ip3_small.txt", swap_lines, "does not rise"),
    ("ip3_tones.txt", replace_line(0, "2.445e9 2.435e9"), "lower first"),
    ("ip3_tones.txt", replace_line(0, "2.435e9"), "not the two tone frequencies"),
    ("ip3_tones.txt", replace_line(0, "2.435e9 GHz"), "not two numbers"),
    ("ip3_tones.txt", replace_line(0, "1e9 2e9"), "not above zero"),
])
def test_faulty_file_is_refused(tmp_path, capsys, name, change, reason):
    write_bench(tmp_path, tones_response())
    path = tmp_path / name
    lines = change(path.read_text().splitlines())
    path.write_text("".join(line + "\n" for line in lines))
    assert reason in refused(tmp_path, capsys, name)


@pytest.mark.parametrize("name", ["ip3_small.txt", "ip3_large.txt", "ip3_tones.txt"])
def test_missing_file_is_refused(tmp_path, capsys, name):
    write_bench(tmp_path, tones_response())
    (tmp_path / name).unlink()
    assert "does not exist" in refused(tmp_path, capsys, name)


@pytest.mark.parametrize("levels, response, where", [
    ((0.0, 0.0), lambda source, level, time: 1e-3 * tone(LOWER, time), "v(source)"),
    ((SMALL, LARGE), lambda source, level, time: 0 * source, "v(rfout)"),
])
def test_zero_amplitude_is_refused(tmp_path, capsys, levels, response, where):
    write_bench(tmp_path, response, levels)
    assert where in refused(tmp_path, capsys, "ip3_small.txt")


@pytest.mark.parametrize("levels, taken, reason", [
    ((LARGE, SMALL), False, "not below"),
    ((SMALL, SMALL * 10 ** (2.9 / 20)), False, "only 2.9 dB"),
    ((SMALL, SMALL * 10 ** (3.1 / 20)), True, ""),
])
def test_levels_must_rise_by_three_db(tmp_path, capsys, levels, taken, reason):
    write_bench(tmp_path, tones_response(), levels)
    taken_or_refused(tmp_path, capsys, taken, "ip3_small.txt", reason)


def test_folder_comes_from_signoff_dir_or_is_refused(tmp_path, capsys, monkeypatch):
    write_bench(tmp_path, tones_response())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ip3.main([]) == 0 and "iip3_dbm = " in capsys.readouterr().out
    monkeypatch.delenv("SIGNOFF_DIR")
    assert ip3.main([]) == 1 and "SIGNOFF_DIR" in capsys.readouterr().err


def test_script_runs_on_its_own(tmp_path):
    write_bench(tmp_path, tones_response())
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 0 and done.stderr == ""
    assert [line.split(" = ")[0] for line in done.stdout.splitlines()] == NAMES


def scaled(scale):
    plain = tones_response()
    return lambda source, level, time: scale * plain(source / scale, level / scale, time)


@pytest.mark.filterwarnings("error")
@pytest.mark.parametrize("scale, reason", [
    (1e-300, "v(source) holds 1e-302 V at 2.435e+09 Hz, so little that its power underflows, where the least "
             "amplitude is 1.49e-154 V"),
    (1e300, "line 2 holds '5.000000000000e+297', so large that a tone's power overflows, where the greatest sample "
            "is 6.7e+153 V"),
])
def test_waveforms_past_the_range_of_a_float_are_refused(tmp_path, capsys, scale, reason):
    write_bench(tmp_path, scaled(scale), (SMALL * scale, LARGE * scale))
    assert reason in refused(tmp_path, capsys, "ip3_small.txt")


@pytest.mark.filterwarnings("error")
@pytest.mark.parametrize("margin, taken", [(1.01, True), (0.99, False)])
def test_product_just_above_and_just_below_the_least_amplitude(tmp_path, capsys, margin, taken):
    # the products are 1e-5 V at the small level
    scale = math.sqrt(np.finfo(float).tiny) / 1e-5 * margin
    write_bench(tmp_path, scaled(scale), (SMALL * scale, LARGE * scale))
    taken_or_refused(tmp_path, capsys, taken, "ip3_small.txt", "underflows")


@pytest.mark.filterwarnings("error")
@pytest.mark.parametrize("margin, taken", [(0.99, True), (1.01, False)])
def test_sample_just_below_and_just_above_the_greatest_value(tmp_path, capsys, margin, taken):
    write_bench(tmp_path, tones_response())
    peak = np.abs(np.loadtxt(tmp_path / "ip3_large.txt", skiprows=1)[:, 1:]).max()
    scale = math.sqrt(np.finfo(float).max) / 2 / peak * margin
    write_bench(tmp_path, scaled(scale), (SMALL * scale, LARGE * scale))
    taken_or_refused(tmp_path, capsys, taken, "ip3_large.txt", "overflows")
