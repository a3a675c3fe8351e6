import math
import shutil
import tomllib
from dataclasses import replace
from functools import cache

import optuna
import pytest

from conftest import LIMITS, ROOT, run_command
from grelna import corners, floorplan, optimise, spiral
from grelna.bench import BenchError
from grelna.design import SPIRALS, DesignError, load
from grelna.ngspice import NgspiceError

DESIGN = ROOT / "design" / "lna.toml"
CASES = ROOT / "tests" / "cases" / "optimise"
BINDING = ("s11", "s21", "nf", "k", "delta", "idd", "iip3")
BUDGET = {"supply": "supply_ua", "m1_saturation": "saturation_mv", "m2_saturation": "saturation_mv",
          "m3_saturation": "saturation_mv", "s21_spread": "s21_spread_db", "oip3_over_s21": "oip3_over_s21_db"}
IP3_CORNERS = ("tt", "ss_hot")
SEED = 7
FAILING_TRIAL = 1
REASON = "# Chosen by the optimiser within [bounds], or derived from its variables."
COMMAND = "grelna optimise --trials 4 --seed 1"
PAIRS = [(first, second) for index, first in enumerate(SPIRALS) for second in SPIRALS[index + 1:]]

pytestmark = pytest.mark.filterwarnings("ignore::optuna.exceptions.ExperimentalWarning")


@cache
def rows():
    return tuple(optimise.binding_rows(LIMITS) + optimise.budget_rows(optimise.read_budget(DESIGN)))


def row(name):
    return next(item for item in rows() if item.name == name)


def stated_limit(name):
    """The limit of a row as the limits file or the design file's [budget] states it."""
    if name in BUDGET:
        return tomllib.loads(DESIGN.read_text())["budget"][BUDGET[name]]
    entry = next(entry for entry in tomllib.loads(LIMITS.read_text())["spec"] if entry["name"] == name)
    return entry["min"] if "min" in entry else entry["max"]


def passing():
    """Every figure two scales inside each row that reads it, S21 level over the corners and OIP3 above S21 by two
    scales more than its budget."""
    values = {}
    for item in rows():
        if item.name in ("s21_spread", "oip3_over_s21"):
            continue
        inside = item.limit + 2 * item.scale if item.sense == "min" else item.limit - 2 * item.scale
        kept = values.get((item.bench, item.figure), inside)
        values[(item.bench, item.figure)] = max(kept, inside) if item.sense == "min" else min(kept, inside)
    budget = row("oip3_over_s21")
    values[("ip3", "oip3_dbm")] = values[("sp", "s21_min_db")] + budget.limit + 2 * budget.scale
    return values


def outputs(names, ip3_names=IP3_CORNERS):
    """The benches' outputs with every figure passing at every corner, ip3 only at its own corners."""
    results = {bench: {} for bench in optimise.BENCHES}
    for (bench, figure), value in passing().items():
        for name in ip3_names if bench == "ip3" else names:
            results[bench].setdefault(name, {})[figure] = value
    ran = {bench: list(ip3_names if bench == "ip3" else names) for bench in optimise.BENCHES}
    return results, ran


def corner_names():
    return list(corners.load(LIMITS))


def test_binding_rows_hold_the_limits_of_the_file():
    entries = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["spec"]}
    found = optimise.binding_rows(LIMITS)
    assert [item.name for item in found] == list(BINDING)
    for item in found:
        assert f"{item.bench}.{item.figure}" == entries[item.name]["figure"]
        assert item.limit == entries[item.name][item.sense]


