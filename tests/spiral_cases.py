from pathlib import Path

import numpy as np

from grelna import spiral, twoport

ROOT = Path(__file__).resolve().parent.parent

CASES = ROOT / "tests" / "cases" / "spiral"
COMMENT = "written by tests/spiral_cases.py, do not edit"
FREQUENCY = np.array([2.30e9, 2.40e9, 2.44e9, 2.50e9])
OTHER_FREQUENCY = np.array([2.30e9, 2.40e9, 2.45e9, 2.50e9])

UNEQUAL = spiral.Pi(l=4.7e-9, rs=3.9, cp1=85e-15, rp1=620.0, cp2=140e-15, rp2=1300.0)
SERIES_ONLY = spiral.Pi(l=4.7e-9, rs=3.9, cp1=0.0, rp1=0.0, cp2=0.0, rp2=0.0)
LOSSLESS_SHUNT = spiral.Pi(l=4.7e-9, rs=3.9, cp1=85e-15, rp1=0.0, cp2=140e-15, rp2=1300.0)

# pads of 60 and 45 fF with 15 ohm of loss, and leads of 0.35 ohm with 90 pH and 0.5 ohm with 120 pH
PADS = ((60e-15, 15.0), (45e-15, 15.0))
LEADS = ((0.35, 90e-12), (0.5, 120e-12))


def admittance(pi, frequency):
    return np.array([pi.admittance(point) for point in frequency])


def swapped(y):
    return y[:, ::-1, ::-1]


def pads(frequency):
    omega = 2 * np.pi * frequency
    y = np.zeros((frequency.size, 2, 2), dtype=complex)
    for port, (capacitance, resistance) in enumerate(PADS):
        y[:, port, port] = 1j * omega * capacitance / (1 + 1j * omega * resistance * capacitance)
    return y


def leads(frequency):
    omega = 2 * np.pi * frequency
    z = np.zeros((frequency.size, 2, 2), dtype=complex)
    for port, (resistance, inductance) in enumerate(LEADS):
        z[:, port, port] = resistance + 1j * omega * inductance
    return z


def raw(frequency):
    return pads(frequency) + np.linalg.inv(leads(frequency) + np.linalg.inv(admittance(UNEQUAL, frequency)))


def shorted(frequency):
    return pads(frequency) + np.linalg.inv(leads(frequency))


NETWORKS = {
    "pi_unequal": lambda: (FREQUENCY, admittance(UNEQUAL, FREQUENCY)),
    "pi_swapped": lambda: (FREQUENCY, swapped(admittance(UNEQUAL, FREQUENCY))),
    "series_only": lambda: (FREQUENCY, admittance(SERIES_ONLY, FREQUENCY)),
    "lossless_shunt": lambda: (FREQUENCY, admittance(LOSSLESS_SHUNT, FREQUENCY)),
    "raw": lambda: (FREQUENCY, raw(FREQUENCY)),
    "open": lambda: (FREQUENCY, pads(FREQUENCY)),
    "short": lambda: (FREQUENCY, shorted(FREQUENCY)),
    "open_other": lambda: (OTHER_FREQUENCY, pads(OTHER_FREQUENCY)),
}


def write_rounded(path, frequency, y, form):
    """Touchstone text with six significant digits in the magnitude and four decimals in the angle."""
    s = twoport.y_to_s(y, 50.0, frequency)
    lines = [f"!{COMMENT}", f"# Hz S {form} R 50"]
    for point, matrix in zip(frequency, s):
        words = [f"{point:.6e}"]
        for row, column in ((0, 0), (1, 0), (0, 1), (1, 1)):
            value = matrix[row, column]
            magnitude = abs(value) if form == "MA" else 20 * np.log10(abs(value))
            words += [f"{magnitude:.6g}", f"{np.degrees(np.angle(value)):.4f}"]
        lines.append(" ".join(words))
    Path(path).write_text("\n".join(lines) + "\n")


def write(folder=CASES):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, build in NETWORKS.items():
        frequency, y = build()
        s = twoport.y_to_s(y, 50.0, frequency)
        twoport.write_touchstone(twoport.TwoPort(frequency, s, 50.0, name), folder / f"{name}.s2p", COMMENT)
    write_rounded(folder / "pi_unequal_ma.s2p", FREQUENCY, admittance(UNEQUAL, FREQUENCY), "MA")
    write_rounded(folder / "pi_unequal_db.s2p", FREQUENCY, admittance(UNEQUAL, FREQUENCY), "DB")
    write_rounded(folder / "series_only_ma.s2p", FREQUENCY, admittance(SERIES_ONLY, FREQUENCY), "MA")
    (folder / "garbled.s2p").write_text(f"!{COMMENT}\n# Hz S RI R 50\n2.4e9 0.1 0.2 0.3 x.4 0.5 0.6 0.7 0.8\n")


if __name__ == "__main__":
    write()
