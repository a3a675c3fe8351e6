import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import files, twoport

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

# section 1.1, the relative permittivity of the back-end oxide, and of the bulk silicon in Figure 1.1.2
OXIDE_PERMITTIVITY = 4.1
SILICON_PERMITTIVITY = 11.9

# The hole mobility of lightly doped silicon falls as T to the -2.2 near room temperature ("A Review of Some Charge
# Transport Properties of Silicon", the low-field hole mobility), so the substrate's resistivity rises as T to the 2.2
# from the specification's 27 C (section 1.2).
MOBILITY_EXPONENT = 2.2
KELVIN = 273.15

REFERENCE_C = 27.0

# The written subcircuit holds each resistance exactly at these temperatures, the specification's coldest corner,
# the reference and its hottest, and follows a quadratic between them.
FIT_TEMPERATURES = {"cold": -20.0, "room": REFERENCE_C, "hot": 85.0}
CORNERS = ("typ", "bcs", "wcs")

# current-sheet coefficients of an octagon ("Simple Accurate Expressions for Planar Spiral Inductances", Table II)
CURRENT_SHEET = (1.07, 2.29, 0.0, 0.19)

# the sizes over which the drawn lengths were compared with the PCell
WIDTH_UM = (2.0, 30.0)
SPACE_UM = (2.1, 30.0)
TURNS = (1, 12)
DIAMETER_UM = 500.0

# The PCell draws its filler exclusion 30.01 um beyond the outer turn on every side, and GFil.i allows at most
# 400 um of GatPoly:nofill (SG13G2 Layout Rules, section 5.9), so a spiral that is drawn stays within this width.
NOFILL_MARGIN_UM = 30.01
NOFILL_MAX_UM = 400.0
OUTER_MAX_UM = round(NOFILL_MAX_UM - 2 * NOFILL_MARGIN_UM, 2)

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


# The spiral cell's substrate tie round the PCell's PWell:block (grelna/layout/spiral.py), the tie's implant overhang, and
# how far the leads run past the tie.
TIE_SPACE_UM = 0.24
TIE_WIDTH_UM = 0.5
TIE_IMPLANT_UM = 0.1
LEAD_EXIT_UM = 2.0

# where the PCell's lowest turn starts above its lead pins
TURN_START_UM = 30.0

LEAD_METAL = {True: "TopMetal2", False: "TopMetal1"}


@dataclass(frozen=True)
class Run:
    """A piece of the spiral's centre line on one metal, its points (x, y) in um in the PCell's coordinates, in the
    direction of the current from side 1 (p, LA) to side 2 (m, LB)."""
    metal: str
    points: tuple


def outline_um(shape):
    """The width across the flats of the PCell's PWell:block and filler exclusion, from y = 0 up."""
    return shape.outer_um + 2 * NOFILL_MARGIN_UM


def cell_box(shape):
    """The spiral cell's extent (left, bottom, right, top) in the PCell's coordinates, its tie and its leads."""
    side = outline_um(shape) / 2 + TIE_SPACE_UM + TIE_WIDTH_UM + TIE_IMPLANT_UM
    return -side, -TIE_SPACE_UM - TIE_WIDTH_UM - LEAD_EXIT_UM, side, outline_um(shape) / 2 + side


def centre(shape):
    """The centre of the PCell's outline, about which the floorplan places and turns the cell."""
    return 0.0, outline_um(shape) / 2