@pytest.mark.parametrize("side", ["inside", "past"])
@pytest.mark.parametrize("name", [*BINDING, *BUDGET])
def test_margin_changes_sign_at_the_limit(name, side):
    item = row(name)
    assert item.limit == stated_limit(name)
    step = 0.01 * item.scale
    towards = 1 if item.sense == "min" else -1
    target = item.limit + (step if side == "inside" else -step) * towards

    # the row's figure moved to the target at one corner, with ip3 at one of its own
    corner = IP3_CORNERS[1] if item.bench == "ip3" else "ff_cold"
    results, ran = outputs(corner_names())
    gain = results["sp"][corner]["s21_min_db"]
    if name == "s21_spread":
        results["sp"][corner]["s21_min_db"] = gain + target
    elif name == "oip3_over_s21":
        results["ip3"][corner]["oip3_dbm"] = gain + target
    else:
        results[item.bench][corner][item.figure] = target

    # the other rows of the same figure are left out, since the supply budget lies inside the idd row
    judged = optimise.judge([other for other in rows() if other == item or other.figure != item.figure], results, ran)
    worst = optimise.least(judged)
    assert worst.row == item
    assert worst.corner == ("all" if name == "s21_spread" else corner)
    assert worst.value == pytest.approx(target)
    assert worst.margin == pytest.approx(0.01 if side == "inside" else -0.01)
    assert item.margin(target) == pytest.approx(worst.margin)


@pytest.mark.parametrize("noise", [(4.5, 5.5), (5.5, 4.5)])
def test_least_and_worst_by_row_follow_the_smaller_margin(noise):
    names = ["tt", "ss_hot"]
    results, ran = outputs(names)

    # S21 rises with NF, so that the two rows find their worst at different corners
    for name, figure in zip(names, noise):
        results["noise"][name]["nf_max_db"] = figure
        results["sp"][name]["s21_min_db"] = 10.0 + figure
        results["ip3"][name]["oip3_dbm"] = 10.0 + figure

    judged = optimise.judge(rows(), results, ran)
    noisiest = names[noise.index(max(noise))]
    quietest = names[noise.index(min(noise))]
    worst = optimise.least(judged)
    assert (worst.row.name, worst.corner, worst.value) == ("nf", noisiest, max(noise))
    assert worst.margin == pytest.approx((stated_limit("nf") - max(noise)) / row("nf").scale)
    by_row = optimise.worst_by_row(judged)
    assert set(by_row) == {item.name for item in rows()}
    assert (by_row["nf"].corner, by_row["s21"].corner) == (noisiest, quietest)
    assert by_row["s21"].value == 10.0 + min(noise)


def test_corner_missing_from_a_bench_is_refused():
    results, ran = outputs(corner_names())
    del results["noise"]["ss_cold"]
    with pytest.raises(optimise.OptimiseError, match="the noise bench's output holds no corner ss_cold"):
        optimise.judge(rows(), results, ran)


def test_figure_missing_from_a_bench_is_refused():
    results, ran = outputs(corner_names())
    del results["sp"]["ff_cold"]["k_min"]
    with pytest.raises(optimise.OptimiseError, match="the sp bench's output holds no k_min at ff_cold"):
        optimise.judge(rows(), results, ran)


def test_unknown_figure_is_refused():
    results, ran = outputs(corner_names())
    unknown = optimise.Row("gain", "sp", "s21_mean_db", "min", 10.0, 1.0, "dB")
    with pytest.raises(optimise.OptimiseError, match="the sp bench's output holds no s21_mean_db at tt"):
        optimise.judge([unknown], results, ran)


def test_figure_that_is_not_a_number_is_refused():
    results, ran = outputs(corner_names())
    results["noise"]["sf_hot"]["nf_max_db"] = math.nan
    with pytest.raises(optimise.OptimiseError, match="the noise bench gave nf_max_db = nan at sf_hot"):
        optimise.judge(rows(), results, ran)


def test_missing_limits_and_budget_are_refused():
    with pytest.raises(optimise.OptimiseError, match="nothing.toml does not exist"):
        optimise.binding_rows(CASES / "nothing.toml")
    with pytest.raises(DesignError, match="input_full.toml has no \\[budget\\] table"):
        optimise.read_budget(ROOT / "tests" / "cases" / "design" / "input_full.toml")


