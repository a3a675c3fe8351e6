import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import files, floorplan, spiral

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
DEVICES = ("m1", "m2")
DEVICE_KEYS = ("model", "w_um", "finger_w_um", "fingers", "l_um", "rfmode")
SUPPLY_KEYS = ("vdd",)
STACK_KEYS = ("current_ua",)

# the second stage's device, which only the output divider needs
OUTPUT_DEVICE = "m3"
SPIRALS = ("lg", "ls", "ld1", "ld2")
REFERENCES = ("constant_gm", "rref", "flat")
BIAS_DEVICES = ("mb1", "mb2", "unit", "mp", "startup_pull", "startup_sense", "startup_inject", "switch_n", "switch_p",
                "bypass_x")
RREF_DEVICES = ("mb1", "mb2", "mc")
FLAT_DEVICES = ("ptat_unit", "ptat_mirror", "ptat_out", "ptat_sense", "ctat_gate", "ctat_follower", "ctat_mirror",
                "ctat_out", "ctat_sense", "startup_pull", "startup_inject", "cut")
FLAT_RESISTORS = ("rptat", "rctat")
RESISTORS = ("rs", "rshift", "rref", "rc", "rd1", "rb")
CAPACITORS = ("cc_ff", "cx_ff", "cb_ff")

# the least rppd the kit's PCell draws, in um
RPPD_LEAST = (0.5, 0.5)
INPUT_KEYS = {"f0_ghz", "band_ghz", "cp_ff", "cin_ff", "lg_nh", "m1_vds_v", "m2_vds_v", "nqs_gate", "ls_nh", "cex_ff"}

# the PCell's grid of each spiral parameter, in um
SPIRAL_GRID = {"w_um": 0.01, "s_um": 0.005, "d_um": 0.01}
SPIRAL_KEYS = (*SPIRAL_GRID, "nr_r")


class DesignError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    model: str
    w_um: float
    finger_w_um: float
    fingers: int
    l_um: float
    rfmode: int = 0


@dataclass(frozen=True)
class InputNetwork:
    f0_ghz: float
    band_ghz: tuple
    cp_ff: float
    cin_ff: float
    lg_nh: float
    m1_vds_v: float
    m2_vds_v: float
    nqs_gate: bool
    ls_nh: float | None
    cex_ff: float | None


@dataclass(frozen=True)
class Output:
    c1_ff: float
    c2_ff: float


@dataclass(frozen=True)
class Resistor:
    w_um: float
    l_um: float


@dataclass(frozen=True)
class SpiralSize:
    w_um: float
    s_um: float
    d_um: float
    nr_r: int


def widened(unit, k):
    """A device of k times the unit's fingers, the wide device of a beta multiplier."""
    return Device(unit.model, unit.w_um * k, unit.finger_w_um, unit.fingers * k, unit.l_um)


@dataclass(frozen=True)
class Bias:
    reference: str
    k: int
    devices: dict
    rref: dict
    bypass_x_copies: int = 1
    flat: "Flat | None" = None

    @property
    def degenerated(self):
        """The beta multiplier's wide device, K fingers of its diode's for each of the diode's."""
        return widened(self.devices["unit"], self.k)


@dataclass(frozen=True)
class Flat:
    """The temperature-flat reference: a beta multiplier whose wide device has ptat_k of its diode's fingers, a
    gate-source voltage across rctat, and an output mirror that sums both into the replica."""
    k: int
    devices: dict
    resistors: dict

    @property
    def ptat_wide(self):
        return widened(self.devices["ptat_unit"], self.k)


@dataclass(frozen=True)
class Design:
    path: Path
    vdd: float
    stack_current_ua: float
    m1: Device
    m2: Device
    input: InputNetwork | None
    spirals: dict | None = None
    m3: Device | None = None
    bias: Bias | None = None
    resistors: dict | None = None
    capacitors: dict | None = None
    output: "Output | None" = None
    floorplan: dict | None = None


