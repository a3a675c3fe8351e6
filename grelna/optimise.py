import copy
import math
import multiprocessing
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from functools import lru_cache
from pathlib import Path

import numpy as np
import optuna
from scipy.optimize import minimize

from . import bench, corners, devices, divider, floorplan, netlist, ngspice, reference, spiral, stage
from .design import DesignError, load, read_toml, replace_text

# the benches that the objective runs, in the order it runs them, and the ip3 bench's post-processing
BENCHES = ("sp", "noise", "dc", "ip3")
IP3_POST = "ip3.py"
IP3_OUTPUTS = ("ip3_tones.txt", "ip3_small.txt", "ip3_large.txt")

# the distance to each limit that counts as one, so that one number says how far the worst row is from passing
SCALES = {"s11": 1.0, "s21": 1.0, "nf": 1.0, "k": 0.1, "delta": 0.01, "idd": 40.0, "iip3": 1.0}
BUDGET_SCALES = {"supply": 40.0, "saturation": 50.0, "s21_spread": 1.0, "oip3_over_s21": 1.0}
BUDGET_KEYS = ("supply_ua", "saturation_mv", "s21_spread_db", "oip3_over_s21_db")

# the variables, whether each is a whole number, and the grid its bounds and step must lie on
VARIABLES = {
    "m1_fingers": (True, 2),
    "m1_finger_w_um": (False, 0.01),
    "rs_l_um": (False, 0.005),
    "cex_ff": (False, None),
    "lg_nh": (False, None),
    "ls_nh": (False, None),
    "m3_fingers": (True, 2),
    "rd1_l_um": (False, 0.005),
    "rshift_l_um": (False, 0.005),
    "cx_ff": (False, None),
    "cb_ff": (False, None),
}

# rppd of SG13G2, 260 ohm per square (SG13G2 Process Specification, section 2.8), for the equations only
RPPD_SHEET_OHM = 260.0

# the corner at which each spiral's Q is judged, as grelna spiral does, and the corner at which the loads are tuned
SPIRAL_CORNER = "ss_hot"
TUNE_CORNER = "tt"

# Ld1 stays inductive through the band with its substrate shorted, and Ld2 keeps only the tune's floor at f0
LD1_SRF_MIN_HZ = 2.48e9
LD2_ITERATIONS = 6

# the first sizing's corners and its count of equation evaluations
EQUATION_CORNERS = ("tt", "ss_hot")
EQUATION_EVALUATIONS = 400

FAILURES = (bench.BenchError, ngspice.NgspiceError, DesignError, spiral.SpiralError, divider.DividerError,
            stage.StageError, devices.DeviceError)


class OptimiseError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    sense: str
    limit: float
    scale: float
    unit: str = ""

    def margin(self, value):
        distance = value - self.limit if self.sense == "min" else self.limit - value
        return distance / self.scale


@dataclass(frozen=True)
class Judgement:
    row: Row
    corner: str
    value: float
    margin: float


@dataclass(frozen=True)
class Variable:
    name: str
    low: float
    high: float
    step: float
    integer: bool

    def distribution(self):
        if self.integer:
            return optuna.distributions.IntDistribution(int(self.low), int(self.high), step=int(self.step))
        return optuna.distributions.FloatDistribution(self.low, self.high, step=self.step)

    def snap(self, value):
        steps = round((min(max(value, self.low), self.high) - self.low) / self.step)
        snapped = self.low + steps * self.step
        return int(round(snapped)) if self.integer else round(snapped, 9)


def binding_rows(path):
    """The rows of the limits file that hold at every corner, with their scales."""
    path = Path(path)
    data = read_toml(path, "limits file", OptimiseError)
    rows = []
    for entry in data.get("spec", []):
        if entry.get("stretch") or "samples" in entry or "corners" in entry:
            continue
        name, figure = entry.get("name"), entry.get("figure", "")
        bench_name, _, figure_name = figure.partition(".")
        if bench_name not in BENCHES:
            continue
        senses = [sense for sense in ("min", "max") if sense in entry]
        if len(senses) != 1:
            held = " and ".join(senses) or "neither min nor max"
            raise OptimiseError(f"limits file {path}: the row {name} has {held}, not one limit")
        if name not in SCALES:
            raise OptimiseError(f"limits file {path}: the binding row {name} has no scale in grelna.optimise, so its "
                                f"margin can't be weighed")
        limit = entry[senses[0]]
        if isinstance(limit, bool) or not isinstance(limit, (int, float)) or not math.isfinite(limit):
            raise OptimiseError(f"limits file {path}: the row {name} has the limit {limit!r}, not a number")
        rows.append(Row(name, bench_name, figure_name, senses[0], float(limit), SCALES[name], entry.get("unit", "")))
    if not rows:
        raise OptimiseError(f"limits file {path} holds no binding row of the benches {', '.join(BENCHES)}")
    return rows