def fake_task(task):
    """The benches' figures from the point without ngspice, S21 rising with Rd1 and a little from corner to corner,
    NF rising with Lg. Trial FAILING_TRIAL fails as a broken deck would."""
    if task.folder.name == f"trial_{FAILING_TRIAL:04d}":
        raise NgspiceError(f"ngspice run {task.folder / 'sp' / 'run.sp'} failed, exit status 1")
    known = list(corners.load(task.limits))
    values = passing()
    gain = 0.1 * (task.point["rd1_l_um"] - 11.0)
    noise = 0.05 * (task.point["lg_nh"] - 15.0)
    results = {bench: {} for bench in optimise.BENCHES}
    for index, name in enumerate(known):
        shift = {"s21_min_db": gain + 0.01 * index, "oip3_dbm": gain + 0.01 * index, "nf_max_db": noise}
        for bench, figures in task.figures.items():
            results[bench][name] = {figure: values[(bench, figure)] + shift.get(figure, 0.0) for figure in figures}
    ran = {bench: list(known) for bench in optimise.BENCHES[:3]}
    ran["ip3"] = optimise.ip3_corners(results, known, task.ip3_count)
    results["ip3"] = {name: results["ip3"][name] for name in ran["ip3"]}
    return results, ran


def fake_search(tmp_path, storage, trials, out=lambda line: None):
    return optimise.Search(DESIGN, LIMITS, tmp_path / "tables", tmp_path / "runs", ROOT / "benches", trials, SEED,
                           storage=f"sqlite:///{tmp_path / storage}", start=False, out=out,
                           progress=lambda line: None, task=fake_task)


def history(study):
    return [(trial.number, trial.state, trial.params, trial.value) for trial in study.get_trials()]


def test_failed_trial_is_told_and_the_study_goes_on(tmp_path):
    lines = []
    study = fake_search(tmp_path, "study.db", 3, lines.append).run()
    trials = study.get_trials()
    states = [trial.state for trial in trials]
    assert states == [optuna.trial.TrialState.COMPLETE, optuna.trial.TrialState.FAIL,
                      optuna.trial.TrialState.COMPLETE]
    deck = tmp_path / "runs" / f"trial_{FAILING_TRIAL:04d}" / "sp" / "run.sp"
    failure = f"ngspice run {deck} failed, exit status 1"
    assert lines == [f"trial {FAILING_TRIAL} failed and the study goes on: {failure}"]
    assert trials[FAILING_TRIAL].user_attrs["failure"] == failure
    for trial in (item for item in trials if item.state == optuna.trial.TrialState.COMPLETE):
        attributes = trial.user_attrs
        assert attributes["ran"]["ip3"] == optimise.ip3_corners(attributes["results"], corner_names(), 2)
        judged = optimise.judge(rows(), attributes["results"], attributes["ran"])
        assert trial.value == optimise.least(judged).margin


def fake_ip3(folder, corner, templates, figures):
    """The ip3 bench passing at every corner but ss_hot, where it fails as the slope check of benches/ip3.py does."""
    if corner.name == "ss_hot":
        raise BenchError(f"benches/ip3.py on {folder}/ip3/ss_hot failed: the lower product rises 3.418 dB per dB\n"
                         "second line")
    return {figure: passing()[("ip3", figure)] for figure in figures}


def test_final_names_each_corner_whose_ip3_bench_failed_and_judges_the_rest(tmp_path):
    search = fake_search(tmp_path, "final.db", 1)
    search.ip3 = fake_ip3
    search.run()
    best = search.best()
    assert "ss_hot" not in best.user_attrs["ran"]["ip3"]
    judged, failed = search.final(best)
    assert list(failed) == ["ss_hot"]
    assert failed["ss_hot"].endswith("rises 3.418 dB per dB")
    assert {item.corner for item in judged if item.row.name == "iip3"} == set(corner_names()) - {"ss_hot"}
    lines = optimise.report(search, best, judged, failed)
    assert lines[-1] == ("miss = the ip3 bench at ss_hot failed, so iip3 and oip3_over_s21 are not judged there: "
                         + failed["ss_hot"])


