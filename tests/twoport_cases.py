from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from grelna import twoport

ROOT = Path(__file__).resolve().parent.parent

CASES = ROOT / "tests" / "cases" / "twoport"
COMMENT = "written by tests/twoport_cases.py, do not edit"
MHZ = 1e6


def _polar(magnitude, degrees):
    return magnitude * np.exp(1j * np.radians(degrees))


def _matrix(s11, s12, s21, s22):
    return np.moveaxis(np.array([[s11, s12], [s21, s22]], dtype=complex), -1, 0)


def passive_reciprocal():
    """A lossy T of two series R-L arms and a shunt R-C, 0.5 to 6 GHz."""
    frequency = np.linspace(500, 6000, 12) * MHZ
    omega = 2 * np.pi * frequency
    left = 12 + 1j * omega * 3e-9
    right = 30 + 1j * omega * 5e-9
    shunt = 1 / (1 / 400 + 1j * omega * 0.8e-12)
    z = _matrix(left + shunt, shunt, shunt, right + shunt)
    return frequency, twoport.z_to_s(z, 50.0, frequency)


def passive_nonreciprocal():
    """A gyrator of 35 ohm with series loss and reactance on both ports, so Z12 = -Z21."""
    frequency = np.linspace(500, 6000, 12) * MHZ
    omega = 2 * np.pi * frequency
    gyration = 35.0 * np.ones_like(frequency)
    z = _matrix(20 + 1j * omega * 2e-9, -gyration, gyration, 45 - 1j / (omega * 2e-12))
    return frequency, twoport.z_to_s(z, 50.0, frequency)


def unilateral_amplifier():
    frequency = np.linspace(2000, 2900, 10) * MHZ
    turn = np.linspace(0, 90, frequency.size)
    return frequency, _matrix(_polar(0.3, -70 - turn), 0 * turn, _polar(4.0, 100 - turn), _polar(0.45, -30 - turn))


def k_dip():
    """K of 0.99 at 2.44 GHz and of 1.01 to 1.08 at the other points, set through the magnitude of S21."""
    frequency = np.linspace(2360, 2520, 9) * MHZ
    targets = np.array([1.08, 1.05, 1.03, 1.01, 0.99, 1.01, 1.02, 1.04, 1.06])
    s11, s12, s22 = _polar(0.55, -80), _polar(0.06, 40), _polar(0.5, -50)
    gains = []
    for target in targets:
        def excess(magnitude):
            return twoport.rollet_k(_matrix([s11], [s12], [_polar(magnitude, 110)], [s22]))[0] - target
        gains.append(brentq(excess, 0.5, 20))
    count = frequency.size
    return frequency, _matrix([s11] * count, [s12] * count, _polar(np.array(gains), 110), [s22] * count)


def _ranked(count, worst):
    """An amplifier whose every figure is worst at the point worst and strictly better elsewhere."""
    good = np.linspace(0, 1, count)
    good = np.where(np.arange(count) == worst, -1.0, good)
    s11 = _polar(0.30 - 0.05 * good + 0.15 * (good < 0), -60 + 20 * good)
    s22 = _polar(0.35 - 0.05 * good + 0.15 * (good < 0), -40 + 10 * good)
    s21 = _polar(4.0 + 0.5 * good - 1.5 * (good < 0), 120 - 15 * good)
    s12 = _polar(0.02 - 0.005 * good + 0.08 * (good < 0), 30 + 5 * good)
    return _matrix(s11, s12, s21, s22)


def worst_first():
    frequency = np.linspace(2400, 2480, 9) * MHZ
    return frequency, _ranked(frequency.size, 0)


def worst_last():
    frequency = np.linspace(2400, 2480, 9) * MHZ
    return frequency, _ranked(frequency.size, frequency.size - 1)


def worse_outside():
    """Points 1 MHz outside each band edge are worse in S than any point inside, and the low one least in K."""
    inside = np.linspace(2400, 2480, 9) * MHZ
    frequency = np.concatenate([[2399 * MHZ], inside, [2481 * MHZ]])
    outside = _ranked(1, 0) * np.array([[1.2, 1.0], [0.8, 1.2]])
    high = outside * np.array([[1.0, 0.2], [1.0, 1.0]])
    return frequency, np.concatenate([outside, _ranked(inside.size, 4), high])


