import errno
import math
import os
import re
from pathlib import Path

import numpy as np
import pytest

from grelna import cli, corners, devices, ngspice
from grelna.corners import CornerError
from grelna.devices import DeviceError
from grelna.ngspice import NgspiceError

from conftest import LIMITS, SMALL

PRINTED = ["vgs_v", "id_ua_per_um", "gm_id", "gm_ms_per_um", "cgg_ff_per_um", "cgs_ff_per_um", "cgd_ff_per_um",
           "ft_ghz", "vdsat_v", "gds_us_per_um"]


@pytest.fixture(scope="module")
def nmos(tables):
    return devices.open_table(tables, "sg13_lv_nmos", "tt")


def relative(first, second):
    return abs(first / second - 1)


def test_small_tables_hold_the_grid(tables):
    for model in devices.MODELS:
        for corner in ("tt", "ss_hot"):
            table = devices.open_table(tables, model, corner)
            assert list(table.lengths) == [0.13, 0.5]
            assert list(table.vds) == [0, 0.3, 0.6]
            assert table.vgs.size == 121 and table.vgs[-1] == 1.2
            assert table.section == f"mos_{'tt' if corner == 'tt' else 'ss'}"
            assert table.temperature_c == (27 if corner == "tt" else 85)


def test_pmos_is_tabulated_as_magnitudes(tables):
    table = devices.open_table(tables, "sg13_lv_pmos", "tt")
    point = table.at_vgs(0.13, 0.6, 0.8)
    assert point["id_ua_per_um"] > 0 and point["gm_ms_per_um"] > 0 and point["gds_us_per_um"] > 0
    assert 0.2 < point["vth_v"] < 0.7 and 0 < point["vdsat_v"] < 0.6
    assert point["cgg_ff_per_um"] > 0 and point["cgs_ff_per_um"] > 0


def test_slower_corner_carries_less_current(tables):
    typical = devices.open_table(tables, "sg13_lv_nmos", "tt").at_vgs(0.13, 0.6, 0.55)
    slow = devices.open_table(tables, "sg13_lv_nmos", "ss_hot").at_vgs(0.13, 0.6, 0.55)
    assert slow["id_ua_per_um"] < typical["id_ua_per_um"]
    assert slow["vth_v"] < typical["vth_v"] + 0.1


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_lookup_agrees_with_a_single_device_op_run(tables, known, tmp_path, corner):
    table = devices.open_table(tables, "sg13_lv_nmos", corner)
    looked = table.at_vgs(0.13, 0.6, 0.55, width_um=40)
    run = devices.point("sg13_lv_nmos", known[corner], 0.13, 0.6, 0.55, tmp_path, width_um=40, fingers=20)
    for name in ("id_ua_per_um", "gm_id", "ft_ghz", "cgg_ff_per_um"):
        assert relative(looked[name], run[name]) < 0.02, name


@pytest.mark.parametrize("model", devices.MODELS)
def test_ac_and_noise_runs_match_the_table(tables, known, tmp_path, model):
    table = devices.open_table(tables, model, "tt")
    looked = table.at_vgs(0.13, 0.6, 0.6)
    run = devices.point(model, known["tt"], 0.13, 0.6, 0.6, tmp_path, frequency=2.44e9)
    assert relative(run["ac_gm_ms_per_um"], looked["gm_ms_per_um"]) < 0.02
    assert relative(run["ac_cgg_ff_per_um"], looked["cgg_ff_per_um"]) < 0.02
    assert relative(run["ac_cgd_ff_per_um"], looked["cgd_ff_per_um"]) < 0.02

    # the noise analysis adds the series resistances and the flicker tail to the channel noise
    assert 1 <= run["noise_sid_pa2_per_hz_per_um"] / looked["sid_pa2_per_hz_per_um"] < 1.05


def test_point_run_without_its_figures_fails(known, tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "run", lambda deck, folder, name, outputs=(): "point_id = 1e-4\n")
    with pytest.raises(DeviceError, match="printed no point_id, point_gm"):
        devices.point("sg13_lv_nmos", known["tt"], 0.13, 0.6, 0.6, tmp_path)