def _design_table(path, name, keys, what):
    """A table of the design file that holds none but the given keys."""
    table = read_toml(path, "design file", DesignError).get(name)
    if not isinstance(table, dict):
        raise DesignError(f"design file {path} has no [{name}] table {what}")
    unknown = sorted(set(table) - set(keys))
    if unknown:
        raise DesignError(f"design file {path} [{name}] holds {', '.join(unknown)}, which is none of "
                          f"{', '.join(keys)}")
    return table


def read_budget(path):
    path = Path(path)
    table = _design_table(path, "budget", BUDGET_KEYS, "of the design's budgets")
    found = {}
    for key in BUDGET_KEYS:
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DesignError(f"design file {path} [budget].{key} must be a number, not {value!r}")
        found[key] = float(value)
    return found


def budget_rows(budget):
    """The design's own budgets as rows, each judged per corner but the spread of S21, which spans them."""
    rows = [Row("supply", "dc", "idd_ua", "max", budget["supply_ua"], BUDGET_SCALES["supply"], "uA")]
    rows += [Row(f"{device}_saturation", "dc", f"{device}_margin_mv", "min", budget["saturation_mv"],
                 BUDGET_SCALES["saturation"], "mV") for device in ("m1", "m2", "m3")]
    rows.append(Row("s21_spread", "sp", "s21_min_db", "max", budget["s21_spread_db"], BUDGET_SCALES["s21_spread"],
                    "dB"))
    rows.append(Row("oip3_over_s21", "ip3", "oip3_dbm", "min", budget["oip3_over_s21_db"],
                    BUDGET_SCALES["oip3_over_s21"], "dB"))
    return rows


def wanted_figures(rows):
    found = {name: set() for name in BENCHES}
    for row in rows:
        found[row.bench].add(row.figure)
    found["ip3"].update(("iip3_dbm", "oip3_dbm"))
    found["sp"].add("s21_min_db")
    return {name: sorted(figures) for name, figures in found.items()}


def _figure(results, bench_name, corner, figure):
    try:
        return results[bench_name][corner][figure]
    except KeyError:
        raise OptimiseError(f"the {bench_name} bench's output holds no {figure} at {corner}") from None


def judge(rows, results, ran):
    """Every row at every corner where its bench ran. ran names the corners of each bench, and a corner that a bench
    should have run but whose output is missing is refused."""
    for bench_name, names in ran.items():
        missing = [name for name in names if name not in results.get(bench_name, {})]
        if missing:
            raise OptimiseError(f"the {bench_name} bench's output holds no corner {', '.join(missing)}")
    judged = []
    for row in rows:
        if row.name == "s21_spread":
            values = {name: _figure(results, "sp", name, "s21_min_db") for name in ran["sp"]}
            spread = max(values.values()) - min(values.values())
            judged.append(Judgement(row, "all", spread, row.margin(spread)))
            continue
        for name in ran.get(row.bench, ()):
            value = _figure(results, row.bench, name, row.figure)
            if row.name == "oip3_over_s21":
                value -= _figure(results, "sp", name, "s21_min_db")
            if not math.isfinite(value):
                raise OptimiseError(f"the {row.bench} bench gave {row.figure} = {value} at {name}")
            judged.append(Judgement(row, name, value, row.margin(value)))
    if not judged:
        raise OptimiseError("no row was judged at any corner")
    return judged


def least(judged):
    """The judgement of least margin, the first of equals."""
    return min(judged, key=lambda judgement: judgement.margin)


def worst_by_row(judged):
    worst = {}
    for judgement in judged:
        kept = worst.get(judgement.row.name)
        if kept is None or judgement.margin < kept.margin:
            worst[judgement.row.name] = judgement
    return worst


def read_bounds(path):
    path = Path(path)
    table = _design_table(path, "bounds", VARIABLES, "of the optimiser's variables")
    found = {}
    for name, (integer, grid) in VARIABLES.items():
        where = f"design file {path} [bounds].{name}"
        entry = table.get(name)
        if not isinstance(entry, dict) or sorted(entry) != ["high", "low", "step"]:
            raise DesignError(f"{where} must be {{low, high, step}}, not {entry!r}")
        values = {}
        for key in ("low", "high", "step"):
            value = entry[key]
            kind = int if integer else (int, float)
            if isinstance(value, bool) or not isinstance(value, kind) or not math.isfinite(value) or value <= 0:
                raise DesignError(f"{where}.{key} must be a positive {'whole ' if integer else ''}number, "
                                  f"not {value!r}")
            if grid and abs(value / grid - round(value / grid)) > 1e-6:
                raise DesignError(f"{where}.{key} = {value:g} is off the grid of {grid:g}")
            values[key] = value
        low, high, step = values["low"], values["high"], values["step"]
        if low > high:
            raise DesignError(f"{where} has low = {low:g} above high = {high:g}")
        if abs((high - low) / step - round((high - low) / step)) > 1e-6:
            raise DesignError(f"{where}: {high:g} - {low:g} is not a whole number of steps of {step:g}")
        found[name] = Variable(name, float(low), float(high), float(step), integer)
    return found


