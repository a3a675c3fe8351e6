import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from . import files, netlist, ngspice
from .ngspice import NgspiceError

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
LENGTHS_UM = (0.13, 0.18, 0.26, 0.5, 1.0)
FINGER_WIDTH_UM = 2.0
FINGERS = 10
WIDTH_UM = FINGER_WIDTH_UM * FINGERS
SECOND_FINGERS = 2 * FINGERS
SECOND_WIDTH_UM = FINGER_WIDTH_UM * SECOND_FINGERS
BOLTZMANN = 1.380649e-23
GRID_TOLERANCE = 1e-6

PARAMETERS = ("gm", "gmb", "gds", "cgg", "cgs", "cgd", "cdd", "cgsol", "cgdol", "cjd", "vth", "vdss", "sid")
CAPACITANCES = ("cgg", "cgs", "cgd", "cdd")
COLUMNS = ("l_um", "vds_v", "vgs_v", "id_ua_per_um", "gm_ms_per_um", "gmb_ms_per_um", "gds_us_per_um",
           "cgg_ff_per_um", "cgs_ff_per_um", "cgd_ff_per_um", "cdd_ff_per_um", "vth_v", "vdsat_v",
           "sid_pa2_per_hz_per_um", "cgg_fixed_ff", "cgs_fixed_ff", "cgd_fixed_ff", "cdd_fixed_ff")
FIGURES = ("vgs_v", "id_ua_per_um", "gm_id", "gm_ms_per_um", "gmb_ms_per_um", "gds_us_per_um", "cgg_ff_per_um",
           "cgs_ff_per_um", "cgd_ff_per_um", "cdd_ff_per_um", "ft_ghz", "vth_v", "vdsat_v", "sid_pa2_per_hz_per_um",
           "gd0_us_per_um", "gamma", "alpha", "width_um")
HEADER_KEYS = ("model", "corner", "section", "temperature_c", "width_um", "fingers", "second_width_um",
               "second_fingers")


class DeviceError(Exception):
    pass


@dataclass(frozen=True)
class Grid:
    lengths_um: tuple = LENGTHS_UM
    vgs_step: float = 0.01
    vgs_max: float = 1.2
    vds_step: float = 0.05
    vds_max: float = 1.2

    @staticmethod
    def _axis(step, maximum, name):
        count = round(maximum / step) if step > 0 else 0
        if count < 1 or abs(count * step - maximum) > 1e-9:
            raise DeviceError(f"the {name} sweep from 0 to {maximum} V does not fall on steps of {step} V")
        return np.round(np.arange(count + 1) * step, 9)

    def vgs(self):
        return self._axis(self.vgs_step, self.vgs_max, "gate")

    def vds(self):
        return self._axis(self.vds_step, self.vds_max, "drain")


@dataclass(frozen=True)
class _Device:
    name: str
    model: str
    l_um: float
    width: str
    fingers: int
    gate: str
    drain: str


def check_model(model):
    if model not in MODELS:
        raise DeviceError(f"model {model!r} is none of {', '.join(MODELS)}")
    return model


def table_path(folder, model, corner):
    return Path(folder) / f"{model}.{corner}.tsv"


def sweep_deck(corner, grid, kit):
    grid.vgs()
    grid.vds()
    devices = []
    for model in MODELS:
        letter = model[-4]
        gate, drain = ("gate", "drain") if letter == "n" else ("gate_p", "drain_p")
        for index, length in enumerate(grid.lengths_um, 1):
            if not length >= 0.13:
                raise DeviceError(f"length {length} um is under the kit's 0.13 um")
            devices.append(_Device(f"{letter}{index}", model, length, f"{WIDTH_UM:g}", FINGERS, gate, drain))
            devices.append(_Device(f"{letter}{index}x", model, length, f"{SECOND_WIDTH_UM:g}", SECOND_FINGERS,
                                   gate, drain))
    deck = netlist.templates.get_template("device_sweep.sp.j2").render(
        corner=corner, grid=grid, kit=kit, devices=devices, parameters=PARAMETERS)
    return deck, devices


