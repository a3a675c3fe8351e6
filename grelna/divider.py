import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import devices, netlist, ngspice, spiral
from .design import OUTPUT_DEVICE, DesignError, write_values

Z0 = 50.0
MODEL = Path(__file__).resolve().parent.parent / "models" / "inductor2.lib"

# agreement that the ngspice cross-check must reach
RESONANCE_TOLERANCE = 0.01
REAL_TOLERANCE = 0.02


class DividerError(Exception):
    pass


def _number(name, value, positive=True):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, float, np.integer, np.floating)) \
            or not math.isfinite(value):
        raise DividerError(f"{name} = {value!r} is not a finite number")
    if positive and not value > 0:
        raise DividerError(f"{name} = {value!r} is not positive")
    return float(value)


def _parts(omega, c1, c2, rl):
    return (_number("omega", omega), _number("C1", c1), _number("C2", c2), _number("R_L", rl))


def load_impedance(omega, c1, c2, rl=Z0):
    """Z_L of (5.3) of section 5.2.6 of the reference thesis, the parallel resistance at the drain."""
    omega, c1, c2, rl = _parts(omega, c1, c2, rl)
    return (1 + (omega * rl * (c1 + c2)) ** 2) / (omega ** 2 * rl * c2 ** 2)


def equivalent_capacitance(omega, c1, c2, rl=Z0):
    """C_eq of (5.4) of section 5.2.6, the parallel capacitance at the drain."""
    omega, c1, c2, rl = _parts(omega, c1, c2, rl)
    return (c2 + omega ** 2 * rl ** 2 * c1 * (c1 + c2) * c2) / (1 + (omega * rl * (c1 + c2)) ** 2)


def approximate_impedance(c1, c2, rl=Z0):
    """(5.5) of section 5.2.6, Z_L where [omega R_L (C1 + C2)]^2 is much greater than 1."""
    c1, c2, rl = _number("C1", c1), _number("C2", c2), _number("R_L", rl)
    return rl * ((c1 + c2) / c2) ** 2


def approximate_capacitance(c1, c2):
    """(5.6) of section 5.2.6, C_eq under the same condition."""
    c1, c2 = _number("C1", c1), _number("C2", c2)
    return c1 * c2 / (c1 + c2)


def admittance(frequency, c1, c2, rl=Z0):
    """C2 in series with R_L and C1 in parallel, seen from the drain."""
    omega, c1, c2, rl = _parts(2 * math.pi * _number("frequency", frequency), c1, c2, rl)
    return 1 / (1 / (1j * omega * c2) + 1 / (1 / rl + 1j * omega * c1))


def solve(g, b, frequency, rl=Z0):
    g = _number("the conductance G", g)
    b = _number("the susceptance B", b, positive=False)
    frequency = _number("the frequency", frequency)
    rl = _number("the load R_L", rl)
    omega = 2 * math.pi * frequency
    target = f"G = {g * 1e6:.6g} uS and B = {b * 1e6:.6g} uS at {frequency / 1e9:g} GHz into {rl:g} ohm"

    # series form of the target
    magnitude = g ** 2 + b ** 2
    resistance, reactance = g / magnitude, -b / magnitude

    # R_L behind C1 falls as R_L / (1 + (omega R_L C1)^2), so C1 reaches only series resistances under R_L
    if not resistance < rl:
        raise DividerError(f"no positive C1 and C2 present {target}, since its series form has {resistance:.6g} ohm, "
                           f"not under R_L = {rl:g} ohm, and C1 only lowers the resistance below R_L")
    ratio = math.sqrt(rl / resistance - 1)
    c1 = ratio / (omega * rl)

    # the rest of the series reactance is C2's
    remainder = -reactance - resistance * ratio
    if not remainder > 0:
        needed = "infinite" if remainder == 0 else f"{1 / (omega * remainder) * 1e15:.6g} fF"
        raise DividerError(f"no positive C1 and C2 present {target}, since with C1 = {c1 * 1e15:.6g} fF it would "
                           f"need C2 = {needed}. The divider presents less conductance than 1/R_L = "
                           f"{1e6 / rl:.6g} uS, and only capacitive susceptance")
    return c1, 1 / (omega * remainder)


