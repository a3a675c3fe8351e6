import math
import re

import pytest

from bench_cases import DESIGN, ROOT, build
from conftest import LIMITS
from grelna import bench, corners, devices, netlist, optimise, reference
from grelna.design import load

FIGURES = ["idd_ua", "stack_ua", "replica_ua", "reference_ua", "startup_ua", "x_v", "gate_v", "m1_vgs_v", "m1_vds_v",
           "replica_vds_v", "m1_margin_mv", "m2_margin_mv", "m3_margin_mv", "ipd_ua"]
CONSTANT_GM = ["gm_rs", "replica_gm_id", "replica_slope"]

# The mirrors' devices whose drains are free, judged at 50 mV. The diodes MPP2, MPC2, MNP1 and MB1 are printed too,
# but their drain is their gate, and MNP1 runs below 4 UT in weak inversion at the fast, hot corners.
JUDGED = ["mpp1", "mnp2", "mpc1", "mnc1", "mnc2", "mop", "moc", "mb2"]
DIODES = ["mpp2", "mpc2", "mnp1", "mb1"]
FLAT = ["ptat_ua", "ctat_ua", "rptat_ohm", "ptat_slope", "ctat_vgs_v", "rctat_ohm",
        *(f"{device}_margin_mv" for device in JUDGED + DIODES)]
CORNERS = list(corners.load(LIMITS))
BUDGET = optimise.read_budget(DESIGN)

# M2 keeps too little above saturation where node x falls at 1.14 V, and the optimiser sizes the stack there
MARGIN_MISSES = {"ss_hot": "M2 is 20 mV into triode", "ss_cold": "M2 is 27 mV into triode",
                 "ss_hot_rlow": "M2 is 43 mV into triode"}

# M1's drain follows M2 into triode, away from the replica's
REPLICA_MISSES = {"ss_cold": "16 mV above M1's drain, where M2 is in triode",
                  "ss_hot_rlow": "16 mV above M1's drain, where M2 is in triode"}

# The output mirror sits under the replica's cascode node, which climbs toward the supply at 1.14 V and at the slow
# corners, and the replica's cascode MB2 keeps Rshift's drop less its gate-source voltage, which falls when hot.
MIRROR_MARGIN_MISSES = {"ss_hot_rlow": "MOP and MOC keep 43 mV", "ff_hot_low": "MB2 is 9 mV into triode",
                        "sf_hot": "MB2 keeps 41 mV", "sf_hot_rlow": "MB2 keeps 38 mV"}

# the constant-gm reference, kept buildable for the comparison, at the corner where its mirror MP1 leaves saturation
CONSTANT_GM_MISSES = {"ss_hot_rlow": "MP1 is 25 mV into triode, and the replica gets 7.5 % less than each side"}


def listed(misses):
    """The corners, with those of the misses kept in as strict expected failures."""
    return [pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=misses[name])) if name in misses else name
            for name in CORNERS]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return build(tmp_path_factory.mktemp("built"))


@pytest.fixture(scope="module")
def points(built, known, tmp_path_factory):
    deck = (built / "benches" / "dc.sp").read_text()
    folder = tmp_path_factory.mktemp("dc")
    return {name: bench.run(deck, known[name], built / "cells", folder / name, FIGURES + FLAT) for name in CORNERS}


@pytest.fixture(scope="module")
def constant_gm(known, tmp_path_factory):
    """The dc bench at every corner on the design with the constant-gm reference in place of its own."""
    folder = tmp_path_factory.mktemp("constant_gm")
    text, count = re.subn(r'(?m)^reference = "\w+"$', 'reference = "constant_gm"', DESIGN.read_text())
    assert count == 1
    (folder / "lna.toml").write_text(text)
    design = load(folder / "lna.toml")
    netlist.write_all(design, folder / "cells", folder / "benches", ROOT / "benches")
    deck = (folder / "benches" / "dc.sp").read_text()
    return {name: bench.run(deck, known[name], folder / "cells", folder / name, FIGURES + CONSTANT_GM)
            for name in CORNERS}, design


def opened(deck):
    """The dc bench with both ports replaced by 1 Tohm, since a node held only by capacitors leaves op singular."""
    deck, count = re.subn(r"^vport(\d) (\w+) 0 .*$", r"ropen\1 \2 0 1e12", deck, flags=re.MULTILINE)
    assert count == 2
    return deck


def test_ports_leave_the_supply_and_the_input_gate_as_they_are_open(built, known, points, tmp_path):
    deck = opened((built / "benches" / "dc.sp").read_text())
    open_ = bench.run(deck, known["tt"], built / "cells", tmp_path, FIGURES)
    attached = points["tt"]
    assert open_["idd_ua"] == pytest.approx(attached["idd_ua"], rel=0.01)
    assert open_["gate_v"] == pytest.approx(attached["gate_v"], rel=0.01)
    assert attached["gate_v"] > 0.4


def test_port_at_the_gate_without_cin_pulls_it_down(built, known, tmp_path):
    cells = built / "cells"
    shorted = tmp_path / "cells"
    shorted.mkdir()
    for path in cells.glob("*.spice"):
        text = path.read_text()
        if path.name == "rf_pad.spice":
            text, count = re.subn(r"^XCIN rfin core .*$", "rcin rfin core 1", text, flags=re.MULTILINE)
            assert count == 1
        (shorted / path.name).write_text(text)
    deck = (built / "benches" / "dc.sp").read_text()
    assert bench.run(deck, known["tt"], shorted, tmp_path / "run", FIGURES)["gate_v"] < 0.05