def centre_line(shape):
    """The centre line of the drawn spiral as runs from the lead LA round every turn to the lead LB.

    Each turn is a regular octagon at its centre line, split into the half that the current climbs and the half it
    descends. Turn k sits inside turn k + 1, the left half of an even turn and the right half of an odd one lead
    outwards from LA, top crossings join turn k to turn k + 1 for even k, bottom crossings turn k - 1 to turn k, and
    the outermost turn closes at the top for an odd count and at the bottom for an even one, as the PCell draws them.
    The vias are left out, since they carry the current across the metals' thickness and couple to nothing planar.
    """
    w, s, turns, via = shape.w_um, shape.s_um, shape.turns, shape.via_x_um
    lead_x = (w + s) / 2 if turns <= 2 else via + s + 1.5 * w
    diagonal = (w + s) / 2

    # turns from the inside out
    bottoms, tops, halves = [], [], []
    for index in range(turns):
        inner = shape.d_um + 2 * index * shape.pitch_um
        low = turns * w + (turns - 1) * s + TURN_START_UM - w - index * (w + s)
        bottom, top = low + w / 2, low + 1.5 * w + inner
        across = inner + w
        half = across / 2 * TAN8
        middle = (bottom + top) / 2
        bottoms.append(bottom)
        tops.append(top)
        halves.append((across / 2, half, middle))

    def side(index, sign, upward):
        across, half, middle = halves[index]
        start = lead_x if index == 0 else via
        points = [(sign * start, bottoms[index]), (sign * half, bottoms[index]), (sign * across, middle - half),
                  (sign * across, middle + half), (sign * half, tops[index]), (sign * via, tops[index])]
        return Run("TopMetal2", tuple(points if upward else points[::-1]))

    def crossing(start, end):
        (x1, y1), (x2, y2) = start, end
        sign = 1 if x1 > 0 else -1
        return (x1, y1), (sign * diagonal, y1), (-sign * diagonal, y2), (x2, y2)

    # LA's chain outwards, then LB's chain outwards, each from its lead
    chains = []
    for first in (-1, 1):
        runs = [Run(LEAD_METAL[turns == 1], ((first * lead_x, 0.0), (first * lead_x, bottoms[0])))]
        for index in range(turns):
            sign = first if index % 2 == 0 else -first
            runs.append(side(index, sign, index % 2 == 0))
            if index + 1 < turns:
                end = runs[-1].points[-1]
                if index % 2 == 0:
                    target = (-sign * via, tops[index + 1])
                    metal = "TopMetal2" if first < 0 else "TopMetal1"
                else:
                    target = (-sign * via, bottoms[index + 1])
                    metal = "TopMetal1" if first < 0 else "TopMetal2"
                runs.append(Run(metal, crossing(end, target)))
        chains.append(runs)

    # the closing bar, then LB's chain backwards
    outward, inward = chains
    bar = Run("TopMetal2", (outward[-1].points[-1], inward[-1].points[-1]))
    return tuple(outward + [bar] + [Run(run.metal, run.points[::-1]) for run in reversed(inward)])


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
    # Take the series below a ratio of 1e-8, where 1 - exp(-ratio) loses its digits and reaches 0.
    if ratio < 1e-8:
        return 1 + ratio / 2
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


def substrate_resistivity(temp_c=REFERENCE_C):
    if not -273.15 < temp_c < 300:
        raise SpiralError(f"temperature {temp_c} C is out of reason")
    return SUBSTRATE_OHM_CM * 1e-2 * ((temp_c + KELVIN) / (REFERENCE_C + KELVIN)) ** MOBILITY_EXPONENT


def _radius(shape):
    return math.sqrt(shape.footprint_um2 * 1e-12 / math.pi)


def substrate_resistance(shape, temp_c=REFERENCE_C):
    """Spreading resistance of a disc of the spiral's outline on a uniform half-space, rho / 4a."""
    return substrate_resistivity(temp_c) / (4 * _radius(shape))


def substrate_capacitance(shape):
    """Capacitance of the same disc through the silicon, 4a epsilon, so that R C is the relaxation time rho epsilon."""
    return 4 * _radius(shape) * EPSILON0 * SILICON_PERMITTIVITY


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


def shunt_admittance(frequency, cox, rsub, csub):
    """One side's substrate branch: half of Cox in series with twice Rsub in parallel with half of Csub."""
    omega = 2 * math.pi * frequency
    oxide = 1j * omega * cox / 2
    silicon = 1 / (2 * rsub) + 1j * omega * csub / 2
    return oxide * silicon / (oxide + silicon)


