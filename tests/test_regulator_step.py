import numpy as np
import pytest

import regulator_step as step

DI = 9e-6                     # load step, A


def sag(t, settled, slow, tau_slow, tau_fast):
    """VREG change after a DI load step at t = 0 in the form that recovery() fits."""
    t = np.maximum(t, 0)
    per_amp = (settled + slow * np.exp(-t / tau_slow) - (settled + slow) * np.exp(-t / tau_fast))
    return -DI * per_amp * (t > 0)


def ldo_record(settled=2.5, slow=290.0, tau_slow=160e-9, tau_fast=50e-9, noise=0.0):
    time_axis = np.arange(0, step.LOAD_AT + step.LOAD_RECORD, 0.5e-9)
    vreg = 1.275 + sag(time_axis - step.LOAD_AT, settled, slow, tau_slow, tau_fast)
    vreg += noise * np.random.default_rng(1).standard_normal(time_axis.size)
    return time_axis, vreg


# REGULATOR RECOVERY

def test_two_lag_recovery_is_found():
    result = step.recovery(*ldo_record(), step.LOAD_AT, DI)
    (slow, tau_slow), (fast, tau_fast) = result["lags"]
    assert result["settled_resistance"] == pytest.approx(2.5, abs=0.05)
    assert slow == pytest.approx(290, rel=0.01)
    assert tau_slow == pytest.approx(160e-9, rel=0.01)
    assert fast == pytest.approx(-292.5, rel=0.01)
    assert tau_fast == pytest.approx(50e-9, rel=0.01)


def test_first_order_recovery_is_found():
    # VREG drops at once by 120 Ohm x DI and recovers with 300 ns to 3 Ohm x DI
    time_axis, vreg = ldo_record(settled=3.0, slow=117.0, tau_slow=300e-9, tau_fast=0.3e-9)
    result = step.recovery(time_axis, vreg, step.LOAD_AT, DI)
    (slow, tau_slow), (_, tau_fast) = result["lags"]
    assert slow == pytest.approx(117, rel=0.02)
    assert tau_slow == pytest.approx(300e-9, rel=0.02)
    assert tau_fast < 2e-9
    assert result["settled_resistance"] == pytest.approx(3.0, abs=0.2)
    assert result["peak_resistance"] == pytest.approx(120, rel=0.02)


def test_recovery_against_the_step_sign():
    # the same record read with the step the other way round is a rise, not a sag
    result = step.recovery(*ldo_record(), step.LOAD_AT, -DI)
    assert result["lags"][0][0] == pytest.approx(-290, rel=0.01)
    assert result["settled_resistance"] == pytest.approx(-2.5, abs=0.05)


def test_recovery_survives_solver_noise():
    result = step.recovery(*ldo_record(noise=2e-6), step.LOAD_AT, DI)
    assert result["lags"][0][1] == pytest.approx(160e-9, rel=0.05)


@pytest.mark.parametrize("garble", ["nan", "short", "flat", "no_step", "ringing", "backwards"])
def test_a_garbled_recovery_fails(garble):
    time_axis, vreg = ldo_record()
    if garble == "nan":
        vreg[300] = np.nan
    elif garble == "short":
        time_axis, vreg = time_axis[:110], vreg[:110]
    elif garble == "flat":
        vreg = np.full_like(vreg, 1.275)
    elif garble == "no_step":
        time_axis, vreg = time_axis[time_axis > step.LOAD_AT + 1e-9], vreg[time_axis > step.LOAD_AT + 1e-9]
    elif garble == "ringing":
        t = np.maximum(time_axis - step.LOAD_AT, 0)
        vreg = 1.275 - 1e-3 * np.sin(2 * np.pi * t / 200e-9) * np.exp(-t / 1e-6)
    elif garble == "backwards":
        time_axis = time_axis[::-1].copy()
    with pytest.raises(step.StepError):
        step.recovery(time_axis, vreg, step.LOAD_AT, DI)


def test_a_zero_load_step_fails():
    with pytest.raises(step.StepError):
        step.recovery(*ldo_record(), step.LOAD_AT, 0.0)


# RING AGAINST VREG AND VCTRL

