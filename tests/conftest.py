import re
from pathlib import Path

import pytest

from grelna import cli, corners, devices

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


def run_command(capsys, command, *arguments):
    """A grelna command's exit status, its printed name = value figures and its error output."""
    status = cli.main([command, *map(str, arguments)])
    captured = capsys.readouterr()
    printed = {}
    for line in captured.out.splitlines():
        found = re.fullmatch(r"(\w+) = (\S+)", line)
        assert found, line
        printed[found[1]] = float(found[2])
    return status, printed, captured.err
