import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.signal import lfilter


import loop_measure as lm  # noqa: E402
from mash import settled  # noqa: E402

VDD = 1.8
TREF = 10e-9
N0 = 9.37
STEP = 10e-12


# SYNTHETIC RECORDS

def clock(grid, edges, high_time, rise=100e-12):
    points_t = []
    points_v = []
    for edge in edges:
        points_t += [edge - rise / 2, edge + rise / 2, edge + high_time - rise / 2, edge + high_time + rise / 2]
        points_v += [0.0, VDD, VDD, 0.0]
    return np.interp(grid, points_t, points_v, left=0.0, right=0.0)


def record(cycles=1200, osc_scale=1.0, offset=0.0, drift=0.0, ratios=None, kick=0.02):
    """REF, FB and VCTRL of a loop locked at N0, FB late by offset seconds."""
    osc_period = TREF / N0 * osc_scale
    if ratios is None:
        ratios = np.array(settled(N0, cycles))
    accumulated = np.concatenate(([0.0], np.cumsum(ratios - N0)))
    ref_edges = 20e-9 + TREF * np.arange(cycles + 1)
    start = ref_edges[0] - TREF / N0 * accumulated.mean() + offset
    fb_edges = start + osc_period * np.concatenate(([0.0], np.cumsum(ratios)))
    grid = np.arange(0.0, ref_edges[-1] + 5e-9, STEP)
    ref = clock(grid, ref_edges, TREF / 2)
    fb = clock(grid, fb_edges[fb_edges < grid[-1] - 3e-9], 4 * TREF / N0)

    # pump kicks on C2 decaying in 34 ns, one a cycle, sized by the MASH error
    kicks = np.zeros(grid.size)
    kicks[np.searchsorted(grid, ref_edges[:-1])] = kick * (accumulated[:cycles] - accumulated.mean())
    ripple = lfilter([1.0], [1.0, -np.exp(-STEP / 34e-9)], kicks)
    vctrl = 0.85 + ripple + drift * grid
    return grid, ref, fb, vctrl


def judge(grid, ref, fb, vctrl):
    return lm.judge(grid, ref, fb, vctrl, VDD, N0, TREF)


# EDGES

def test_rising_edges_of_a_known_clock():
    grid = np.arange(0, 40e-9, STEP)
    square = clock(grid, [2e-9, 12e-9, 22e-9], 3e-9)
    edges = lm.rising_edges(grid, square, VDD / 2)
    assert np.allclose(edges, [2e-9, 12e-9, 22e-9], atol=1e-12)


def test_rising_edges_need_matching_arrays():
    with pytest.raises(lm.RecordError):
        lm.rising_edges(np.arange(5), np.arange(4), 0.5)


# LOCK DECISION

@pytest.fixture(scope="module")
def locked():
    return record()


def test_locked_fractional_record_reads_1(locked):
    figures = judge(*locked)
    assert figures["locked"] == 1
    assert abs(figures["count_diff"]) <= 1
    assert abs(figures["phase_error_ps"]) < 5
    assert figures["vctrl_mean_v"] == pytest.approx(0.85, abs=2e-3)


def test_frequency_offset_of_0p1_percent_reads_0():
    figures = judge(*record(osc_scale=1.001))
    assert figures["locked"] == 0


def test_vctrl_drift_of_20mv_per_us_reads_0():
    figures = judge(*record(drift=20e-3 / 1e-6))
    assert figures["locked"] == 0
    assert figures["vctrl_wander_mv"] == pytest.approx(20, rel=0.1)


@pytest.mark.parametrize("offset", [200e-12, -200e-12])
def test_static_phase_error_keeps_its_sign(offset):
    figures = judge(*record(offset=offset))
    assert figures["phase_error_ps"] == pytest.approx(offset * 1e12, abs=5)
    assert figures["locked"] == 0


def test_mash_error_is_taken_out_not_added(locked):
    grid, ref, fb, vctrl = locked
    ref_edges = lm.rising_edges(grid, ref, VDD / 2)
    fb_edges = lm.rising_edges(grid, fb, VDD / 2)
    _, raw, corrected = lm.phase_errors(ref_edges, fb_edges, N0, TREF)
    assert np.ptp(raw) > 0.5e-9
    assert np.ptp(corrected) < 2e-12


def test_edges_past_the_reference_record_are_not_paired(locked):
    grid, ref, fb, vctrl = locked
    ref_edges = lm.rising_edges(grid, ref, VDD / 2)
    fb_edges = lm.rising_edges(grid, fb, VDD / 2)
    # one FB edge just before the record starts and one 9.9 ns after its last REF edge
    extra = np.concatenate(([ref_edges[0] - 9.9e-9], fb_edges, [ref_edges[-1] + 9.9e-9]))
    edges, _, corrected = lm.phase_errors(ref_edges, extra, N0, TREF)
    assert edges[0] >= ref_edges[0] - TREF / 2 and edges[-1] < ref_edges[-1] + TREF / 2
    assert abs(lm.worst_mean_phase_error(edges, corrected)) < 5e-12