@dataclass(frozen=True)
class Spiral:
    """The stated model: L and Rs in series, and at each side half of Cox to an inner node, from which twice Rsub in
    parallel with half of Csub runs to the substrate. Rs holds the skin effect at the frequency it was stated for."""
    l: float
    rs: float
    cox: float
    rsub: float
    csub: float
    frequency: float

    def shunt(self, frequency, substrate=True):
        if not substrate:
            return 1j * math.pi * frequency * self.cox
        return shunt_admittance(frequency, self.cox, self.rsub, self.csub)

    def admittance(self, frequency, substrate=True):
        omega = 2 * math.pi * frequency
        series = 1 / (self.rs + 1j * omega * self.l)
        shunt = self.shunt(frequency, substrate)
        return np.array([[shunt + series, -series], [-series, shunt + series]])

    def pi(self, frequency=None):
        """The shunt branch at one frequency folded into the series Cp and Rp of Figure 4.3."""
        frequency = self.frequency if frequency is None else frequency
        omega = 2 * math.pi * frequency
        impedance = 1 / self.shunt(frequency)
        cp, rp = -1 / (omega * impedance.imag), impedance.real
        return Pi(self.l, self.rs, cp, rp, cp, rp)

    def q(self, frequency=None):
        return 2 * math.pi * (self.frequency if frequency is None else frequency) * self.l / self.rs

    def one_port_q(self, frequency=None):
        """Q with port 2 and the substrate grounded, which counts the substrate's loss on side 1."""
        impedance = 1 / self.admittance(self.frequency if frequency is None else frequency)[0, 0]
        return impedance.imag / impedance.real

    def self_resonance(self):
        """Where the one-port with port 2 grounded and the substrate shorted turns from inductive to capacitive:
        Cox / 2 across L with Rs, omega^2 = 1 / (L Cox / 2) - (Rs / L)^2."""
        square = 2 / (self.l * self.cox) - (self.rs / self.l) ** 2
        return math.sqrt(square) / (2 * math.pi) if square > 0 else 0.0


def model(w_um, s_um, d_um, turns, frequency, temp_c=REFERENCE_C, res="typ"):
    shape = geometry(w_um, s_um, d_um, turns)
    return Spiral(inductance(shape), series_resistance(shape, frequency, temp_c, res), oxide_capacitance(shape),
                  substrate_resistance(shape, temp_c), substrate_capacitance(shape), frequency)


# the inverse search's grid of w, s and turns, each searched for the d that gives the target L
SEARCH_WIDTHS_UM = tuple(2.0 + 0.5 * step for step in range(57))
SEARCH_SPACES_UM = (2.1, 3.1, 4.1, 5.1, 6.1)
SEARCH_TURNS = tuple(range(1, 13))
SEARCH_CANDIDATES = 3500
L_TOLERANCE = 0.005
SRF_FLOOR_HZ = 5e9
D_GRID_UM = 0.01


@dataclass(frozen=True)
class Candidate:
    w_um: float
    s_um: float
    d_um: float
    turns: int
    outer_um: float
    spiral: Spiral

    @property
    def q(self):
        return self.spiral.q()

    @property
    def srf(self):
        return self.spiral.self_resonance()


def best(candidates):
    """The candidate of the highest series Q, and of those the smallest outline, then the narrowest and fewest turns."""
    if not candidates:
        raise SpiralError("no candidate spiral to choose from")
    return min(candidates, key=lambda one: (-one.q, one.outer_um, one.w_um, one.s_um, one.turns, one.d_um))


def _on_grid(d_um, upward):
    steps = d_um / D_GRID_UM
    return round((math.ceil(steps - 1e-6) if upward else math.floor(steps + 1e-6)) * D_GRID_UM, 2)


def _bisect(function, low, high, count=60):
    """Zero of a rising function between low and high, by a fixed count of halvings."""
    for _ in range(count):
        middle = (low + high) / 2
        if function(middle) > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def _reach(w_um, s_um, turns, frequency, max_outer_um, srf_min_hz, temp_c, res):
    """The grid's least and greatest d for one w, s and turn count, or None where none is allowed."""
    def stated(d_um):
        return model(w_um, s_um, d_um, turns, frequency, temp_c, res)

    low = _on_grid(minimum_diameter(w_um, s_um, turns), upward=True)
    pitch = w_um + s_um + PCELL_GRID_UM
    high = _on_grid(min(DIAMETER_UM, max_outer_um - 2 * (turns - 1) * pitch - 2 * w_um), upward=False)
    if high < low or stated(low).self_resonance() < srf_min_hz:
        return None
    if stated(high).self_resonance() < srf_min_hz:
        high = _on_grid(_bisect(lambda d_um: srf_min_hz - stated(d_um).self_resonance(), low, high), upward=False)

        # the model snaps d to the grid, so the halving can end on the step above the floor
        if stated(high).self_resonance() < srf_min_hz:
            high = round(high - D_GRID_UM, 2)
    return low, high


def search_grid():
    return [(w_um, s_um, turns) for w_um in SEARCH_WIDTHS_UM for s_um in SEARCH_SPACES_UM for turns in SEARCH_TURNS]