@pytest.mark.parametrize("vgs", [0.305, 0.555, 0.905])
def test_interpolation_between_grid_points_matches_ngspice(nmos, known, tmp_path, vgs):
    looked = nmos.at_vgs(0.13, 0.6, vgs)
    run = devices.point("sg13_lv_nmos", known["tt"], 0.13, 0.6, vgs, tmp_path)
    for name in ("id_ua_per_um", "gm_ms_per_um", "gds_us_per_um", "cgg_ff_per_um"):
        assert relative(looked[name], run[name]) < 1e-3, name


@pytest.mark.parametrize("width, fingers", [(4, 2), (40, 20), (80, 40)])
def test_capacitance_per_width_follows_the_width(nmos, known, tmp_path, width, fingers):
    looked = nmos.at_vgs(0.13, 0.6, 0.55, width_um=width)
    run = devices.point("sg13_lv_nmos", known["tt"], 0.13, 0.6, 0.55, tmp_path, width_um=width, fingers=fingers)
    assert relative(looked["cgg_ff_per_um"], run["cgg_ff_per_um"]) < 1e-4
    assert relative(looked["cgd_ff_per_um"], run["cgd_ff_per_um"]) < 1e-4
    assert looked["width_um"] == width


@pytest.mark.parametrize("width", [42, 41, 0, -20, math.nan])
def test_width_off_the_even_finger_counts_is_refused(nmos, width):
    with pytest.raises(DeviceError, match="not an even count of the 2 um fingers"):
        nmos.at_vgs(0.13, 0.6, 0.55, width_um=width)


def test_gm_id_and_gate_voltage_give_the_same_point(nmos):
    by_vgs = nmos.at_vgs(0.13, 0.6, 0.553)
    by_gm_id = nmos.at_gm_id(0.13, 0.6, by_vgs["gm_id"])
    by_current = nmos.at_current(0.13, 0.6, by_vgs["id_ua_per_um"])
    for name in devices.FIGURES:
        assert by_gm_id[name] == pytest.approx(by_vgs[name], rel=1e-7, abs=1e-12), name
        assert by_current[name] == pytest.approx(by_vgs[name], rel=1e-7, abs=1e-12), name


def test_gm_id_on_a_grid_point_returns_that_point(nmos):
    on_grid = nmos.at_vgs(0.13, 0.6, 0.55)
    assert nmos.at_gm_id(0.13, 0.6, on_grid["gm_id"])["vgs_v"] == pytest.approx(0.55, abs=1e-9)


def test_gate_voltage_edges(nmos):
    assert nmos.at_vgs(0.13, 0.6, 1.2)["vgs_v"] == 1.2
    assert nmos.at_vgs(0.13, 0.6, 1.2 - 1e-6)["vgs_v"] < 1.2
    assert nmos.at_vgs(0.13, 0.6, 0.0)["vgs_v"] == 0.0
    assert nmos.at_vgs(0.13, 0.6, 1e-6)["vgs_v"] > 0.0
    for vgs in (1.201, -0.001):
        with pytest.raises(DeviceError, match="outside the 0 to 1.2 V"):
            nmos.at_vgs(0.13, 0.6, vgs)


@pytest.mark.parametrize("l_um, vds, words", [
    (0.129, 0.6, "L = 0.129 um is not on the grid"),
    (0.131, 0.6, "L = 0.131 um is not on the grid"),
    (1.0, 0.6, "which holds 0.13, 0.5"),
    (0.13, 0.61, "VDS = 0.61 V is not on the grid"),
    (0.13, 0.45, "which holds 0, 0.3, 0.6"),
    (0.13, math.nan, "VDS = nan V is not on the grid"),
])
def test_length_and_drain_voltage_off_the_grid_are_refused(nmos, l_um, vds, words):
    with pytest.raises(DeviceError, match=re.escape(words)):
        nmos.at_vgs(l_um, vds, 0.5)