# COUNT WINDOW

def test_count_difference_sees_missing_and_extra_edges():
    ref_edges = 5e-9 + TREF * np.arange(400)
    fb_edges = ref_edges + 0.3e-9
    assert lm.count_difference(ref_edges, fb_edges, TREF) == 0
    assert lm.count_difference(ref_edges, np.delete(fb_edges, [300]), TREF) == -1
    assert lm.count_difference(ref_edges, np.delete(fb_edges, [300, 320]), TREF) == -2
    assert lm.count_difference(ref_edges, np.sort(np.append(fb_edges, 3.0e-6)), TREF) == 1


def test_count_window_ends_between_ref_edges():
    # FB edges within 1 ns either side of REF edges count the same
    ref_edges = 5e-9 + TREF * np.arange(400)
    for shift in (-1e-9, 1e-9):
        assert lm.count_difference(ref_edges, ref_edges + shift, TREF) == 0
    wander = np.where(np.arange(400) < 250, 0.9e-9, -0.9e-9)
    assert lm.count_difference(ref_edges, ref_edges + wander, TREF) == 0
    assert lm.count_difference(ref_edges, ref_edges - wander, TREF) == 0


def test_count_needs_enough_cycles():
    with pytest.raises(lm.RecordError):
        lm.count_difference(TREF * np.arange(50), TREF * np.arange(50), TREF)


# DIVIDER SEQUENCE

def test_sequence_errors_find_the_offset_and_count_misses():
    expected = np.array(settled(N0, 400))
    measured = expected[3:303].copy()
    assert lm.sequence_errors(measured, expected) == 0
    measured[100] += 1
    measured[200] -= 1
    assert lm.sequence_errors(measured, expected) == 2
    assert lm.sequence_errors(np.array(settled(10.123, 300)), expected) > 100


@pytest.mark.parametrize("likely, kept", [(2, 3), (9, 10), (0, 3)])
def test_pattern_at_two_offsets_keeps_the_nearer(likely, kept):
    # 9, 10, 11 recurs at entries 3 and 10 of a made-up sequence, 9, 9, 12 stands at 6 alone
    expected = np.array([9, 9, 9, 9, 10, 11, 9, 9, 12, 9, 9, 10, 11, 9, 9, 9, 9, 9, 9, 9])
    assert lm.sequence_match(np.array([9, 10, 11]), expected, max_shift=12, likely=likely) \
        == (kept, 0)
    assert lm.sequence_match(np.array([9, 9, 12]), expected, max_shift=12, likely=9) == (6, 0)


def test_sequence_errors_need_a_long_enough_model():
    with pytest.raises(lm.RecordError):
        lm.sequence_errors(np.full(300, 9), np.full(305, 9))


def test_recorded_ratios_follow_the_mash(locked):
    grid, ref, fb, vctrl = locked
    fb_edges = lm.rising_edges(grid, fb, VDD / 2)
    ratios = lm.divider_ratios(fb_edges, N0, TREF)
    assert lm.sequence_errors(ratios, np.array(settled(N0, ratios.size + 8))) == 0


# WORST OF A SERIES

@pytest.mark.parametrize("first,second", [(150e-12, -120e-12), (-120e-12, 150e-12),
                                          (-150e-12, 120e-12), (120e-12, -150e-12)])
def test_worst_phase_error_in_either_order(first, second):
    edges = TREF * np.arange(300)
    errors = np.zeros(300)
    errors[220:240] = first
    errors[260:280] = second
    expected = first if abs(first) > abs(second) else second
    assert lm.worst_mean_phase_error(edges, errors) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("slope", [10e-3 / 1e-6, -10e-3 / 1e-6])
def test_vctrl_wander_in_either_direction(slope):
    time = np.arange(0, 4e-6, STEP)
    wander, _ = lm.vctrl_wander(time, 0.85 + slope * time, TREF)
    assert wander == pytest.approx(10e-3, rel=0.05)


# INPUT FILES

def test_wrdata_reads_pairs(tmp_path):
    path = tmp_path / "loop.dat"
    path.write_text(" 0 0.1 0 0.2\n 1e-9 0.3 1e-9 0.4\n")
    time, columns = lm.read_wrdata(path, ["ref", "fb"])
    assert list(time) == [0, 1e-9]
    assert list(columns["fb"]) == [0.2, 0.4]


def test_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(lm.RecordError):
        lm.read_wrdata(tmp_path / "absent.dat", ["ref"])