def _floor(frequency, srf_min_hz):
    """The least self-resonance allowed, which lies above the frequency of use, and its words for a refusal."""
    if srf_min_hz > frequency:
        return srf_min_hz, f"a self-resonance above {srf_min_hz / 1e9:g} GHz"
    return math.nextafter(frequency, math.inf), f"a self-resonance above the frequency of use, {frequency / 1e9:g} GHz"


def candidates(target_h, frequency, max_outer_um=OUTER_MAX_UM, srf_min_hz=SRF_FLOOR_HZ, temp_c=REFERENCE_C,
               res="typ", grid=None):
    """Every geometry of the grid whose L lies within L_TOLERANCE of the target and whose self-resonance lies above
    the floor and the frequency, with the nearest reachable L."""
    grid = search_grid() if grid is None else grid
    if len(grid) > SEARCH_CANDIDATES:
        raise SpiralError(f"the search grid holds {len(grid)} candidates, more than its bound of {SEARCH_CANDIDATES}")
    floor, _ = _floor(frequency, srf_min_hz)
    found, nearest = [], None
    for w_um, s_um, turns in grid:
        reach = _reach(w_um, s_um, turns, frequency, max_outer_um, floor, temp_c, res)
        if reach is None:
            continue
        low, high = reach
        least = inductance(geometry(w_um, s_um, low, turns))
        most = inductance(geometry(w_um, s_um, high, turns))
        for value in (least, most):
            if nearest is None or abs(value - target_h) < abs(nearest - target_h):
                nearest = value
        if target_h <= least:
            d_um = low
        elif target_h >= most:
            d_um = high
        else:
            exact = _bisect(lambda d_um: inductance(geometry(w_um, s_um, d_um, turns)) - target_h, low, high)
            d_um = round(min(max(round(exact / D_GRID_UM) * D_GRID_UM, low), high), 2)
        stated = model(w_um, s_um, d_um, turns, frequency, temp_c, res)
        if abs(stated.l / target_h - 1) <= L_TOLERANCE:
            shape = geometry(w_um, s_um, d_um, turns)
            found.append(Candidate(w_um, s_um, d_um, turns, shape.outer_um, stated))
    return found, nearest


def _check_outer(max_outer_um):
    if isinstance(max_outer_um, bool) or not isinstance(max_outer_um, (int, float)) \
            or not 0 < max_outer_um <= OUTER_MAX_UM:
        raise SpiralError(f"the outer width must lie above 0 and within the {OUTER_MAX_UM:g} um that GFil.i leaves "
                          f"the PCell, not {max_outer_um!r}")


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SpiralError(f"the {name} must be a positive number, not {value!r}")


def _check_frequency(frequency, grid):
    """Refuse a frequency at or above every self-resonance of the grid, and return the grid's least inductance.
    Both come from each spiral at its least d, where L and Cox are least, and the self-resonance without Rs bounds
    the one with it from above."""
    _positive("frequency", frequency)
    if (2 * math.pi * frequency) ** 2 < sys.float_info.min:
        raise SpiralError(f"the frequency of use of {frequency:g} Hz is so low that the square of its angular "
                          "frequency underflows")
    least, highest = math.inf, 0.0
    for w_um, s_um, turns in search_grid() if grid is None else grid:
        shape = geometry(w_um, s_um, _on_grid(minimum_diameter(w_um, s_um, turns), upward=True), turns)
        value = inductance(shape)
        least = min(least, value)
        highest = max(highest, 1 / (2 * math.pi * math.sqrt(value * oxide_capacitance(shape) / 2)))
    if frequency >= highest:
        raise SpiralError(f"the frequency of use of {frequency:g} Hz is not below {highest:.4g} Hz, the highest "
                          "self-resonance of the search grid")
    return least