def test_gm_id_edges(nmos):
    ratio = nmos.columns["gm_ms_per_um"][0, 2] / nmos.columns["id_ua_per_um"][0, 2] * 1e3
    peak = ratio.max()
    least = ratio[-1]
    assert nmos.at_gm_id(0.13, 0.6, peak - 1e-6)["gm_id"] == pytest.approx(peak - 1e-6, rel=1e-9)
    assert nmos.at_gm_id(0.13, 0.6, least + 1e-6)["gm_id"] == pytest.approx(least + 1e-6, rel=1e-9)
    assert nmos.at_gm_id(0.13, 0.6, least)["vgs_v"] == 1.2
    for target in (peak + 1e-3, least - 1e-3, math.nan):
        with pytest.raises(DeviceError, match=r"outside the|not a number"):
            nmos.at_gm_id(0.13, 0.6, target)


def test_current_density_edges(nmos):
    current = nmos.columns["id_ua_per_um"][0, 2]
    top = current[-1]
    assert nmos.at_current(0.13, 0.6, top)["vgs_v"] == 1.2
    assert nmos.at_current(0.13, 0.6, top * (1 - 1e-6))["vgs_v"] < 1.2
    assert nmos.at_current(0.13, 0.6, current[0] * (1 + 1e-6))["vgs_v"] < 0.01
    for target in (top * 1.001, current[0] * 0.999, -1.0):
        with pytest.raises(DeviceError, match="outside the"):
            nmos.at_current(0.13, 0.6, target)


def test_lookup_without_drain_current_is_refused(nmos):
    with pytest.raises(DeviceError, match="drain current does not rise"):
        nmos.at_current(0.13, 0.0, 1.0)
    with pytest.raises(DeviceError, match="gm/ID and the noise are undefined"):
        nmos.at_vgs(0.13, 0.0, 0.6)


def test_noise_figures_at_saturation(nmos):
    point = nmos.at_vgs(0.13, 0.6, 0.55)
    assert 0.5 < point["gamma"] < 3
    assert 0.5 < point["alpha"] < 1.5
    assert point["sid_pa2_per_hz_per_um"] * 1e-24 == pytest.approx(
        4 * devices.BOLTZMANN * 300.15 * point["gamma"] * point["gd0_us_per_um"] * 1e-6)


def synthetic(path, current, gm, model="sg13_lv_nmos", corner="tt"):
    """Write a table of one length and the drain voltages 0 and 0.6 V over the given curves at 0.6 V."""
    vgs = np.round(np.arange(len(current)) * 0.1, 9)
    lines = ["# grelna device table, written by a test", f"# model = {model}", f"# corner = {corner}",
             "# section = mos_tt", "# temperature_c = 27", "# width_um = 20", "# fingers = 10",
             "# second_width_um = 40", "# second_fingers = 20", " ".join(devices.COLUMNS)]
    for vds, currents, gms in ((0.0, np.zeros(len(current)), np.zeros(len(current))), (0.6, current, gm)):
        for gate, drain_current, transconductance in zip(vgs, currents, gms):
            values = [0.13, vds, gate, drain_current, transconductance, 0.01, 100.0, 1.2, 0.7, 0.4, 0.6, 0.45,
                      0.1, 2.0, 0.8, 0.4, 0.4, 0.4]
            lines.append(" ".join(repr(float(value)) for value in values))
    path.write_text("\n".join(lines) + "\n")
    return devices.load_table(path)


def test_gm_id_branch_starts_at_the_peak_in_the_middle(tmp_path):
    table = synthetic(tmp_path / "middle.tsv", [1.0, 2.0, 4.0, 8.0, 10.0], [0.01, 0.06, 0.1, 0.12, 0.11])
    assert table.at_gm_id(0.13, 0.6, 30.0)["vgs_v"] == pytest.approx(0.1)
    assert table.at_gm_id(0.13, 0.6, 20.0)["gm_id"] == pytest.approx(20.0)
    for target in (31.0, 10.9):
        with pytest.raises(DeviceError, match="outside the 11 to 30 /V"):
            table.at_gm_id(0.13, 0.6, target)


def test_gm_id_branch_starts_at_the_peak_at_the_first_point(tmp_path):
    table = synthetic(tmp_path / "first.tsv", [1.0, 2.0, 4.0, 8.0, 10.0], [0.04, 0.06, 0.1, 0.12, 0.11])
    assert table.at_gm_id(0.13, 0.6, 35.0)["gm_id"] == pytest.approx(35.0)
    with pytest.raises(DeviceError, match="outside the 11 to 40 /V"):
        table.at_gm_id(0.13, 0.6, 41.0)