def _read_sweep(path, device, grid):
    expected = ["v-sweep", "v(gate)", "v(drain)", f"i(v{device.name})",
                *(f"@n.x{device.name}.n{device.model}[{name}]" for name in PARAMETERS)]
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split() != expected:
        raise DeviceError(f"{path} does not start with the columns {' '.join(expected)}")
    if len(lines) < 2:
        raise DeviceError(f"{path} holds no rows")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise DeviceError(f"{path} holds a line that is not {len(expected)} numbers: {error}") from None
    vgs, vds = grid.vgs(), grid.vds()
    if data.shape != (vgs.size * vds.size, len(expected)) or not np.all(np.isfinite(data)):
        raise DeviceError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} finite numbers, "
                          f"not {vgs.size * vds.size} rows of {len(expected)}")
    if (np.abs(data[:, 1] - np.tile(vgs, vds.size)).max() > GRID_TOLERANCE
            or np.abs(data[:, 2] - np.repeat(vds, vgs.size)).max() > GRID_TOLERANCE):
        raise DeviceError(f"{path} does not hold the gate and drain voltages of the sweep in order")
    return dict(zip(expected[3:], data[:, 3:].T))


def _capacitances(parameter):
    # PSP 103 reports the overlap and junction parts apart from its intrinsic capacitances
    return {"cgg": parameter["cgg"] + parameter["cgsol"] + parameter["cgdol"],
            "cgs": parameter["cgs"] + parameter["cgsol"],
            "cgd": parameter["cgd"] + parameter["cgdol"],
            "cdd": parameter["cdd"] + parameter["cgdol"] + parameter["cjd"]}


def _rows(values, second, device, grid):
    sign = 1.0 if device.model == MODELS[0] else -1.0
    parameter = {name: values[f"@n.x{device.name}.n{device.model}[{name}]"] for name in PARAMETERS}
    capacitance = _capacitances(parameter)
    doubled = _capacitances({name: second[f"@n.x{device.name}x.n{device.model}[{name}]"] for name in PARAMETERS})
    vgs, vds = grid.vgs(), grid.vds()

    # Each capacitance is a part per width plus a part per device, and the second width tells them apart.
    fixed = [(2 * capacitance[name] - doubled[name]) * 1e15 for name in CAPACITANCES]
    columns = [
        np.full(vgs.size * vds.size, device.l_um),
        np.repeat(vds, vgs.size),
        np.tile(vgs, vds.size),
        sign * values[f"i(v{device.name})"] * 1e6 / WIDTH_UM,
        parameter["gm"] * 1e3 / WIDTH_UM,
        parameter["gmb"] * 1e3 / WIDTH_UM,
        parameter["gds"] * 1e6 / WIDTH_UM,
        *(capacitance[name] * 1e15 / WIDTH_UM for name in CAPACITANCES),
        parameter["vth"],
        parameter["vdss"],
        parameter["sid"] * 1e24 / WIDTH_UM,
        *fixed,
    ]
    return np.column_stack(columns)


def _write_table(path, model, corner, rows):
    lines = ["# grelna device table, written by grelna tables",
             f"# model = {model}",
             f"# corner = {corner.name}",
             f"# section = mos_{corner.process}",
             f"# temperature_c = {corner.temp:g}",
             f"# width_um = {WIDTH_UM:g}",
             f"# fingers = {FINGERS}",
             f"# second_width_um = {SECOND_WIDTH_UM:g}",
             f"# second_fingers = {SECOND_FINGERS}",
             " ".join(COLUMNS)]
    for row in rows:
        lines.append(" ".join([f"{value:.9g}" for value in row[:3]] + [f"{value:.8e}" for value in row[3:]]))
    files.replace_file(path, "\n".join(lines) + "\n", DeviceError, "the table")


