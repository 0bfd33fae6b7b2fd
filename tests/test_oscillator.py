import numpy as np
import pytest

import oscillator


def clock_record(frequency, duty=0.3, stop=60e-9, step=5e-12, vdd=1.8, start=0.0):
    """A trapezoidal clock with 20 ps edges, low until its first rising edge at start."""
    time_axis = np.arange(0, stop, step)
    phase = np.mod((time_axis - start) * frequency, 1.0)
    edge = 20e-12 * frequency
    wave = np.clip(np.minimum(phase / edge, (duty - phase) / edge + 1), 0, 1)
    wave[time_axis < start] = 0
    return time_axis, vdd * wave


def write_record(path, time_axis, ck, vreg=1.3, current=-1e-3, vmid=0.85, buffer_current=-0.5e-3):
    columns = [time_axis, ck, np.full_like(time_axis, vreg), np.full_like(time_axis, current),
               np.full_like(time_axis, vmid), np.full_like(time_axis, buffer_current)]
    np.savetxt(path, np.column_stack(columns))


# FREQUENCY

def test_frequency_of_a_known_clock():
    time_axis, ck = clock_record(0.937e9)
    result = oscillator.figures(time_axis, ck, np.full_like(ck, 1.3), np.full_like(ck, -2e-3),
                                np.full_like(ck, 0.85), 1.8, settle=5e-9, cycles=12)
    assert result["frequency"] == pytest.approx(0.937e9, rel=1e-4)
    assert result["vreg"] == pytest.approx(1.3)
    assert result["supply_current"] == pytest.approx(2e-3)
    assert result["vmid"] == pytest.approx(0.85)


def test_rising_edges_are_not_falling_ones():
    # At 30% duty a falling edge comes 0.3 of a period after the rising one.
    frequency = 1e9
    time_axis, ck = clock_record(frequency, duty=0.3, start=1e-9)
    edges = oscillator.rising_edges(time_axis, ck, 0.9)
    expected = 1e-9 + 10e-12 + np.arange(edges.size) / frequency
    assert edges.size >= 50
    assert np.allclose(edges, expected, atol=1e-12)


def test_both_clock_levels_count_once_a_cycle():
    # A frequency read from every crossing would come out twice too high.
    time_axis, ck = clock_record(0.5e9, duty=0.5)
    result = oscillator.figures(time_axis, ck, ck, ck, ck, 1.8, settle=2e-9, cycles=8)
    assert result["frequency"] == pytest.approx(0.5e9, rel=1e-4)


def test_edges_before_settling_are_ignored():
    time_axis, ck = clock_record(1e9)
    slow = time_axis < 10e-9
    _, early = clock_record(0.4e9)
    ck = np.where(slow, early, ck)
    result = oscillator.figures(time_axis, ck, ck, ck, ck, 1.8, settle=11e-9, cycles=12)
    assert result["frequency"] == pytest.approx(1e9, rel=1e-4)


# FAILURES

def test_record_cut_short_fails():
    time_axis, ck = clock_record(1e9, stop=25e-9)
    with pytest.raises(oscillator.MeasureError, match="rising CK edges"):
        oscillator.figures(time_axis, ck, ck, ck, ck, 1.8, settle=20e-9, cycles=12)


