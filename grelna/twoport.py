import math
import numbers
import re
import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import files

# the reference thesis rounds this to 0.11 in (2.56), and the exact value gives 1 dB
COMPRESSION = 1 - 10 ** (-1 / 20)

# a conversion whose matrix has a larger condition number than this is taken as singular
SINGULAR = 1e12

# K divides sums of up to fourth powers of the S parameters by a product of two, so each magnitude that is not 0
# stays within this factor either way of 1, where the sixth power fits in a float and every figure is finite
MAGNITUDE = (np.finfo(float).max / 8) ** (1 / 6)

# A change of reference by a ratio r leaves the network in 1 - |S|^2 at about 1/r, and K and mu take differences of
# such terms, so they lose about r^2 of the arithmetic's precision. Within eps^(-1/4), 8192, they keep half their
# digits.
REFERENCE_RATIO = np.finfo(float).eps ** -0.25

# band edges are compared with this relative slack, so that 2.4 GHz read from a file in GHz counts as 2.4e9 Hz
EDGE = 1e-9


class TwoPortError(ValueError):
    pass


class TouchstoneError(TwoPortError):
    pass


class DistortionError(TwoPortError):
    pass


@dataclass(frozen=True)
class TwoPort:
    frequency: np.ndarray
    s: np.ndarray
    z0: float
    name: str


@dataclass(frozen=True)
class Figure:
    name: str
    value: float
    frequency: float


def reference(z0):
    if isinstance(z0, bool) or not isinstance(z0, numbers.Number):
        raise TwoPortError(f"the reference impedance must be a number, not {z0!r}")
    value = complex(z0)
    if value.imag != 0 or not math.isfinite(value.real) or value.real <= 0:
        raise TwoPortError(f"the reference impedance {z0!r} is not real and positive")
    return value.real


def _matrices(values, what):
    array = np.asarray(values, dtype=complex)
    if array.shape[-2:] != (2, 2) or array.ndim not in (2, 3):
        raise TwoPortError(f"{what} must have the shape (2, 2) or (frequencies, 2, 2), not {array.shape}")
    if not np.all(np.isfinite(array)):
        raise TwoPortError(f"{what} holds a value that is not finite")
    return array


def _where(index, frequency):
    if frequency is None:
        return f"point {index}"
    return f"{np.asarray(frequency, dtype=float).reshape(-1)[index]:.10g} Hz"


def _solve(left, right, frequency, what):
    """left times the inverse of right, refused where right is singular."""
    stack = right.reshape(-1, 2, 2)
    with np.errstate(all="ignore"):
        condition = np.linalg.cond(stack)
    singular = np.flatnonzero(~np.isfinite(condition) | (condition > SINGULAR))
    if singular.size:
        places = ", ".join(_where(index, frequency) for index in singular[:3])
        more = f" and {singular.size - 3} more points" if singular.size > 3 else ""
        raise TwoPortError(f"{what} is singular at {places}{more}")
    return np.linalg.solve(np.swapaxes(right, -1, -2), np.swapaxes(left, -1, -2)).swapaxes(-1, -2)


def s_to_z(s, z0=50.0, frequency=None):
    s, z0 = _matrices(s, "S"), reference(z0)
    unit = np.eye(2)
    return z0 * _solve(unit + s, unit - s, frequency, "S to Z, where the network has no Z matrix,")


def z_to_s(z, z0=50.0, frequency=None):
    z, z0 = _matrices(z, "Z"), reference(z0)
    unit = np.eye(2)
    return _solve(z - z0 * unit, z + z0 * unit, frequency, "Z to S")


def s_to_y(s, z0=50.0, frequency=None):
    s, z0 = _matrices(s, "S"), reference(z0)
    unit = np.eye(2)
    return _solve(unit - s, unit + s, frequency, "S to Y, where the network has no Y matrix,") / z0


def y_to_s(y, z0=50.0, frequency=None):
    y, z0 = _matrices(y, "Y"), reference(z0)
    unit = np.eye(2)
    return _solve(unit - z0 * y, unit + z0 * y, frequency, "Y to S")


def renormalise(s, z0, z0_new, frequency=None):
    s, z0, z0_new = _matrices(s, "S"), reference(z0), reference(z0_new)
    step = (z0_new - z0) / (z0_new + z0)
    unit = np.eye(2)
    return _solve(s - step * unit, unit - step * s, frequency, "the change of reference")


def gamma(z, z0=50.0):
    z0 = reference(z0)
    z = np.asarray(z, dtype=complex)
    if np.any(np.isnan(z)):
        raise TwoPortError("an impedance is not a number")
    if np.any(z == -z0):
        raise TwoPortError(f"an impedance of {-z0:g} ohm has no reflection coefficient at {z0:g} ohm")
    with np.errstate(invalid="ignore"):
        return np.where(np.isinf(z), 1.0 + 0j, (z - z0) / (z + z0))[()]


