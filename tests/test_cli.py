import argparse
import subprocess
import sys

import pytest

from conftest import ROOT
from grelna import cli, corners

COMMANDS = ["netlist", "twoport", "tables", "device", "input", "divider", "pi", "spiral", "coupling",
            "inductor-model", "optimise"]
CORNERS = list(corners.load(ROOT / "signoff" / "lna.limits.toml"))


def help_text(capsys, *arguments):
    with pytest.raises(SystemExit) as stopped:
        cli.main([*arguments, "--help"])
    assert stopped.value.code == 0
    return " ".join(capsys.readouterr().out.split())


def test_every_command_is_listed():
    parser_choices = subprocess.run([sys.executable, "-m", "grelna", "--help"], cwd=ROOT, capture_output=True,
                                    text=True)
    assert parser_choices.returncode == 0
    assert "{" + ",".join(COMMANDS) + "}" in parser_choices.stdout


@pytest.mark.parametrize("command", COMMANDS)
def test_help_has_a_description_and_the_defaults(capsys, monkeypatch, command):
    monkeypatch.chdir(ROOT)
    text = help_text(capsys, command)
    parser = cli.build_parser()
    chosen = parser._subparsers._group_actions[0].choices[command]
    assert chosen.description.endswith(".") and len(chosen.description.split()) > 5
    assert chosen.description in text
    for action in chosen._actions:
        if action.default not in (None, False, argparse.SUPPRESS) and action.option_strings != ["-h", "--help"]:
            shown = f"{action.default:g}" if isinstance(action.default, float) else str(action.default)
            assert f"(default: {shown})" in text, action.dest


@pytest.mark.parametrize("command", ["tables", "device", "input", "divider", "spiral"])
def test_corner_help_lists_the_corners(capsys, monkeypatch, command):
    monkeypatch.chdir(ROOT)
    assert ", ".join(CORNERS) in help_text(capsys, command)


def test_corner_help_outside_the_project_says_where_the_corners_are(capsys, monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    text = help_text(capsys, "input")
    assert "the corners of the file that --limits names, since signoff/lna.limits.toml can't be read here" in text


@pytest.mark.parametrize("command, units", [
    ("spiral", ["nH", "fF", "Hz", "um"]),
    ("twoport", ["Hz", "ohm"]),
    ("device", ["um", "V", "1/V", "uA/um"]),
    ("pi", ["Hz"]),
])
def test_numbers_carry_their_units(capsys, monkeypatch, command, units):
    monkeypatch.chdir(ROOT)
    text = help_text(capsys, command)
    for unit in units:
        assert f", {unit}" in text, unit


def test_spiral_help_gives_the_outer_width_and_frequency(capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    text = help_text(capsys, "spiral")
    assert "frequency of use, Hz (default: 2.44e+09)" in text
    assert f"greatest outer width across the flats, um (default: {cli.spiral.OUTER_MAX_UM:g})" in text