def current_point(design, variables):
    """The design file's own values of the variables."""
    values = {
        "m1_fingers": design.m1.fingers, "m1_finger_w_um": design.m1.finger_w_um,
        "rs_l_um": design.resistors["rs"].l_um, "cex_ff": design.input.cex_ff, "lg_nh": design.input.lg_nh,
        "ls_nh": design.input.ls_nh, "m3_fingers": design.m3.fingers, "rd1_l_um": design.resistors["rd1"].l_um,
        "rshift_l_um": design.resistors["rshift"].l_um, "cx_ff": design.capacitors["cx_ff"],
        "cb_ff": design.capacitors["cb_ff"],
    }
    return {name: values[name] for name in variables}


@lru_cache(maxsize=None)
def _searched(target_nh, frequency, temp, res):
    found = spiral.search(target_nh, frequency, spiral.OUTER_MAX_UM, spiral.SRF_FLOOR_HZ, temp, res)
    return {"w_um": found.w_um, "s_um": found.s_um, "d_um": found.d_um, "nr_r": found.turns}


@lru_cache(maxsize=None)
def _tuned(load_ff, frequency, srf_min_hz, temp, res):
    found = spiral.tune(load_ff, frequency, spiral.OUTER_MAX_UM, srf_min_hz, temp, res)
    return {"w_um": found.w_um, "s_um": found.s_um, "d_um": found.d_um, "nr_r": found.turns}


def _arranged(data):
    """The floorplan of the data's spirals, in the orientations that it holds."""
    shapes = {name: spiral.geometry(size["w_um"], size["s_um"], size["d_um"], size["nr_r"])
              for name, size in data["spirals"].items()}
    orientations = {name: entry["orientation"] for name, entry in data["floorplan"].items()}
    return {name: {"x_um": placement.x_um, "y_um": placement.y_um, "orientation": placement.orientation}
            for name, placement in floorplan.arrange(shapes, orientations).items()}


def _loaded(data, path):
    data["floorplan"] = _arranged(data)
    text = dumps(data)
    path.write_text(text)
    return load(path)


def ld1_load_ff(design, corner, tables):
    """The M2 drain and Cc in series with the gate of M3, from the tables at the stack's current."""
    m2 = stage._point(tables, design.m2, corner, design.input.m2_vds_v, design.stack_current_ua)
    _, m3 = divider.m3_point(design, corner, tables)
    gate = m3["cgg_ff_per_um"] * design.m3.w_um
    coupling_ff = design.capacitors["cc_ff"]
    return m2["cdd_ff_per_um"] * design.m2.w_um + coupling_ff * gate / (coupling_ff + gate)


