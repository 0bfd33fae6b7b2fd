import math

import numpy as np
import pytest

import pump_pattern
from pump_pattern import PatternError

NS = 1e-9
FC = 1e-15


# FB CLOCK

def pwl_points(text):
    numbers = [float(word) for line in text.splitlines() for word in line.split()[1:]]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_clock_points_rise():
    rises = [5 * NS, 15.2 * NS, 24.9 * NS]
    text = pump_pattern.pwl_clock(rises, 1.8)
    times, values = pwl_points(text)
    assert all(line.startswith("+ ") for line in text.splitlines())
    assert times.size == 1 + 4 * len(rises)
    assert np.all(np.diff(times) > 0)
    assert times[1::4] == pytest.approx(rises, abs=1e-18)
    assert times[2::4] - times[1::4] == pytest.approx([pump_pattern.EDGE] * 3, rel=1e-6)
    assert list(values[1:5]) == [0, 1.8, 1.8, 0]


@pytest.mark.parametrize("rises", [[], [5 * NS, 10 * NS], [5 * NS, 15 * NS, 12 * NS]])
def test_overlapping_or_missing_edges_fail(rises):
    with pytest.raises(PatternError):
        pump_pattern.pwl_clock(rises, 1.8)


# CHARGE PER CYCLE

def test_cycle_charge_of_a_ramp_with_steps():
    # 2 uA throughout, and a step of (k + 1) fC 2 ns after the k-th REF edge
    refs = 20 * NS + np.arange(4) * 10 * NS
    time_axis = np.arange(0, 70 * NS, 10e-12)
    charge = 2e-6 * time_axis
    for index, ref in enumerate(refs):
        charge += (index + 1) * FC * np.clip((time_axis - ref - 2 * NS) / 10e-12, 0, 1)
    charges = pump_pattern.cycle_charges(time_axis, charge, refs)
    expected = 2e-6 * 10 * NS + np.arange(1, 5) * FC
    assert charges == pytest.approx(expected, rel=1e-6)


def test_record_short_of_a_window_fails():
    time_axis = np.arange(0, 50 * NS, 10e-12)
    charge = 1e-6 * time_axis
    for refs in ([2 * NS, 20 * NS], [20 * NS, 45 * NS], []):
        with pytest.raises(PatternError):
            pump_pattern.cycle_charges(time_axis, charge, refs)


# EDGE PAIRS

def test_errors_late_and_early():
    refs = np.arange(5) * 10 * NS
    fb = np.array([0.5, 9.7, 26.0, 30.1, 41.2]) * NS
    errors, kept = pump_pattern.paired_errors(refs, fb)
    # the FB edge 6 ns after the third REF edge is more than half a period away
    assert list(kept) == [0, 1, 3, 4]
    assert errors == pytest.approx(np.array([0.5, -0.3, 0.1, 1.2]) * NS, abs=1e-15)


@pytest.mark.parametrize("refs, fb", [([], [1 * NS]), ([0.0], []), ([], [])])
def test_no_edges_fail(refs, fb):
    with pytest.raises(PatternError):
        pump_pattern.paired_errors(refs, fb)


# LINEARITY

def test_straight_line():
    errors = np.array([-1.0, 2.0, 0.5, -0.25]) * NS
    fit = pump_pattern.linearity(errors, 120e-6 * errors + 3 * FC)
    assert fit["slope"] == pytest.approx(120e-6, rel=1e-9)
    assert fit["offset"] == pytest.approx(3 * FC, rel=1e-6)
    assert fit["nonlinearity"] == pytest.approx(0, abs=1e-9)


def test_kinked_line():
    # Slope 100 uA below zero error and 200 uA above. The fit is 150 uA with offset 60 fC,
    # and the largest residual is 60 fC at the kink, a tenth of 150 uA over 4 ns.
    errors = np.array([-2.0, -1.0, 0.0, 1.0, 2.0]) * NS
    charges = np.where(errors < 0, 100e-6, 200e-6) * errors
    fit = pump_pattern.linearity(errors, charges)
    assert fit["slope"] == pytest.approx(150e-6, rel=1e-9)
    assert fit["offset"] == pytest.approx(60 * FC, rel=1e-9)
    assert fit["residual"][2] == pytest.approx(-60 * FC, rel=1e-9)
    assert fit["nonlinearity"] == pytest.approx(0.1, rel=1e-9)


@pytest.mark.parametrize("errors, charges", [
    ([-1 * NS, 0.0, 1 * NS], [1 * FC, 0.0, -1 * FC]),
    ([-1 * NS, 1 * NS], [-1 * FC, 1 * FC]),
    ([-1 * NS, 0.0, 1 * NS], [-1 * FC, 0.0]),
    ([1 * NS, 1 * NS, 1 * NS], [1 * FC, 2 * FC, 3 * FC]),
])
def test_falling_short_or_garbled_fit_fails(errors, charges):
    with pytest.raises(PatternError):
        pump_pattern.linearity(errors, charges)


# IN-BAND RESIDUAL

def tone(amplitude, frequency, count=4096):
    return amplitude * np.sin(2 * np.pi * frequency * np.arange(count) * pump_pattern.REF_PERIOD + 0.4)


def test_tone_in_band_gives_its_rms():
    values = tone(3e-15, 200e3) + tone(5e-15, 20e6)
    assert pump_pattern.band_rms(values) == pytest.approx(3e-15 / math.sqrt(2), rel=0.03)


def test_tone_out_of_band_gives_nothing():
    assert pump_pattern.band_rms(tone(3e-15, 20e6)) < 0.01 * 3e-15


def test_short_sequence_fails():
    with pytest.raises(PatternError):
        pump_pattern.band_rms(tone(1.0, 200e3, count=15))


# CHARGE CURVE

def test_curve_bins_of_equal_count():
    errors = np.random.default_rng(7).permutation(64) * 0.1 * NS
    errors_binned, charges_binned = pump_pattern.charge_curve(errors, -2 * FC + 100e-6 * errors,
                                                              bins=16)
    expected = (4 * np.arange(16) + 1.5) * 0.1 * NS
    assert errors_binned == pytest.approx(expected, rel=1e-9)
    assert charges_binned == pytest.approx(-2 * FC + 100e-6 * expected, rel=1e-9)
    assert np.all(np.diff(errors_binned) > 0)


def test_too_few_cycles_fail():
    errors = np.arange(31) * 0.1 * NS
    with pytest.raises(PatternError):
        pump_pattern.charge_curve(errors, errors, bins=16)
    with pytest.raises(PatternError):
        pump_pattern.charge_curve(np.zeros(64), np.zeros(64), bins=16)
