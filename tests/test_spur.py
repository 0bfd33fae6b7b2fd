import math

import numpy as np
import pytest

import spur

F_REF = 100e6
STEP = 10e-12


def tone(amplitude, cycles=30, harmonic=1, ramp=0.0, phase=0.3):
    grid = np.arange(0.0, cycles / F_REF + STEP, STEP)
    value = 0.9 + amplitude * np.sin(2 * np.pi * harmonic * F_REF * grid + phase) + ramp * grid
    return grid, value


# SPECTRUM

def test_tone_gives_its_spur():
    grid, value = tone(1e-3)
    figures = spur.ripple(grid, value, 2e-9)
    assert figures["ripple_fundamental"] == pytest.approx(1e-3, rel=1e-3)
    expected = 20 * math.log10(150e6 * 1e-3 / (2 * F_REF))
    assert spur.spur_dbc(150e6, figures["ripple_fundamental"]) == pytest.approx(expected, abs=0.01)
    assert expected == pytest.approx(-62.50, abs=0.01)


def test_factor_of_two_is_caught():
    small = spur.ripple(*tone(1e-3), 2e-9)["ripple_fundamental"]
    large = spur.ripple(*tone(2e-3), 2e-9)["ripple_fundamental"]
    assert spur.spur_dbc(150e6, large) - spur.spur_dbc(150e6, small) == pytest.approx(6.02, abs=0.01)
    assert spur.spur_dbc(300e6, small) - spur.spur_dbc(150e6, small) == pytest.approx(6.02, abs=0.01)


def test_ramp_and_harmonic_stay_out_of_the_fundamental():
    grid, value = tone(1e-3, ramp=2e3)
    second = 0.5e-3 * np.sin(2 * np.pi * 2 * F_REF * grid)
    figures = spur.ripple(grid, value + second, 2e-9)
    assert figures["ripple_fundamental"] == pytest.approx(1e-3, rel=2e-3)
    assert figures["ripple_harmonics"][1] == pytest.approx(0.5e-3, rel=2e-3)
    assert figures["ripple_sum"] == pytest.approx(1.5e-3, rel=5e-3)


def test_short_record_fails():
    grid, value = tone(1e-3, cycles=20)
    with pytest.raises(spur.SpurError):
        spur.ripple(grid, value, 2e-9)
    grid, value = tone(1e-3, cycles=40)
    with pytest.raises(spur.SpurError):
        spur.ripple(grid, value, 2e-9, cycles=12)


def test_no_ripple_or_gain_fails():
    with pytest.raises(spur.SpurError):
        spur.spur_dbc(150e6, 0.0)
    with pytest.raises(spur.SpurError):
        spur.spur_dbc(-150e6, 1e-3)


# OSCILLATOR GAIN

def results(pairs, key="band"):
    return [{key: a, "frequency": f} for a, f in pairs]


def test_nearest_band_in_both_orders():
    pairs = [(15, 0.950e9), (16, 0.930e9), (17, 0.905e9)]
    assert spur.nearest_band(results(pairs))[0] == 16
    assert spur.nearest_band(results(pairs[::-1]))[0] == 16
    assert spur.nearest_band(results([(15, 0.940e9), (16, 0.910e9)]))[0] == 15
    assert spur.nearest_band(results([(16, 0.910e9), (15, 0.940e9)]))[0] == 15


def test_band_estimate_between_and_beyond():
    coarse = results([(0, 1.2e9), (24, 0.8e9), (48, 0.5e9)])
    share = math.log(1.2e9 / spur.TARGET) / math.log(1.2 / 0.8)
    assert spur.band_estimate(coarse) == round(24 * share)
    assert spur.band_estimate(coarse[::-1]) == round(24 * share)
    assert spur.band_estimate(results([(0, 0.9e9), (24, 0.6e9)])) == 0
    assert spur.band_estimate(results([(0, 1.5e9), (24, 1.2e9)])) == 24


def test_lock_gain_in_both_orders():
    line = [{"vctrl": 0.80, "frequency": 0.930e9}, {"vctrl": 0.90, "frequency": 0.945e9}]
    for order in (line, line[::-1]):
        lock, kvco = spur.lock_gain(order)
        assert kvco == pytest.approx(150e6)
        assert lock == pytest.approx(0.80 + 7e6 / 150e6)


def test_falling_gain_fails():
    with pytest.raises(spur.SpurError):
        spur.lock_gain([{"vctrl": 0.8, "frequency": 0.95e9}, {"vctrl": 0.9, "frequency": 0.93e9}])
    with pytest.raises(spur.SpurError):
        spur.lock_gain([{"vctrl": 0.8, "frequency": 0.95e9}])


# DIVIDER PATTERN

def test_words_are_the_mash_sequence():
    values = spur.words(200)
    assert set(values) <= {0, 1, 2, 3}
    assert 8 + np.mean(values) == pytest.approx(spur.N0, abs=0.02)


def test_phase_errors_follow_the_ratios():
    period = spur.REF_PERIOD / spur.N0
    errors = spur.phase_errors(40)
    assert abs(errors.mean()) < 1e-15
    steps = np.diff(errors) + spur.REF_PERIOD
    ratios = [8 + word for word in spur.words(40)][:-1]
    assert np.allclose(steps, np.array(ratios) * period, atol=1e-15)
    assert np.max(np.abs(errors)) < 2 * period


# LOCKED RECORD