@pytest.mark.parametrize("corner", CORNERS)
def test_supply_current_is_the_sum_of_the_branches(points, corner):
    point = points[corner]
    branches = point["stack_ua"] + point["replica_ua"] + point["reference_ua"] + point["startup_ua"]
    assert point["idd_ua"] == pytest.approx(branches, rel=1e-3)


@pytest.mark.parametrize("corner", CORNERS)
def test_output_mirror_feeds_the_replica_the_sum_of_its_shares(points, corner):
    flat = load(DESIGN).bias.flat
    shares = [flat.devices[f"{loop}_out"].fingers / flat.devices[f"{loop}_mirror"].fingers for loop in ("ptat", "ctat")]
    point = points[corner]
    assert point["replica_ua"] == pytest.approx(shares[0] * point["ptat_ua"] + shares[1] * point["ctat_ua"], rel=0.05)


@pytest.mark.parametrize("corner", listed(MIRROR_MARGIN_MISSES))
def test_mirrors_keep_50_mv_above_saturation(points, corner):
    margins = {device: points[corner][f"{device}_margin_mv"] for device in JUDGED}
    assert min(margins.values()) >= BUDGET["saturation_mv"], margins


def test_beta_multiplier_at_tt_follows_its_closed_form(points, known):
    # n UT ln K over Rptat, with n of MNP1; moderate inversion and the two devices' unequal drain voltages put the
    # loop 26 % above it at tt
    point = points["tt"]
    closed = point["ptat_slope"] * reference.thermal_voltage(known["tt"].temp) * math.log(load(DESIGN).bias.flat.k)
    assert point["ptat_ua"] == pytest.approx(closed / point["rptat_ohm"] * 1e6, rel=0.35)


def test_ctat_loop_at_tt_carries_the_gate_source_voltage_over_its_resistor(points):
    point = points["tt"]
    assert point["ctat_ua"] == pytest.approx(point["ctat_vgs_v"] / point["rctat_ohm"] * 1e6, rel=0.01)


@pytest.mark.parametrize("corner", listed(CONSTANT_GM_MISSES))
def test_constant_gm_mirror_feeds_the_replica_as_each_side_of_the_beta_multiplier(constant_gm, corner):
    point = constant_gm[0][corner]
    assert point["replica_ua"] == pytest.approx(point["reference_ua"] / 2, rel=0.05)


@pytest.mark.parametrize("corner", CORNERS)
def test_reference_and_replica_keep_the_budget(points, corner):
    point = points[corner]
    assert point["idd_ua"] - point["stack_ua"] <= point["stack_ua"] / 6
    assert point["idd_ua"] <= BUDGET["supply_ua"]
    assert point["startup_ua"] < 1


@pytest.mark.parametrize("corner", listed(REPLICA_MISSES))
def test_replica_sits_at_the_drain_voltage_of_m1(points, corner):
    assert points[corner]["replica_vds_v"] == pytest.approx(points[corner]["m1_vds_v"], abs=0.015)


def table_current_ua(table, vgs, vds, width_um):
    """The table's drain current at the device's gate voltage, linear in VDS through the two grid points above 0 V
    nearest to it. The device sits above saturation, where the current is nearly linear in VDS, while the table's
    point at 0 V is not."""
    points = sorted(table.vds[table.vds > 0], key=lambda point: abs(point - vds))[:2]
    low, high = sorted(points)
    current = [table.at_vgs(0.13, point, vgs, width_um)["id_ua_per_um"] for point in (low, high)]
    return (current[0] + (current[1] - current[0]) * (vds - low) / (high - low)) * width_um


def test_stack_current_agrees_with_the_device_table(points, tables):
    point = points["tt"]
    table = devices.load_table(devices.table_path(tables, "sg13_lv_nmos", "tt"))
    m1 = load(DESIGN).m1
    expected = table_current_ua(table, point["m1_vgs_v"], point["m1_vds_v"], m1.w_um)
    assert point["stack_ua"] == pytest.approx(expected, rel=0.02)


def test_supply_current_at_tt_keeps_the_budget(points):
    assert points["tt"]["idd_ua"] <= 295


@pytest.mark.parametrize("corner", listed(MARGIN_MISSES))
def test_stack_devices_keep_50_mv_above_saturation(points, corner):
    margins = [points[corner][f"m{index}_margin_mv"] for index in (1, 2, 3)]
    assert min(margins) >= BUDGET["saturation_mv"]


@pytest.mark.parametrize("corner", CORNERS)
def test_gm_of_the_replica_times_rs_follows_the_closed_form(constant_gm, known, corner):
    points, design = constant_gm
    point = points[corner]
    coefficient = reference.inversion_coefficient(point["replica_gm_id"], point["replica_slope"], known[corner].temp)
    _, expected = reference.closed_form(design.bias.k, point["replica_slope"], coefficient)
    assert point["gm_rs"] == pytest.approx(expected, rel=0.10)