def nearest_drain(points):
    """The (VDS, figures) of the table's drain voltage nearest the gate voltage found there, the lower one on a tie."""
    if not points:
        raise DividerError("no drain voltage to choose from")
    return min(points, key=lambda point: (abs(point[1]["vgs_v"] - point[0]), point[0]))


def _device(design):
    if design.m3 is None:
        raise DesignError(f"design file {design.path} has no [{OUTPUT_DEVICE}] section, which the divider needs")
    return design.m3


def m3_point(design, corner, tables):
    device = _device(design)
    table = devices.open_table(tables, device.model, corner.name)
    if np.abs(table.lengths - device.l_um).min() > devices.GRID_TOLERANCE:
        raise DividerError(f"design file {design.path}: [{OUTPUT_DEVICE}].l_um = {device.l_um:g} is not on the grid "
                           f"of {table.path}, which holds {', '.join(f'{value:g}' for value in table.lengths)}")
    current = design.stack_current_ua / device.w_um

    # M3's gate is fed from its drain, so every drain voltage of the grid is tried for the one nearest the gate's
    points, reasons = [], []
    for vds in table.vds[table.vds > 0]:
        try:
            points.append((float(vds), table.at_current(device.l_um, float(vds), current, width_um=device.w_um)))
        except devices.DeviceError as error:
            reasons.append(str(error))
    if not points:
        raise DividerError(f"M3 carries {current:g} uA/um at no drain voltage of {table.path}, for example: "
                           f"{reasons[-1]}")
    return nearest_drain(points)


def tank_admittance(stated, gds, cdd, frequency):
    """The tank's own admittance at the drain: Ld2 with port 2 at node x, and gds and Cdd of M3."""
    return complex(stated.admittance(frequency)[0, 0]) + gds + 2j * math.pi * frequency * cdd


@dataclass(frozen=True)
class Match:
    design: object
    corner: object
    frequency: float
    ld2: spiral.Spiral
    m3: dict
    m3_vds: float
    gds: float
    cdd: float
    c1: float
    c2: float

    def tank(self, frequency=None):
        return tank_admittance(self.ld2, self.gds, self.cdd, self.frequency if frequency is None else frequency)

    def drain_impedance(self, frequency=None):
        frequency = self.frequency if frequency is None else frequency
        return 1 / (self.tank(frequency) + admittance(frequency, self.c1, self.c2))


def _frequency(design):
    if design.input is None:
        raise DesignError(f"design file {design.path} has no [input] section, whose f0_ghz the divider needs")
    return design.input.f0_ghz * 1e9


def _spiral(design, corner, frequency):
    if design.spirals is None:
        raise DesignError(f"design file {design.path} has no [spirals] section, whose ld2 the divider needs")
    size = design.spirals["ld2"]
    return spiral.model(size.w_um, size.s_um, size.d_um, size.nr_r, frequency, corner.temp, corner.res)


def size(design, corner, tables):
    frequency = _frequency(design)
    stated = _spiral(design, corner, frequency)
    device = _device(design)
    m3_vds, m3 = m3_point(design, corner, tables)
    gds = m3["gds_us_per_um"] * device.w_um * 1e-6
    cdd = m3["cdd_ff_per_um"] * device.w_um * 1e-15
    tank = tank_admittance(stated, gds, cdd, frequency)
    try:
        c1, c2 = solve(tank.real, -tank.imag, frequency)
    except DividerError as error:
        raise DividerError(f"the ld2 tank of {design.path} at {corner.name}: {error}") from None
    return Match(design, corner, frequency, stated, m3, m3_vds, gds, cdd, c1, c2)


def figures(match):
    stated = match.ld2
    own = complex(stated.admittance(match.frequency)[0, 0])
    tank = match.tank()
    drain = match.drain_impedance()
    return {
        "f0_ghz": match.frequency / 1e9,
        "m3_vds_v": match.m3_vds,
        "m3_vgs_v": match.m3["vgs_v"],
        "m3_gds_us": match.gds * 1e6,
        "m3_cdd_ff": match.cdd * 1e15,
        "ld2_l_nh": stated.l * 1e9,
        "ld2_rs_ohm": stated.rs,
        "ld2_q": stated.q(),
        "ld2_one_port_q": stated.one_port_q(),
        "ld2_g_us": own.real * 1e6,
        "ld2_b_us": own.imag * 1e6,
        "g_us": tank.real * 1e6,
        "b_us": tank.imag * 1e6,
        "r_tank_ohm": 1 / tank.real,
        "c1_ff": match.c1 * 1e15,
        "c2_ff": match.c2 * 1e15,
        "m3_drain_load_re_ohm": drain.real,
        "m3_drain_load_im_ohm": drain.imag,
    }