def build(base, point, known, tables, folder):
    """The design file of a point, written in the folder and loaded: the variables set, MB1 at a finger of M1, Lg
    and Ls searched for their inductances, Ld1 and Ld2 tuned to their loads with the divider solved for Ld2, and
    the spirals arranged again."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "lna.toml"
    data = copy.deepcopy(tomllib.loads(Path(base).read_text()))
    width = round(point["m1_fingers"] * point["m1_finger_w_um"], 6)
    data["m1"].update(fingers=point["m1_fingers"], finger_w_um=point["m1_finger_w_um"], w_um=width)
    data["bias"]["mb1"].update(finger_w_um=point["m1_finger_w_um"], w_um=point["m1_finger_w_um"], fingers=1)
    data["m3"].update(fingers=point["m3_fingers"], w_um=round(point["m3_fingers"] * data["m3"]["finger_w_um"], 6))
    data["resistors"]["rs"]["l_um"] = point["rs_l_um"]
    data["resistors"]["rd1"]["l_um"] = point["rd1_l_um"]
    data["resistors"]["rshift"]["l_um"] = point["rshift_l_um"]
    data["capacitors"].update(cx_ff=point["cx_ff"], cb_ff=point["cb_ff"])
    data["input"].update(cex_ff=point["cex_ff"], lg_nh=point["lg_nh"], ls_nh=point["ls_nh"])

    # Lg and Ls at their most Q, as grelna spiral finds them
    judged = known[SPIRAL_CORNER]
    frequency = data["input"]["f0_ghz"] * 1e9
    for name in ("lg", "ls"):
        data["spirals"][name] = dict(_searched(point[f"{name}_nh"], frequency, judged.temp, judged.res))
    design = _loaded(data, path)

    # Ld1 on the M2 drain and the gate of M3 through Cc
    tuning = known[TUNE_CORNER]
    load_ff = round(ld1_load_ff(design, tuning, tables), 1)
    data["spirals"]["ld1"] = dict(_tuned(load_ff, frequency, LD1_SRF_MIN_HZ, tuning.temp, tuning.res))

    # Ld2 on the M3 drain and the divider, which is solved for the tank again until Ld2 settles
    for _ in range(LD2_ITERATIONS):
        design = _loaded(data, path)
        match = divider.size(design, tuning, tables)
        data["output"] = {"c1_ff": round(match.c1 * 1e15, 2), "c2_ff": round(match.c2 * 1e15, 2)}
        presented = divider.admittance(frequency, match.c1, match.c2).imag / (2 * math.pi * frequency)
        load_ff = round((match.cdd + presented) * 1e15, 1)
        tuned = dict(_tuned(load_ff, frequency, 0.0, tuning.temp, tuning.res))
        if tuned == data["spirals"]["ld2"]:
            break
        data["spirals"]["ld2"] = tuned
    else:
        raise OptimiseError(f"Ld2 and the divider of {path} did not settle in {LD2_ITERATIONS} rounds")

    return _loaded(data, path), data


def _value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, float):
        return repr(value)
    if isinstance(value, int):
        return str(value)
    if isinstance(value, list):
        return "[" + ", ".join(_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {_value(item)}" for key, item in value.items()) + "}"
    raise OptimiseError(f"{value!r} has no form in a design file")


def dumps(data):
    """A design file of plain tables, whose values are numbers, strings, lists and inline tables."""
    lines = []
    for table, entries in data.items():
        if not isinstance(entries, dict):
            raise OptimiseError(f"{table} = {entries!r} is not a table of the design file")
        lines += [f"[{table}]", *(f"{key} = {_value(value)}" for key, value in entries.items()), ""]
    return "\n".join(lines)


def run_bench(name, deck, corner, cells, folder, figures, templates):
    if name != "ip3":
        outputs = ["sp.s2p"] if name == "sp" else []
        return bench.run(deck, corner, cells, folder, figures, outputs)
    bench.run(deck, corner, cells, folder, [], IP3_OUTPUTS)
    script = Path(templates) / IP3_POST
    done = subprocess.run([sys.executable, str(script), str(folder)], stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                          text=True)
    if done.returncode != 0:
        raise bench.BenchError(f"{script} on {folder} failed: {done.stderr.strip() or done.stdout.strip()}")
    return bench.figures(done.stdout, figures, f"{script} on {folder}")


def ip3_corners(results, names, count):
    """The corners of the highest S21, where the same products at rfout give the least IIP3."""
    ranked = sorted(names, key=lambda name: -results["sp"][name]["s21_min_db"])
    return ranked[:count]


def evaluate(design, known, folder, templates, figures, ip3_count):
    """Every bench but ip3 at every corner, then ip3 at the ip3_count corners of highest S21."""
    folder = Path(folder)
    netlist.write_all(design, folder / "cells", folder / "benches", templates)
    decks = {name: (folder / "benches" / f"{name}.sp").read_text() for name in BENCHES}
    results = {name: {} for name in BENCHES}
    for name in BENCHES[:3]:
        for corner in known.values():
            results[name][corner.name] = run_bench(name, decks[name], corner, folder / "cells",
                                                   folder / name / corner.name, figures[name], templates)
    ran = {name: list(known) for name in BENCHES[:3]}
    ran["ip3"] = ip3_corners(results, list(known), ip3_count)
    for name in ran["ip3"]:
        results["ip3"][name] = run_bench("ip3", decks["ip3"], known[name], folder / "cells", folder / "ip3" / name,
                                         figures["ip3"], templates)
    return results, ran


def run_ip3(folder, corner, templates, figures):
    """The ip3 bench alone in a trial's folder, for the corners that the trial left out."""
    folder = Path(folder)
    deck = (folder / "benches" / "ip3.sp").read_text()
    return run_bench("ip3", deck, corner, folder / "cells", folder / "ip3" / corner.name, figures, templates)


@dataclass(frozen=True)
class Task:
    base: Path
    point: dict
    limits: Path
    tables: Path
    folder: Path
    templates: Path
    figures: dict
    ip3_count: int


def run_task(task):
    known = corners.load(task.limits)
    design, _ = build(task.base, task.point, known, task.tables, task.folder)
    return evaluate(design, known, task.folder, task.templates, task.figures, task.ip3_count)


def rppd_ohm(resistor):
    return RPPD_SHEET_OHM * resistor.l_um / resistor.w_um


def stack_current(design, corner, tables):
    """The stack's current that the beta multiplier sets: gm of one finger of M1 at 1 over Rs, times the closed form,
    read from the tables, for each of the fingers."""
    m1 = design.m1
    table = devices.open_table(tables, m1.model, corner.name)
    # MB1 lies above an inversion coefficient of 1 at every corner (doc/block.md), where the strong form holds
    _, product = reference.closed_form(design.bias.k, 1.0, 1.0)
    target = product / rppd_ohm(design.resistors["rs"])
    vds = design.input.m1_vds_v

    def excess(density):
        return table.at_current(m1.l_um, vds, density, width_um=m1.w_um)["gm_ms_per_um"] * 1e-3 * m1.finger_w_um \
            - target

    low, high = 0.05, 200.0
    if excess(low) > 0 or excess(high) < 0:
        raise OptimiseError(f"no current density of M1 within {low:g} to {high:g} uA/um gives a finger "
                            f"{target * 1e3:.4g} mS at {corner.name}")
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if excess(middle) < 0 else (low, middle)
    return math.sqrt(low * high) * m1.w_um