def test_current_branch_starts_above_the_leakage_floor(tmp_path):
    table = synthetic(tmp_path / "floor.tsv", [0.5, 0.2, 0.4, 1.0, 3.0], [0.01, 0.01, 0.02, 0.03, 0.05])
    assert table.at_current(0.13, 0.6, 0.3)["vgs_v"] == pytest.approx(0.15, abs=0.05)
    with pytest.raises(DeviceError, match="outside the 0.2 to 3 uA/um"):
        table.at_current(0.13, 0.6, 0.1)
    rising = synthetic(tmp_path / "rising.tsv", [0.2, 0.5, 0.6, 1.0, 3.0], [0.01, 0.01, 0.02, 0.03, 0.05])
    assert rising.at_current(0.13, 0.6, 0.3)["vgs_v"] < 0.1
    with pytest.raises(DeviceError, match="outside the 0.2 to 3 uA/um"):
        rising.at_current(0.13, 0.6, 0.1)


def garble(source, target, change):
    lines = source.read_text().splitlines()
    target.write_text("\n".join(change(lines)) + "\n")
    return target


def replace_value(lines, row, column, text):
    start = next(index for index, line in enumerate(lines) if not line.startswith("#")) + 1
    fields = lines[start + row].split()
    fields[column] = text
    lines[start + row] = " ".join(fields)
    return lines


GARBLES = {
    "letter": (lambda lines: replace_value(lines, 5, 4, "x.5e-3"), "is not 18 numbers"),
    "short_row": (lambda lines: replace_value(lines, 5, 4, "")[:], "is not 18 numbers"),
    "dropped_row": (lambda lines: lines[:20] + lines[21:], "not the 726 of a full grid"),
    "swapped_rows": (lambda lines: lines[:20] + [lines[21], lines[20]] + lines[22:], "is not ordered"),
    "infinite": (lambda lines: replace_value(lines, 5, 6, "inf"), "not finite on line 16"),
    "no_model": (lambda lines: [line for line in lines if not line.startswith("# model")], "has no model"),
    "columns": (lambda lines: [line.replace("cgd_ff_per_um", "cgx_ff_per_um") for line in lines], "has the columns"),
    "width": (lambda lines: [line.replace("# width_um = 20", "# width_um = wide") for line in lines],
              "width_um = 'wide', not a number"),
    "temperature": (lambda lines: [line.replace("# temperature_c = 27", "# temperature_c = 5000") for line in lines],
                    "out of reason"),
    "no_rows": (lambda lines: [line for line in lines if line.startswith("#") or line.startswith("l_um")],
                "holds no rows"),
    "header_only": (lambda lines: [line for line in lines if line.startswith("#")], "has no column line"),
    "no_zero_drain": (lambda lines: [line for line in lines if not line.startswith(("0.13 0 ", "0.5 0 "))],
                      "not at 0 V"),
}


@pytest.mark.parametrize("case", GARBLES)
def test_garbled_table_fails_naming_the_file(tables, tmp_path, case):
    change, words = GARBLES[case]
    path = garble(devices.table_path(tables, "sg13_lv_nmos", "tt"), tmp_path / f"{case}.tsv", change)
    with pytest.raises(DeviceError) as error:
        devices.load_table(path)
    assert words in str(error.value)
    assert f"{case}.tsv" in str(error.value)


def test_missing_and_binary_tables_fail(tmp_path):
    table = tmp_path / "sg13_lv_nmos.tt.tsv"
    with pytest.raises(DeviceError) as error:
        devices.open_table(tmp_path, "sg13_lv_nmos", "tt")
    assert str(error.value) == f"device table {table} does not exist; run make tables to write it"
    with pytest.raises(DeviceError) as error:
        devices.open_table(tmp_path / "none", "sg13_lv_nmos", "tt")
    assert str(error.value) == f"device tables folder {tmp_path / 'none'} does not exist; run make tables to write them"
    table.write_bytes(b"\xff\xfe\x00garbage")
    with pytest.raises(DeviceError, match="is not text"):
        devices.open_table(tmp_path, "sg13_lv_nmos", "tt")
    (tmp_path / "sg13_lv_pmos.tt.tsv").mkdir()
    with pytest.raises(DeviceError) as error:
        devices.open_table(tmp_path, "sg13_lv_pmos", "tt")
    assert str(error.value) == f"device table {tmp_path / 'sg13_lv_pmos.tt.tsv'} is a folder, not a table"