REASON = "# Solved by grelna divider --corner {corner} --write, which matches the ld2 tank to 50 ohm at f0.\n"


def write_solution(path, match):
    values = {"c1_ff": round(match.c1 * 1e15, 2), "c2_ff": round(match.c2 * 1e15, 2)}
    return values, write_values(path, "output", values, REASON.format(corner=match.corner.name),
                                "# Solved by grelna divider", create=True)


def falling_crossing(frequency, values, target, where=""):
    """The frequency nearest the target where the values fall through zero, from inductive to capacitive."""
    frequency, values = np.asarray(frequency, dtype=float), np.asarray(values, dtype=float)
    starts = np.flatnonzero((values[:-1] > 0) & (values[1:] <= 0))
    if starts.size == 0:
        raise DividerError(f"Im(Zd) does not fall through zero from {frequency[0] / 1e9:g} to "
                           f"{frequency[-1] / 1e9:g} GHz{where}")
    high, low = values[starts], values[starts + 1]
    crossings = frequency[starts] + (frequency[starts + 1] - frequency[starts]) * high / (high - low)
    return float(crossings[np.argmin(np.abs(crossings - target))])


def ac_check(match, folder, points=401, span=0.2):
    """The drain's impedance in ngspice from 1 - span to 1 + span times f0, which an odd count of points puts on the
    middle point."""
    if points < 3 or points % 2 == 0 or not 0 < span < 1:
        raise DividerError(f"the sweep needs an odd count of 3 or more points and a span between 0 and 1, not "
                           f"{points!r} and {span!r}")
    if not MODEL.is_file():
        raise DividerError(f"{MODEL} does not exist, so the divider's cross-check can't run; grelna inductor-model "
                           f"writes it")
    deck = netlist.templates.get_template("divider.sp.j2").render(
        corner=match.corner, kit=ngspice.kit_root(), model=MODEL, size=match.design.spirals["ld2"],
        f0=f"{match.frequency:g}", gds=match.gds, cdd=match.cdd, c1=match.c1, c2=match.c2, rl=Z0, points=points,
        start=f"{match.frequency * (1 - span):.12g}", stop=f"{match.frequency * (1 + span):.12g}")
    log = ngspice.run(deck, folder, "divider.sp", ["zd.txt"])
    path = Path(folder) / "zd.txt"
    data = ngspice.read_table(path, ("frequency", "zd_re", "zd_im"), points, log, DividerError)
    frequency, impedance = data[:, 0], data[:, 1] + 1j * data[:, 2]
    resonance = falling_crossing(frequency, impedance.imag, match.frequency, f" in {path}")
    centre = complex(np.interp(match.frequency, frequency, impedance.real),
                     np.interp(match.frequency, frequency, impedance.imag))
    return {"resonance_ghz": resonance / 1e9, "m3_drain_load_re_ohm": centre.real,
            "m3_drain_load_im_ohm": centre.imag}


def judge(match, checked):
    """Refuses a cross-check whose resonance or real part at f0 lies beyond its tolerance."""
    expected = {"resonance_ghz": (match.frequency / 1e9, RESONANCE_TOLERANCE),
                "m3_drain_load_re_ohm": (1 / (2 * match.tank().real), REAL_TOLERANCE)}
    misses = []
    for name, (wanted, tolerance) in expected.items():
        offset = checked[name] / wanted - 1
        if not abs(offset) <= tolerance:
            misses.append(f"{name} = {checked[name]:.6g} lies {offset * 100:+.3f} % from {wanted:.6g}, beyond "
                          f"{tolerance * 100:g} %")
    if misses:
        raise DividerError(f"the ngspice cross-check of the divider at {match.corner.name} disagrees with the "
                           f"equations: {'; '.join(misses)}")
