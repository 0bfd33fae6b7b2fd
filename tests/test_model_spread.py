import numpy as np
import pytest

import loop
import spread
from mash import mash11
from test_model_loop import scratch_blocks

PERIOD = 10e-9


def record_of(frequency, n0):
    """A loop record whose oscillator runs at the given frequencies, one a reference cycle."""
    count = frequency.size
    phase = np.concatenate(([0.0], np.cumsum(frequency * PERIOD)))
    zeros = np.zeros(count)
    return loop.Record(ref_edges=np.arange(count) * PERIOD, fb_edges=zeros, errors=zeros,
                       vctrl=zeros, frequency=frequency, phase=phase, ratios=zeros)


def test_triangle_rises_and_falls_over_3125_cycles():
    profile = spread.triangle(2 * 3125)
    assert profile[0] == 0
    assert profile.max() == pytest.approx(1, abs=1e-3)
    assert np.argmax(profile) in (1562, 1563)
    assert profile.mean() == pytest.approx(0.5, abs=1e-3)
    assert np.allclose(profile[:3125], profile[3125:])


def test_constant_words_give_the_mash_reference_sequence():
    for n0 in (9.2, 9.37, 10.4):
        words = spread.words(n0, np.zeros(500))
        assert list(spread.mash_ratios(words)) == mash11(n0, 500)


def test_spread_sequence_averages_to_the_lowered_ratio():
    ratios = spread.python_ratios(9.2, 3125)
    assert ratios.mean() == pytest.approx(9.2 * (1 - 0.0025), abs=2e-3)
    assert set(np.unique(ratios)) <= {8, 9, 10, 11}


def test_spread_pct_of_a_known_triangle():
    n0 = 9.2
    frequency = n0 / PERIOD * (1 - 0.005 * spread.triangle(3 * 3125))
    record = record_of(frequency, n0)
    # the 100-cycle mean takes a slope times 25 cycles off each corner
    assert spread.spread_pct(record, n0, PERIOD) == pytest.approx(0.5 * (1 - 100 / 3125), rel=1e-3)
    doubled = record_of(n0 / PERIOD * (1 - 0.01 * spread.triangle(3 * 3125)), n0)
    assert spread.spread_pct(doubled, n0, PERIOD) == pytest.approx(1.0 * (1 - 100 / 3125), rel=1e-3)


def test_spread_pct_needs_a_whole_triangle():
    record = record_of(np.full(4000, 9.2 / PERIOD), 9.2)
    with pytest.raises(ValueError):
        spread.spread_pct(record, 9.2, PERIOD)


def test_analyser_reads_a_tone_and_its_half_power_bandwidth():
    count = 12000
    times = np.arange(count) * PERIOD
    tone = np.exp(2j * np.pi * 1e6 * times) + 0.5 * np.exp(-2j * np.pi * 2e6 * times)
    frequency, power = spread.analyser(tone, PERIOD, 3125)
    assert np.interp(1e6, frequency, power) == pytest.approx(1, rel=0.01)
    assert np.interp(-2e6, frequency, power) == pytest.approx(0.25, rel=0.01)
    assert np.interp(1.05e6, frequency, power) == pytest.approx(0.5, rel=0.02)
    assert np.interp(0.95e6, frequency, power) == pytest.approx(0.5, rel=0.02)


def test_peak_drop_of_a_triangle_spread_against_a_tone():
    n0 = 9.2
    count = 4 * 3125
    plain = record_of(np.full(count, n0 / PERIOD), n0)
    spread_record = record_of(n0 / PERIOD * (1 - 0.005 * spread.triangle(count)), n0)
    drop = spread.peak_drop_db(spread_record, plain, n0, PERIOD)
    # a flat 4.6 MHz spectrum in a 106 kHz noise bandwidth is 16.4 dB down; the
    # turning points of the sweep raise its edges by up to about 2 dB
    assert 13.5 < drop < 16.5
    assert spread.peak_drop_db(plain, plain, n0, PERIOD) == pytest.approx(0, abs=1e-9)
    wider = record_of(n0 / PERIOD * (1 - 0.01 * spread.triangle(count)), n0)
    assert spread.peak_drop_db(wider, plain, n0, PERIOD) == pytest.approx(drop + 3, abs=0.6)


def test_spread_figures_on_the_sampled_loop():
    blocks = scratch_blocks()
    figures = spread.figures(blocks, 9.2)
    assert figures["band"] == loop.nearest_band(blocks, 0.92e9)
    assert figures["spread_pct"] == pytest.approx(0.5, abs=0.02)
    assert 12 < figures["peak_drop_db"] < 17
    lock = loop.lock_vctrl(blocks, figures["band"], 0.92e9)
    assert figures["vctrl_max"] == pytest.approx(lock, abs=3e-3)
    # the ring falls 0.5% from its lock point at 0.2 x f per volt: 25 mV lower
    assert figures["vctrl_min"] == pytest.approx(lock - 0.005 / 0.2 * 0.92e9 /
                                                 blocks.frequency(figures["band"], 0.85), abs=4e-3)


def test_too_few_ratios_fail():
    with pytest.raises(ValueError):
        spread.figures(scratch_blocks(), 9.2, ratios=np.full(100, 9.0))


def test_rtl_profile_follows_the_python_one(tmp_path):
    count = 2 * 3125
    rtl = spread.rtl_ratios(9.2, count, tmp_path)
    python = spread.python_ratios(9.2, count)
    assert rtl[:3125].mean() == pytest.approx(9.2 * (1 - 0.0025), abs=1e-3)
    # both sequences place every FB edge within a few oscillator cycles of each other
    assert np.max(np.abs(np.cumsum(rtl - python))) <= 4
    assert set(np.unique(rtl)) <= {8, 9, 10, 11}


def test_rtl_profile_without_its_sources_fails(tmp_path):
    with pytest.raises(RuntimeError):
        spread.rtl_ratios(9.2, 100, tmp_path / "run", rtl=tmp_path / "none")