def gamma_in(s, gamma_load):
    s = _matrices(s, "S")
    return s[..., 0, 0] + s[..., 0, 1] * s[..., 1, 0] * gamma_load / (1 - s[..., 1, 1] * gamma_load)


def gamma_out(s, gamma_source):
    s = _matrices(s, "S")
    return s[..., 1, 1] + s[..., 0, 1] * s[..., 1, 0] * gamma_source / (1 - s[..., 0, 0] * gamma_source)


def transducer_gain(s, gamma_source, gamma_load):
    s = _matrices(s, "S")
    source = (1 - abs(gamma_source) ** 2) / abs(1 - gamma_in(s, gamma_load) * gamma_source) ** 2
    load = (1 - abs(gamma_load) ** 2) / abs(1 - s[..., 1, 1] * gamma_load) ** 2
    return source * abs(s[..., 1, 0]) ** 2 * load


def operating_gain(s, gamma_load):
    s = _matrices(s, "S")
    load = (1 - abs(gamma_load) ** 2) / abs(1 - s[..., 1, 1] * gamma_load) ** 2
    return abs(s[..., 1, 0]) ** 2 * load / (1 - abs(gamma_in(s, gamma_load)) ** 2)


def available_gain(s, gamma_source):
    s = _matrices(s, "S")
    source = (1 - abs(gamma_source) ** 2) / abs(1 - s[..., 0, 0] * gamma_source) ** 2
    return source * abs(s[..., 1, 0]) ** 2 / (1 - abs(gamma_out(s, gamma_source)) ** 2)


def delta(s):
    s = _matrices(s, "S")
    return s[..., 0, 0] * s[..., 1, 1] - s[..., 0, 1] * s[..., 1, 0]