def test_table_of_another_corner_or_model_is_refused(tables, tmp_path):
    source = devices.table_path(tables, "sg13_lv_nmos", "tt")
    (tmp_path / "sg13_lv_nmos.ss_hot.tsv").write_text(source.read_text())
    with pytest.raises(DeviceError, match="holds corner tt, not ss_hot"):
        devices.open_table(tmp_path, "sg13_lv_nmos", "ss_hot")
    (tmp_path / "sg13_lv_pmos.tt.tsv").write_text(source.read_text())
    with pytest.raises(DeviceError, match="holds model sg13_lv_nmos, not sg13_lv_pmos"):
        devices.open_table(tmp_path, "sg13_lv_pmos", "tt")


def test_unknown_model_and_corner_are_refused(known, tables):
    with pytest.raises(DeviceError, match="model 'nokit_nmos' is none of sg13_lv_nmos, sg13_lv_pmos"):
        devices.open_table(tables, "nokit_nmos", "tt")
    with pytest.raises(CornerError, match="corner 'nokit' is not in .*lna.limits.toml, which holds tt, ss_hot"):
        corners.pick(known, "nokit", LIMITS)


LIMIT_CASES = {
    "missing": (None, "does not exist"),
    "garbled": ("[[corner]\nname = 'tt'\n", "is not valid TOML"),
    "no_corners": ("kind = 'analog'\n", "has no [[corner]] entries"),
    "process": ("[[corner]]\nname = 'tt'\nprocess = 'nokit'\nvdd = 1.2\ntemp = 27\n", "the process 'nokit'"),
    "spread": ("[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = 1.2\ntemp = 27\nres = 'worst'\n", "res = 'worst'"),
    "temperature": ("[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = 1.2\ntemp = 'hot'\n", "has no number temp"),
    "repeated": ("[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = 1.2\ntemp = 27\n" * 2, "repeats the name tt"),
    "supply": ("[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = 0\ntemp = 27\n", "vdd = 0.0, which is not positive"),
    "frozen": ("[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = 1.2\ntemp = -273.15\n", "below absolute zero"),
}


def test_coldest_corner_just_above_absolute_zero_loads(tmp_path):
    path = tmp_path / "cold.toml"
    path.write_text("[[corner]]\nname = 'cold'\nprocess = 'ff'\nvdd = 1.26\ntemp = -273.1\n")
    assert corners.load(path)["cold"].temp == -273.1


@pytest.mark.parametrize("case", LIMIT_CASES)
def test_bad_limits_file_fails_naming_it(tmp_path, case):
    text, words = LIMIT_CASES[case]
    path = tmp_path / f"{case}.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CornerError) as error:
        corners.load(path)
    assert words in str(error.value)
    assert f"{case}.toml" in str(error.value)


def fake_kit(root, library):
    models = root / ngspice.KIT / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    (models / "cornerMOSlv.lib").write_text(library)
    (models.parent / "osdi").symlink_to(Path(os.environ["PDK_ROOT"]) / ngspice.KIT / "libs.tech" / "ngspice" / "osdi")
    return root


def test_ngspice_error_names_the_deck_and_its_last_lines(tmp_path, known, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path / "kit", ".lib mos_tt\n.model broken nokit level=1\n")))
    with pytest.raises(NgspiceError) as error:
        devices.sweep(known["tt"], tmp_path / "tables", SMALL)
    message = str(error.value)
    assert "sweep.sp failed" in message
    assert "Its last lines:" in message and len(message.splitlines()) > 2


