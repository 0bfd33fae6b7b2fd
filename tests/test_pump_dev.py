import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "dev"))

import pump_currents  # noqa: E402
import pump_start  # noqa: E402


def test_results_parsed_and_missing_or_garbled_fail():
    text = "RESULT up_0_0 6.0e-05\nnoise\nRESULT dn_0_0 -5.9e-05\n"
    assert pump_currents.parse_results(text, ["up_0_0", "dn_0_0"]) == {"up_0_0": 6e-5, "dn_0_0": -5.9e-5}
    with pytest.raises(pump_currents.PumpError):
        pump_currents.parse_results(text, ["up_0_1"])
    with pytest.raises(pump_currents.PumpError):
        pump_currents.parse_results("RESULT up_0_0 six\n", ["up_0_0"])
    with pytest.raises(pump_currents.PumpError):
        pump_currents.parse_results("RESULT up_0_0 nan\n", ["up_0_0"])


def test_held_currents_signs():
    values = {"up_0_0": 60e-6, "dn_0_0": -59e-6}
    assert pump_currents.held_currents(values, codes=(0,), count=1) == {(0, 0): (60e-6, 59e-6)}
    with pytest.raises(pump_currents.PumpError):
        pump_currents.held_currents({"up_0_0": -60e-6, "dn_0_0": -59e-6}, codes=(0,), count=1)
    with pytest.raises(pump_currents.PumpError):
        pump_currents.held_currents({"up_0_0": 60e-6, "dn_0_0": 59e-6}, codes=(0,), count=1)


def test_mismatch_known_and_both_orders():
    assert pump_currents.mismatch(101e-6, 99e-6) == pytest.approx(0.02)
    assert pump_currents.mismatch(99e-6, 101e-6) == pytest.approx(-0.02)


def test_worst_keeps_sign_in_both_orders():
    assert pump_currents.worst([1e-12, -4e-11, 3e-11]) == -4e-11
    assert pump_currents.worst([3e-11, -4e-11, 1e-12]) == -4e-11


def test_filter_resistance_from_admittance():
    r1, c1, c2 = 5.5e3, 87e-12, 6.5e-12
    s = 2j * math.pi * pump_currents.FILTER_FREQUENCY
    admittance = s * c2 + s * c1 / (1 + s * r1 * c1)
    got = pump_currents.filter_resistance(admittance.real, admittance.imag)
    assert got == pytest.approx(r1, rel=1e-4)
    with pytest.raises(pump_currents.PumpError):
        pump_currents.filter_resistance(-admittance.real, admittance.imag)


def test_code_ratio():
    currents = {(0, index): (60e-6, 60e-6) for index in range(3)}
    currents.update({(3, index): (90e-6, 90e-6) for index in range(3)})
    assert pump_currents.code_ratio(currents) == pytest.approx((1.5, 1.5))


def test_start_judge():
    time_axis = np.linspace(0, 12e-6, 1201)
    current = np.where(time_axis < 3e-6, 0.0, 10e-6)
    kick = np.where(time_axis < 3e-6, 1.8, 0.01)
    settled, error, highest = pump_start.judge(time_axis, current, kick, 10e-6)
    assert settled == pytest.approx(10e-6) and abs(error) < 1e-9 and highest == pytest.approx(0.01)
    settled, error, _ = pump_start.judge(time_axis, current, kick, 5e-6)
    assert error == pytest.approx(1.0)
    with pytest.raises(pump_start.StartError):
        pump_start.judge(time_axis[:800], current[:800], kick[:800], 10e-6)
    with pytest.raises(pump_start.StartError):
        pump_start.judge(time_axis, current, kick, float("nan"))