def sweep(corner, out, grid=Grid()):
    out = Path(out)

    # tables in the way, before the sweep
    if out.is_dir():
        for model in MODELS:
            files.check_target(table_path(out, model, corner.name), DeviceError, "the table")

    kit = ngspice.kit_root()
    deck, devices = sweep_deck(corner, grid, kit)
    folder = out / "run" / corner.name
    ngspice.run(deck, folder, "sweep.sp", [f"{device.name}.txt" for device in devices])

    # read every run file before writing, so that a bad one leaves the earlier tables whole
    tables = {}
    for model in MODELS:
        parts = []
        for device in devices:
            if device.model == model and device.fingers == FINGERS:
                second = next(other for other in devices if other.name == device.name + "x")
                parts.append(_rows(_read_sweep(folder / f"{device.name}.txt", device, grid),
                                   _read_sweep(folder / f"{second.name}.txt", second, grid), device, grid))
        tables[model] = np.vstack(parts)
    written = []
    for model, rows in tables.items():
        path = table_path(out, model, corner.name)
        _write_table(path, model, corner, rows)
        written.append(path)
    return written


def free_cores():
    return len(os.sched_getaffinity(0))


def sweep_corners(corners, out, grid=Grid(), jobs=None):
    files.make_folder(out, DeviceError, "no table")
    jobs = max(1, min(jobs or free_cores(), len(corners)))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {corner.name: pool.submit(sweep, corner, out, grid) for corner in corners}
    failures, written = [], []
    for name, future in futures.items():
        error = future.exception()
        if error is None:
            written.extend(future.result())
        elif isinstance(error, (DeviceError, NgspiceError)):
            failures.append(f"corner {name}: {error}")
        else:
            raise error
    if failures:
        raise DeviceError("\n".join(failures))
    return written