def predicted(design, known, tables, sized_tt=None):
    """S11 over the band, and S21 and NF at f0, from the equations at tt and ss_hot, with the Ls and Cex of the
    match at tt at both corners, the stack at the current that the beta multiplier sets at each, and Ld1 and Ld2
    taken as tuned at f0."""
    figures = {}
    for name in EQUATION_CORNERS:
        corner = known[name]
        current = stack_current(design, corner, tables)
        sized_design = replace(design, stack_current_ua=current)
        base, m1, m2, spirals = stage.base_network(sized_design, corner, tables)
        frequency = design.input.f0_ghz * 1e9
        omega = 2 * math.pi * frequency
        ls = design.input.ls_nh * 1e-9
        network = replace(base, ls=ls, cex=design.input.cex_ff * 1e-15, rls=omega * ls / spirals["ls"].q())
        if sized_tt is not None and name == "tt":
            network = sized_tt.network
        sized = stage.Stage(sized_design, corner, network, frequency,
                            tuple(edge * 1e9 for edge in design.input.band_ghz), m1, m2, spirals)
        band = [frequency, *sized.band]
        figures[f"{name}_s11_max_db"] = max(stage.reflection_db(network.zin(point)) for point in band)
        first, second = stage_gains(sized_design, sized, corner, tables)
        figures[f"{name}_s21_db"] = 20 * math.log10(abs(2 * first * second))
        figures[f"{name}_first_db"] = 20 * math.log10(abs(first))
        figures[f"{name}_second_db"] = 20 * math.log10(abs(second))
        figures[f"{name}_nf_db"] = 10 * math.log10(stage.noise_factor(sized, network.cgs + network.cex)["factor"])
        figures[f"{name}_stack_ua"] = current
    return figures


def stage_gains(design, sized, corner, tables):
    """The voltage gains at f0 of the first stage, from the source's EMF to the gate of M3, and of the second, from
    there to rfout: the current of M1 into the M2 drain's node over Rd1 and the real part of Ld1's admittance, Cc into
    the gate of M3, and the drain current of M3 into the divider of [output]."""
    frequency = sized.frequency
    omega = 2 * math.pi * frequency
    drain_current = sized.network.transconductance(frequency)
    size = design.spirals["ld1"]
    ld1 = spiral.model(size.w_um, size.s_um, size.d_um, size.nr_r, frequency, corner.temp, corner.res)
    _, m3 = divider.m3_point(design, corner, tables)
    gate = m3["cgg_ff_per_um"] * design.m3.w_um * 1e-15
    coupling_f = design.capacitors["cc_ff"] * 1e-15
    conductance = complex(ld1.admittance(frequency)[0, 0]).real + 1 / rppd_ohm(design.resistors["rd1"])
    first = drain_current / conductance * coupling_f / (coupling_f + gate)
    match = divider.size(design, corner, tables)
    match = replace(match, c1=design.output.c1_ff * 1e-15, c2=design.output.c2_ff * 1e-15)
    drain = m3["gm_ms_per_um"] * design.m3.w_um * 1e-3 * match.drain_impedance()
    load = 1 / (1 / divider.Z0 + 1j * omega * match.c1)
    return first, drain * load / (load + 1 / (1j * omega * match.c2))


def _continuous(design, variables):
    """The first sizing's continuous variables, each with its bounds: M1's width at the design's finger width, Rs,
    Lg, Rd1 and M3's width."""
    finger = design.m1.finger_w_um
    third = design.m3.finger_w_um
    fingers, three = variables["m1_fingers"], variables["m3_fingers"]
    return {
        "m1_w_um": (fingers.low * finger, fingers.high * finger),
        "rs_l_um": (variables["rs_l_um"].low, variables["rs_l_um"].high),
        "lg_nh": (variables["lg_nh"].low, variables["lg_nh"].high),
        "rd1_l_um": (variables["rd1_l_um"].low, variables["rd1_l_um"].high),
        "m3_w_um": (three.low * third, three.high * third),
    }


def _equation_design(design, values, variables, known):
    """The design at the continuous values, with M1 and M3 on even fingers and Lg searched at its grid."""
    finger, third = design.m1.finger_w_um, design.m3.finger_w_um
    fingers = variables["m1_fingers"].snap(values["m1_w_um"] / finger)
    three = variables["m3_fingers"].snap(values["m3_w_um"] / third)
    lg_nh = variables["lg_nh"].snap(values["lg_nh"])
    judged = known[SPIRAL_CORNER]
    size = _searched(lg_nh, design.input.f0_ghz * 1e9, judged.temp, judged.res)
    spirals = dict(design.spirals, lg=type(design.spirals["lg"])(**size))
    shapes = {name: spiral.geometry(item.w_um, item.s_um, item.d_um, item.nr_r) for name, item in spirals.items()}
    placed = floorplan.arrange(shapes, {name: item.orientation for name, item in design.floorplan.items()})
    resistors = dict(design.resistors)
    for name in ("rs", "rd1"):
        resistors[name] = replace(resistors[name], l_um=variables[f"{name}_l_um"].snap(values[f"{name}_l_um"]))
    return replace(design,
                   m1=replace(design.m1, fingers=fingers, w_um=fingers * finger),
                   m3=replace(design.m3, fingers=three, w_um=three * third),
                   input=replace(design.input, lg_nh=lg_nh), spirals=spirals, resistors=resistors, floorplan=placed)


