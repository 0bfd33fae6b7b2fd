import math
import sys
from pathlib import Path

import pytest


import openloop  # noqa: E402


def test_crossover_of_a_wide_zero_loop_is_the_textbook_one():
    # zero far below and pole far above the crossover: fc = Icp R1 Kvco / (2 pi N)
    icp, r1, kvco, n = 100e-6, 5e3, 200e6, 10
    fc, margin = openloop.crossover(icp, r1, 1e-6, 1e-15, kvco, n)
    assert fc == pytest.approx(icp * r1 * kvco / (2 * math.pi * n), rel=0.01)
    assert margin == pytest.approx(90, abs=1)


def test_phase_margin_follows_zero_and_pole():
    icp, r1, c1, c2, kvco, n = 98.6e-6, 5.5e3, 86.8e-12, 6.5e-12, 193e6, 9.37
    fc, margin = openloop.crossover(icp, r1, c1, c2, kvco, n)
    w = 2 * math.pi * fc
    expected = math.degrees(math.atan(w * r1 * c1) - math.atan(w * r1 * c1 * c2 / (c1 + c2)))
    assert margin == pytest.approx(expected, abs=0.5)
    assert 1e6 < fc < 2.5e6


def test_doubling_the_oscillator_gain_raises_the_crossover():
    base = openloop.crossover(100e-6, 5.5e3, 87e-12, 6.5e-12, 125e6, 10)[0]
    double = openloop.crossover(100e-6, 5.5e3, 87e-12, 6.5e-12, 250e6, 10)[0]
    assert 1.6 < double / base < 2.1


def test_a_missing_or_negative_parameter_fails():
    with pytest.raises(ValueError):
        openloop.crossover(100e-6, -5.5e3, 87e-12, 6.5e-12, 125e6, 10)
    with pytest.raises(SystemExit):
        openloop.main(["--icp", "1e-4"])
