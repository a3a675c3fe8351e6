import subprocess
import sys

import pytest

from bench_cases import ROOT, build, stand_in, uncoupled
from grelna import bench, ngspice, twoport

OUTPUTS = ["ip3_tones.txt", "ip3_small.txt", "ip3_large.txt"]

# A matched input and a gain of 4 at the polynomial's output, halved by the 50 ohm source resistance in front of
# the bench's load, so S21 is 6 dB. a3 puts the IIP3 of (2.57) at 0.1 V across 50 ohm, -10 dBm.
A1 = 4.0
A3 = -4 / 3 * A1 / 0.1 ** 2
POLYNOMIAL = (f"rin rfin vss 50\nbpoly inner vss v = {A1:g} * v(rfin) + {A3:.9g} * v(rfin) * v(rfin) * v(rfin)\n"
              "rout inner rfout 50")


@pytest.fixture(scope="module")
def polynomial(tmp_path_factory, known):
    folder = tmp_path_factory.mktemp("polynomial")
    built = build(folder)
    deck = uncoupled((built / "benches" / "ip3.sp").read_text())
    cells = stand_in(folder / "stand_in", POLYNOMIAL)
    run = folder / "run"
    ngspice.run(bench.standalone(deck, known["tt"], cells), run, "bench.sp", OUTPUTS)
    return run


def post(folder):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "ip3.py"), str(folder)], capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stderr
    return bench.figures(done.stdout, ["iip3_dbm", "oip3_dbm", "im3_slope", "gain_db"], folder)


def test_polynomial_gives_the_intercept_of_2_57(polynomial):
    figures = post(polynomial)
    expected = twoport.amplitude_to_dbm(twoport.iip3_amplitude(A1, A3))
    assert expected == pytest.approx(-10, abs=1e-9)
    assert figures["iip3_dbm"] == pytest.approx(expected, abs=0.2)
    assert figures["gain_db"] == pytest.approx(6.02, abs=0.05)
    assert figures["oip3_dbm"] == pytest.approx(expected + 6.02, abs=0.2)
    assert figures["im3_slope"] == pytest.approx(3, abs=0.05)


def test_bench_window_is_one_common_period_after_settling(polynomial):
    lines = (polynomial / "ip3_small.txt").read_text().splitlines()
    first, last = float(lines[1].split()[0]), float(lines[-1].split()[0])
    assert first == pytest.approx(400e-9, abs=1e-15) and last - first == pytest.approx(200e-9, abs=1e-15)
    assert (polynomial / "ip3_tones.txt").read_text().split() == ["2.435e9", "2.445e9"]
