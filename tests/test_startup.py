import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

from bench_cases import ROOT, build
from conftest import LIMITS
from grelna import bench, corners

FIGURES = ["idd_op_ua", "idd_pd_ua", "idd_release_ua", "release_ratio"]
LOOPS = ("ptat", "ctat")
LOOP_FIGURES = [f"{loop}_{figure}" for loop in LOOPS for figure in ("op_ua", "release_ua", "ratio")]
FAULTS = ROOT / "tests" / "faults"

# the start-up's instances that each planted patch removes
REMOVED = {"startup_removed": ("XMSP1", "XMSC1"), "ptat_startup_removed": ("XMSP1",),
           "ctat_startup_removed": ("XMSC1",)}

# The plan judges the start-up at the ten corners and at slow and cold at 1.14 V, which the limits file has only
# with slow passives, so the typical passives are added here.
SLOW_COLD = corners.Corner("ss_cold_typical", "ss", 1.14, -20, "typ", "typ")
CORNERS = {**corners.load(LIMITS), SLOW_COLD.name: SLOW_COLD}

# the stretch row ipd's limit, below which the block counts as powered down
POWER_DOWN_UA = 1.0

# a loop below half its operating point 500 ns after the release has not started
STARTED_RATIO = 0.5

# Leakage through the beta multiplier's wide devices starts it without its start-up at the fast, hot corner.
LEAKAGE_MISSES = {"ff_hot_low": "leakage starts the beta multiplier within 500 ns, 13.2 uA of supply"}


def listed(misses):
    return [pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=misses[name])) if name in misses else name
            for name in CORNERS]


def release(folder, cells, deck, workers=2):
    def one(corner):
        return corner.name, bench.run(deck, corner, cells, folder / corner.name, FIGURES + LOOP_FIGURES)
    with ThreadPoolExecutor(workers) as pool:
        return dict(pool.map(one, CORNERS.values()))


@pytest.fixture(scope="module")
def released(tmp_path_factory):
    built = build(tmp_path_factory.mktemp("built"))
    deck = (built / "benches" / "startup.sp").read_text()
    return release(tmp_path_factory.mktemp("startup"), built / "cells", deck)


def without_startup(copy, fault="startup_removed"):
    """The cells and the startup bench of a copy of the project with the planted patch of the fault applied."""
    for folder in ("grelna", "design", "benches"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(FAULTS / f"{fault}.patch")], cwd=copy, check=True)

    # the copy's own package renders the cells, since python -m puts the working folder first
    subprocess.run([sys.executable, "-m", "grelna.cli", "netlist", "--design", "design/lna.toml", "--out", "cells",
                    "--bench-out", "built"], cwd=copy, check=True, capture_output=True)
    bias = (copy / "cells" / "bias.spice").read_text()
    assert not any(f"\n{name} " in bias for name in REMOVED[fault])
    return copy / "cells", (copy / "built" / "startup.sp").read_text()


@pytest.fixture(scope="module")
def released_without_startup(tmp_path_factory):
    cells, deck = without_startup(tmp_path_factory.mktemp("fault"))
    return release(tmp_path_factory.mktemp("startup_removed"), cells, deck)


@pytest.fixture(scope="module", params=LOOPS)
def released_without_loop_startup(request, tmp_path_factory):
    fault = f"{request.param}_startup_removed"
    cells, deck = without_startup(tmp_path_factory.mktemp(fault), fault)
    return request.param, release(tmp_path_factory.mktemp(f"{fault}_run"), cells, deck)


@pytest.mark.parametrize("corner", CORNERS)
def test_supply_current_settles_after_release(released, corner):
    figures = released[corner]
    assert figures["idd_pd_ua"] < POWER_DOWN_UA
    assert abs(figures["release_ratio"] - 1) <= 0.05, (
        f"{corner}: {figures['idd_release_ua']:.1f} uA 500 ns after the release is not within 5 % of the operating "
        f"point's {figures['idd_op_ua']:.1f} uA")


@pytest.mark.parametrize("loop", LOOPS)
@pytest.mark.parametrize("corner", CORNERS)
def test_each_loop_settles_after_release(released, corner, loop):
    figures = released[corner]
    assert abs(figures[f"{loop}_ratio"] - 1) <= 0.05, (
        f"{corner}: the {loop} loop's {figures[f'{loop}_release_ua']:.3f} uA 500 ns after the release is not within "
        f"5 % of the operating point's {figures[f'{loop}_op_ua']:.3f} uA")


@pytest.mark.parametrize("corner", listed(LEAKAGE_MISSES))
def test_reference_without_startup_stays_dead_after_release(released_without_startup, corner):
    figures = released_without_startup[corner]
    assert figures["idd_release_ua"] < POWER_DOWN_UA


@pytest.mark.parametrize("corner", CORNERS)
def test_loop_without_its_startup_stays_dead_while_the_other_runs(released_without_loop_startup, corner, request):
    loop, runs = released_without_loop_startup
    if loop == "ptat" and corner in LEAKAGE_MISSES:
        request.applymarker(pytest.mark.xfail(strict=True, reason=LEAKAGE_MISSES[corner]))
    other, = set(LOOPS) - {loop}
    figures = runs[corner]
    assert figures[f"{loop}_ratio"] < STARTED_RATIO
    assert abs(figures[f"{other}_ratio"] - 1) <= 0.05
