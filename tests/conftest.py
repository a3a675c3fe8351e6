from pathlib import Path

import pytest

from grelna import corners, devices

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lna.limits.toml"
SMALL = devices.Grid(lengths_um=(0.13, 0.5), vgs_step=0.01, vgs_max=1.2, vds_step=0.3, vds_max=0.6)


@pytest.fixture(scope="session")
def known():
    return corners.load(LIMITS)


@pytest.fixture(scope="session")
def tables(tmp_path_factory, known):
    out = tmp_path_factory.mktemp("tables")
    devices.sweep_corners([known["tt"], known["ss_hot"]], out, SMALL, jobs=2)
    return out