def rollet_k(s):
    s = _matrices(s, "S")
    numerator = 1 - abs(s[..., 0, 0]) ** 2 - abs(s[..., 1, 1]) ** 2 + abs(delta(s)) ** 2
    # A unilateral network whose input is lossless gives 0/0, and one with no transmission either way has no loop for K
    # to measure. Both stay nan for the caller to refuse.
    apart = (s[..., 0, 1] == 0) & (s[..., 1, 0] == 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(apart, np.nan, numerator / (2 * abs(s[..., 0, 1] * s[..., 1, 0])))[()]


def mu(s):
    s = _matrices(s, "S")
    spread = abs(s[..., 1, 1] - delta(s) * np.conj(s[..., 0, 0])) + abs(s[..., 0, 1] * s[..., 1, 0])
    with np.errstate(divide="ignore", invalid="ignore"):
        return (1 - abs(s[..., 0, 0]) ** 2) / spread


def _coefficients(a1, a3):
    for name, value in (("a1", a1), ("a3", a3)):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise DistortionError(f"{name} must be a finite real number, not {value!r}")
    if a1 == 0:
        raise DistortionError("a1 is zero, so the series has no linear gain to compare with")
    if a3 == 0:
        raise DistortionError("a3 is zero, so the series has no third-order term")
    return float(a1), float(a3)


def compression_amplitude(a1, a3):
    a1, a3 = _coefficients(a1, a3)
    if (a1 > 0) == (a3 > 0):
        raise DistortionError(f"a1 = {a1:g} and a3 = {a3:g} have the same sign, so the gain expands and has no "
                              "1 dB compression point")
    return math.sqrt(4 / 3 * abs(a1 / a3) * COMPRESSION)


def iip3_amplitude(a1, a3):
    a1, a3 = _coefficients(a1, a3)
    return math.sqrt(4 / 3 * abs(a1 / a3))


def _resistance(resistance):
    if isinstance(resistance, bool) or not isinstance(resistance, numbers.Real) or not math.isfinite(resistance) \
            or resistance <= 0:
        raise DistortionError(f"the resistance must be real and positive, not {resistance!r}")
    return float(resistance)


def amplitude_to_dbm(amplitude, resistance=50.0):
    resistance = _resistance(resistance)
    if isinstance(amplitude, bool) or not isinstance(amplitude, numbers.Real) or not amplitude > 0 \
            or not math.isfinite(amplitude):
        raise DistortionError(f"the amplitude must be real and positive, not {amplitude!r}")
    return 10 * math.log10(amplitude ** 2 / (2 * resistance) / 1e-3)


def dbm_to_amplitude(dbm, resistance=50.0):
    resistance = _resistance(resistance)
    return math.sqrt(2 * resistance * 1e-3 * 10 ** (dbm / 10))


def _levels(**levels):
    for name, value in levels.items():
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise DistortionError(f"{name} must be a finite real number, not {value!r}")


def cascade_iip3_dbm(first_dbm, first_gain_db, second_dbm):
    """IIP3 of two stages whose third-order products add in phase, the worst case."""
    _levels(first_dbm=first_dbm, first_gain_db=first_gain_db, second_dbm=second_dbm)
    inverse = 10 ** (-first_dbm / 10) + 10 ** ((first_gain_db - second_dbm) / 10)
    return -10 * math.log10(inverse)


def second_stage_iip3_dbm(target_dbm, first_dbm, first_gain_db):
    """The least IIP3 of the second stage that keeps the cascade at the target, in phase."""
    _levels(target_dbm=target_dbm, first_dbm=first_dbm, first_gain_db=first_gain_db)
    room = 10 ** (-target_dbm / 10) - 10 ** (-first_dbm / 10)
    if room <= 0:
        raise DistortionError(f"the first stage's IIP3 of {first_dbm:g} dBm is not above the target of "
                              f"{target_dbm:g} dBm, so no second stage can meet it")
    return first_gain_db - 10 * math.log10(room)


OPTIONS = {"HZ", "KHZ", "MHZ", "GHZ", "S", "Y", "Z", "G", "H", "DB", "MA", "RI", "R"}


def _number(word):
    try:
        return float(word)
    except ValueError:
        return None


def _option(path, number, content):
    words = content[1:].upper().split()
    for index, word in enumerate(words):
        if word not in OPTIONS and not (index and words[index - 1] == "R" and _number(word) is not None):
            raise TouchstoneError(f"Touchstone file {path}, line {number}: {word!r} is not a Touchstone "
                                  "option")
    kinds = [word for word in words if word in ("Y", "Z", "G", "H")]
    if kinds:
        raise TouchstoneError(f"Touchstone file {path}, line {number}: the file holds {kinds[0]} parameters, "
                              "and grelna reads S")


def _scan(path, text):
    """Touchstone 1 two-port records: 9 values a line, then noise records of 5 from a frequency not above the last."""
    last, noise, option = None, False, False
    for number, line in enumerate(text.splitlines(), start=1):
        content = line.split("!", 1)[0].strip()
        if not content:
            continue
        if content.startswith("#"):
            if not option:
                _option(path, number, content)
            option = True
            continue
        if content.startswith("["):
            raise TouchstoneError(f"Touchstone file {path}, line {number}: grelna reads Touchstone 1 files, "
                                  "and this keyword is Touchstone 2")
        values = [_number(word) for word in content.split()]
        if None in values:
            word = content.split()[values.index(None)]
            raise TouchstoneError(f"Touchstone file {path}, line {number}: {word!r} is not a number")
        if not all(math.isfinite(value) for value in values):
            raise TouchstoneError(f"Touchstone file {path}, line {number}: a value is not finite")
        if not noise and len(values) == 5 and last is not None and values[0] <= last:
            noise = True
        elif len(values) != (5 if noise else 9):
            raise TouchstoneError(f"Touchstone file {path}, line {number}: {len(values)} values, where a two-port "
                                  f"{'noise' if noise else 'network'} record holds {5 if noise else 9}")
        elif last is not None and values[0] <= last:
            raise TouchstoneError(f"Touchstone file {path}, line {number}: the frequency {content.split()[0]} "
                                  "does not rise above the line before")
        last = values[0]


def read_touchstone(path):
    import skrf

    path = Path(path)
    ports = re.fullmatch(r"\.s(\d+)p", path.suffix.lower())
    if not ports:
        raise TouchstoneError(f"Touchstone file {path} does not end in .s2p")
    if int(ports.group(1)) != 2:
        raise TouchstoneError(f"Touchstone file {path} is a {ports.group(1)}-port file, and a two-port is "
                              "needed")
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise TouchstoneError(f"Touchstone file {path} does not exist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise TouchstoneError(f"Touchstone file {path} can't be read: {error}") from None
    _scan(path, text)
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            network = skrf.Network(str(path))
    except Exception as error:
        raise TouchstoneError(f"Touchstone file {path} is garbled: {error}") from None
    frequency = np.array(network.f, dtype=float)
    if frequency.size == 0:
        raise TouchstoneError(f"Touchstone file {path} holds no frequency point")

    # one real reference
    z0 = np.asarray(network.z0)
    if np.any(z0.imag != 0) or np.any(z0.real != z0.real.flat[0]) or not z0.real.flat[0] > 0:
        raise TouchstoneError(f"Touchstone file {path} has the reference impedances {np.unique(z0)} ohm, where "
                              "one that is real and positive is needed")
    return TwoPort(frequency, np.array(network.s, dtype=complex), float(z0.real.flat[0]), str(path))


def write_touchstone(twoport, path, comment=""):
    import skrf

    path = Path(path)
    if path.suffix.lower() != ".s2p":
        raise TouchstoneError(f"Touchstone file {path} must end in .s2p")
    s = _matrices(twoport.s, "S")
    frequency = np.asarray(twoport.frequency, dtype=float)
    if s.ndim != 3 or frequency.shape != (s.shape[0],):
        raise TouchstoneError(f"Touchstone file {path}: {frequency.size} frequencies for {s.shape[0]} S matrices")
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=reference(twoport.z0),
                           name=path.stem)
    network.comments = comment
    text = network.write_touchstone(return_string=True, skrf_comment=False)

    return files.replace_file(path, text, TouchstoneError, "the Touchstone file")


def band(twoport, low, high):
    if not (math.isfinite(low) and math.isfinite(high)) or not 0 < low < high:
        raise TwoPortError(f"the band {low:g} to {high:g} Hz is not a rising pair of positive frequencies")
    frequency = twoport.frequency
    if frequency[0] > low * (1 + EDGE) or frequency[-1] < high * (1 - EDGE):
        raise TouchstoneError(f"Touchstone file {twoport.name} runs from {frequency[0]:.10g} to "
                              f"{frequency[-1]:.10g} Hz and does not cover the band {low:.10g} to {high:.10g} Hz")
    inside = (frequency >= low * (1 - EDGE)) & (frequency <= high * (1 + EDGE))
    if not inside.any():
        raise TouchstoneError(f"Touchstone file {twoport.name} has no point inside the band {low:.10g} to "
                              f"{high:.10g} Hz")
    return inside


def _decibels(values):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(abs(values))


def _carried(twoport, s, where=""):
    magnitude = abs(_matrices(s, "S"))
    outside = (magnitude != 0) & ~((magnitude >= 1 / MAGNITUDE) & (magnitude <= MAGNITUDE))
    if outside.any():
        point, row, column = np.argwhere(outside)[0]
        value = magnitude[point, row, column]
        raise TwoPortError(f"Touchstone file {twoport.name}: |S{row + 1}{column + 1}| = {value:.3g} at "
                           f"{twoport.frequency[point]:.10g} Hz{where} {'under' if value < 1 else 'over'}flows the "
                           f"stability figures, which need each |S| to be 0 or within {1 / MAGNITUDE:.3g} to "
                           f"{MAGNITUDE:.3g}")


def _pick(twoport, name, values, frequency, greatest, finite=True):
    """The worst value, refused as undefined where it is nan anywhere, or where the worst is not finite."""
    index = int(np.argmax(values) if greatest else np.argmin(values))
    undefined = np.flatnonzero(np.isnan(values))
    if undefined.size or (finite and not np.isfinite(values[index])):
        at = frequency[undefined[0] if undefined.size else index]
        raise TwoPortError(f"Touchstone file {twoport.name}: {name} is undefined at {at:.10g} Hz")
    return Figure(name, float(values[index]), float(frequency[index]))


def figures(twoport, low, high, z0=50.0):
    inside = band(twoport, low, high)
    z0 = reference(z0)
    _carried(twoport, twoport.s)
    if not 1 / REFERENCE_RATIO <= z0 / twoport.z0 <= REFERENCE_RATIO:
        raise TwoPortError(f"--z0 {z0:g} ohm differs by more than a factor of {REFERENCE_RATIO:g} from the "
                           f"{twoport.z0:g} ohm of Touchstone file {twoport.name}, past which the change of reference "
                           "leaves K and mu less than half their digits")
    s = renormalise(twoport.s, twoport.z0, z0, twoport.frequency)
    _carried(twoport, s, f" at the reference of {z0:g} ohm")
    frequency = twoport.frequency

    # K of a file that is unilateral at every point stays inf
    return [
        _pick(twoport, "s11_max_db", _decibels(s[inside, 0, 0]), frequency[inside], greatest=True),
        _pick(twoport, "s21_min_db", _decibels(s[inside, 1, 0]), frequency[inside], greatest=False),
        _pick(twoport, "s22_max_db", _decibels(s[inside, 1, 1]), frequency[inside], greatest=True),
        _pick(twoport, "k_min", rollet_k(s), frequency, greatest=False, finite=False),
        _pick(twoport, "mu_min", mu(s), frequency, greatest=False),
        _pick(twoport, "delta_max", abs(delta(s)), frequency, greatest=True),
    ]
