import math

import control
import numpy as np
import pytest

import loop
from test_model_loop import scratch_blocks


def second_order_error(zeta, natural, times, step=1e-9):
    """Error left by the unit step response of a standard second-order loop."""
    system = control.tf([natural ** 2], [1, 2 * zeta * natural, natural ** 2])
    _, response = control.step_response(system, times)
    return step * (1 - response)


TIMES = np.arange(0, 4e-6, 10e-9)


# OVERSHOOT AND SETTLING

@pytest.mark.parametrize("zeta", [0.3, 0.5, 0.7])
def test_overshoot_of_a_second_order_step(zeta):
    errors = second_order_error(zeta, 2 * math.pi * 1.5e6, TIMES)
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    assert loop.overshoot(TIMES, errors) == pytest.approx(expected, rel=0.02)


def test_overshoot_sign_and_offset_do_not_matter():
    errors = second_order_error(0.5, 2 * math.pi * 1.5e6, TIMES)
    assert loop.overshoot(TIMES, -errors + 50e-12) == pytest.approx(
        loop.overshoot(TIMES, errors), rel=1e-9)


def test_no_overshoot_for_a_first_order_decay():
    errors = 1e-9 * np.exp(-TIMES / 200e-9)
    assert loop.overshoot(TIMES, errors) == pytest.approx(0.0, abs=1e-3)


def test_settling_of_a_first_order_decay():
    errors = 1e-9 * np.exp(-TIMES / 200e-9)
    assert loop.settling(TIMES, errors, 0.05) == pytest.approx(200e-9 * math.log(20), rel=0.01)
    assert loop.settling(TIMES, errors, 0.02) == pytest.approx(200e-9 * math.log(50), rel=0.01)


def test_settling_of_a_second_order_step_is_its_envelope():
    zeta, natural = 0.5, 2 * math.pi * 1.5e6
    errors = second_order_error(zeta, natural, TIMES)
    settled = loop.settling(TIMES, errors, 0.05)
    # the last 5% crossing lies within one half-period before the envelope reaches 5%
    envelope = -math.log(0.05 * math.sqrt(1 - zeta ** 2)) / (zeta * natural)
    half_period = math.pi / (natural * math.sqrt(1 - zeta ** 2))
    assert envelope - half_period < settled <= envelope


def test_a_record_that_never_settles_fails():
    growing = 1e-9 * np.cos(2 * math.pi * 2e6 * TIMES) * np.exp(-TIMES / 20e-6)
    with pytest.raises(loop.NotSettled):
        loop.settling(TIMES, growing, 0.05)
    drifting = 1e-9 * np.exp(-TIMES / 200e-9) + 1e-9 * TIMES / TIMES[-1]
    with pytest.raises(loop.NotSettled):
        loop.settling(TIMES, drifting, 0.05)


@pytest.mark.parametrize("times, errors", [
    (TIMES[:5], np.ones(5)),
    (TIMES, np.zeros(TIMES.size)),
    (TIMES[::-1], np.exp(-TIMES / 200e-9)),
    (TIMES, np.full(TIMES.size, np.nan)),
    (TIMES, np.ones(TIMES.size - 1)),
])
def test_a_garbled_response_fails(times, errors):
    with pytest.raises(ValueError):
        loop.overshoot(times, errors)
    with pytest.raises(ValueError):
        loop.settling(times, errors, 0.05)


# LOOP GAIN

def test_crossover_of_a_wide_zero_loop_with_the_hold():
    # zero far below and pole far above: fc = Icp R1 Kvco / (2 pi N), phase 90 less the hold
    blocks = scratch_blocks(r1=5e3, c1=1e-6, c2=1e-15)
    vctrl = 0.85
    kvco = blocks.gain(10, vctrl)
    n = blocks.frequency(10, vctrl) * blocks.ref_period
    crossover, margin = loop.margins(blocks, 10, vctrl)
    assert crossover == pytest.approx(100e-6 * 5e3 * kvco / (2 * math.pi * n), rel=0.01)
    assert margin == pytest.approx(90 - 180 * crossover * blocks.ref_period, abs=0.3)


def test_phase_margin_follows_zero_pole_and_hold():
    blocks = scratch_blocks()
    crossover, margin = loop.margins(blocks, 10, 0.85)
    w = 2 * math.pi * crossover
    r1, c1, c2 = blocks.r1, blocks.c1, blocks.c2
    expected = math.degrees(math.atan(w * r1 * c1) - math.atan(w * r1 * c1 * c2 / (c1 + c2))
                            - w * blocks.ref_period / 2)
    assert margin == pytest.approx(expected, abs=0.2)
    assert 1e6 < crossover < 2.2e6


@pytest.mark.parametrize("lag", [5e-9, 15e-9])
def test_control_lag_takes_its_phase_at_crossover(lag):
    blocks = scratch_blocks(control_lag=lag)
    crossover, margin = loop.margins(blocks, 10, 0.85)
    w = 2 * math.pi * crossover
    r1, c1, c2 = blocks.r1, blocks.c1, blocks.c2
    expected = math.degrees(math.atan(w * r1 * c1) - math.atan(w * r1 * c1 * c2 / (c1 + c2))
                            - w * blocks.ref_period / 2 - math.atan(w * lag))
    assert margin == pytest.approx(expected, abs=0.2)


