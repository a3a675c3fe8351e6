import math
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from . import ngspice
from .optimise import BUDGET_SCALES, Row

LAWS = ("flat", "inverse_r", "upper", "lower")

# the temperature about which the kit's rppd model moves its sheet resistance
NOMINAL_TEMP_C = 27.0

# the reference's copies into the replica, MP1 of the constant-gm reference or MOP and MOC of the flat one, which
# the study's decks replace by a test source
MIRROR = re.compile(r"^(?:XMP1 bias_cascode pgate|XMO[PC] bias_cascode [pc]tat_pgate) vdd vdd .*\n", re.MULTILINE)

# Rshift, whose length the cascode levers scale at each corner
SHIFT = re.compile(r"^(XRSHIFT bias_cascode mirror vss rppd w=\S+ l=)([0-9.]+)u$", re.MULTILINE)

# the cascode levels: Rshift as drawn, its resistance held at tt's, and that resistance times T over 300.15 K
CASCODES = ("rppd", "held", "ptat")


class HeldError(Exception):
    pass


@dataclass(frozen=True)
class Sheet:
    """rppd's sheet resistance at each spread of cornerRES and its temperature coefficients about 27 C."""
    ohm: dict
    tc1: float
    tc2: float

    def at(self, corner):
        if corner.res not in self.ohm:
            raise HeldError(f"the kit's cornerRES holds no rppd sheet resistance for res_{corner.res}")
        rise = corner.temp - NOMINAL_TEMP_C
        return self.ohm[corner.res] * (1 + self.tc1 * rise + self.tc2 * rise ** 2)