def test_failed_sweep_keeps_the_earlier_tables(tables, tmp_path, known, monkeypatch):
    out = tmp_path / "tables"
    out.mkdir()
    earlier = devices.table_path(tables, "sg13_lv_nmos", "tt").read_text()
    devices.table_path(out, "sg13_lv_nmos", "tt").write_text(earlier)
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path / "kit", "* no sections\n")))
    with pytest.raises(NgspiceError):
        devices.sweep(known["tt"], out, SMALL)
    assert devices.table_path(out, "sg13_lv_nmos", "tt").read_text() == earlier


def test_failed_corner_is_named_and_the_others_are_written(tmp_path, known, monkeypatch):
    broken = corners.Corner("broken", "ff", 1.2, 27, "typ", "typ")
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path / "kit", open_kit_tt())))
    with pytest.raises(DeviceError, match="corner broken: ngspice run .*sweep.sp failed"):
        devices.sweep_corners([known["tt"], broken], tmp_path / "tables", SMALL, jobs=2)
    assert devices.table_path(tmp_path / "tables", "sg13_lv_nmos", "tt").is_file()
    assert not devices.table_path(tmp_path / "tables", "sg13_lv_nmos", "broken").exists()


def open_kit_tt():
    """A library whose only section is the kit's mos_tt, so that any other section fails in ngspice."""
    models = Path(os.environ["PDK_ROOT"]) / ngspice.KIT / "libs.tech" / "ngspice" / "models"
    return f".lib mos_tt\n.lib {models}/cornerMOSlv.lib mos_tt\n.endl mos_tt\n"