def _number(table, key, where, integer=False):
    if key not in table:
        raise DesignError(f"{where} has no {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, int if integer else (int, float)):
        raise DesignError(f"{where}.{key} must be {'an integer' if integer else 'a number'}, not {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise DesignError(f"{where}.{key} must be positive, not {value!r}")
    return value


def _device(table, where):
    if not isinstance(table, dict):
        raise DesignError(f"{where} is missing")
    _known(table, DEVICE_KEYS, where)
    model = table.get("model")
    if model not in MODELS:
        raise DesignError(f"{where}.model is {model!r}, which is none of {', '.join(MODELS)}")
    rfmode = table.get("rfmode", 0)
    if rfmode not in (0, 1) or isinstance(rfmode, bool):
        raise DesignError(f"{where}.rfmode must be 0 or 1, not {rfmode!r}")
    device = Device(model, float(_number(table, "w_um", where)), float(_number(table, "finger_w_um", where)),
                    _number(table, "fingers", where, integer=True), float(_number(table, "l_um", where)), rfmode)
    if abs(device.finger_w_um * device.fingers - device.w_um) > 1e-6:
        raise DesignError(f"{where}: {device.fingers} fingers of {device.finger_w_um} um are not w_um = {device.w_um}")
    # the kit's PCell draws no contacts on a finger off the 10 nm grid
    if abs(device.finger_w_um * 100 - round(device.finger_w_um * 100)) > 1e-6 or device.finger_w_um < 0.15:
        raise DesignError(f"{where}.finger_w_um = {device.finger_w_um} is under 0.15 um or off the 10 nm grid")
    if device.l_um < 0.13:
        raise DesignError(f"{where}.l_um = {device.l_um} is under the kit's 0.13 um")
    return device


def check_pair(device, where):
    """Refuses a device of the input pair that grelna/layout/input_pair.py can't draw."""
    if device.fingers % 2:
        raise DesignError(f"{where} has {device.fingers} fingers; the input pair is drawn with sources at both ends, "
                          f"so it needs an even count")


def _input(table, where):
    if table is None:
        return None
    if not isinstance(table, dict):
        raise DesignError(f"{where} is not a table")
    band = table.get("band_ghz")
    if (not isinstance(band, list) or len(band) != 2
            or any(isinstance(edge, bool) or not isinstance(edge, (int, float)) for edge in band)):
        raise DesignError(f"{where}.band_ghz must be two numbers, not {band!r}")
    low, high = (float(edge) for edge in band)
    f0 = float(_number(table, "f0_ghz", where))
    if not 0 < low < f0 < high or not math.isfinite(high):
        raise DesignError(f"{where}: f0_ghz = {f0} must lie inside band_ghz = {band}")
    unknown = sorted(set(table) - INPUT_KEYS)
    if unknown:
        raise DesignError(f"{where} holds {', '.join(unknown)}, which is none of {', '.join(sorted(INPUT_KEYS))}")
    nqs = table.get("nqs_gate")
    if not isinstance(nqs, bool):
        raise DesignError(f"{where}.nqs_gate must be true or false, not {nqs!r}")
    solved = [float(_number(table, key, where)) if key in table else None for key in ("ls_nh", "cex_ff")]
    return InputNetwork(f0, (low, high), *(float(_number(table, key, where)) for key in
                                           ("cp_ff", "cin_ff", "lg_nh", "m1_vds_v", "m2_vds_v")),
                        nqs, *solved)


def _spirals(table, where):
    if table is None:
        return None
    if not isinstance(table, dict):
        raise DesignError(f"{where} is not a table")
    sizes = {}
    for name in SPIRALS:
        entry = table.get(name)
        if not isinstance(entry, dict):
            raise DesignError(f"{where} has no {name} = {{w_um, s_um, d_um, nr_r}}")
        inner = f"{where}.{name}"
        _known(entry, SPIRAL_KEYS, inner)
        size = SpiralSize(*(float(_number(entry, key, inner)) for key in SPIRAL_GRID),
                          _number(entry, "nr_r", inner, integer=True))
        for key, grid in SPIRAL_GRID.items():
            value = getattr(size, key)
            if abs(value / grid - round(value / grid)) > 1e-6:
                raise DesignError(f"{inner}.{key} = {value:g} is off the PCell's grid of {grid:g} um")
        try:
            shape = spiral.geometry(size.w_um, size.s_um, size.d_um, size.nr_r)
        except spiral.SpiralError as error:
            raise DesignError(f"{inner}: {error}") from None
        if shape.outer_um > spiral.OUTER_MAX_UM + 1e-6:
            raise DesignError(f"{inner} is {shape.outer_um:g} um wide, past the {spiral.OUTER_MAX_UM:g} um within "
                              f"which the PCell's filler exclusion meets GFil.i")
        sizes[name] = size
    unknown = sorted(set(table) - set(SPIRALS))
    if unknown:
        raise DesignError(f"{where} holds {', '.join(unknown)}, which is none of {', '.join(SPIRALS)}")
    return sizes


def _floorplan(table, where, sizes):
    if table is None:
        return None
    if sizes is None:
        raise DesignError(f"{where} places spirals, but the design file has no [spirals] table")
    shapes = {name: spiral.geometry(size.w_um, size.s_um, size.d_um, size.nr_r) for name, size in sizes.items()}
    try:
        return floorplan.parse(table, where, shapes)
    except floorplan.FloorplanError as error:
        raise DesignError(str(error)) from None


def _table(data, name, where):
    table = data.get(name)
    if table is None:
        return None
    if not isinstance(table, dict):
        raise DesignError(f"{where} is not a table")
    return table


def _known(table, names, where):
    unknown = sorted(set(table) - set(names))
    if unknown:
        raise DesignError(f"{where} holds {', '.join(unknown)}, which is none of {', '.join(names)}")


def _resistor(entry, where):
    if not isinstance(entry, dict):
        raise DesignError(f"{where} is missing, or not {{w_um, l_um}}")
    _known(entry, ("w_um", "l_um"), where)
    resistor = Resistor(*(float(_number(entry, key, where)) for key in ("w_um", "l_um")))
    for key, least in zip(("w_um", "l_um"), RPPD_LEAST):
        value = getattr(resistor, key)
        if value < least or abs(value * 200 - round(value * 200)) > 1e-6:
            raise DesignError(f"{where}.{key} = {value:g} is under the kit's {least:g} um or off the 5 nm grid")
    return resistor


def _flat(table, where):
    if table is None:
        return None
    _known(table, ("ptat_k", *FLAT_DEVICES, *FLAT_RESISTORS), where)
    k = _number(table, "ptat_k", where, integer=True)
    if k < 2:
        raise DesignError(f"{where}.ptat_k = {k} leaves the beta multiplier no ratio; it must be 2 or more")
    return Flat(k, {name: _device(table.get(name), f"{where}.{name}") for name in FLAT_DEVICES},
                {name: _resistor(table.get(name), f"{where}.{name}") for name in FLAT_RESISTORS})


def _bias(table, rref, where, rref_where, flat=None, flat_where=None):
    if table is None:
        return None
    _known(table, ("reference", "k", "bypass_x_copies", *BIAS_DEVICES), where)
    reference = table.get("reference")
    if reference not in REFERENCES:
        raise DesignError(f"{where}.reference is {reference!r}, which is none of {', '.join(REFERENCES)}")
    k = _number(table, "k", where, integer=True)
    if k < 2:
        raise DesignError(f"{where}.k = {k} leaves the beta multiplier no ratio; it must be 2 or more")
    if rref is None:
        raise DesignError(f"{rref_where} is missing, which keeps the first sizing's reference buildable")
    _known(rref, RREF_DEVICES, rref_where)
    if reference == "flat" and flat is None:
        raise DesignError(f"{where}.reference is 'flat', but {flat_where} is missing")
    return Bias(reference, k, {name: _device(table.get(name), f"{where}.{name}") for name in BIAS_DEVICES},
                {name: _device(rref.get(name), f"{rref_where}.{name}") for name in RREF_DEVICES},
                _number(table, "bypass_x_copies", where, integer=True), _flat(flat, flat_where))


def _resistors(table, where):
    if table is None:
        return None
    _known(table, RESISTORS, where)
    found = {}
    for name in RESISTORS:
        if not isinstance(table.get(name), dict):
            raise DesignError(f"{where} has no {name} = {{w_um, l_um}}")
        found[name] = _resistor(table[name], f"{where}.{name}")
    return found


def _output(table, where):
    if table is None:
        return None
    _known(table, ("c1_ff", "c2_ff"), where)
    return Output(*(float(_number(table, key, where)) for key in ("c1_ff", "c2_ff")))


def _capacitors(table, where):
    if table is None:
        return None
    _known(table, CAPACITORS, where)
    return {name: float(_number(table, name, where)) for name in CAPACITORS}


def read_toml(path, kind, error):
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise error(f"{kind} {path} does not exist") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as problem:
        raise error(f"{kind} {path} is not valid TOML: {problem}") from None


def load(path):
    path = Path(path)
    data = read_toml(path, "design file", DesignError)
    where = str(path)
    supply, stack = (_table(data, name, f"{where} [{name}]") or {} for name in ("supply", "stack"))
    _known(supply, SUPPLY_KEYS, f"{where} [supply]")
    _known(stack, STACK_KEYS, f"{where} [stack]")
    sizes = _spirals(data.get("spirals"), f"{where} [spirals]")
    vdd = float(_number(supply, "vdd", f"{where} [supply]"))
    current = float(_number(stack, "current_ua", f"{where} [stack]"))
    pair = [_device(data.get(name), f"{where} [{name}]") for name in DEVICES]
    for name, device in zip(DEVICES, pair):
        check_pair(device, f"{where} [{name}]")
    return Design(path, vdd, current, *pair,
                  _input(data.get("input"), f"{where} [input]"), sizes,
                  m3=_device(data[OUTPUT_DEVICE], f"{where} [{OUTPUT_DEVICE}]") if OUTPUT_DEVICE in data else None,
                  bias=_bias(_table(data, "bias", f"{where} [bias]"), _table(data, "rref", f"{where} [rref]"),
                             f"{where} [bias]", f"{where} [rref]", _table(data, "flat", f"{where} [flat]"),
                             f"{where} [flat]"),
                  resistors=_resistors(_table(data, "resistors", f"{where} [resistors]"), f"{where} [resistors]"),
                  capacitors=_capacitors(_table(data, "capacitors", f"{where} [capacitors]"),
                                         f"{where} [capacitors]"),
                  output=_output(_table(data, "output", f"{where} [output]"), f"{where} [output]"),
                  floorplan=_floorplan(data.get("floorplan"), f"{where} [floorplan]", sizes))


def write_values(path, table, values, reason=None, reason_start=None, create=False):
    """Writes values into one table of a design file in place and keeps every other line and comment. A reason
    line replaces the comments of the table that begin with reason_start, or else goes above the first value.
    Nothing is written where the file would change anywhere else, or where the table already holds the values, and
    the answer says whether the file was rewritten."""
    path = Path(path)
    text = path.read_text()
    try:
        before = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"design file {path} is not valid TOML: {error}") from None
    held = before.get(table, {})
    if not isinstance(held, dict):
        raise DesignError(f"design file {path} holds {table} that is not a table, so nothing was written")
    if all(key in held and held[key] == value for key, value in values.items()):
        return False
    lines = text.splitlines(keepends=True)
    heading = re.compile(rf"^\s*\[{table}\]\s*(#.*)?$")

    # the table, or a new one at the end
    start = next((index for index, line in enumerate(lines) if heading.match(line.rstrip("\n"))), None)
    if start is None:
        if not create:
            raise DesignError(f"design file {path} has no [{table}] line to write the solution under")
        if lines and not lines[-1].endswith("\n"):
            lines[-1] += "\n"
        lines += ["\n", f"[{table}]\n"]
        start = len(lines) - 1
    end = next((index for index in range(start + 1, len(lines)) if lines[index].lstrip().startswith("[")), len(lines))

    # replace the keys in place
    missing = []
    for key, value in values.items():
        pattern = re.compile(rf"^(\s*{key}\s*=\s*)([^#\n]*?)(\s*(#.*)?)$")
        found = False
        for index in range(start + 1, end):
            parts = pattern.match(lines[index].rstrip("\n"))
            if parts:
                newline = "\n" if lines[index].endswith("\n") else ""
                lines[index] = f"{parts[1]}{value}{parts[3]}{newline}"
                found = True
        if not found:
            missing.append(f"{key} = {value}\n")

    # the reason, then the keys that were not there
    reasons = [index for index in range(start + 1, end) if reason and lines[index].startswith(reason_start)]
    for index in reasons:
        lines[index] = reason
    if missing:
        last = max(index for index in range(start, end) if lines[index].strip())
        if not lines[last].endswith("\n"):
            lines[last] += "\n"
        lines[last + 1:last + 1] = ([reason] if reason and not reasons else []) + missing
    elif reason and not reasons:
        keys = re.compile(rf"\s*({'|'.join(map(re.escape, values))})\s*=")
        lines.insert(min(index for index in range(start + 1, end) if keys.match(lines[index])), reason)

    # the rewritten file must hold the same entries as before but the written ones
    written = "".join(lines)
    try:
        after = tomllib.loads(written)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"writing into {path} would leave it unreadable ({error}), so nothing was written") from None
    before.setdefault(table, {}).update(values)
    if before != after:
        raise DesignError(f"writing the solution into {path} would change other entries, so nothing was written")
    replace_text(path, written)
    return True


def replace_text(path, text):
    files.replace_file(path, text, DesignError, "the design file")
