import numpy as np
import pytest

import pump

VDD = 1.8
STEP = 5e-12


def pulses(grid, starts, widths, rise=50e-12):
    points_t, points_v = [], []
    for start, width in zip(starts, widths):
        points_t += [start - rise / 2, start + rise / 2, start + width - rise / 2, start + width + rise / 2]
        points_v += [0.0, VDD, VDD, 0.0]
    return np.interp(grid, points_t, points_v, left=0.0, right=0.0)


def held(side, current, stop=12e-9, edge=5.2e-9):
    """UP or DN held on from edge, with the given current into VCTRL from then on."""
    grid = np.arange(0.0, stop, STEP)
    on = np.interp(grid, [edge - 25e-12, edge + 25e-12], [0.0, VDD])
    off = np.zeros(grid.size)
    flow = np.where(grid > edge + 0.5e-9, current, 0.0)
    up, dn = (on, off) if side == "up" else (off, on)
    return grid, up, dn, flow


# RESULT LINES

def test_results_parsed():
    text = "noise\nRESULT vmid 0.8575\nRESULT leak_0 -1.4E-12\n"
    values = pump.parse_results(text, ["vmid", "leak_0"])
    assert values == {"vmid": 0.8575, "leak_0": -1.4e-12}


def test_missing_result_fails():
    with pytest.raises(pump.PumpError):
        pump.parse_results("RESULT vmid 0.85\n", ["vmid", "leak_0"])


def test_garbled_result_fails():
    with pytest.raises(pump.PumpError):
        pump.parse_results("RESULT leak_0 &leak: no such vector\n", ["leak_0"])
    with pytest.raises(pump.PumpError):
        pump.parse_results("RESULT leak_0 nan\n", ["leak_0"])


# HELD CURRENTS

def test_known_currents():
    assert pump.held_current(*held("up", 100e-6), "up", VDD) == pytest.approx(100e-6, rel=1e-6)
    assert pump.held_current(*held("dn", -50e-6), "dn", VDD) == pytest.approx(50e-6, rel=1e-6)


def test_swapped_sides_fail():
    with pytest.raises(pump.PumpError):
        pump.held_current(*held("dn", -100e-6), "up", VDD)
    with pytest.raises(pump.PumpError):
        pump.held_current(*held("up", 100e-6), "dn", VDD)


def test_current_the_wrong_way_fails():
    with pytest.raises(pump.PumpError):
        pump.held_current(*held("up", -100e-6), "up", VDD)


def test_short_record_fails():
    with pytest.raises(pump.PumpError):
        pump.held_current(*held("up", 100e-6, stop=8e-9), "up", VDD)


def test_mismatch_sign():
    assert pump.mismatch(101e-6, 99e-6) == pytest.approx(0.02)
    assert pump.mismatch(99e-6, 101e-6) == pytest.approx(-0.02)


# RESET PULSE

def test_known_overlap():
    grid = np.arange(0.0, 30e-9, STEP)
    up = pulses(grid, [5.1e-9, 15.1e-9], [0.42e-9, 0.42e-9])
    dn = pulses(grid, [5.12e-9, 15.12e-9], [0.40e-9, 0.40e-9])
    assert pump.reset_pulse(grid, up, dn, VDD) == pytest.approx(0.40e-9, abs=2e-12)
    assert pump.reset_pulse(grid, dn, up, VDD) == pytest.approx(0.40e-9, abs=2e-12)


def test_overlap_of_unequal_pulses_in_both_orders():
    grid = np.arange(0.0, 30e-9, STEP)
    early = pulses(grid, [15.0e-9], [0.9e-9])
    late = pulses(grid, [15.5e-9], [0.4e-9])
    assert pump.reset_pulse(grid, early, late, VDD) == pytest.approx(0.4e-9, abs=2e-12)
    assert pump.reset_pulse(grid, late, early, VDD) == pytest.approx(0.4e-9, abs=2e-12)


def test_no_dn_pulse_fails():
    grid = np.arange(0.0, 30e-9, STEP)
    up = pulses(grid, [5.1e-9, 15.1e-9], [0.4e-9, 0.4e-9])
    with pytest.raises(pump.PumpError):
        pump.reset_pulse(grid, up, np.zeros(grid.size), VDD)


def test_pulse_cut_by_the_record_end_fails():
    grid = np.arange(0.0, 15.3e-9, STEP)
    up = pulses(grid, [15.1e-9], [0.4e-9])
    dn = pulses(grid, [15.1e-9], [0.4e-9])
    with pytest.raises(pump.PumpError):
        pump.reset_pulse(grid, up, dn, VDD)


# CHARGE AND GAIN

def test_charge_of_known_pulses():
    grid = np.arange(0.0, 51e-9, STEP)
    starts = [5e-9, 15e-9, 25e-9, 35e-9, 45e-9]
    current = 100e-6 * pulses(grid, starts, [1e-9] * 5, rise=0.0) / VDD
    assert pump.charge_per_cycle(grid, current) == pytest.approx(100e-15, rel=1e-3)


def test_gain_slope_and_dead_zone():
    errors = np.array(pump.GAIN_ERRORS)
    figures = pump.gain(errors, 100e-6 * errors + 0.5e-15)
    assert figures["gain_slope"] == pytest.approx(100e-6, rel=1e-6)
    assert figures["gain_slope_centre"] == pytest.approx(100e-6, rel=1e-6)
    assert figures["gain_offset"] == pytest.approx(0.5e-15, rel=1e-6)
    assert figures["gain_monotonic"]

    dead = np.where(np.abs(errors) < 110e-12, 0.0, 100e-6 * errors)
    figures = pump.gain(errors, dead)
    assert figures["gain_slope_centre"] < 0.5 * figures["gain_slope"]
    assert not figures["gain_monotonic"]


def test_gain_sign_follows_the_error():
    errors = np.array(pump.GAIN_ERRORS)
    assert pump.gain(errors, -100e-6 * errors)["gain_slope"] < 0
    shuffled = np.array([4, 0, 8, 2, 6, 1, 7, 3, 5])
    figures = pump.gain(errors[shuffled], 100e-6 * errors[shuffled])
    assert figures["gain_monotonic"]


def test_gain_needs_points():
    with pytest.raises(pump.PumpError):
        pump.gain([0.0, 1e-10], [0.0, 1e-14])
    with pytest.raises(pump.PumpError):
        pump.gain([-4e-10, 0.0, 4e-10], [0.0, 0.0])
