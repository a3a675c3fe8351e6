import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import twoport

MU0 = 4e-7 * math.pi
EPSILON0 = 8.8541878128e-12
TAN8 = math.tan(math.pi / 8)

# the grid to which the PCell snaps w, s and d, and the one it adds to each turn's pitch
SNAP_UM = 0.005
PCELL_GRID_UM = 0.01
LEAD_UM = 31.0

# SG13G2 Process Specification, section 2.13
SHEET_OHM = {"TopMetal2": {"bcs": 7.5e-3, "typ": 11e-3, "wcs": 14.5e-3},
             "TopMetal1": {"bcs": 15e-3, "typ": 18e-3, "wcs": 21e-3}}
TEMPERATURE_COEFFICIENT = {"TopMetal2": 3800e-6, "TopMetal1": 3700e-6}
SUBSTRATE_OHM_CM = 50.0

# section 2.14, per TopVia2
VIA_OHM = {"bcs": 0.5, "typ": 1.1, "wcs": 2.2}

# section 2.16, and the heights are the sums of the layers below each metal with the STI of 400 nm
THICKNESS_UM = {"TopMetal2": 3.0, "TopMetal1": 2.0}
HEIGHT_UM = {"TopMetal2": 11.23, "TopMetal1": 6.43}

# section 1.1, the relative permittivity of the back-end oxide
OXIDE_PERMITTIVITY = 4.1

REFERENCE_C = 27.0
CORNERS = ("typ", "bcs", "wcs")

# current-sheet coefficients of an octagon ("Simple Accurate Expressions for Planar Spiral Inductances", Table II)
CURRENT_SHEET = (1.07, 2.29, 0.0, 0.19)

# the sizes over which the drawn lengths were compared with the PCell
WIDTH_UM = (2.0, 30.0)
SPACE_UM = (2.1, 30.0)
TURNS = (1, 12)
DIAMETER_UM = 500.0

# a branch counts as resolved where its admittance stands this many times above the data's precision
RESOLUTION = 10.0

# the least error counted on an S parameter, for files printed to more digits than the arithmetic keeps
ARITHMETIC = 1e-12


class SpiralError(ValueError):
    pass


def _snap(value_um):
    return math.floor(value_um / SNAP_UM + 1e-6) * SNAP_UM


def minimum_diameter(w_um, s_um, turns):
    root2 = math.sqrt(2)
    if turns == 1:
        return _snap((s_um + 2 * w_um) * (1 + root2) / 2 + 2 * PCELL_GRID_UM) * 2
    cross = _snap(w_um / root2 + s_um / 2) + _snap(s_um * 0.4143)
    if turns == 2:
        return _snap((cross + 0.02 + w_um) * 2 * (1 + root2) + 0.01)
    return _snap((cross * 2 + 2 * s_um + 4 * w_um) * (1 + root2))


@dataclass(frozen=True)
class Geometry:
    w_um: float
    s_um: float
    d_um: float
    turns: int
    pitch_um: float
    via_x_um: float
    outer_um: float
    top_length_um: float
    lower_length_um: float
    via_arrays: int
    vias_per_array: int

    @property
    def footprint_um2(self):
        return 2 * (math.sqrt(2) - 1) * self.outer_um ** 2


