import numpy as np
import pytest

import presets


def bank(top=1.18e9, step=0.017):
    return lambda band: top * (1 - step) ** band


def test_search_keeps_the_band_nearest_the_target():
    frequency = bank()
    band, trials = presets.search(frequency, 9.37)
    errors = [abs(presets.trial_error(frequency(code), 9.37)) for code in range(64)]
    assert band in np.argsort(errors)[:2]
    assert len(trials) == 7
    assert [code for code, _ in trials[:3]] == [32, 16, 8]


def test_search_runs_to_the_fast_end_for_a_high_target():
    band, _ = presets.search(bank(), 11.8)
    assert band == 0


def test_search_runs_to_the_slow_end_for_a_low_target():
    band, _ = presets.search(bank(), 3.0)
    assert band == 63


def test_trial_count_is_the_whole_edges_in_128_cycles():
    assert presets.trial_count(0.9375e9) == 80
    assert presets.trial_error(0.9375e9, 9.37) == pytest.approx(15 * 80 / 128 - 9.37)


def points(gain=0.12e9, centre=0.85, frequency=0.95e9, vreg=1.3):
    return [{"vctrl": v, "frequency": frequency + gain * (v - centre) + 0.02e9 * (v - centre) ** 2,
             "vreg": vreg + 0.01 * (v - centre)} for v in (0.75, 0.85, 0.95)]


def test_lock_point_of_a_known_curve():
    vctrl, vreg = presets.lock_point(points(), 0.945e9)
    assert vctrl == pytest.approx(0.85 - 0.005e9 / 0.12e9, abs=2e-3)
    assert vreg == pytest.approx(1.3 + 0.01 * (vctrl - 0.85), abs=1e-6)


def test_lock_point_reads_points_in_either_order():
    assert presets.lock_point(points()[::-1], 0.945e9) == presets.lock_point(points(), 0.945e9)


def test_lock_point_outside_the_points_fails():
    with pytest.raises(presets.PresetError, match="outside"):
        presets.lock_point(points(), 1.2e9)


def test_lock_point_of_a_falling_curve_fails():
    with pytest.raises(presets.PresetError, match="does not rise"):
        presets.lock_point(points(gain=-0.12e9), 0.95e9)


def test_lock_point_needs_three_points():
    with pytest.raises(presets.PresetError):
        presets.lock_point(points()[:2], 0.95e9)


def straight_band(slope=0.1e9, at_zero=0.85e9):
    calls = []

    def measure(points):
        calls.append([vctrl for _, vctrl in points])
        return [{"vctrl": vctrl, "frequency": at_zero + slope * vctrl} for _, vctrl in points]

    return measure, calls


def test_bracket_keeps_a_window_that_straddles_the_target():
    measure, calls = straight_band()
    points = presets.bracket(measure, 3, 0.8, 0.93e9, 0.08)
    assert len(calls) == 1
    assert [round(point["vctrl"], 3) for point in points] == [0.72, 0.8, 0.88]


def test_bracket_moves_up_to_a_high_target():
    measure, calls = straight_band()
    points = presets.bracket(measure, 3, 0.6, 0.95e9, 0.08)
    assert [round(window[1], 3) for window in calls] == [0.6, 0.76, 0.92]
    assert points[0]["frequency"] <= 0.95e9 <= points[-1]["frequency"]


def test_bracket_moves_down_to_a_low_target():
    measure, calls = straight_band()
    presets.bracket(measure, 3, 1.0, 0.91e9, 0.08)
    assert [round(window[1], 3) for window in calls] == [1.0, 0.84, 0.68]


def test_bracket_fails_past_the_control_range():
    measure, calls = straight_band()
    with pytest.raises(presets.PresetError, match="does not reach"):
        presets.bracket(measure, 3, 1.0, 1.2e9, 0.08)
    assert calls[-1][1] == pytest.approx(1.17)
