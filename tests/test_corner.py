import os
import subprocess
import sys
from pathlib import Path

import pytest

import corner

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "corner.py"


@pytest.fixture(autouse=True)
def kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")


def includes(text):
    return [line.split("/")[-1] for line in text.splitlines() if line.startswith(".include")]


def test_crossing_takes_process_and_passives_independently():
    text = corner.crossing("ff_n40C_1v89_rc_high", "ff", 1.89, -40, "high", "high")
    names = includes(text)
    assert text.splitlines()[0] == "* ff_n40C_1v89_rc_high"
    assert names[:3] == ["parameters_fet_ff.spice", "parameters_res_high.spice",
                         "parameters_cap_high.spice"]
    assert "ff.spice" in names and "res_high__cap_high.spice" in names
    assert "/kit/sky130A/libs.tech/combined/corners/ff/specialized_cells.spice" in text
    assert text.endswith(".temp -40\n.param vdd=1.89\n")


def test_crossing_keeps_res_and_cap_apart():
    names = includes(corner.crossing("x", "ss", 1.71, 125, "low", "high"))
    assert "parameters_res_low.spice" in names and "parameters_cap_high.spice" in names
    assert "res_low__cap_high__lin.spice" in names


def test_named_corner_is_the_crossing_of_its_own_values():
    for name, (process, vdd, temp, res, cap) in corner.CORNERS.items():
        assert corner.header(name) == corner.crossing(name, process, vdd, temp, res, cap)
    assert corner.header("ss_125C_1v71", -40.0).endswith(".temp -40.0\n.param vdd=1.71\n")
    typical = corner.header("tt_27C_1v80")
    assert "parameters_res_nom.spice" in includes(typical)
    assert "res_typical__cap_typical.spice" in includes(typical)


@pytest.mark.parametrize("arguments", [("tt", "high", "typical"), ("xx", "high", "high"),
                                       ("ss", "higher", "high")])
def test_crossing_refuses_what_the_kit_lacks(arguments):
    process, res, cap = arguments
    with pytest.raises(ValueError):
        corner.crossing("x", process, 1.8, 27, res, cap)


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True,
                          text=True, env={**os.environ, "PDK_ROOT": "/kit"})


def test_command_line_writes_both_forms():
    named = run("ff_n40C_1v89")
    assert named.returncode == 0 and named.stdout == corner.header("ff_n40C_1v89")
    crossed = run("ss_n40C_1v71", "-40", "--process", "ss", "--vdd", "1.71", "--res", "high",
                  "--cap", "high")
    assert crossed.returncode == 0
    assert crossed.stdout == corner.crossing("ss_n40C_1v71", "ss", 1.71, -40.0, "high", "high")


def test_command_line_refuses_an_unnamed_corner_or_a_partial_crossing():
    assert run("ss_n40C_1v71").returncode != 0
    assert run("ss_n40C_1v71", "-40", "--process", "ss", "--vdd", "1.71").returncode != 0
    assert run("x", "--process", "ss", "--vdd", "1.71", "--res", "low", "--cap", "low").returncode != 0
