import errno
import shutil
from pathlib import Path

import pytest

from conftest import LIMITS, run_command
from grelna.design import DesignError, load, replace_text

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "design"


def test_design_file_loads():
    design = load(ROOT / "design" / "lna.toml")
    assert design.m1.model == "sg13_lv_nmos"
    assert design.m1.finger_w_um * design.m1.fingers == pytest.approx(design.m1.w_um)
    assert design.m2.l_um >= 0.13


def test_limits_just_met():
    design = load(CASES / "limits_met.toml")
    assert design.m1.finger_w_um == 0.15
    assert design.m1.l_um == 0.13


@pytest.mark.parametrize("case, words", [
    ("finger_sum.toml", "are not w_um"),
    ("off_grid.toml", "off the 10 nm grid"),
    ("narrow_finger.toml", "under 0.15 um"),
    ("short_length.toml", "under the kit's 0.13 um"),
    ("unknown_model.toml", "nokit_nmos"),
    ("missing_m2.toml", "[m2] is missing"),
    ("garbled.toml", "is not valid TOML"),
    ("text_width.toml", "must be a number"),
    ("zero_current.toml", "must be positive"),
    ("odd_fingers.toml", "[m1] has 21 fingers; the input pair is drawn with sources at both ends, so it needs an even "
                         "count"),
    ("block_m2_odd.toml", "[m2] has 21 fingers; the input pair is drawn with sources at both ends"),
    ("block_m1_unknown_key.toml", "[m1] holds m, which is none of model, w_um, finger_w_um, fingers, l_um, rfmode"),
    ("block_supply_unknown_key.toml", "[supply] holds vdd_io, which is none of vdd"),
    ("block_spiral_unknown_key.toml", "[spirals].ld2 holds q, which is none of w_um, s_um, d_um, nr_r"),
])
def test_bad_design_fails_naming_the_file(case, words):
    with pytest.raises(DesignError) as error:
        load(CASES / case)
    assert words in str(error.value)
    assert case in str(error.value)


def test_missing_design_file():
    with pytest.raises(DesignError, match="nothing.toml does not exist"):
        load(CASES / "nothing.toml")


def test_spiral_just_within_the_filler_exclusion_rule_loads():
    assert load(CASES / "spirals_nofill_met.toml").spirals["lg"].d_um == 234.88


def test_spirals_load_on_the_pcell_grid():
    design = load(CASES / "input_full.toml")
    assert list(design.spirals) == ["lg", "ls", "ld1", "ld2"]
    assert design.spirals["lg"].d_um == 203.53 and design.spirals["lg"].nr_r == 6


@pytest.mark.parametrize("case, words", [
    ("spirals_off_grid.toml", "lg.d_um = 273.215 is off the PCell's grid of 0.01 um"),
    ("spirals_outside_pcell.toml", "lg: inductor2 w = 31 um is outside 2 to 30 um"),
    ("spirals_unknown.toml", "[spirals] holds lx, which is none of lg, ls, ld1, ld2"),
    ("spirals_text_turns.toml", "lg.nr_r must be an integer, not '5'"),
    ("spirals_no_ld1.toml", "[spirals] has no ld1"),
    ("input_old_q.toml", "[input] holds lg_q, which is none of"),
    ("spirals_nofill_past.toml", "lg is 339.99 um wide, past the 339.98 um"),
])
def test_bad_spirals_fail_naming_the_file(case, words):
    with pytest.raises(DesignError) as error:
        load(CASES / case)
    assert words in str(error.value)
    assert case in str(error.value)


@pytest.mark.parametrize("target, words", [
    ("design.toml", "{path} is a folder, so the design file was not written"),
    ("none/design.toml", "the folder {folder} of {path} does not exist, so the design file was not written"),
    ("file/design.toml", "the folder {folder} of {path} is not a folder, so the design file was not written"),
])
def test_design_write_into_a_bad_place_is_refused(tmp_path, target, words):
    (tmp_path / "design.toml").mkdir()
    (tmp_path / "file").write_text("earlier\n")
    before = sorted(tmp_path.iterdir())
    path = tmp_path / target
    with pytest.raises(DesignError) as error:
        replace_text(path, "[supply]\nvdd = 1.2\n")
    assert str(error.value) == words.format(path=path, folder=path.parent)
    assert sorted(tmp_path.iterdir()) == before and list((tmp_path / "design.toml").iterdir()) == []
    assert (tmp_path / "file").read_text() == "earlier\n"


def test_failed_design_write_keeps_the_earlier_file_and_leaves_no_part(tables, tmp_path, capsys, monkeypatch):
    path = tmp_path / "design.toml"
    shutil.copy(CASES / "input_full.toml", path)
    before = path.read_text()

    def full(self, target):
        raise OSError(errno.ENOSPC, "No space left on device")

    monkeypatch.setattr(Path, "replace", full)
    status, printed, error = run_command(capsys, "input", "--design", path, "--corner", "tt", "--tables", tables,
                                         "--limits", LIMITS, "--write")
    assert status == 1
    assert error == f"grelna: {path} could not be written (No space left on device)\n"
    assert list(tmp_path.iterdir()) == [path] and path.read_text() == before