def test_missing_kit_and_missing_ngspice_fail(tmp_path, known, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(NgspiceError, match="nokit.*holds no ihp-sg13g2 models"):
        devices.sweep(known["tt"], tmp_path / "tables", SMALL)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(NgspiceError, match="PDK_ROOT is not set"):
        devices.sweep(known["tt"], tmp_path / "tables", SMALL)


def test_ngspice_missing_from_path_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(NgspiceError, match="ngspice is not on PATH"):
        ngspice.run("* empty\n.end\n", tmp_path / "run")


def test_garbled_sweep_output_fails_naming_it(tmp_path):
    device = devices._Device("n1", "sg13_lv_nmos", 0.13, "20", 10, "gate", "drain")
    path = tmp_path / "n1.txt"
    path.write_text("v-sweep v(gate)\n0 0\n")
    with pytest.raises(DeviceError, match="n1.txt does not start with the columns"):
        devices._read_sweep(path, device, SMALL)
    names = ["v-sweep", "v(gate)", "v(drain)", "i(vn1)",
             *(f"@n.xn1.nsg13_lv_nmos[{name}]" for name in devices.PARAMETERS)]
    path.write_text(" ".join(names) + "\n" + " ".join(["0"] * len(names)) + "\n")
    with pytest.raises(DeviceError, match="holds 1 rows of 17 finite numbers, not 363 rows"):
        devices._read_sweep(path, device, SMALL)


@pytest.mark.parametrize("grid, words", [
    (devices.Grid(vgs_step=0.007), "gate sweep from 0 to 1.2 V does not fall on steps of 0.007 V"),
    (devices.Grid(vds_step=0.0), "drain sweep"),
    (devices.Grid(lengths_um=(0.12,)), "length 0.12 um is under the kit's 0.13 um"),
])
def test_bad_grid_is_refused(known, grid, words):
    with pytest.raises(DeviceError, match=re.escape(words)):
        devices.sweep_deck(known["tt"], grid, Path("kit"))


def command(capsys, *arguments):
    status = cli.main(["device", *map(str, arguments)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def test_device_command_prints_the_figures(tables, capsys):
    status, out, error = command(capsys, "sg13_lv_nmos", "--corner", "tt", "--l", 0.13, "--vds", 0.6, "--vgs", 0.55,
                                 "--tables", tables, "--limits", LIMITS)
    assert status == 0 and error == ""
    printed = dict(re.fullmatch(r"(\w+) = (\S+)", line).groups() for line in out.splitlines())
    assert set(PRINTED) <= set(printed)
    assert float(printed["vgs_v"]) == 0.55
    status, again, _ = command(capsys, "sg13_lv_nmos", "--corner", "tt", "--l", 0.13, "--vds", 0.6,
                               "--gm-id", printed["gm_id"], "--tables", tables, "--limits", LIMITS)
    assert status == 0
    assert float(dict(re.fullmatch(r"(\w+) = (\S+)", line).groups() for line in again.splitlines())["vgs_v"]) \
        == pytest.approx(0.55, abs=1e-5)


@pytest.mark.parametrize("arguments, words", [
    (["nokit_nmos", "--corner", "tt"], "model 'nokit_nmos' is none of"),
    (["sg13_lv_nmos", "--corner", "nokit"], "corner 'nokit' is not in"),
    (["sg13_lv_nmos", "--corner", "ff_cold"], "sg13_lv_nmos.ff_cold.tsv does not exist; run make tables to write it"),
])
def test_device_command_fails_with_a_message(tables, capsys, arguments, words):
    status, out, error = command(capsys, *arguments, "--l", 0.13, "--vds", 0.6, "--vgs", 0.5, "--tables", tables,
                                 "--limits", LIMITS)
    assert status == 1 and out == ""
    assert words in error and error.count("\n") == 1


def test_device_command_on_tables_that_are_no_folder_fails(capsys):
    status, out, error = command(capsys, "sg13_lv_nmos", "--corner", "tt", "--l", 0.13, "--vds", 0.6, "--vgs", 0.5,
                                 "--tables", "/dev/null", "--limits", LIMITS)
    assert status == 1 and out == ""
    assert error == "grelna: device tables folder /dev/null is not a folder; run make tables to write them\n"


def test_device_command_takes_one_bias(tables, capsys):
    with pytest.raises(SystemExit):
        command(capsys, "sg13_lv_nmos", "--corner", "tt", "--l", 0.13, "--vds", 0.6, "--vgs", 0.5, "--gm-id", 10,
                "--tables", tables)


@pytest.mark.parametrize("out, words", [
    ("table.tsv", "{out} is not a folder, so no table was written"),
    ("/dev/null", "/dev/null is not a folder, so no table was written"),
    ("table.tsv/tables", "the folder {file} of {out} is not a folder, so no table was written"),
])
def test_tables_into_a_file_are_refused(tmp_path, capsys, out, words):
    file = tmp_path / "table.tsv"
    file.write_text("earlier\n")
    out = out if out.startswith("/") else tmp_path / out
    assert cli.main(["tables", "--corner", "tt", "--limits", str(LIMITS), "--out", str(out)]) == 1
    assert capsys.readouterr().err == f"grelna: {words.format(out=out, file=file)}\n"
    assert list(tmp_path.iterdir()) == [file] and file.read_text() == "earlier\n"
    assert Path("/dev/null").is_char_device()


def test_table_that_is_a_folder_is_refused_before_the_sweep(tmp_path, capsys, monkeypatch):
    folder = devices.table_path(tmp_path, "sg13_lv_pmos", "tt")
    folder.mkdir()

    def sweep(*arguments):
        raise AssertionError("the sweep ran")

    monkeypatch.setattr(ngspice, "run", sweep)
    assert cli.main(["tables", "--corner", "tt", "--limits", str(LIMITS), "--out", str(tmp_path)]) == 1
    assert capsys.readouterr().err == f"grelna: corner tt: {folder} is a folder, so the table was not written\n"
    assert list(tmp_path.iterdir()) == [folder] and list(folder.iterdir()) == []


def test_failed_table_write_keeps_the_earlier_table_and_leaves_no_part(tmp_path, known, monkeypatch):
    out = tmp_path / "tables"
    out.mkdir()
    earlier = devices.table_path(out, "sg13_lv_nmos", "tt")
    earlier.write_text("earlier\n")

    def full(self, target):
        raise OSError(errno.ENOSPC, "No space left on device")

    monkeypatch.setattr(Path, "replace", full)
    with pytest.raises(DeviceError) as error:
        devices.sweep_corners([known["tt"]], out, SMALL, jobs=1)
    assert str(error.value) == f"corner tt: {earlier} could not be written (No space left on device)"
    assert sorted(path.name for path in out.iterdir()) == ["run", earlier.name] and earlier.read_text() == "earlier\n"