def search(target_nh, frequency=2.44e9, max_outer_um=OUTER_MAX_UM, srf_min_hz=SRF_FLOOR_HZ, temp_c=REFERENCE_C,
           res="typ", grid=None):
    _positive("target L", target_nh)
    _check_frequency(frequency, grid)
    _check_outer(max_outer_um)
    if isinstance(srf_min_hz, bool) or not isinstance(srf_min_hz, (int, float)) or not math.isfinite(srf_min_hz) \
            or srf_min_hz < 0:
        raise SpiralError(f"the self-resonance floor must be a number of 0 or more, not {srf_min_hz!r}")
    _check_corner(res, temp_c)
    found, nearest = candidates(target_nh * 1e-9, frequency, max_outer_um, srf_min_hz, temp_c, res, grid)
    if not found:
        where = (f"within {L_TOLERANCE:.1%} with an outer width of at most {max_outer_um:g} um and "
                 f"{_floor(frequency, srf_min_hz)[1]}")
        if nearest is None:
            raise SpiralError(f"no inductor2 geometry reaches {target_nh:g} nH {where}, and none meets those bounds")
        raise SpiralError(f"no inductor2 geometry reaches {target_nh:g} nH {where}; the nearest L that one reaches "
                          f"is {nearest * 1e9:.4g} nH")
    return best(found)


def resonance(stated, load_f=0.0):
    """Where the spiral with port 2 grounded and load_f at port 1 turns from inductive to capacitive."""
    def susceptance(frequency):
        return (stated.admittance(frequency)[0, 0] + 2j * math.pi * frequency * load_f).imag

    low, high = stated.frequency / 100, stated.frequency * 100
    if susceptance(low) >= 0 or susceptance(high) <= 0:
        raise SpiralError(f"the spiral with {load_f * 1e15:g} fF does not resonate between {low / 1e9:g} and "
                          f"{high / 1e9:g} GHz")
    return _bisect(susceptance, low, high)