def test_same_seed_draws_the_same_points(tmp_path):
    first = history(fake_search(tmp_path, "first.db", 3).run())
    second = history(fake_search(tmp_path, "second.db", 3).run())
    assert first == second
    assert len({repr(params) for _, _, params, _ in first}) == len(first)


def test_resumed_study_keeps_its_trials_and_draws_as_one_without_a_stop(tmp_path):
    stopped = history(fake_search(tmp_path, "resumed.db", 2).run())
    resumed = history(fake_search(tmp_path, "resumed.db", 4).run())
    whole = history(fake_search(tmp_path, "whole.db", 4).run())
    assert len(stopped) == 2
    assert len(resumed) == 4
    assert resumed[:2] == stopped
    assert resumed == whole


@pytest.mark.parametrize("case, words", [
    ("bounds_unknown.toml", "[bounds] holds ld1_nh, which is none of m1_fingers"),
    ("bounds_low_above_high.toml", "[bounds].rs_l_um has low = 30.5 above high = 30"),
    ("bounds_step.toml", "[bounds].rs_l_um: 30 - 15 is not a whole number of steps of 4"),
    ("bounds_off_grid.toml", "[bounds].rd1_l_um.low = 5.002 is off the grid of 0.005"),
    ("bounds_zero.toml", "[bounds].cex_ff.low must be a positive number, not 0.0"),
    ("bounds_fingers_float.toml", "[bounds].m1_fingers.low must be a positive whole number, not 12.0"),
    ("bounds_no_cb.toml", "[bounds].cb_ff must be {low, high, step}, not None"),
    ("nothing.toml", "nothing.toml does not exist"),
])
def test_bad_bounds_fail_naming_the_file(case, words):
    with pytest.raises(DesignError) as error:
        optimise.read_bounds(CASES / case)
    assert words in str(error.value)
    assert case in str(error.value)


def test_bounds_of_one_value_load():
    variables = optimise.read_bounds(CASES / "bounds_low_equals_high.toml")
    assert variables["rs_l_um"].low == variables["rs_l_um"].high == 30.0
    assert variables["rs_l_um"].distribution().single()
    assert list(variables) == list(optimise.VARIABLES)


@pytest.mark.parametrize("storage, words", [
    ("garbled", "Could not parse"),
    ("nokit://x", "nokit"),
])
def test_garbled_storage_is_refused(storage, words):
    with pytest.raises(optimise.OptimiseError) as error:
        optimise.open_study(storage, "lna-tpe-seed1")
    assert f"storage {storage!r} can't be opened" in str(error.value)
    assert words in str(error.value)


@pytest.mark.parametrize("storage", ["garbled", "nokit://x"])
def test_command_refuses_a_garbled_storage(capsys, tmp_path, storage):
    status, printed, error = run_command(capsys, "optimise", "--trials", 1, "--seed", 1, "--storage", storage,
                                         "--design", DESIGN, "--limits", LIMITS, "--runs", tmp_path / "runs")
    assert status == 1 and printed == {}
    assert f"grelna: storage {storage!r} can't be opened" in error


def test_dumps_loads_back_to_the_design_data():
    data = tomllib.loads(DESIGN.read_text())
    assert tomllib.loads(optimise.dumps(data)) == data


@pytest.mark.parametrize("data, words", [
    ({"kit": "ihp-sg13g2"}, "kit = 'ihp-sg13g2' is not a table of the design file"),
    ({"m1": {"w_um": None}}, "None has no form in a design file"),
])
def test_dumps_refuses_what_a_design_file_cannot_hold(data, words):
    with pytest.raises(optimise.OptimiseError, match=words):
        optimise.dumps(data)