def _header(path, lines):
    header = {}
    for number, line in enumerate(lines, 1):
        if not line.startswith("#"):
            return header, number
        match = re.fullmatch(r"#\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            header[match[1]] = match[2]
    raise DeviceError(f"device table {path} has no column line")


def _positive(header, key, path):
    try:
        value = float(header[key])
    except ValueError:
        raise DeviceError(f"device table {path} gives {key} = {header[key]!r}, not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise DeviceError(f"device table {path} gives {key} = {header[key]}, not a positive number")
    return value


class Table:
    def __init__(self, path, header, data):
        self.path = path
        self.model = header["model"]
        self.corner = header["corner"]
        self.section = header["section"]
        self.width_um = _positive(header, "width_um", path)
        self.fingers = _positive(header, "fingers", path)
        self.second_width_um = _positive(header, "second_width_um", path)
        second_fingers = _positive(header, "second_fingers", path)
        self.finger_width_um = self.width_um / self.fingers
        if abs(self.second_width_um / second_fingers - self.finger_width_um) > 1e-9 or second_fingers == self.fingers:
            raise DeviceError(f"device table {path} gives widths {self.width_um:g} and {self.second_width_um:g} um "
                              f"that are not two counts of one finger width")
        try:
            self.temperature_c = float(header["temperature_c"])
        except ValueError:
            raise DeviceError(f"device table {path} gives temperature_c = {header['temperature_c']!r}, "
                              "not a number") from None
        if not -273.15 < self.temperature_c < 1000:
            raise DeviceError(f"device table {path} gives temperature_c = {self.temperature_c}, out of reason")

        self.lengths = np.unique(data[:, 0])
        self.vds = np.unique(data[:, 1])
        self.vgs = np.unique(data[:, 2])
        shape = (self.lengths.size, self.vds.size, self.vgs.size)
        if data.shape[0] != math.prod(shape):
            raise DeviceError(f"device table {path} holds {data.shape[0]} rows, not the {math.prod(shape)} of a full "
                              f"grid of {shape[0]} lengths, {shape[1]} drain and {shape[2]} gate voltages")
        cube = data.reshape(*shape, len(COLUMNS))
        grid = np.meshgrid(self.lengths, self.vds, self.vgs, indexing="ij")
        if any(np.abs(cube[..., axis] - grid[axis]).max() > 0 for axis in range(3)):
            raise DeviceError(f"device table {path} is not ordered by length, drain voltage and gate voltage")
        if self.vgs.size < 2:
            raise DeviceError(f"device table {path} holds only one gate voltage")
        if abs(self.vds[0]) > GRID_TOLERANCE:
            raise DeviceError(f"device table {path} starts at VDS = {self.vds[0]} V, not at 0 V, so gd0 is missing")
        self.columns = {name: cube[..., index] for index, name in enumerate(COLUMNS)}
        self._curves = {}

    def _index(self, axis, value, name):
        distance = np.abs(axis - value)
        if not math.isfinite(value) or distance.min() > GRID_TOLERANCE:
            allowed = ", ".join(f"{point:g}" for point in axis)
            raise DeviceError(f"{name} is not on the grid of {self.path}, which holds {allowed}")
        return int(distance.argmin())

    def _place(self, l_um, vds):
        return (self._index(self.lengths, l_um, f"L = {l_um:g} um"),
                self._index(self.vds, vds, f"VDS = {vds:g} V"))

    def _curve(self, length, drain):
        key = (length, drain)
        if key not in self._curves:
            values = np.column_stack([self.columns[name][length, drain] for name in COLUMNS[3:]])
            self._curves[key] = PchipInterpolator(self.vgs, values, axis=0, extrapolate=False)
        return self._curves[key]

    def _where(self, length, drain):
        return f"at L = {self.lengths[length]:g} um and VDS = {self.vds[drain]:g} V in {self.path}"

    def _width(self, width_um):
        if width_um is None:
            return self.width_um
        fingers = width_um / self.finger_width_um if math.isfinite(width_um) else math.nan
        if not (fingers >= 2 and abs(fingers - round(fingers)) < 1e-6 and round(fingers) % 2 == 0):
            raise DeviceError(f"width {width_um:g} um is not an even count of the {self.finger_width_um:g} um fingers "
                              f"of {self.path}, for which the table's part per device holds")
        return width_um

    def _figures(self, length, drain, vgs, width_um):
        values = dict(zip(COLUMNS[3:], self._curve(length, drain)(vgs)))
        for name in CAPACITANCES:
            values[f"{name}_ff_per_um"] += values[f"{name}_fixed_ff"] * (1 / width_um - 1 / self.width_um)
        if not values["id_ua_per_um"] > 0:
            raise DeviceError(f"the drain current is {values['id_ua_per_um']:.3g} uA/um at VGS = {vgs:g} V "
                              f"{self._where(length, drain)}, so gm/ID and the noise are undefined")
        gd0 = self._curve(length, 0)(vgs)[COLUMNS.index("gds_us_per_um") - 3]
        if not gd0 > 0:
            raise DeviceError(f"gd0 is {gd0:.3g} uS/um at VGS = {vgs:g} V {self._where(length, 0)}")
        gm = values["gm_ms_per_um"] * 1e-3
        kt4 = 4 * BOLTZMANN * (self.temperature_c + 273.15)
        figures = dict(values, vgs_v=float(vgs), width_um=width_um)
        figures["gm_id"] = values["gm_ms_per_um"] / values["id_ua_per_um"] * 1e3
        figures["ft_ghz"] = gm / (2 * math.pi * values["cgg_ff_per_um"] * 1e-15) * 1e-9
        figures["gd0_us_per_um"] = gd0
        figures["gamma"] = values["sid_pa2_per_hz_per_um"] * 1e-24 / (kt4 * gd0 * 1e-6)
        figures["alpha"] = gm / (gd0 * 1e-6)
        return {name: float(figures[name]) for name in FIGURES}

    def at_vgs(self, l_um, vds, vgs, width_um=None):
        width_um = self._width(width_um)
        length, drain = self._place(l_um, vds)
        low, high = self.vgs[0], self.vgs[-1]
        if not low - 1e-9 <= vgs <= high + 1e-9:
            raise DeviceError(f"VGS = {vgs:g} V is outside the {low:g} to {high:g} V of {self.path}")
        return self._figures(length, drain, min(max(vgs, low), high), width_um)

    def at_gm_id(self, l_um, vds, gm_id, width_um=None):
        width_um = self._width(width_um)
        length, drain = self._place(l_um, vds)
        current = self.columns["id_ua_per_um"][length, drain]
        gm = self.columns["gm_ms_per_um"][length, drain]
        with np.errstate(divide="ignore", invalid="ignore"):
            ratio = np.where(current > 0, gm / current * 1e3, np.nan)
        if not np.any(np.isfinite(ratio)):
            raise DeviceError(f"no gate voltage carries drain current {self._where(length, drain)}")

        # gm/ID falls with VGS above its peak, and only that branch is inverted
        start = int(np.nanargmax(ratio))
        end = start
        while end + 1 < ratio.size and np.isfinite(ratio[end + 1]) and ratio[end + 1] < ratio[end]:
            end += 1
        if not math.isfinite(gm_id):
            raise DeviceError(f"gm/ID = {gm_id} is not a number")
        curve = self._curve(length, drain)
        gm_column, id_column = COLUMNS.index("gm_ms_per_um") - 3, COLUMNS.index("id_ua_per_um") - 3

        def function(vgs):
            values = curve(vgs)
            return values[gm_column] / values[id_column] * 1e3

        vgs = self._invert(length, drain, gm_id, ratio[start:end + 1], start, function, "gm/ID", "/V")
        return self._figures(length, drain, vgs, width_um)

    def at_current(self, l_um, vds, id_ua_per_um, width_um=None):
        width_um = self._width(width_um)
        length, drain = self._place(l_um, vds)
        current = self.columns["id_ua_per_um"][length, drain]

        # the current rises with VGS above the leakage floor, and only that branch is inverted
        end = current.size - 1
        start = end
        while start > 0 and 0 < current[start - 1] < current[start]:
            start -= 1
        if not current[end] > 0 or start == end:
            raise DeviceError(f"the drain current does not rise with VGS {self._where(length, drain)}")
        if not math.isfinite(id_ua_per_um):
            raise DeviceError(f"ID = {id_ua_per_um} uA/um is not a number")
        curve = self._curve(length, drain)
        column = COLUMNS.index("id_ua_per_um") - 3
        vgs = self._invert(length, drain, id_ua_per_um, current[start:end + 1], start,
                           lambda vgs: curve(vgs)[column], "ID", "uA/um")
        return self._figures(length, drain, vgs, width_um)

    def _invert(self, length, drain, target, points, start, function, name, unit):
        low, high = points.min(), points.max()
        if not low <= target <= high:
            raise DeviceError(f"{name} = {target:g} {unit} is outside the {low:.6g} to {high:.6g} {unit} "
                              f"that the table holds {self._where(length, drain)}")
        for index in range(points.size):
            if points[index] == target:
                return float(self.vgs[start + index])
            if index + 1 < points.size and (points[index] - target) * (points[index + 1] - target) < 0:
                return brentq(lambda vgs: function(vgs) - target, self.vgs[start + index],
                              self.vgs[start + index + 1], xtol=1e-12, rtol=1e-12)
        raise DeviceError(f"{name} = {target:g} {unit} was not bracketed {self._where(length, drain)}")


def load_table(path, model=None, corner=None):
    path = Path(path)
    folder = path.parent
    try:
        text = path.read_text()
    except (FileNotFoundError, NotADirectoryError):
        if folder.is_dir():
            raise DeviceError(f"device table {path} does not exist; run make tables to write it") from None
        state = "is not a folder" if folder.exists() else "does not exist"
        raise DeviceError(f"device tables folder {folder} {state}; run make tables to write them") from None
    except IsADirectoryError:
        raise DeviceError(f"device table {path} is a folder, not a table") from None
    except OSError as error:
        raise DeviceError(f"device table {path} can't be read ({error.strerror or error})") from None
    except UnicodeDecodeError:
        raise DeviceError(f"device table {path} is not text") from None
    lines = text.splitlines()
    header, column_line = _header(path, lines)
    missing = [key for key in HEADER_KEYS if key not in header]
    if missing:
        raise DeviceError(f"device table {path} has no {', '.join(missing)} in its header")
    for key, wanted in (("model", model), ("corner", corner)):
        if wanted is not None and header[key] != wanted:
            raise DeviceError(f"device table {path} holds {key} {header[key]}, not {wanted}")
    if lines[column_line - 1].split() != list(COLUMNS):
        raise DeviceError(f"device table {path} has the columns {lines[column_line - 1]!r}, "
                          f"not {' '.join(COLUMNS)}")
    rows = [line for line in lines[column_line:] if line.strip()]
    if not rows:
        raise DeviceError(f"device table {path} holds no rows of {len(COLUMNS)} numbers")
    try:
        data = np.loadtxt(rows, ndmin=2)
    except ValueError as error:
        raise DeviceError(f"device table {path} holds a line that is not {len(COLUMNS)} numbers: {error}") from None
    if data.shape[1] != len(COLUMNS):
        raise DeviceError(f"device table {path} holds no rows of {len(COLUMNS)} numbers")
    bad = np.flatnonzero(~np.all(np.isfinite(data), axis=1))
    if bad.size:
        raise DeviceError(f"device table {path} holds a value that is not finite on line {column_line + bad[0] + 1}")
    return Table(path, header, data)


def open_table(folder, model, corner):
    return load_table(table_path(folder, check_model(model), corner), model, corner)


def point(model, corner, l_um, vds, vgs, folder, width_um=WIDTH_UM, fingers=FINGERS, frequency=None):
    check_model(model)
    for name, value in (("L", l_um), ("VDS", vds), ("VGS", vgs), ("width", width_um)):
        if not math.isfinite(value):
            raise DeviceError(f"{name} = {value} is not a number")
    sign = 1.0 if model == MODELS[0] else -1.0
    deck = netlist.templates.get_template("device_point.sp.j2").render(
        model=model, corner=corner, kit=ngspice.kit_root(), sign=sign, vgs=vgs, vds=vds, l_um=f"{l_um:g}",
        width=f"{width_um:g}", fingers=fingers, frequency=f"{frequency:g}" if frequency else None)
    log = ngspice.run(deck, folder, "point.sp")
    printed = dict(re.findall(r"^((?:point|ac|noise)_\w+) = (\S+)$", log, flags=re.MULTILINE))
    wanted = ["point_id", "point_gm", "point_gds", "point_cgg", "point_cgd", "point_sid"]
    if frequency:
        wanted += ["ac_gm", "ac_cgg", "ac_cgd", "noise_sid"]
    try:
        values = {name: float(printed[name]) for name in wanted}
    except (KeyError, ValueError):
        raise DeviceError(f"ngspice run {Path(folder) / 'point.sp'} printed no {', '.join(wanted)}. Its last lines:\n"
                          f"{ngspice.tail(log)}") from None
    figures = {
        "id_ua_per_um": sign * values["point_id"] * 1e6 / width_um,
        "gm_ms_per_um": values["point_gm"] * 1e3 / width_um,
        "gds_us_per_um": values["point_gds"] * 1e6 / width_um,
        "cgg_ff_per_um": values["point_cgg"] * 1e15 / width_um,
        "cgd_ff_per_um": values["point_cgd"] * 1e15 / width_um,
        "sid_pa2_per_hz_per_um": values["point_sid"] * 1e24 / width_um,
    }
    figures["gm_id"] = figures["gm_ms_per_um"] / figures["id_ua_per_um"] * 1e3
    figures["ft_ghz"] = values["point_gm"] / (2 * math.pi * values["point_cgg"]) * 1e-9
    if frequency:
        figures["ac_gm_ms_per_um"] = values["ac_gm"] * 1e3 / width_um
        figures["ac_cgg_ff_per_um"] = values["ac_cgg"] * 1e15 / width_um
        figures["ac_cgd_ff_per_um"] = values["ac_cgd"] * 1e15 / width_um
        figures["noise_sid_pa2_per_hz_per_um"] = values["noise_sid"] * 1e24 / width_um
    return figures
