import math
import sys

import numpy as np
import pytest

import channels
import mash
from channels import ChannelError, ChargeCurve
from conftest import ROOT

sys.path.insert(0, str(ROOT / "tb"))
from synthetic_blocks import blocks as synthetic_blocks  # noqa: E402

PERIOD = 10e-9
COUNT = 1 << 15


def sine(amplitude, frequency, count=COUNT, phase=0.3):
    return amplitude * np.sin(2 * np.pi * frequency * np.arange(count) * PERIOD + phase)


# CHANNELS

def test_grid_holds_its_ends_and_the_neighbours():
    grid = channels.channel_grid()
    for n0 in (9.2, 10.4, 10.001, 9.999, 9.25, 9.37, 9.375, 9.3755, 10.3125, 10.1245):
        assert n0 in grid
    assert 9.38 in grid and 9.3765 not in grid
    assert min(grid) == 9.2 and max(grid) == 10.4
    assert grid == sorted(set(grid))


@pytest.mark.parametrize("low, high", [(10.4, 9.2), (10.0, 10.0)])
def test_empty_range_fails(low, high):
    with pytest.raises(ChannelError):
        channels.channel_grid(low, high)


def test_ratios_are_the_modulators():
    picked = [9.2, 9.37, 10.0, 10.001, 10.3333, 12.999]
    ratios, exact = channels.mash_ratios(picked, 500)
    for row, n0 in zip(ratios, picked):
        assert list(row) == mash.settled(n0, 500)
    assert exact[1] == pytest.approx(9.37, abs=1 / mash.MODULUS)
    assert exact[2] == 10.0


# PUMP CURVE

def test_curve_interpolates_and_extends_with_its_end_slopes():
    curve = ChargeCurve([-1e-9, 0.0, 2e-9], [-50e-15, 10e-15, 410e-15])
    assert curve(-0.5e-9) == pytest.approx(-20e-15)
    assert curve(1e-9) == pytest.approx(210e-15)
    assert curve(-2e-9) == pytest.approx(-110e-15)
    assert curve(3e-9) == pytest.approx(610e-15)
    line = ChargeCurve.line(100e-6, offset=5e-15)
    assert line(8e-9) == pytest.approx(805e-15)


@pytest.mark.parametrize("errors, charges", [([1e-9, 0.0], [0.0, 1e-15]),
                                             ([0.0, 0.0], [0.0, 1e-15]),
                                             ([0.0], [0.0]),
                                             ([0.0, 1e-9], [0.0])])
def test_bad_curve_fails(errors, charges):
    with pytest.raises(ChannelError):
        ChargeCurve(errors, charges)


# JITTER AND LINES

def test_integrated_sine_in_band():
    assert channels.integrated(sine(2e-12, 1e6), PERIOD) == pytest.approx(2e-12 / math.sqrt(2), rel=0.02)


def test_tone_below_the_band_is_left_out():
    record = sine(2e-12, 1e6) + sine(20e-12, 4e3)
    assert channels.integrated(record, PERIOD) == pytest.approx(2e-12 / math.sqrt(2), rel=0.02)
    assert channels.integrated(sine(2e-12, 4e3), PERIOD) < 0.05 * 2e-12


def test_record_shorter_than_the_band_fails():
    with pytest.raises(ChannelError):
        channels.integrated(sine(2e-12, 1e6, count=1000), PERIOD)


def test_line_at_three_megahertz():
    # between two bins, where only the flat-top window keeps its height
    frequency = 3e6 + 0.5 / (COUNT * PERIOD)
    dbc, offset = channels.largest_line(sine(1e-12, frequency), PERIOD, 1e9)
    assert dbc == pytest.approx(20 * math.log10(math.pi * 1e-3), abs=0.2)
    assert offset == pytest.approx(frequency, abs=1 / (COUNT * PERIOD))


@pytest.mark.parametrize("large, small", [(1e6, 3e6), (3e6, 1e6)])
def test_larger_of_two_lines_is_picked(large, small):
    record = sine(2e-12, large) + sine(1e-12, small)
    dbc, offset = channels.largest_line(record, PERIOD, 1e9)
    assert offset == pytest.approx(large, abs=1 / (COUNT * PERIOD))
    assert dbc == pytest.approx(20 * math.log10(2 * math.pi * 1e-3), abs=0.2)


def test_sideband_of_twice_the_amplitude():
    assert channels.sideband_dbc(1e-12, 1e9) == pytest.approx(20 * math.log10(math.pi * 1e-3))
    assert channels.sideband_dbc(2e-12, 1e9) - channels.sideband_dbc(1e-12, 1e9) \
        == pytest.approx(6.02, abs=0.01)
    assert channels.sideband_dbc(0.0, 1e9) == -math.inf


# LOOP

def test_integer_channel_has_no_time_error():
    result = channels.run(synthetic_blocks(), [10.0, 10.001], ChargeCurve.line(100e-6),
                          cycles=3000, settle=1000)
    integer, fractional = result["time_error"]
    assert result["time_error"].shape == (2, 2000)
    assert np.all(integer == 0)
    assert np.std(fractional) > 1e-12
    assert result["carrier"] == pytest.approx([1e9, 1.0001e9], rel=1e-8)


def test_curve_of_twice_the_slope_holds_and_a_falling_one_slips():
    blocks = synthetic_blocks()
    result = channels.run(blocks, [10.001], ChargeCurve.line(200e-6), cycles=3000, settle=1000)
    assert np.all(np.abs(result["errors"]) < PERIOD / 2)
    with pytest.raises(ChannelError, match="slips"):
        channels.run(blocks, [10.001], ChargeCurve.line(-100e-6), cycles=3000, settle=1000)
