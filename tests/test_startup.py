import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

from bench_cases import ROOT, build
from conftest import LIMITS
from grelna import bench, corners

FIGURES = ["idd_op_ua", "idd_pd_ua", "idd_release_ua", "release_ratio"]
FAULT = ROOT / "tests" / "faults" / "startup_removed.patch"

# The plan judges the start-up at the ten corners and at slow and cold at 1.14 V, which the limits file has only
# with slow passives, so the typical passives are added here.
SLOW_COLD = corners.Corner("ss_cold_typical", "ss", 1.14, -20, "typ", "typ")
CORNERS = {**corners.load(LIMITS), SLOW_COLD.name: SLOW_COLD}

# the stretch row ipd's limit, below which the block counts as powered down
POWER_DOWN_UA = 1.0


def release(folder, cells, deck, workers=2):
    def one(corner):
        return corner.name, bench.run(deck, corner, cells, folder / corner.name, FIGURES)
    with ThreadPoolExecutor(workers) as pool:
        return dict(pool.map(one, CORNERS.values()))


@pytest.fixture(scope="module")
def released(tmp_path_factory):
    built = build(tmp_path_factory.mktemp("built"))
    deck = (built / "benches" / "startup.sp").read_text()
    return release(tmp_path_factory.mktemp("startup"), built / "cells", deck)


def without_startup(copy):
    """The cells and the startup bench of a copy of the project with the fault startup_removed applied."""
    for folder in ("grelna", "design", "benches"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(FAULT)], cwd=copy, check=True)

    # the copy's own package renders the cells, since python -m puts the working folder first
    subprocess.run([sys.executable, "-m", "grelna.cli", "netlist", "--design", "design/lna.toml", "--out", "cells",
                    "--bench-out", "built"], cwd=copy, check=True, capture_output=True)
    assert "MS1" not in (copy / "cells" / "bias.spice").read_text()
    return copy / "cells", (copy / "built" / "startup.sp").read_text()


@pytest.fixture(scope="module")
def released_without_startup(tmp_path_factory):
    cells, deck = without_startup(tmp_path_factory.mktemp("fault"))
    return release(tmp_path_factory.mktemp("startup_removed"), cells, deck)


@pytest.mark.parametrize("corner", CORNERS)
def test_supply_current_settles_after_release(released, corner):
    figures = released[corner]
    assert figures["idd_pd_ua"] < POWER_DOWN_UA
    assert abs(figures["release_ratio"] - 1) <= 0.05, (
        f"{corner}: {figures['idd_release_ua']:.1f} uA 500 ns after the release is not within 5 % of the operating "
        f"point's {figures['idd_op_ua']:.1f} uA")


@pytest.mark.parametrize("corner", CORNERS)
def test_reference_without_startup_stays_dead_after_release(released_without_startup, corner):
    figures = released_without_startup[corner]
    assert figures["idd_release_ua"] < POWER_DOWN_UA