def locked_record(amplitude=2e-3, offset=30e-12):
    cycles = spur.SETTLE_CYCLES + spur.RECORD_CYCLES + 1
    errors = spur.phase_errors(cycles)
    ref_edges = 5e-9 + spur.REF_PERIOD * np.arange(cycles)
    fb_edges = ref_edges + errors + offset
    grid = np.arange(0.0, ref_edges[-1] + 5e-9, STEP)
    vctrl = 1.0 + amplitude * np.cos(2 * np.pi * F_REF * (grid - ref_edges[0]))
    return grid, vctrl, ref_edges, fb_edges, errors


def test_locked_record_judged():
    grid, vctrl, ref_edges, fb_edges, errors = locked_record()
    figures = spur.judge(grid, vctrl, ref_edges, fb_edges, errors)
    recorded = errors[spur.SETTLE_CYCLES:spur.SETTLE_CYCLES + spur.RECORD_CYCLES]
    assert figures["ripple_fundamental"] == pytest.approx(2e-3, rel=2e-3)
    assert figures["mean_phase_error"] == pytest.approx(30e-12 + recorded.mean(), abs=1e-13)
    assert figures["vctrl_mean"] == pytest.approx(1.0, abs=1e-4)


def test_fb_off_pattern_fails():
    grid, vctrl, ref_edges, fb_edges, errors = locked_record()
    fb_edges = fb_edges.copy()
    fb_edges[12:] += spur.REF_PERIOD / spur.N0
    with pytest.raises(spur.SpurError):
        spur.judge(grid, vctrl, ref_edges, fb_edges, errors)


def test_swapped_ref_and_fb_fail():
    grid, vctrl, ref_edges, fb_edges, errors = locked_record()
    with pytest.raises(spur.SpurError):
        spur.judge(grid, vctrl, fb_edges, ref_edges, errors)


def test_missing_edges_fail():
    grid, vctrl, ref_edges, fb_edges, errors = locked_record()
    with pytest.raises(spur.SpurError):
        spur.judge(grid, vctrl, ref_edges[:10], fb_edges, errors)
    with pytest.raises(spur.SpurError):
        spur.judge(grid, vctrl, ref_edges, fb_edges[:15], errors)


# BAND CHOICE AROUND A SYNTHETIC OSCILLATOR

def synthetic(band, vctrl):
    return 1.2e9 * 0.975 ** band * (1 + 0.18 * (vctrl - 0.85))


def test_oscillator_gain_on_a_known_bank(monkeypatch, tmp_path):
    calls = []

    def measure(points, folder, header, netlist, vdd, temp=None, **options):
        calls.append(list(points))
        return [{"band": b, "vctrl": v, "frequency": synthetic(b, v), "vreg": 1.3} for b, v in points]

    monkeypatch.setattr(spur.oscillator, "measure", measure)
    monkeypatch.setattr(spur.oscillator, "vmid", lambda *args, **kwargs: 0.85)
    gain = spur.oscillator_gain(tmp_path, "header", "netlist", 1.8, None)
    assert gain["band"] == 10
    assert gain["kvco"] == pytest.approx(1.2e9 * 0.975 ** 10 * 0.18, rel=1e-9)
    assert synthetic(10, gain["vctrl_lock"]) == pytest.approx(spur.TARGET, rel=1e-9)
    low, high = sorted(v for _, v in calls[-1])
    assert low < gain["vctrl_lock"] < high
    assert len(calls) == 3


def test_nearest_band_found_beyond_a_poor_guess(monkeypatch, tmp_path):
    calls = []

    def measure(points, folder, header, netlist, vdd, temp=None, **options):
        calls.append(list(points))
        return [{"band": b, "vctrl": v, "frequency": synthetic(b, v), "vreg": 1.3} for b, v in points]

    monkeypatch.setattr(spur.oscillator, "measure", measure)
    monkeypatch.setattr(spur.oscillator, "vmid", lambda *args, **kwargs: 0.85)
    estimate = spur.band_estimate
    monkeypatch.setattr(spur, "band_estimate",
                        lambda results, target: 3 if len(results) == len(spur.COARSE_BANDS) else estimate(results, target))
    gain = spur.oscillator_gain(tmp_path, "header", "netlist", 1.8, None)
    assert gain["band"] == 10
    assert synthetic(10, gain["vctrl_lock"]) == pytest.approx(spur.TARGET, rel=1e-9)
    assert len(calls) > 3


def test_target_in_the_slow_half(monkeypatch, tmp_path):
    # the target sits at band 40, below band 32, as at ff_n40C_1v89 and -40 C
    def slow_bank(band, vctrl):
        return spur.TARGET / 0.99 ** 40 * 0.99 ** band * (1 + 0.18 * (vctrl - 0.85))

    def measure(points, folder, header, netlist, vdd, temp=None, **options):
        return [{"band": b, "vctrl": v, "frequency": slow_bank(b, v), "vreg": 1.3} for b, v in points]

    monkeypatch.setattr(spur.oscillator, "measure", measure)
    monkeypatch.setattr(spur.oscillator, "vmid", lambda *args, **kwargs: 0.85)
    gain = spur.oscillator_gain(tmp_path, "header", "netlist", 1.8, None)
    assert gain["band"] == 40
    assert slow_bank(40, gain["vctrl_lock"]) == pytest.approx(spur.TARGET, rel=1e-9)