def test_stopped_ring_fails():
    time_axis = np.linspace(0, 50e-9, 1000)
    flat = np.full_like(time_axis, 0.9)
    with pytest.raises(oscillator.MeasureError):
        oscillator.figures(time_axis, flat, flat, flat, flat, 1.8)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "point_0.txt"
    time_axis, ck = clock_record(1e9)
    write_record(path, time_axis, ck)
    lines = path.read_text().splitlines()
    lines[40] = lines[40][:20]
    path.write_text("\n".join(lines))
    with pytest.raises(oscillator.MeasureError):
        oscillator.read_record(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(oscillator.MeasureError):
        oscillator.read_record(tmp_path / "point_0.txt")


def test_written_record_reads_back(tmp_path):
    path = tmp_path / "point_0.txt"
    time_axis, ck = clock_record(0.95e9)
    write_record(path, time_axis, ck, vreg=1.28, current=-0.9e-3, buffer_current=-0.4e-3)
    result = oscillator.figures(*oscillator.read_record(path), 1.8, settle=5e-9, cycles=12)
    assert result["frequency"] == pytest.approx(0.95e9, rel=1e-4)
    assert result["vreg"] == pytest.approx(1.28)
    assert result["supply_current"] == pytest.approx(1.3e-3)


@pytest.mark.parametrize("line", [
    "Error: no such vector v(ck)",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-08",
    "tran simulation(s) aborted",
    "Error on line 12 : xvco vreg 0 ... unknown subckt: sq_vco",
])
def test_garbled_log_fails(line):
    with pytest.raises(oscillator.MeasureError):
        oscillator.check_log(f"Circuit: * sq_vco\n{line}\nDoing analysis at TEMP = 27.000000\n")


def test_clean_log_passes():
    oscillator.check_log("Circuit: * sq_vco\nNote: Starting true gmin stepping\n"
                         "Warning: Dynamic gmin stepping failed\nDoing analysis at TEMP = 27.0\n")


def test_wrong_temperature_fails():
    with pytest.raises(oscillator.MeasureError, match="temperature"):
        oscillator.check_log("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n", temp=125)


def test_band_outside_the_code_fails():
    with pytest.raises(oscillator.MeasureError):
        oscillator.band_bits(64)
    assert oscillator.band_bits(33) == [1, 0, 0, 0, 0, 1]


# BAND FIGURES OF THE OSC BENCH

import osc  # noqa: E402


def straight(band, low, high):
    return osc.Curve(band, [0.45, 0.85, 1.25], [low, (low + high) / 2, high])


def test_least_overlap_in_both_orders():
    curves = {3: straight(3, 1.00e9, 1.10e9), 4: straight(4, 0.97e9, 1.02e9),
              5: straight(5, 0.92e9, 0.98e9)}
    # 4 over 3: 1.02 / 1.00, 5 over 4: 0.98 / 0.97
    expected = 100 * (0.98 / 0.97 - 1)
    for order in ([3, 4, 5], [5, 4, 3]):
        overlap, fast, slow = osc.least_overlap(curves, order)
        assert overlap == pytest.approx(expected)
        assert (fast, slow) == (4, 5)
    curves[5] = straight(5, 0.92e9, 0.985e9)
    curves[4] = straight(4, 0.97e9, 1.005e9)
    overlap, fast, slow = osc.least_overlap(curves, [5, 4, 3])
    assert (fast, slow) == (3, 4)
    assert overlap == pytest.approx(0.5)


def test_gap_between_bands_is_negative():
    curves = {3: straight(3, 1.00e9, 1.10e9), 5: straight(5, 0.90e9, 0.98e9)}
    overlap, _, _ = osc.least_overlap(curves, [3, 5])
    assert overlap == pytest.approx(100 * (0.98 / 1.00 - 1))
    assert osc.coverage_gaps(curves, [3, 5]) == [(0.98e9, 1.00e9)]


def test_missing_band_fails():
    curves = {3: straight(3, 1.00e9, 1.10e9)}
    with pytest.raises(KeyError):
        osc.least_overlap(curves, [3, 4])
    with pytest.raises(osc.BenchError):
        osc.hold_margin({3: 1.05e9, 4: 0.99e9}, {3: (1.0e9, 1.1e9)}, [0.99e9])


def test_hold_margin_in_both_orders():
    at_mid = {3: 1.05e9, 4: 0.99e9}
    other = {3: (1.00e9, 1.10e9), 4: (0.95e9, 1.00e9)}
    # band 4 keeps 0.99 GHz with 1.01% left above, band 3 keeps 1.04 GHz with 3.85% below
    for targets in ([0.99e9, 1.04e9], [1.04e9, 0.99e9]):
        margin, target, band = osc.hold_margin(at_mid, other, targets)
        assert (target, band) == (0.99e9, 4)
        assert margin == pytest.approx(100 * (1.00 / 0.99 - 1))


def test_hold_margin_negative_when_target_is_lost():
    margin, _, _ = osc.hold_margin({4: 0.99e9}, {4: (0.95e9, 0.98e9)}, [0.99e9])
    assert margin < 0


def test_bands_for_range_brackets_the_range():
    at_mid = {code: 1.2e9 * 0.975 ** code for code in range(20)}
    chosen = osc.bands_for_range(at_mid)
    inside = [code for code in chosen if 0.91e9 <= at_mid[code] <= 1.04e9]
    assert at_mid[chosen[0]] > 1.04e9 and at_mid[chosen[-1]] < 0.91e9
    assert inside == list(range(chosen[0] + 1, chosen[-1]))


def test_curve_that_falls_with_vctrl_fails():
    with pytest.raises(osc.BenchError):
        osc.Curve(1, [0.45, 0.85, 1.25], [1.0e9, 0.99e9, 1.02e9])


def test_gain_of_a_straight_curve():
    curve = osc.Curve(1, [0.45, 0.65, 0.85, 1.05, 1.25], [0.90e9, 0.93e9, 0.96e9, 0.99e9, 1.02e9])
    gains = osc.gain_figures(curve, 0.85)
    for name in ("vmid", "low", "high"):
        assert gains[name] == pytest.approx(150, rel=1e-6)
    assert gains["plus"] == pytest.approx(150, rel=1e-6)
    assert gains["minus"] == pytest.approx(150, rel=1e-6)