def ring_record(frequency=0.937e9, vreg_gain=0.78e9, vctrl_gain=0.15e9, current=0.83e-3,
                conductance=0.92e-3, slope=0.23e-3, vreg_step=step.VREG_STEP,
                vctrl_step=step.VCTRL_STEP, lag=0.0, dead=0.0):
    """A ring whose frequency follows VCTRL through a dead time and a first-order lag."""
    time_axis = np.arange(0, step.RING_STOP, 5e-12)
    vreg = 1.275 + vreg_step * (time_axis >= step.VREG_AT)
    vctrl = 0.859 + vctrl_step * (time_axis >= step.VCTRL_AT)
    since = np.clip(time_axis - step.VCTRL_AT - dead, 0, None)
    control = 0.859 + vctrl_step * (time_axis >= step.VCTRL_AT + dead) * (
        1 - np.exp(-since / lag) if lag > 0 else 1)
    rate = (frequency + vreg_gain * (vreg - 1.275) + vctrl_gain * (control - 0.859))
    phase = np.concatenate(([0.0], np.cumsum(rate[1:] * np.diff(time_axis))))
    ck = 0.9 - 0.9 * np.cos(2 * np.pi * phase)
    ring = current + conductance * (vreg - 1.275) + slope * (vctrl - 0.859)
    return time_axis, ck, vreg, vctrl, ring


def test_ring_gains_of_a_known_record():
    figures = step.ring_figures(*ring_record(), 1.8)
    assert figures["frequency"] == pytest.approx(0.937e9, rel=1e-4)
    assert figures["vreg_gain"] == pytest.approx(0.78e9, rel=0.02)
    assert figures["vreg_sensitivity"] == pytest.approx(0.78 / 0.937, rel=0.02)
    assert figures["vctrl_gain"] == pytest.approx(0.15e9, rel=0.02)
    assert figures["ring_current"] == pytest.approx(0.83e-3, rel=1e-3)
    assert figures["conductance"] == pytest.approx(0.92e-3, rel=0.02)
    assert figures["current_slope"] == pytest.approx(0.23e-3, rel=0.02)


@pytest.mark.parametrize("lag, dead", [(10e-9, 0.0), (5e-9, 0.0), (6e-9, 2e-9)])
@pytest.mark.parametrize("sign", [1, -1])
def test_control_lag_of_a_known_ring(lag, dead, sign):
    figures = step.ring_figures(*ring_record(lag=lag, dead=dead, vctrl_step=sign * step.VCTRL_STEP), 1.8)
    # the step is read from the middle of its 100 ps edge
    assert figures["control_lag"] == pytest.approx(lag + dead - step.EDGE / 2, rel=0.05)


def test_an_instant_ring_has_no_control_lag():
    assert abs(step.ring_figures(*ring_record(), 1.8)["control_lag"]) < 0.2e-9


def test_control_lag_needs_a_frequency_step_and_edges():
    time_axis, ck, *_ = ring_record(lag=10e-9)
    with pytest.raises(step.StepError):
        step.control_lag(time_axis, ck, 1.8, step.VCTRL_AT, 0.94e9, 0.0, step.RING_STOP)
    with pytest.raises(step.StepError):
        step.control_lag(time_axis, np.zeros_like(ck), 1.8, step.VCTRL_AT, 0.937e9, 3e6,
                         step.RING_STOP)


def test_a_ring_record_without_its_steps_fails():
    with pytest.raises(step.StepError):
        step.ring_figures(*ring_record(vreg_step=0.0), 1.8)
    with pytest.raises(step.StepError):
        step.ring_figures(*ring_record(vctrl_step=0.0), 1.8)


def test_a_stopped_ring_fails():
    time_axis, ck, vreg, vctrl, ring = ring_record()
    ck[time_axis > 70e-9] = 0
    with pytest.raises(step.StepError):
        step.ring_figures(time_axis, ck, vreg, vctrl, ring, 1.8)


def test_a_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(step.StepError):
        step.read_columns(tmp_path / "ring.dat", 4)
    (tmp_path / "ring.dat").write_text("0 1 2\n" * 20)
    with pytest.raises(step.StepError):
        step.read_columns(tmp_path / "ring.dat", 4)


# DECKS

def test_decks_step_what_they_measure():
    ring = step.ring_deck("h.spice", "n.spice", 1.8, 12, 0.85915, 1.27537)
    assert "Rforce vreg_src vreg 0.1" in ring
    assert "1.27537 5.6e-08 1.27537 5.61e-08 1.28037" in ring
    assert "Vring vreg vreg_ring 0" in ring and "i(Vring)" in ring
    # band 12 is 001100
    assert "Vb3 b3_src 0 1.8" in ring and "Vb2 b2_src 0 1.8" in ring and "Vb4 b4_src 0 0" in ring
    ldo = step.ldo_deck("h.spice", "n.spice", 1.8, 0.83e-3, 0.92e-3, 1.2754, 9e-6)
    assert "Bload vreg 0 i=0.00083+0.00092*(v(vreg)-1.2754)+9e-06*" in ldo
    assert "sq_vco" not in ldo


def test_a_run_that_cannot_simulate_fails(tmp_path):
    (tmp_path / "cells.spice").write_text("* no cells\n")
    with pytest.raises(step.StepError):
        step.measure(tmp_path / "run", tmp_path / "absent.spice", tmp_path / "cells.spice", 1.8,
                     12, 0.859, 1.275)