def geometry(w_um, s_um, d_um, turns):
    for name, value in (("w", w_um), ("s", s_um), ("d", d_um)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SpiralError(f"inductor2 {name} = {value!r} is not a number")
    if isinstance(turns, bool) or not isinstance(turns, (int, float, np.integer)) or not float(turns).is_integer():
        raise SpiralError(f"inductor2 nr_r = {turns!r} is not a whole number of turns")
    turns = int(turns)
    if not TURNS[0] <= turns <= TURNS[1]:
        raise SpiralError(f"inductor2 nr_r = {turns} is outside {TURNS[0]} to {TURNS[1]} turns")
    if not WIDTH_UM[0] - 1e-9 <= w_um <= WIDTH_UM[1]:
        raise SpiralError(f"inductor2 w = {w_um:g} um is outside {WIDTH_UM[0]:g} to {WIDTH_UM[1]:g} um, where the kit's "
                          "minimum is 2 um")
    if not SPACE_UM[0] - 1e-9 <= s_um <= SPACE_UM[1]:
        raise SpiralError(f"inductor2 s = {s_um:g} um is outside {SPACE_UM[0]:g} to {SPACE_UM[1]:g} um, where the "
                          "kit's minimum is 2.1 um")

    # snap as the PCell does
    w = _snap(w_um / 2) * 2
    s = _snap(s_um)
    d = _snap(d_um / 2) * 2
    least = minimum_diameter(w, s, turns)
    if d_um < least - 1e-9 or d > DIAMETER_UM:
        raise SpiralError(f"inductor2 d = {d_um:g} um is outside {least:g} to {DIAMETER_UM:g} um for w = {w:g} um, "
                          f"s = {s:g} um and {turns} turns, and the PCell would draw its minimum instead")

    # the PCell snaps d to 10 nm and then raises it to its minimum, which lies on a 5 nm grid
    d = max(d, least)

    pitch = w + s + PCELL_GRID_UM
    cross = _snap(w / math.sqrt(2) + s / 2)
    via_x = cross + _snap(s * 0.4143) + 2 * PCELL_GRID_UM
    diagonal = (math.sqrt(2) - 1) * (w + s)
    perimeters = 8 * TAN8 * (turns * (d + w) + pitch * turns * (turns - 1))

    # Each turn is two halves, open at the top where it meets a crossing or the closing bar and at the bottom
    # where it meets a lead or a crossing. The TopMetal2 half of each crossing spans both open ends.
    start = s / 2 if turns <= 2 else via_x + s + w
    top = (perimeters - 2 * start - 2 * (turns - 1) * via_x - 2 * turns * via_x
           + (turns - 1) * (2 * via_x + diagonal) + 2 * via_x)
    if turns == 1:
        top += 2 * LEAD_UM
        lower = 0.0
    else:
        lower = 2 * (turns * w + (turns - 1) * s + LEAD_UM) + (turns - 1) * (2 * (via_x + w) + diagonal)
    # The PCell rounds (w + 0.06) / 1.96 - 0.5, which is the floor taken here except at a whole number.
    vias = max(1, math.floor((w + 0.06) / 1.96)) ** 2
    arrays = 0 if turns == 1 else 2 * turns
    outer = d + 2 * (turns - 1) * pitch + 2 * w
    return Geometry(w, s, d, turns, pitch, via_x, outer, top, lower, arrays, vias)


def inductance(shape):
    inner, outer = shape.d_um * 1e-6, shape.outer_um * 1e-6
    average = (inner + outer) / 2
    fill = (outer - inner) / (outer + inner)
    c1, c2, c3, c4 = CURRENT_SHEET
    return MU0 * shape.turns ** 2 * average * c1 / 2 * (math.log(c2 / fill) + c3 * fill + c4 * fill ** 2)


def skin_factor(sheet_ohm, thickness_um, frequency):
    """Raise of the resistance of a strip by the skin effect (4.1), with the current in one skin depth."""
    if frequency <= 0:
        return 1.0
    thickness = thickness_um * 1e-6
    depth = math.sqrt(2 * sheet_ohm * thickness / (2 * math.pi * frequency * MU0))
    ratio = thickness / depth
    return ratio / (1 - math.exp(-ratio))


def _check_corner(res, temp_c):
    if res not in CORNERS:
        raise SpiralError(f"resistor corner {res!r} is none of {', '.join(CORNERS)}")
    if not -273.15 < temp_c < 300:
        raise SpiralError(f"temperature {temp_c} C is out of reason")


def metal_resistance(shape, metal, frequency, temp_c=REFERENCE_C, res="typ"):
    _check_corner(res, temp_c)
    length = shape.top_length_um if metal == "TopMetal2" else shape.lower_length_um
    sheet = SHEET_OHM[metal][res] * (1 + TEMPERATURE_COEFFICIENT[metal] * (temp_c - REFERENCE_C))
    return sheet * length / shape.w_um * skin_factor(sheet, THICKNESS_UM[metal], frequency)


def series_resistance(shape, frequency, temp_c=REFERENCE_C, res="typ"):
    _check_corner(res, temp_c)
    vias = shape.via_arrays * VIA_OHM[res] / shape.vias_per_array if shape.via_arrays else 0.0
    return sum(metal_resistance(shape, metal, frequency, temp_c, res) for metal in SHEET_OHM) + vias


def oxide_capacitance(shape):
    areas = {"TopMetal2": shape.top_length_um * shape.w_um, "TopMetal1": shape.lower_length_um * shape.w_um}
    return sum(EPSILON0 * OXIDE_PERMITTIVITY * areas[metal] * 1e-12 / (HEIGHT_UM[metal] * 1e-6) for metal in areas)


def substrate_resistance(shape):
    """Spreading resistance of a disc of the spiral's outline on a uniform half-space, rho / 4a."""
    radius = math.sqrt(shape.footprint_um2 * 1e-12 / math.pi)
    return SUBSTRATE_OHM_CM * 1e-2 / (4 * radius)


@dataclass(frozen=True)
class Pi:
    l: float
    rs: float
    cp1: float
    rp1: float
    cp2: float
    rp2: float

    def admittance(self, frequency):
        omega = 2 * math.pi * frequency
        series = 1 / (self.rs + 1j * omega * self.l)
        first = 1j * omega * self.cp1 / (1 + 1j * omega * self.rp1 * self.cp1)
        second = 1j * omega * self.cp2 / (1 + 1j * omega * self.rp2 * self.cp2)
        return np.array([[first + series, -series], [-series, second + series]])

    def q(self, frequency):
        return 2 * math.pi * frequency * self.l / self.rs


def model(w_um, s_um, d_um, turns, frequency, temp_c=REFERENCE_C, res="typ"):
    shape = geometry(w_um, s_um, d_um, turns)
    oxide = oxide_capacitance(shape) / 2
    substrate = 2 * substrate_resistance(shape)
    return Pi(inductance(shape), series_resistance(shape, frequency, temp_c, res), oxide, substrate, oxide, substrate)


@dataclass(frozen=True)
class Element:
    name: str
    value: float | None
    reason: str = ""


def _resolved(value, error, what):
    if abs(value) > RESOLUTION * error:
        return None
    return f"{what} = {value:.3g} S lies within {RESOLUTION:g} times the data's precision of {error:.2g} S"


def extract(y, frequency, error=None):
    """L, Rs and the two shunt branches from Y parameters at one frequency, (4.8) to (4.13)."""
    omega = 2 * math.pi * frequency
    y = np.asarray(y, dtype=complex)
    error = np.zeros(3) if error is None else np.asarray(error, dtype=float)
    mutual = y[0, 1]

    # (4.8) as written is negative for a passive spiral, where Re(Y12) < 0 < Im(Y12)
    elements = []
    quality = -mutual.imag / mutual.real if mutual.real else math.inf
    reactive = _resolved(mutual.imag, error[0], "Im(Y12)")
    lossy = _resolved(mutual.real, error[0], "Re(Y12)")
    if reactive is None and mutual.imag <= 0:
        reactive = f"Im(Y12) = {mutual.imag:.3g} S is not positive, so the series branch is not inductive"
    if lossy is None and mutual.real >= 0:
        lossy = f"Re(Y12) = {mutual.real:.3g} S is not negative, so the series branch is not lossy"
    if reactive:
        elements.append(Element("l_nh", None, reactive))
    elif lossy:
        elements.append(Element("l_nh", 1 / (omega * mutual.imag) * 1e9))
    else:
        elements.append(Element("l_nh", quality ** 2 / omega / (mutual.imag * (1 + quality ** 2)) * 1e9))
    if lossy or reactive:
        reason = lossy or reactive
        elements += [Element("rs_ohm", None, reason), Element("q", None, reason)]
    else:
        elements += [Element("rs_ohm", -1 / (mutual.real * (1 + quality ** 2))), Element("q", quality)]

    for side, own, branch_error in ((1, y[0, 0], error[1]), (2, y[1, 1], error[2])):
        branch = own + mutual
        capacitive = _resolved(branch.imag, branch_error, f"Im(Y{side}{side} + Y12)")
        lossy = _resolved(branch.real, branch_error, f"Re(Y{side}{side} + Y12)")
        if capacitive is None and branch.imag <= 0:
            capacitive = f"Im(Y{side}{side} + Y12) = {branch.imag:.3g} S is not positive, so the branch is not capacitive"
        if lossy is None and branch.real <= 0:
            lossy = f"Re(Y{side}{side} + Y12) = {branch.real:.3g} S is not positive, so the branch is not lossy"
        if capacitive:
            elements += [Element(f"cp{side}_ff", None, capacitive), Element(f"rp{side}_ohm", None, capacitive)]
            continue
        if lossy:
            elements += [Element(f"cp{side}_ff", branch.imag / omega * 1e15), Element(f"rp{side}_ohm", None, lossy)]
            continue
        ratio = branch.imag / branch.real
        elements.append(Element(f"cp{side}_ff", branch.imag / omega * (1 + 1 / ratio ** 2) * 1e15))
        elements.append(Element(f"rp{side}_ohm", 1 / (branch.real * (1 + ratio ** 2))))
    return elements


def deembed(raw, opened, shorted):
    """Open-short de-embedding of 4.5.1, on Y matrices at one frequency."""
    return np.linalg.inv(np.linalg.inv(raw - opened) - np.linalg.inv(shorted - opened))


_NUMBER = re.compile(r"^([+-]?)(\d*)\.?(\d*)(?:[eE]([+-]?\d+))?$")


def _half_unit(word):
    match = _NUMBER.match(word)
    if not match or not (match[2] or match[3]):
        return None
    exponent = int(match[4] or 0)
    return 0.5 * 10.0 ** (exponent - len(match[3]))


def precision(path, network):
    """Half a unit in the last printed place of each S parameter, as an absolute bound on each complex entry."""
    text = Path(path).read_text()
    form = "MA"
    bounds = []
    for line in text.splitlines():
        line = line.split("!", 1)[0].strip()
        if not line:
            continue
        if line.startswith("#"):
            words = line[1:].upper().split()
            form = next((word for word in words if word in ("RI", "MA", "DB")), "MA")
            continue
        words = line.split()
        if len(words) != 9:
            continue
        halves = [_half_unit(word) for word in words[1:]]
        if any(half is None for half in halves):
            raise SpiralError(f"Touchstone file {path} holds a record that is not nine numbers: {line!r}")

        # A zero printed short, as 0.0, carries the precision of the record's other numbers.
        printed = [half for word, half in zip(words[1:], halves) if float(word) != 0]
        finest = min(printed) if printed else min(halves)
        bounds.append([finest if float(word) == 0 else half for word, half in zip(words[1:], halves)])
    if len(bounds) != network.frequency.size:
        raise SpiralError(f"Touchstone file {path} holds {len(bounds)} records of nine numbers, not "
                          f"{network.frequency.size}")
    bounds = np.array(bounds, dtype=float)

    # one bound a complex entry in the file's order S11, S21, S12, S22
    order = [(0, 0), (1, 0), (0, 1), (1, 1)]
    result = np.zeros((network.frequency.size, 2, 2))
    for index, (row, column) in enumerate(order):
        first, second = bounds[:, 2 * index], bounds[:, 2 * index + 1]
        magnitude = np.abs(network.s[:, row, column])
        if form == "RI":
            result[:, row, column] = np.hypot(first, second)
        elif form == "MA":
            result[:, row, column] = first + magnitude * np.radians(second)
        else:
            result[:, row, column] = magnitude * math.log(10) / 20 * first + magnitude * np.radians(second)
    return np.maximum(result, ARITHMETIC)


@dataclass(frozen=True)
class Measurement:
    network: object
    bounds: np.ndarray


def read(path):
    try:
        network = twoport.read_touchstone(path)
    except twoport.TwoPortError as error:
        raise SpiralError(str(error)) from None
    return Measurement(network, precision(path, network))


def _index(measurement, frequency):
    grid = measurement.network.frequency
    if not grid[0] * (1 - 1e-9) <= frequency <= grid[-1] * (1 + 1e-9):
        raise SpiralError(f"{frequency:g} Hz is outside the {grid[0]:g} to {grid[-1]:g} Hz of "
                          f"{measurement.network.name}")
    index = int(np.argmin(np.abs(grid - frequency)))
    if abs(grid[index] - frequency) > 1e-9 * frequency:
        below = grid[grid < frequency].max()
        above = grid[grid > frequency].min()
        raise SpiralError(f"{frequency:g} Hz is not a point of {measurement.network.name}, whose nearest points are "
                          f"{below:g} and {above:g} Hz")
    return index


def _y(measurement, index, change=None):
    s = measurement.network.s[index].copy()
    if change is not None:
        s = s + change
    return twoport.s_to_y(s[np.newaxis], measurement.network.z0, measurement.network.frequency[index:index + 1])[0]


def _branches(y):
    return np.array([y[0, 1], y[0, 0] + y[0, 1], y[1, 1] + y[0, 1]])


def pi_figures(dut_path, frequency, open_path=None, short_path=None):
    if (open_path is None) != (short_path is None):
        raise SpiralError("de-embedding needs both an open and a short file")
    files = [read(dut_path)]
    index = _index(files[0], frequency)
    if open_path is not None:
        for path in (open_path, short_path):
            other = read(path)
            grid, own = files[0].network.frequency, other.network.frequency
            if own.size != grid.size or np.any(np.abs(own - grid) > 1e-9 * grid):
                raise SpiralError(f"{other.network.name} holds other frequencies than {files[0].network.name}")
            files.append(other)

    def solve(changes):
        matrices = [_y(measurement, index, change) for measurement, change in zip(files, changes)]
        return _branches(matrices[0] if len(matrices) == 1 else deembed(*matrices))

    nominal = solve([None] * len(files))

    # spread of each branch when each printed entry of each file moves by its half unit
    spread = np.zeros(3)
    for position, measurement in enumerate(files):
        for row in range(2):
            for column in range(2):
                for direction in (1, 1j):
                    change = np.zeros((2, 2), dtype=complex)
                    change[row, column] = direction * measurement.bounds[index, row, column]
                    changes = [None] * len(files)
                    changes[position] = change
                    spread += np.abs(solve(changes) - nominal) ** 2
    spread = np.sqrt(spread)

    y = np.array([[nominal[1] - nominal[0], nominal[0]], [nominal[0], nominal[2] - nominal[0]]])
    return extract(y, files[0].network.frequency[index], spread)


def spice_model(frequency=2.44e9):
    corner = ("rsh_rsil > 7.49 ? {wcs} : (rsh_rsil < 6.51 ? {bcs} : {typ})")
    lines = [
        "* inductor2, the stated Pi model of the kit's spiral, written by grelna inductor-model (grelna/spiral.py).",
        "* Do not edit; doc/spiral_model.md gives the equations and constants.",
        "* The temperature is read through temper when the netlist is parsed, and the resistor corner through",
        "* rsh_rsil of the kit's cornerRES section, which must be loaded.",
        f".subckt inductor2 p m sub w=2e-6 s=2.1e-6 d=15.48e-6 nr_r=1 freq={frequency / 1e9:g}g",
        "",
        "* geometry as the PCell draws it",
        f".param ind_w = {{floor(w * 1e6 / 2 / {SNAP_UM} + 1e-6) * {SNAP_UM} * 2}}",
        f".param ind_s = {{floor(s * 1e6 / {SNAP_UM} + 1e-6) * {SNAP_UM}}}",
        f".param ind_d = {{floor(d * 1e6 / 2 / {SNAP_UM} + 1e-6) * {SNAP_UM} * 2}}",
        f".param ind_pitch = {{ind_w + ind_s + {PCELL_GRID_UM}}}",
        f".param ind_cross = {{floor((ind_w / sqrt(2) + ind_s / 2) / {SNAP_UM} + 1e-6) * {SNAP_UM}}}",
        f".param ind_via = {{ind_cross + floor(ind_s * 0.4143 / {SNAP_UM} + 1e-6) * {SNAP_UM} + {2 * PCELL_GRID_UM}}}",
        ".param ind_diagonal = {(sqrt(2) - 1) * (ind_w + ind_s)}",
        f".param ind_perimeters = {{{8 * TAN8:.12g} * (nr_r * (ind_d + ind_w) + ind_pitch * nr_r * (nr_r - 1))}}",
        ".param ind_start = {nr_r <= 2 ? ind_s / 2 : ind_via + ind_s + ind_w}",
        ".param ind_top = {ind_perimeters - 2 * ind_start - 2 * (nr_r - 1) * ind_via - 2 * nr_r * ind_via"
        f" + (nr_r - 1) * (2 * ind_via + ind_diagonal) + 2 * ind_via + (nr_r == 1 ? {2 * LEAD_UM} : 0)}}",
        f".param ind_lower = {{nr_r == 1 ? 0 : 2 * (nr_r * ind_w + (nr_r - 1) * ind_s + {LEAD_UM})"
        " + (nr_r - 1) * (2 * (ind_via + ind_w) + ind_diagonal)}",
        ".param ind_vias = {pow(max(1, floor((ind_w + 0.06) / 1.96)), 2)}",
        ".param ind_arrays = {nr_r == 1 ? 0 : 2 * nr_r}",
        ".param ind_outer = {ind_d + 2 * (nr_r - 1) * ind_pitch + 2 * ind_w}",
        "",
        "* inductance by the current-sheet expression for an octagon",
        ".param ind_average = {(ind_d + ind_outer) / 2 * 1e-6}",
        ".param ind_fill = {(ind_outer - ind_d) / (ind_outer + ind_d)}",
        f".param ind_l = {{{MU0:.12g} * nr_r * nr_r * ind_average * {CURRENT_SHEET[0]} / 2"
        f" * (ln({CURRENT_SHEET[1]} / ind_fill) + {CURRENT_SHEET[2]} * ind_fill + {CURRENT_SHEET[3]} * ind_fill * ind_fill)}}",
        "",
        "* sheet resistance at the corner and the temperature, and the skin effect at freq",
    ]
    for name, metal in (("tm2", "TopMetal2"), ("tm1", "TopMetal1")):
        sheet = corner.format(**{key: f"{value:g}" for key, value in SHEET_OHM[metal].items()})
        thickness = THICKNESS_UM[metal] * 1e-6
        lines += [
            f".param ind_rsh_{name} = {{({sheet}) * (1 + {TEMPERATURE_COEFFICIENT[metal]:g} * (temper - {REFERENCE_C:g}))}}",
            f".param ind_ratio_{name} = {{{thickness:g} / sqrt(2 * ind_rsh_{name} * {thickness:g} / (freq * {2 * math.pi * MU0:.12g}))}}",
            f".param ind_skin_{name} = {{ind_ratio_{name} / (1 - exp(-ind_ratio_{name}))}}",
        ]
    via = corner.format(**{key: f"{value:g}" for key, value in VIA_OHM.items()})
    radius = f"sqrt({2 * (math.sqrt(2) - 1) / math.pi:.12g} * ind_outer * ind_outer * 1e-12)"
    lines += [
        f".param ind_via_ohm = {{{via}}}",
        ".param ind_rs = {ind_rsh_tm2 * ind_top / ind_w * ind_skin_tm2 + ind_rsh_tm1 * ind_lower / ind_w * ind_skin_tm1"
        " + ind_arrays * ind_via_ohm / ind_vias}",
        "",
        "* oxide under both metals, and the substrate as a disc on a uniform half-space, split between the sides",
        f".param ind_cox = {{{EPSILON0 * OXIDE_PERMITTIVITY:.10g} * ind_w * 1e-6 * (ind_top * 1e-6 / {HEIGHT_UM['TopMetal2'] * 1e-6:.6g}"
        f" + ind_lower * 1e-6 / {HEIGHT_UM['TopMetal1'] * 1e-6:.6g})}}",
        f".param ind_rsub = {{{SUBSTRATE_OHM_CM * 1e-2:g} / (4 * {radius})}}",
        "",
        "lseries p inner {ind_l}",
        "rseries inner m {ind_rs}",
        "coxide1 p branch1 {ind_cox / 2}",
        "rsubstrate1 branch1 sub {2 * ind_rsub}",
        "coxide2 m branch2 {ind_cox / 2}",
        "rsubstrate2 branch2 sub {2 * ind_rsub}",
        ".ends inductor2",
    ]
    return "\n".join(lines) + "\n"


def write_spice_model(path, frequency=2.44e9):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".part")
    partial.write_text(spice_model(frequency))
    partial.replace(path)
    return path