def _number(text, name, where):
    found = re.findall(rf"^\s*[.+]\s*(?:param\s+)?{name}\s*=\s*(\S+?)\s*(?:;.*)?$", text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise HeldError(f"{where} holds {len(found)} values of {name}, not one")
    try:
        number = float(found[0])
    except ValueError:
        raise HeldError(f"{where}: {name} = {found[0]} is not a number") from None
    if not math.isfinite(number):
        raise HeldError(f"{where}: {name} = {found[0]} is not a finite number")
    return number


def read_sheet(kit=None):
    """rppd's sheet resistance from the kit's cornerRES sections and its tc1 and tc2 from the model res_rppd."""
    models = (ngspice.kit_root() if kit is None else Path(kit)) / "libs.tech" / "ngspice" / "models"
    corners_path, model_path = models / "cornerRES.lib", models / "resistors_mod.lib"
    for path in (corners_path, model_path):
        if not path.is_file():
            raise HeldError(f"{path} does not exist, so rppd's sheet resistance is unknown")
    text = corners_path.read_text()
    ohm = {}
    for spread in ("typ", "wcs", "bcs"):
        section = re.search(rf"^\.lib\s+res_{spread}\s*$(.*?)^\.endl\s+res_{spread}\s*$", text,
                            re.MULTILINE | re.IGNORECASE | re.DOTALL)
        if section is None:
            raise HeldError(f"{corners_path} has no section res_{spread}")
        ohm[spread] = _number(section[1], "rsh_rppd", f"{corners_path} section res_{spread}")
        if not (math.isfinite(ohm[spread]) and ohm[spread] > 0):
            raise HeldError(f"{corners_path} section res_{spread} gives rppd {ohm[spread]:g} ohm per square")
    model = re.search(r"^\.model\s+res_rppd\s+\S+[^\n]*\n((?:\+[^\n]*(?:\n|$))*)", model_path.read_text(),
                      re.MULTILINE | re.IGNORECASE)
    if model is None:
        raise HeldError(f"{model_path} has no model res_rppd")
    where = f"{model_path} model res_rppd"
    return Sheet(ohm, _number(model[1], "tc1", where), _number(model[1], "tc2", where))


@dataclass(frozen=True)
class Law:
    """The held current at a corner: flat at the nominal, the nominal times rppd's typical sheet resistance at 27 C
    over its sheet resistance at the corner, or an envelope's upper or lower edge, the nominal times one plus or
    minus the spread."""
    kind: str
    nominal_ua: float
    spread: float = 0.0

    def __post_init__(self):
        if self.kind not in LAWS:
            raise HeldError(f"no law {self.kind!r} of the held current; the laws are {', '.join(LAWS)}")
        if not (math.isfinite(self.nominal_ua) and self.nominal_ua > 0):
            raise HeldError(f"the nominal held current {self.nominal_ua!r} uA is not a positive number")
        edge = self.kind in ("upper", "lower")
        if edge and not (math.isfinite(self.spread) and 0 <= self.spread < 1):
            raise HeldError(f"the envelope's spread {self.spread!r} is not a fraction from 0 to below 1")
        if not edge and self.spread != 0:
            raise HeldError(f"the law {self.kind} takes no spread, but was given {self.spread!r}")

    def current_ua(self, corner, sheet):
        if self.kind == "flat":
            return self.nominal_ua
        if self.kind == "inverse_r":
            return self.nominal_ua * sheet.ohm["typ"] / sheet.at(corner)
        return self.nominal_ua * (1 + self.spread if self.kind == "upper" else 1 - self.spread)

    @property
    def name(self):
        edge = f"_{self.spread * 100:.3g}pct" if self.kind in ("upper", "lower") else ""
        return f"{self.kind}{edge}_{self.nominal_ua:g}ua"


def shift_scale(cascode, corner, sheet):
    """The factor on Rshift's length at the corner for a cascode level: 1 as drawn, the sheet's ratio to tt so that
    its resistance stays at tt's, and that ratio times the absolute temperature over 27 C's."""
    if cascode not in CASCODES:
        raise HeldError(f"no cascode level {cascode!r}; the levels are {', '.join(CASCODES)}")
    if cascode == "rppd":
        return 1.0
    held = sheet.ohm["typ"] / sheet.at(corner)
    if cascode == "held":
        return held
    return held * (corner.temp + 273.15) / (NOMINAL_TEMP_C + 273.15)


def held_cells(cells, folder, current_ua, scale=1.0):
    """A copy of the cells whose bias has the test source of the held current in place of the reference's copies
    into the replica, and Rshift's length times the scale."""
    cells, folder = Path(cells), Path(folder)
    bias = cells / "bias.spice"
    if not bias.is_file():
        raise HeldError(f"{bias} does not exist, so there is no reference to hold")
    text = bias.read_text()
    found = MIRROR.findall(text)
    if [line.split()[0] for line in found] not in (["XMP1"], ["XMOP", "XMOC"]):
        raise HeldError(f"{bias} holds {len(found)} lines of MP1 or of MOP and MOC into the replica, so the held "
                        f"current has no place")
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(cells, folder)
    source = f"IHELD vdd bias_cascode dc {current_ua:.6g}u\n"
    text = MIRROR.sub(lambda line: source if line[0] == found[0] else "", text)
    if scale != 1.0:
        if len(SHIFT.findall(text)) != 1:
            raise HeldError(f"{bias} holds no single line of Rshift, so its length can't be scaled")
        text = SHIFT.sub(lambda found: f"{found[1]}{float(found[2]) * scale:.4f}u", text)
    (folder / "bias.spice").write_text(text)
    return folder


def holds(row, value):
    return row.margin(value) >= 0


def saturation_rows(saturation_mv):
    scale = BUDGET_SCALES["saturation"]
    return [Row(f"{device}_margin", "dc", f"{device}_margin_mv", "min", saturation_mv, scale, "mV")
            for device in ("m1", "m2", "m3")]


def worst(row, results):
    """The row's worst value over the corners of one run's results, bench by corner, and its corner."""
    if not results:
        raise HeldError(f"no corner's results to judge {row.name} on")
    found = None
    for corner, benches in results.items():
        figures = benches.get(row.bench)
        if figures is None or row.figure not in figures:
            raise HeldError(f"the {row.bench} bench at {corner} gave no {row.figure}, so {row.name} can't be judged")
        value = figures[row.figure]
        if not math.isfinite(value):
            raise HeldError(f"the {row.bench} bench at {corner} gave {row.figure} = {value}")
        if found is None or row.margin(value) < row.margin(found[0]):
            found = (value, corner)
    return found


@dataclass(frozen=True)
class Range:
    """Where a row holds at every corner, in nominal held current. An end that the sweep did not pass is open and
    stands at the sweep's own end."""
    low: float
    high: float
    low_open: bool = False
    high_open: bool = False


def _crossing(first, second, row):
    (x1, y1), (x2, y2) = first, second
    if y1 == y2:
        return (x1 + x2) / 2
    return x1 + (row.limit - y1) * (x2 - x1) / (y2 - y1)


def holding_ranges(row, points):
    """The ranges of nominal current where the row holds, from its worst value at each swept nominal, with each
    edge interpolated between the neighbouring nominals on either side of the limit."""
    if len(points) < 2:
        raise HeldError(f"{row.name} was judged at {len(points)} nominal currents, and a range needs two")
    points = sorted(points)
    currents = [current for current, _ in points]
    if len(set(currents)) != len(currents):
        raise HeldError(f"{row.name} was judged twice at one nominal current")
    ranges = []
    start = None
    for index, (current, value) in enumerate(points):
        if holds(row, value) and start is None:
            start = current if index == 0 else _crossing(points[index - 1], points[index], row)
            start_open = index == 0
        if not holds(row, value) and start is not None:
            ranges.append(Range(start, _crossing(points[index - 1], points[index], row), start_open, False))
            start = None
    if start is not None:
        ranges.append(Range(start, currents[-1], start_open, True))
    return ranges


def window(ranges):
    """The nominal currents where every row holds: the intersection of each row's ranges, or none."""
    if not ranges:
        raise HeldError("no row's range to intersect")
    common = None
    for name, row_ranges in ranges.items():
        if common is None:
            common = list(row_ranges)
            continue
        joined = []
        for first in common:
            for second in row_ranges:
                low = max(first.low, second.low)
                high = min(first.high, second.high)
                if low <= high:
                    low_open = first.low_open if first.low > second.low else (
                        second.low_open if second.low > first.low else first.low_open and second.low_open)
                    high_open = first.high_open if first.high < second.high else (
                        second.high_open if second.high < first.high else first.high_open and second.high_open)
                    joined.append(Range(low, high, low_open, high_open))
        common = joined
    return sorted(common, key=lambda found: found.low)


def closing(ranges):
    """The rows that close the window when it is empty: the row whose range begins highest and the row whose range
    ends lowest, with the gap between them in nominal current."""
    lows = {name: min(found.low for found in found_ranges) for name, found_ranges in ranges.items() if found_ranges}
    highs = {name: max(found.high for found in found_ranges) for name, found_ranges in ranges.items() if found_ranges}
    empty = sorted(name for name, found_ranges in ranges.items() if not found_ranges)
    if empty:
        return empty, None, None
    from_below = max(lows, key=lows.get)
    from_above = min(highs, key=highs.get)
    return [from_below, from_above], lows[from_below] - highs[from_above], (highs[from_above], lows[from_below])


def envelope(low_ua, high_ua):
    """The nominal and the spread either way of a window of held current."""
    if not (0 < low_ua <= high_ua):
        raise HeldError(f"the window {low_ua:g} to {high_ua:g} uA has no envelope")
    nominal = (low_ua + high_ua) / 2
    return nominal, (high_ua - low_ua) / (high_ua + low_ua)