def first_sizing(design, known, tables, variables, rows):
    """The start point from the equations of grelna.stage and grelna.divider at tt and ss_hot: Nelder-Mead over the
    continuous variables for the least margin of S11, S21 and NF, with Ls and Cex solved for the match at tt and
    the stack at tt held to the design's stack budget."""
    limits = {row.name: row for row in rows}
    bounds = _continuous(design, variables)
    names = [name for name, (low, high) in bounds.items() if high > low]
    start = current_point(design, variables)
    origin = {"m1_w_um": design.m1.w_um, "rs_l_um": start["rs_l_um"], "lg_nh": start["lg_nh"],
              "rd1_l_um": start["rd1_l_um"], "m3_w_um": design.m3.w_um}

    # a variable held by its bounds keeps its one value
    def unpack(unit):
        values = {name: low for name, (low, high) in bounds.items()}
        values.update({name: bounds[name][0] + min(max(value, 0.0), 1.0) * (bounds[name][1] - bounds[name][0])
                       for name, value in zip(names, unit)})
        return values

    def solved(values):
        trial = _equation_design(design, values, variables, known)
        current = stack_current(trial, known["tt"], tables)
        trial = replace(trial, stack_current_ua=current)
        sized = stage.size(trial, known["tt"], tables)
        trial = replace(trial, input=replace(trial.input, ls_nh=sized.network.ls * 1e9,
                                             cex_ff=sized.network.cex * 1e15))
        return trial, sized

    def score(unit):
        try:
            trial, sized = solved(unpack(unit))
            figures = predicted(trial, known, tables, sized)
        except FAILURES + (OptimiseError,):
            return 1e3
        margins = [(design.stack_current_ua - figures["tt_stack_ua"]) / BUDGET_SCALES["supply"]]
        for name in EQUATION_CORNERS:
            margins += [limits["s11"].margin(figures[f"{name}_s11_max_db"]),
                        limits["s21"].margin(figures[f"{name}_s21_db"]),
                        limits["nf"].margin(figures[f"{name}_nf_db"])]
        return -min(margins)

    unit = [(origin[name] - bounds[name][0]) / (bounds[name][1] - bounds[name][0]) for name in names]
    count = 0
    if names:
        found = minimize(score, np.clip(unit, 0, 1), method="Nelder-Mead",
                         options={"maxfev": EQUATION_EVALUATIONS, "xatol": 1e-3, "fatol": 1e-4})
        unit, count = found.x, found.nfev
    trial, sized = solved(unpack(unit))
    point = dict(start)
    point.update(m1_fingers=trial.m1.fingers, m3_fingers=trial.m3.fingers, lg_nh=trial.input.lg_nh,
                 rs_l_um=trial.resistors["rs"].l_um, rd1_l_um=trial.resistors["rd1"].l_um,
                 ls_nh=variables["ls_nh"].snap(trial.input.ls_nh),
                 cex_ff=variables["cex_ff"].snap(trial.input.cex_ff))
    point = {name: variables[name].snap(value) for name, value in point.items()}
    return point, count


def predict_point(base, point, known, tables, folder):
    """The equations' figures at a point as the search builds it."""
    design, _ = build(base, point, known, tables, folder)
    design = replace(design, stack_current_ua=stack_current(design, known["tt"], tables))
    return predicted(design, known, tables)


def open_study(storage, name):
    try:
        return optuna.create_study(study_name=name, storage=storage, direction="maximize", load_if_exists=True)
    except ImportError as error:
        raise OptimiseError(f"storage {storage!r} needs a database driver that is not installed: {error}") from None
    except Exception as error:
        if type(error).__module__.startswith(("sqlalchemy", "optuna")):
            raise OptimiseError(f"storage {storage!r} can't be opened: {str(error).splitlines()[0]}") from None
        raise


def make_sampler(kind, seed, done):
    """A sampler seeded from the study's seed and the count of trials already run, so that a resumed study draws the
    same points as one that ran without a stop."""
    derived = seed * 100003 + done
    if kind == "tpe":
        return optuna.samplers.TPESampler(seed=derived, multivariate=True)
    if kind == "random":
        return optuna.samplers.RandomSampler(seed=derived)
    raise OptimiseError(f"no sampler {kind!r}; the samplers are tpe and random")


def _finished(study):
    """The trials that ran to their end. A trial that a stopped run left running is told failed without a failure of
    its own, and its point runs again."""
    return [trial for trial in study.get_trials(deepcopy=False) if trial.state == optuna.trial.TrialState.COMPLETE
            or (trial.state == optuna.trial.TrialState.FAIL and "failure" in trial.user_attrs)]