def tune(load_ff, frequency=2.44e9, max_outer_um=OUTER_MAX_UM, srf_min_hz=0.0, temp_c=REFERENCE_C, res="typ",
         grid=None, count=20):
    """The spiral of the highest Q whose resonance with load_ff at port 1 and port 2 grounded falls at the frequency,
    found by halving the target L a fixed count of times."""
    _check_corner(res, temp_c)
    _check_outer(max_outer_um)
    least = _check_frequency(frequency, grid)
    if isinstance(load_ff, bool) or not isinstance(load_ff, (int, float)) or not math.isfinite(load_ff) or load_ff < 0:
        raise SpiralError(f"the load capacitance must be a number of 0 or more, not {load_ff!r}")

    # the spiral's own capacitance only lowers the resonance, so no spiral resonates more than this
    largest_ff = 1 / ((2 * math.pi * frequency) ** 2 * least) * 1e15
    if load_ff > largest_ff:
        raise SpiralError(f"the load of {load_ff:g} fF is past the {largest_ff:.4g} fF that the least inductance of "
                          f"the search grid, {least * 1e9:.3g} nH, resonates at {frequency / 1e9:g} GHz")
    load = load_ff * 1e-15
    low, high = 0.0, 1 / ((2 * math.pi * frequency) ** 2 * load) if load else 1e-6
    chosen = None
    for _ in range(count):
        middle = (low + high) / 2
        found, nearest = candidates(middle, frequency, max_outer_um, srf_min_hz, temp_c, res, grid)
        if nearest is None:
            raise SpiralError(f"no inductor2 geometry meets an outer width of at most {max_outer_um:g} um and "
                              f"{_floor(frequency, srf_min_hz)[1]}")
        if not found:
            if nearest < middle:
                high = middle
            else:
                low = middle
            continue
        found = best(found)
        if resonance(found.spiral, load) > frequency:
            low = middle
        else:
            high = middle
        if chosen is None or abs(resonance(found.spiral, load) / frequency - 1) < \
                abs(resonance(chosen.spiral, load) / frequency - 1):
            chosen = found
    if chosen is None or abs(resonance(chosen.spiral, load) / frequency - 1) > L_TOLERANCE:
        reached = "" if chosen is None else \
            f"; the nearest resonance reached is {resonance(chosen.spiral, load) / 1e9:.4g} GHz"
        raise SpiralError(f"no inductor2 geometry with an outer width of at most {max_outer_um:g} um resonates "
                          f"with {load_ff:g} fF within {L_TOLERANCE:.1%} of {frequency / 1e9:g} GHz{reached}")
    return chosen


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
        "* The resistors follow the temperature through their tc1 and tc2, and the resistor corner through",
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
        "* sheet resistance at the corner, the skin effect at freq, and the series resistance at each temperature",
        "* that the written resistor holds exactly",
    ]
    via = corner.format(**{key: f"{value:g}" for key, value in VIA_OHM.items()})
    lines.append(f".param ind_via_ohm = {{{via}}}")
    for label, temperature in FIT_TEMPERATURES.items():
        for name, metal in (("tm2", "TopMetal2"), ("tm1", "TopMetal1")):
            sheet = corner.format(**{key: f"{value:g}" for key, value in SHEET_OHM[metal].items()})
            thickness = THICKNESS_UM[metal] * 1e-6
            lines += [
                f".param ind_rsh_{name}_{label} = {{({sheet}) * (1 + {TEMPERATURE_COEFFICIENT[metal]:g} * "
                f"({temperature:g} - {REFERENCE_C:g}))}}",
                f".param ind_ratio_{name}_{label} = {{{thickness:g} / sqrt(2 * ind_rsh_{name}_{label} * {thickness:g} / "
                f"(freq * {2 * math.pi * MU0:.12g}))}}",
                f".param ind_skin_{name}_{label} = {{ind_ratio_{name}_{label} / (1 - exp(-ind_ratio_{name}_{label}))}}",
            ]
        lines.append(f".param ind_rs_{label} = {{ind_rsh_tm2_{label} * ind_top / ind_w * ind_skin_tm2_{label} "
                     f"+ ind_rsh_tm1_{label} * ind_lower / ind_w * ind_skin_tm1_{label} + ind_arrays * ind_via_ohm / "
                     f"ind_vias}}")
    radius = f"sqrt({2 * (math.sqrt(2) - 1) / math.pi:.12g} * ind_outer * ind_outer * 1e-12)"
    lines += [
        "",
        "* oxide under both metals, and the substrate as a disc on a uniform half-space, split between the sides,",
        f"* its resistivity rising as T to the {MOBILITY_EXPONENT:g} from {REFERENCE_C:g} C",
        f".param ind_cox = {{{EPSILON0 * OXIDE_PERMITTIVITY:.10g} * ind_w * 1e-6 * (ind_top * 1e-6 / {HEIGHT_UM['TopMetal2'] * 1e-6:.6g}"
        f" + ind_lower * 1e-6 / {HEIGHT_UM['TopMetal1'] * 1e-6:.6g})}}",
        *(f".param ind_rsub_{label} = {{{substrate_resistivity(temperature):.10g} / (4 * {radius})}}"
          for label, temperature in FIT_TEMPERATURES.items()),
        f".param ind_csub = {{4 * {radius} * {EPSILON0 * SILICON_PERMITTIVITY:.10g}}}",
        "",
        "* A resistance written with temper turns into a noiseless behavioural resistor in ngspice, so each resistor",
        f"* is written at {REFERENCE_C:g} C with the tc1 and tc2 that give it exactly at the other two temperatures.",
    ]
    (cold, cold_c), (_, room_c), (hot, hot_c) = FIT_TEMPERATURES.items()
    low, high = cold_c - room_c, hot_c - room_c
    for name in ("rs", "rsub"):
        lines += [
            f".param ind_{name}_tc2 = {{((ind_{name}_{cold} / ind_{name}_room - 1) / ({low:g}) - (ind_{name}_{hot} / "
            f"ind_{name}_room - 1) / {high:g}) / ({low:g} - {high:g})}}",
            f".param ind_{name}_tc1 = {{(ind_{name}_{cold} / ind_{name}_room - 1) / ({low:g}) - ind_{name}_tc2 * "
            f"({low:g})}}",
        ]
    lines += [
        "",
        "lseries p inner {ind_l}",
        "rseries inner m {ind_rs_room} tc1={ind_rs_tc1} tc2={ind_rs_tc2}",
        "coxide1 p branch1 {ind_cox / 2}",
        "rsubstrate1 branch1 sub {2 * ind_rsub_room} tc1={ind_rsub_tc1} tc2={ind_rsub_tc2}",
        "csubstrate1 branch1 sub {ind_csub / 2}",
        "coxide2 m branch2 {ind_cox / 2}",
        "rsubstrate2 branch2 sub {2 * ind_rsub_room} tc1={ind_rsub_tc1} tc2={ind_rsub_tc2}",
        "csubstrate2 branch2 sub {ind_csub / 2}",
        ".ends inductor2",
    ]
    return "\n".join(lines) + "\n"


def write_spice_model(path, frequency=2.44e9):
    return files.replace_file(path, spice_model(frequency), SpiralError, "the model")