def coarse():
    frequency = np.array([2300, 2600]) * MHZ
    return frequency, _ranked(2, 0)


NETWORKS = {
    "passive_reciprocal": passive_reciprocal,
    "passive_nonreciprocal": passive_nonreciprocal,
    "unilateral_amplifier": unilateral_amplifier,
    "k_dip": k_dip,
    "worst_first": worst_first,
    "worst_last": worst_last,
    "worse_outside": worse_outside,
    "coarse": coarse,
}


def _edit(text, old, new):
    if old not in text:
        raise ValueError(f"the case text holds no {old!r}")
    return text.replace(old, new, 1)


def _records(lines, data, change):
    """The lines with each record's eight S values replaced by change(point, values)."""
    changed = list(lines)
    for point, index in enumerate(data):
        words = lines[index].split()
        changed[index] = " ".join([words[0], *change(point, words[1:])]) + "\n"
    return "".join(changed)


def _bad_cases(folder):
    good = (folder / "worst_first.s2p").read_text()
    lines = good.splitlines(keepends=True)
    data = [index for index, line in enumerate(lines) if line[:1].isdigit()]
    cases = {}

    # a letter for a digit
    words = lines[data[3]].split()
    words[2] = "O.25"
    cases["garbled_letter.s2p"] = "".join(lines[:data[3]] + [" ".join(words) + "\n"] + lines[data[3] + 1:])

    # a record one value short
    cases["garbled_short.s2p"] = "".join(lines[:data[5]] + [" ".join(lines[data[5]].split()[:-1]) + "\n"]
                                         + lines[data[5] + 1:])

    # records out of order
    swapped = list(lines)
    swapped[data[2]], swapped[data[6]] = swapped[data[6]], swapped[data[2]]
    cases["decreasing.s2p"] = "".join(swapped)

    cases["no_data.s2p"] = "".join(line for line in lines if not line[:1].isdigit())
    cases["with_noise.s2p"] = good + "".join(f"{line.split()[0]} 1.2 0.4 35.0 0.3\n" for index, line in
                                             enumerate(lines) if index in data[::4])
    cases["noise_short.s2p"] = cases["with_noise.s2p"].rstrip(" 0.3\n") + "\n"
    cases["zero_reference.s2p"] = _edit(good, " R 50.0", " R 0")
    cases["bad_option.s2p"] = _edit(good, " S RI ", " Q RI ")
    cases["admittance.s2p"] = _edit(good, " S RI ", " Y RI ")

    # values that the stability figures can't carry, and a first point with no transmission either way
    cases["zero.s2p"] = _records(lines, data, lambda point, values: ["0"] * 8)
    cases["tiny.s2p"] = _records(lines, data, lambda point, values: ["1e-320"] * 8)
    cases["huge.s2p"] = _records(lines, data, lambda point, values: values[:6] + ["1e308", "0"] if point == 4
                                 else values)
    cases["apart.s2p"] = _records(lines, data, lambda point, values: values[:2] + ["0"] * 4 + values[6:]
                                  if point == 0 else values)

    one_port = "".join(f"{line.split()[0]} {line.split()[1]} {line.split()[2]}\n" for line in lines
                       if line[:1].isdigit())
    option = next(line for line in lines if line.startswith("#"))
    cases["one_port.s1p"] = f"!{COMMENT}\n{option}{one_port}"
    cases["one_port_data.s2p"] = f"!{COMMENT}\n{option}{one_port}"
    return cases


def write(folder=CASES):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, build in NETWORKS.items():
        frequency, s = build()
        twoport.write_touchstone(twoport.TwoPort(frequency, s, 50.0, name), folder / f"{name}.s2p", COMMENT)

    # the worst_first network seen from a 75 ohm reference
    frequency, s = worst_first()
    s75 = twoport.renormalise(s, 50.0, 75.0)
    twoport.write_touchstone(twoport.TwoPort(frequency, s75, 75.0, "reference_75"), folder / "reference_75.s2p",
                             COMMENT)

    for name, text in _bad_cases(folder).items():
        (folder / name).write_text(text)
    return sorted(path.name for path in folder.iterdir())


if __name__ == "__main__":
    for name in write():
        print(f"wrote {CASES / name}")