@dataclass
class Search:
    design: Path
    limits: Path
    tables: Path
    runs: Path
    templates: Path
    trials: int
    seed: int
    jobs: int = 1
    storage: str | None = None
    sampler: str = "tpe"
    ip3_count: int = 2
    start: bool = True
    out: object = print
    progress: object = None
    task: object = run_task
    ip3: object = run_ip3

    def __post_init__(self):
        for name in ("design", "limits", "tables", "runs", "templates"):
            setattr(self, name, Path(getattr(self, name)))
        if self.trials < 1 or self.jobs < 1 or self.ip3_count < 0:
            raise OptimiseError(f"the trials ({self.trials}) and jobs ({self.jobs}) must be 1 or more and the ip3 "
                                f"corners ({self.ip3_count}) 0 or more")
        if self.progress is None:
            self.progress = lambda line: print(line, file=sys.stderr)

    @property
    def name(self):
        return f"lna-{self.sampler}-seed{self.seed}"

    def prepare(self):
        self.variables = read_bounds(self.design)
        self.budget = read_budget(self.design)
        self.rows = binding_rows(self.limits) + budget_rows(self.budget)
        self.figures = wanted_figures(self.rows)
        self.known = corners.load(self.limits)
        self.distributions = {name: variable.distribution() for name, variable in self.variables.items()}
        self.runs.mkdir(parents=True, exist_ok=True)
        storage = self.storage or f"sqlite:///{(self.runs / 'study.db').resolve()}"
        optuna.logging.set_verbosity(optuna.logging.WARNING)
        self.study = open_study(storage, self.name)

    def _seed_start(self):
        if self.study.get_trials(deepcopy=False) or not self.start:
            return
        design = load(self.design)
        point, count = first_sizing(design, self.known, self.tables, self.variables, self.rows)
        figures = predict_point(self.design, point, self.known, self.tables, self.runs / "first_sizing")
        self.study.enqueue_trial(point, user_attrs={"start": True, "evaluations": count,
                                                    **{f"predicted_{key}": value for key, value in figures.items()}})

    def _requeue(self):
        for trial in self.study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.RUNNING,)):
            self.study.tell(trial.number, state=optuna.trial.TrialState.FAIL)
            self.study.enqueue_trial(trial.params, user_attrs=trial.user_attrs)
            self.out(f"trial {trial.number} was left running by a stopped run, so its point runs again")

    def point_of(self, trial):
        """The trial's point on the grid of each variable, without the rounding of optuna's stepped floats."""
        return {name: self.variables[name].snap(value) for name, value in trial.params.items()}

    def task_of(self, trial, ip3_count=None):
        return Task(self.design, self.point_of(trial), self.limits, self.tables,
                    self.runs / f"trial_{trial.number:04d}", self.templates, self.figures,
                    self.ip3_count if ip3_count is None else ip3_count)

    def _tell(self, trial, outcome):
        try:
            results, ran = outcome()
            judged = judge(self.rows, results, ran)
        except FAILURES + (OptimiseError,) as error:
            first = str(error).splitlines()[0]
            trial.set_user_attr("failure", first)
            self.study.tell(trial, state=optuna.trial.TrialState.FAIL)
            self.out(f"trial {trial.number} failed and the study goes on: {first}")
            return
        worst = least(judged)
        trial.set_user_attr("worst", f"{worst.row.name} at {worst.corner}")
        trial.set_user_attr("results", results)
        trial.set_user_attr("ran", ran)
        self.study.tell(trial, worst.margin)

    def run(self):
        self.prepare()
        self._seed_start()
        self._requeue()
        pool = None
        if self.jobs > 1:
            pool = ProcessPoolExecutor(self.jobs, mp_context=multiprocessing.get_context("spawn"))
        try:
            while len(_finished(self.study)) < self.trials:
                done = len(_finished(self.study))
                self.study.sampler = make_sampler(self.sampler, self.seed, done)
                asked = [self.study.ask(self.distributions) for _ in range(min(self.jobs, self.trials - done))]
                if pool is None:
                    for trial in asked:
                        self._tell(trial, lambda trial=trial: self.task(self.task_of(trial)))
                else:
                    futures = [pool.submit(self.task, self.task_of(trial)) for trial in asked]
                    for trial, future in zip(asked, futures):
                        self._tell(trial, future.result)
                self.progress(f"grelna optimise: {len(_finished(self.study))} of {self.trials} trials, best margin "
                              f"{self.best_margin()}")
        finally:
            if pool is not None:
                pool.shutdown()
        return self.study

    def best_margin(self):
        complete = [trial for trial in _finished(self.study) if trial.state == optuna.trial.TrialState.COMPLETE]
        return f"{max(trial.value for trial in complete):.4g}" if complete else "none yet"

    def best(self):
        complete = [trial for trial in _finished(self.study) if trial.state == optuna.trial.TrialState.COMPLETE]
        if not complete:
            raise OptimiseError(f"no trial of the study {self.name} completed, so there is no best point")
        return max(complete, key=lambda trial: (trial.value, -trial.number))

    def final(self, trial):
        """Every row at every corner at the best point, with the ip3 bench at the corners that its trial left out, and
        the first line of the reason for each of those corners whose bench failed."""
        results = {name: dict(values) for name, values in trial.user_attrs["results"].items()}
        ran = {name: list(names) for name, names in trial.user_attrs["ran"].items()}
        folder = self.runs / f"trial_{trial.number:04d}"
        missing = [name for name in self.known if name not in ran["ip3"]]
        failed = {}
        if missing:
            if not (folder / "benches" / "ip3.sp").is_file():
                self.task(self.task_of(trial, ip3_count=0))
            arguments = [(folder, self.known[name], self.templates, self.figures["ip3"]) for name in missing]
            if self.jobs > 1:
                with ProcessPoolExecutor(self.jobs, mp_context=multiprocessing.get_context("spawn")) as pool:
                    futures = [pool.submit(self.ip3, *argument) for argument in arguments]
                    outcomes = [_outcome(future.result) for future in futures]
            else:
                outcomes = [_outcome(lambda argument=argument: self.ip3(*argument)) for argument in arguments]
            for name, (figures, failure) in zip(missing, outcomes):
                if failure is None:
                    results["ip3"][name] = figures
                else:
                    failed[name] = failure
            ran["ip3"] = [name for name in self.known if name not in failed]
        return judge(self.rows, results, ran), failed