def entry_index(lines, table, key):
    start = lines.index(f"[{table}]")
    return next(index for index in range(start, len(lines)) if lines[index].startswith(f"{key} = "))


def changed_point(data):
    """The design data with Lg 0.8 nH smaller and Rd1 1.5 um longer, a plain value and an inline table."""
    data["input"]["lg_nh"] = round(data["input"]["lg_nh"] - 0.8, 2)
    data["resistors"]["rd1"]["l_um"] += 1.5
    return data


def test_write_point_changes_only_the_point(tmp_path):
    path = tmp_path / "lna.toml"
    shutil.copy(DESIGN, path)
    lines = DESIGN.read_text().splitlines()
    data = changed_point(tomllib.loads(DESIGN.read_text()))
    optimise.write_point(path, data, COMMAND)

    assert tomllib.loads(path.read_text()) == data
    expected = list(lines)
    expected[0] = f"# Sized by {COMMAND}, which wrote each value whose reason names the optimiser."
    rd1 = data["resistors"]["rd1"]
    for table, key, value in (("input", "lg_nh", repr(data["input"]["lg_nh"])),
                              ("resistors", "rd1", f"{{w_um = {rd1['w_um']!r}, l_um = {rd1['l_um']!r}}}")):
        index = entry_index(lines, table, key)

        # one reason line above the entry, which the optimiser's reason replaces
        assert lines[index - 1].startswith("# ") and not lines[index - 2].startswith("#")
        expected[index - 1] = REASON
        expected[index] = f"{key} = {value}"
    assert path.read_text().splitlines() == expected
    assert list(tmp_path.iterdir()) == [path]


def test_write_point_keeps_the_comment_of_the_table(tmp_path):
    path = tmp_path / "lna.toml"
    shutil.copy(DESIGN, path)
    lines = DESIGN.read_text().splitlines()
    data = tomllib.loads(DESIGN.read_text())
    data["floorplan"]["lg"]["x_um"] += 10.0
    optimise.write_point(path, data, COMMAND)

    # the floorplan's own comment, then the reason of lg, which the optimiser's replaces
    index = entry_index(lines, "floorplan", "lg")
    entry = f"lg = {{x_um = {data['floorplan']['lg']['x_um']!r}, y_um = 596.665, orientation = \"R0\"}}"
    assert path.read_text().splitlines()[index - 2:index + 1] == [lines[index - 2], REASON, entry]


def test_write_point_refuses_to_change_another_entry(tmp_path):
    path = tmp_path / "lna.toml"
    text = DESIGN.read_text().replace("[spirals]\n", "[input.check]\nlg_nh = 15.0\n\n[spirals]\n")
    path.write_text(text)
    data = changed_point(tomllib.loads(text))
    with pytest.raises(optimise.OptimiseError, match="would change other entries, so nothing was written"):
        optimise.write_point(path, data, COMMAND)
    assert path.read_text() == text
    assert list(tmp_path.iterdir()) == [path]


def shapes_of(spirals):
    return {name: spiral.geometry(size.w_um, size.s_um, size.d_um, size.nr_r) for name, size in spirals.items()}


def orientations_of(design):
    return {name: placement.orientation for name, placement in design.floorplan.items()}


def test_arrange_reproduces_the_floorplan_of_the_design_file():
    design = load(DESIGN)
    assert floorplan.arrange(shapes_of(design.spirals), orientations_of(design)) == design.floorplan