@pytest.mark.parametrize("text", ["", "0 0.1 0\n", "0 abc\n", "0 nan\n", "1 0.1\n0 0.2\n"])
def test_wrdata_garbled_file_fails(tmp_path, text):
    path = tmp_path / "loop.dat"
    path.write_text(text)
    with pytest.raises(lm.RecordError):
        lm.read_wrdata(path, ["ref"])


def test_short_record_fails():
    grid, ref, fb, vctrl = record(cycles=120)
    with pytest.raises(lm.RecordError):
        judge(grid, ref, fb, vctrl)


def test_figures_refuse_nan():
    with pytest.raises(lm.RecordError):
        lm.format_figures({"locked": 0, "vctrl_mean_v": float("nan")})


def test_on_frequency_from_skips_the_pull_in():
    period = 10e-9 / 9.37
    pull_in = np.cumsum(np.full(20, 9.6 * period))
    locked = pull_in[-1] + np.cumsum(np.array(settled(9.37, 50)) * period)
    edges = np.concatenate((pull_in, locked))
    assert lm.on_frequency_from(edges, 9.37, 10e-9) == 19


def test_on_frequency_from_a_record_that_never_settles_fails():
    edges = np.cumsum(np.full(40, 9.6 * 10e-9 / 9.37))
    with pytest.raises(lm.OffFrequency):
        lm.on_frequency_from(edges, 9.37, 10e-9)


# CHECK RUN

def check(grid, ref, fb, vctrl, first=20e-9 + 30 * TREF, cycles=10, target=N0 / TREF):
    return lm.check_figures(grid, ref, fb, vctrl, VDD, N0, TREF, first, cycles,
                            settled(N0, 1300), target)


def short(**options):
    """A record long enough that its MASH error's mean is the modulator's own."""
    return record(cycles=600, kick=0.002, **options)


@pytest.fixture(scope="module")
def late_rising():
    # FB 1 ns late, VCTRL rising 0.1 mV a ns
    return short(offset=1e-9, drift=0.1e-3 / 1e-9)


def test_check_run_counts_and_follows_the_mash(late_rising):
    figures = check(*late_rising)
    assert figures["count_diff"] == 0
    assert figures["mash_errors"] == 0
    assert figures["start_error_ps"] == pytest.approx(1000, abs=5)


@pytest.mark.parametrize("offset, sign", [(1e-9, 1), (-1e-9, -1)])
def test_check_correction_is_signed_by_the_first_error(offset, sign):
    # VCTRL rises 0.1 mV a ns; the halves' means are five REF periods apart: +-5 mV
    figures = check(*short(offset=offset, drift=0.1e-3 / 1e-9))
    assert figures["correction_mv"] == pytest.approx(5.0 * sign, rel=0.05)


@pytest.mark.parametrize("scale, gained", [(0.999, 100.0), (1.001, -100.0)])
def test_check_phase_gain_of_a_fast_and_a_slow_ring(scale, gained):
    # FB 1 ns late; a ring 0.1% fast pulls FB 10 ps a cycle earlier, so 100 ps over ten
    figures = check(*short(offset=1e-9, osc_scale=scale))
    assert figures["phase_gain_ps"] == pytest.approx(gained, rel=0.03)


@pytest.mark.parametrize("scale", [1.001, 0.998])
def test_check_frequency_of_a_ring_off_target(scale):
    figures = check(*short(osc_scale=scale))
    assert figures["frequency_error_ppm"] == pytest.approx((1 / scale - 1) * 1e6, rel=0.01)


def test_check_hands_on_its_errors_and_mash_entry(late_rising):
    figures = check(*late_rising)
    assert len(figures["raw_errors"]) == 11
    # the record's first compared FB cycle is entry 30 of the modulator's sequence
    assert figures["mash_shift"] == 30


def test_check_sees_a_missing_fb_edge(late_rising):
    grid, ref, fb, vctrl = late_rising
    first = 20e-9 + 34 * TREF
    fb = np.where((grid > first) & (grid < first + 6e-9), 0.0, fb)
    figures = check(grid, ref, fb, vctrl)
    assert figures["count_diff"] == -1
    assert figures["mash_errors"] > 0


def test_check_needs_its_reference_cycles_and_a_gain(late_rising):
    with pytest.raises(lm.RecordError):
        check(*late_rising, first=20e-9 + 595 * TREF)
    with pytest.raises(lm.RecordError):
        check(*late_rising, target=0.0)


def test_window_mean_of_a_ramp_and_outside_the_record():
    time = np.array([0.0, 1.0, 3.0])
    value = np.array([0.0, 1.0, 3.0])
    assert lm.window_mean(time, value, 0.5, 2.5) == pytest.approx(1.5)
    with pytest.raises(lm.RecordError):
        lm.window_mean(time, value, 2.0, 4.0)