def _outcome(call):
    try:
        return call(), None
    except FAILURES as error:
        return None, str(error).splitlines()[0]


def report(search, trial, judged, failed=None):
    """The best point's variables, every row's worst figure with its corner and margin, and the misses."""
    lines = [f"trial = {trial.number}", f"least_margin = {least(judged).margin:.4g}"]
    lines += [f"{name} = {value}" for name, value in search.point_of(trial).items()]
    misses = []
    for name, judgement in worst_by_row(judged).items():
        lines += [f"{name} = {judgement.value:.6g}", f"{name}_corner = {judgement.corner}",
                  f"{name}_margin = {judgement.margin:.4g}"]
        if judgement.margin < 0:
            misses.append(judgement)
    for judgement in misses:
        row = judgement.row
        lines.append(f"miss = {row.name} at {judgement.corner}, {judgement.value:.6g} {row.unit} against "
                     f"{row.sense} {row.limit:g} {row.unit}".replace("  ", " "))
    for name, failure in (failed or {}).items():
        lines.append(f"miss = the ip3 bench at {name} failed, so iip3 and oip3_over_s21 are not judged there: "
                     f"{failure}")
    start = next((item for item in search.study.get_trials(deepcopy=False) if item.user_attrs.get("start")), None)
    if start is not None and start.state == optuna.trial.TrialState.COMPLETE:
        results = start.user_attrs["results"]
        for name in EQUATION_CORNERS:
            for figure, bench_name, bench_figure in (("s11_max_db", "sp", "s11_max_db"), ("s21_db", "sp", "s21_min_db"),
                                                     ("nf_db", "noise", "nf_max_db")):
                lines.append(f"start_{name}_{figure} = {start.user_attrs[f'predicted_{name}_{figure}']:.4g} "
                             f"predicted, {results[bench_name][name][bench_figure]:.4g} bench")
    return lines


def write_point(path, data, command):
    """Writes the values that differ from the design file's into it in place, through a temporary file, with one
    reason line above each and the command in the first line. Every other line and comment stays."""
    path = Path(path)
    text = path.read_text()
    before = tomllib.loads(text)
    lines = text.splitlines(keepends=True)
    reason = "# Chosen by the optimiser within [bounds], or derived from its variables.\n"
    table = None
    for index, line in enumerate(lines):
        heading = re.match(r"^\s*\[(\w+)\]\s*(#.*)?$", line)
        if heading:
            table = heading[1]
            continue
        entry = re.match(r"^(\s*)(\w+)(\s*=\s*)", line)
        if not entry or table not in data or entry[2] not in data[table]:
            continue
        value = data[table][entry[2]]
        if before[table][entry[2]] == value:
            continue
        lines[index] = f"{entry[1]}{entry[2]}{entry[3]}{_value(value)}\n"

        # Each entry's reason is the one comment line above it, and a table's own comment lies above that.
        if index > 0 and lines[index - 1] is not None and lines[index - 1].lstrip().startswith("#"):
            lines[index - 1] = None
        lines[index] = reason + lines[index]
    lines = [line for line in lines if line is not None]
    first = f"# Sized by {command}, which wrote each value whose reason names the optimiser.\n"
    if lines and lines[0].startswith("#"):
        lines[0] = first
    else:
        lines.insert(0, first)
    written = "".join(lines)
    after = tomllib.loads(written)
    expected = copy.deepcopy(before)
    for table, entries in data.items():
        if table in expected:
            expected[table].update({key: value for key, value in entries.items() if key in expected[table]})
    if after != expected:
        raise OptimiseError(f"writing the point into {path} would change other entries, so nothing was written")
    replace_text(path, written)
    return path
