from pathlib import Path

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


# PUMP CODE

def test_code_pins_carry_the_bits_of_the_code():
    for code, (high, low) in ((0, (0, 0)), (1, (0, 1)), (2, (1, 0)), (3, (1, 1))):
        text = pump.code_pins(code, VDD)
        assert f"Vpc1 pc1_src 0 {VDD * high:g}\n" in text
        assert f"Vpc0 pc0_src 0 {VDD * low:g}\n" in text
        assert "Xpc1 pc1_src 0 0 vdd vdd pc1 sky130_fd_sc_hd__buf_1" in text
        assert "Xpc0 pc0_src 0 0 vdd vdd pc0 sky130_fd_sc_hd__buf_1" in text
    assert "Xpc0 pc0_src 0 0 vddl vddl pc0" in pump.code_pins(1, VDD, "vddl")
    for code in (-1, 4, "1"):
        with pytest.raises(ValueError):
            pump.code_pins(code, VDD)


def test_table_codes_are_each_code_once():
    assert pump.table_codes((1, 1, 1, 1)) == [1]
    assert pump.table_codes((3, 0, 3, 1)) == [0, 1, 3]


def test_deck_holds_each_code_at_vmid_in_the_order_given():
    for codes in ([3, 0], [0, 3]):
        text = pump.deck("h.spice", "n.spice", VDD, [0.45], (), codes)
        runs = text.split("\n\n")
        for code, (high, low) in ((3, (1, 1)), (0, (0, 0))):
            held = [run for run in runs if f"wrdata up_vmid_c{code}.dat" in run]
            assert len(held) == 1
            assert f"alterparam pc1={high}\nalterparam pc0={low}\n" in held[0]
        # the VCTRL points, the leakage and the reset pulse are at the first code
        first = pump.bits(codes[0])
        point = next(run for run in runs if "wrdata up_0.dat" in run)
        reset = next(run for run in runs if "wrdata reset.dat" in run)
        for run in (point, reset):
            assert f"alterparam pc1={first[0]}\nalterparam pc0={first[1]}\n" in run
        assert f".param vc=0.85 lag=0 refon=1 fbon=1 pc1={first[0]} pc0={first[1]}" in text
        assert "ib_cp hold vmid vctrl pc1 pc0 sq_cp" in text


def test_unit_departure_of_known_codes():
    exact = {code: (6 + code) * 15e-6 for code in range(4)}
    assert pump.unit_departure(exact) == pytest.approx(0, abs=1e-12)
    # code 3 drawn at twice its units is far off, and reads alike whichever code is listed first
    doubled = {**exact, 3: 2 * 9 * 15e-6}
    departure = pump.unit_departure(doubled)
    assert departure == pytest.approx(2 / 1.25 - 1, rel=1e-9)
    assert pump.unit_departure(dict(reversed(list(doubled.items())))) == pytest.approx(departure)
    with pytest.raises(pump.PumpError):
        pump.unit_departure({1: 105e-6})
    with pytest.raises(pump.PumpError):
        pump.unit_departure({1: float("nan"), 2: 120e-6})


@pytest.mark.parametrize("codes", [[], [1, 1], [4], [0, -1]])
def test_bad_codes_fail_before_a_run(tmp_path, codes):
    with pytest.raises(pump.PumpError):
        pump.measure(tmp_path, "h.spice", "n.spice", VDD, vctrl_points=(), gain_errors=(), codes=codes)
    assert not (tmp_path / "pump.log").exists()


def fake_ngspice(currents):
    """An ngspice that writes the records a clean run would, with currents by code at VMID."""
    def run(command, cwd, stdout, stderr):
        folder = Path(cwd)
        stdout.write("RESULT vmid 0.8575\nRESULT done 1\n")
        for name in ("vmid", "0"):
            stdout.write(f"RESULT leak_{name} 2e-13\nRESULT leakup_{name} 0\nRESULT leakdn_{name} 0\n")
        names = [f"vmid_c{code}" for code in currents] + ["0"]
        for name in names:
            amps = currents.get(int(name[-1]), 105e-6) if name.startswith("vmid") else 105e-6
            for side, sign in (("up", 1), ("dn", -1)):
                grid, up, dn, flow = held(side, sign * amps)
                rows = np.column_stack([grid, up, grid, dn, grid, flow])
                np.savetxt(folder / f"{side}_{name}.dat", rows)
        grid = np.arange(0.0, 30e-9, STEP)
        up = pulses(grid, [5.1e-9, 15.1e-9], [0.42e-9, 0.42e-9])
        dn = pulses(grid, [5.12e-9, 15.12e-9], [0.40e-9, 0.40e-9])
        np.savetxt(folder / "reset.dat", np.column_stack([grid, up, grid, dn, grid, up, grid, dn]))

        class Result:
            returncode = 0
        return Result()
    return run


def test_measure_reads_each_code_as_its_own(monkeypatch, tmp_path):
    currents = {3: 9 * 15e-6, 0: 6 * 15e-6}
    monkeypatch.setattr(pump.subprocess, "run", fake_ngspice(currents))
    figures = pump.measure(tmp_path, "h.spice", "n.spice", VDD, vctrl_points=(0.85,), gain_errors=(),
                           codes=[3, 0])
    assert figures["pump_currents"][3] == pytest.approx([135e-6, 135e-6], rel=1e-6)
    assert figures["pump_currents"][0] == pytest.approx([90e-6, 90e-6], rel=1e-6)
    assert figures["code"] == 3 and figures["i_up_vmid"] == pytest.approx(135e-6, rel=1e-6)
    assert figures["reset_delay"] == pytest.approx(0.40e-9, abs=2e-12)
    assert figures["leakage"] == pytest.approx(2e-13)


def test_measure_without_a_code_record_fails(monkeypatch, tmp_path):
    run = fake_ngspice({1: 105e-6})
    monkeypatch.setattr(pump.subprocess, "run", run)
    with pytest.raises(pump.loop_measure.RecordError):
        pump.measure(tmp_path, "h.spice", "n.spice", VDD, vctrl_points=(0.85,), gain_errors=(),
                     codes=[1, 2])