def test_arrange_keeps_a_larger_lg_apart_on_the_grid(known):
    design = load(DESIGN)
    corner = known[optimise.SPIRAL_CORNER]
    # the upper bound of Lg in the first three attempts of the sizing, since the last held Lg at 15 nH
    largest = 18.0
    found = spiral.search(largest, design.input.f0_ghz * 1e9, spiral.OUTER_MAX_UM, spiral.SRF_FLOOR_HZ, corner.temp,
                          corner.res)
    shapes = shapes_of(design.spirals)
    assert found.outer_um > shapes["lg"].outer_um
    shapes["lg"] = spiral.geometry(found.w_um, found.s_um, found.d_um, found.turns)

    placements = floorplan.arrange(shapes, orientations_of(design))
    assert placements != design.floorplan
    for placement in placements.values():
        for value in (placement.x_um, placement.y_um):
            assert value / floorplan.GRID_UM == pytest.approx(round(value / floorplan.GRID_UM), abs=1e-6)
    boxes = {name: floorplan.box(shapes[name], placements[name]) for name in SPIRALS}
    for first, second in PAIRS:
        assert floorplan.overlap(boxes[first], boxes[second]) == 0, (first, second)


def test_build_at_the_design_point_gives_the_design_back(tmp_path, known, tables):
    design = load(DESIGN)
    variables = optimise.read_bounds(DESIGN)
    point = optimise.current_point(design, variables)
    built, data = optimise.build(DESIGN, point, known, tables, tmp_path)

    assert load(tmp_path / "lna.toml") == built
    assert tomllib.loads((tmp_path / "lna.toml").read_text()) == data
    assert optimise.current_point(built, variables) == point
    assert (built.spirals["lg"], built.spirals["ls"]) == (design.spirals["lg"], design.spirals["ls"])

    # Ld1 and Ld2 are tuned to loads read from the tables, which the small tables give as the full ones do only
    # because M2 and M3 sit on points that both grids hold, 0.13 um with M2 at 0.3 V and M3 nearest 0.6 V, at the
    # same 10 mV gate step. A coarser grid in conftest may move them, and the floorplan with them.
    assert (built.spirals["ld1"], built.spirals["ld2"]) == (design.spirals["ld1"], design.spirals["ld2"])
    assert built.output == design.output
    assert built.floorplan == design.floorplan


def test_first_sizing_keeps_a_variable_held_by_its_bounds(known, tables):
    variables = optimise.read_bounds(DESIGN)
    variables["m1_fingers"] = replace(variables["m1_fingers"], low=24.0, high=24.0)
    variables["lg_nh"] = replace(variables["lg_nh"], low=12.0, high=12.0)
    point, _ = optimise.first_sizing(load(DESIGN), known, tables, variables, list(rows()))
    assert (point["m1_fingers"], point["lg_nh"]) == (24, 12.0)


def test_first_sizing_with_every_searched_variable_held_solves_the_match_alone(known, tables):
    variables = optimise.read_bounds(DESIGN)
    held = {"m1_fingers": 24.0, "lg_nh": 12.0, "rs_l_um": 22.0, "rd1_l_um": 12.0, "m3_fingers": 10.0}
    for name, value in held.items():
        variables[name] = replace(variables[name], low=value, high=value)
    point, count = optimise.first_sizing(load(DESIGN), known, tables, variables, list(rows()))
    assert count == 0
    assert {name: point[name] for name in held} == held


def test_first_sizing_gives_a_point_on_the_grid_of_the_bounds(tmp_path, known, tables):
    variables = optimise.read_bounds(DESIGN)
    point, count = optimise.first_sizing(load(DESIGN), known, tables, variables, list(rows()))
    assert 0 < count <= optimise.EQUATION_EVALUATIONS + len(variables)
    for name, variable in variables.items():
        assert variable.low <= point[name] <= variable.high
        assert variable.snap(point[name]) == point[name]

    # the equations' figures at the point as the search builds it
    figures = optimise.predict_point(DESIGN, point, known, tables, tmp_path)
    assert set(figures) == {f"{corner}_{name}" for corner in optimise.EQUATION_CORNERS
                            for name in ("s11_max_db", "s21_db", "first_db", "second_db", "nf_db", "stack_ua")}
    assert all(math.isfinite(value) for value in figures.values())