def test_doubled_pump_current_raises_the_crossover():
    base = loop.margins(scratch_blocks(), 10, 0.85)[0]
    double = loop.margins(scratch_blocks(i_up=200e-6, i_dn=200e-6), 10, 0.85)[0]
    assert 1.6 < double / base < 2.1


def test_crossover_follows_the_local_slope_of_the_curve():
    # a band that tunes twice as steeply above VMID crosses over higher there
    vctrl = [0.45, 0.65, 0.85, 1.05, 1.25]
    frequency = [0.90e9, 0.92e9, 0.94e9, 0.98e9, 1.02e9]
    blocks = scratch_blocks(curves={10: (vctrl, frequency), 11: (vctrl, [f * 0.97 for f in frequency])})
    below = loop.margins(blocks, 10, 0.6)[0]
    above = loop.margins(blocks, 10, 1.1)[0]
    assert 1.6 < above / below < 2.3


def test_band_points_at_vmid_and_five_percent_either_side():
    blocks = scratch_blocks()
    points = loop.band_points(blocks, 10)
    centre = blocks.frequency(10, 0.85)
    assert points["vmid"] == 0.85
    assert blocks.frequency(10, points["low"]) == pytest.approx(centre * 0.947, rel=1e-6)
    assert blocks.frequency(10, points["high"]) == pytest.approx(centre * 1.053, rel=1e-6)


def test_a_point_beyond_the_control_range_is_none():
    vctrl = [0.45, 0.85, 1.25]
    blocks = scratch_blocks(curves={10: (vctrl, [0.97e9, 1.0e9, 1.02e9]),
                                    11: (vctrl, [0.94e9, 0.97e9, 0.99e9])})
    points = loop.band_points(blocks, 10)
    assert points["high"] is None
    assert points["low"] is None


def test_bands_in_use_cover_the_range_and_fall_with_frequency():
    blocks = scratch_blocks()
    bands = loop.bands_in_use(blocks)
    assert loop.nearest_band(blocks, 1.04e9) == bands[0]
    assert loop.nearest_band(blocks, 0.92e9) == bands[-1]
    assert bands == list(range(bands[0], bands[-1] + 1))


# SAMPLED LOOP AGAINST THE Z-DOMAIN LOOP

def test_phase_step_of_the_sampled_loop_is_the_z_domain_response():
    blocks = scratch_blocks()
    lock = loop.lock_vctrl(blocks, 10, 10 / blocks.ref_period)
    record = loop.run(blocks, 10, np.full(400, 10.0), lock, 1e-9)
    closed = control.feedback(1, loop.sampled_open_loop(blocks, 10, lock))
    _, expected = control.step_response(closed, record.ref_edges)
    assert np.max(np.abs(record.errors - 1e-9 * expected)) < 0.01e-9


def test_phase_step_removes_the_mash_error():
    blocks = scratch_blocks()
    times, errors, vctrl = loop.phase_step(blocks, 10, 9.37, 1e-9, 0.0, 400)
    lock = loop.lock_vctrl(blocks, 10, 9.37 / blocks.ref_period)
    assert times.size == errors.size == vctrl.size == 400 - 15
    assert errors[0] > 0.4e-9
    # the 16-cycle mean bends smoothly: the same mean of the raw errors, with the
    # +-1 ns MASH wander left in, bends by 0.14 ns from one window to the next
    assert np.max(np.abs(np.diff(errors, 2))) < 0.02e-9
    assert abs(errors[-50:].mean()) < 5e-12
    assert vctrl[-50:].mean() == pytest.approx(lock, abs=1e-3)
    assert 10 < loop.overshoot(times, errors) < 60


def test_a_vctrl_offset_is_a_frequency_step():
    blocks = scratch_blocks()
    plain = loop.phase_step(blocks, 10, 9.37, 1e-9, 0.0, 400)
    offset = loop.phase_step(blocks, 10, 9.37, 1e-9, 0.02, 400)
    # VCTRL 20 mV high runs the ring fast, so FB comes early and the error falls faster
    assert offset[2][0] > plain[2][0] + 0.005
    assert offset[2][-1] == pytest.approx(plain[2][-1], abs=1e-4)
    assert offset[1][5] < plain[1][5] - 0.1e-9


def test_mash_correction_matches_the_loop_bench():
    import loop_measure
    rng = np.random.default_rng(1)
    n0, period = 9.37, 10e-9
    from mash import settled
    ratios = np.array(settled(n0, 300), dtype=float)
    fb_edges = np.concatenate(([0.3e-9], 0.3e-9 + np.cumsum(ratios[:-1]) * period / n0))
    fb_edges += rng.normal(0, 5e-12, fb_edges.size)
    ref_edges = np.arange(-2, 305) * period
    _, raw, corrected = loop_measure.phase_errors(ref_edges, fb_edges, n0, period)
    ours = loop.mash_corrected(fb_edges - np.arange(300) * period, ratios, n0, period)
    assert np.allclose(raw, fb_edges - np.arange(300) * period, atol=1e-15)
    assert np.allclose(ours, corrected, atol=1e-15)
