import json
import math
from pathlib import Path

import numpy as np
import pytest

import loop
from loop import Blocks, BlocksError, SampledLoop

VCTRL_POINTS = [0.45 + 0.1 * step for step in range(9)]


def band_frequency(band, vctrl):
    return 1.25e9 * 0.97 ** band * (1 + 0.2 * (vctrl - 0.85))


def scratch_blocks(**changes):
    fields = dict(corner="tt_27C_1v80", ref_period=10e-9, i_up=100e-6, i_dn=100e-6,
                  reset_delay=400e-12, r1=5.5e3, c1=86.8e-12, c2=6.5e-12, vmid=0.85,
                  curves={band: (VCTRL_POINTS, [band_frequency(band, v) for v in VCTRL_POINTS])
                          for band in range(6, 16)},
                  startup=3e-6)
    fields.update(changes)
    return Blocks(**fields)


# BLOCKS

def test_measured_curve_is_returned_where_there_is_one():
    blocks = scratch_blocks()
    assert blocks.frequency(10, 0.65) == pytest.approx(band_frequency(10, 0.65), rel=1e-9)
    assert blocks.gain(10, 0.85) == pytest.approx(0.2 * band_frequency(10, 0.85), rel=1e-6)


def test_band_without_curve_takes_its_vmid_frequency_and_the_nearest_shape():
    blocks = scratch_blocks()
    assert len(blocks.vmid_frequency) == 64
    assert blocks.vmid_measured == list(range(6, 16))
    # the table is straight in log frequency, as the scratch bank is
    assert blocks.frequency(30, 0.85) == pytest.approx(band_frequency(30, 0.85), rel=1e-6)
    assert blocks.frequency(30, 1.05) == pytest.approx(band_frequency(30, 1.05), rel=1e-6)
    assert blocks.frequency(20, 0.85) < blocks.frequency(19, 0.85)


def test_curve_extends_with_its_end_slopes():
    curve = loop.Curve([0.45, 0.85, 1.25], [0.9e9, 1.0e9, 1.05e9])
    assert curve(1.45) == pytest.approx(1.05e9 + curve.slope(1.25) * 0.2)
    assert curve(0.25) == pytest.approx(0.9e9 - curve.slope(0.45) * 0.2)


def test_save_and_load_give_the_same_blocks(tmp_path):
    blocks = scratch_blocks()
    blocks.save(tmp_path / "blocks.json")
    again = Blocks.load(tmp_path / "blocks.json")
    assert again == blocks
    assert again.frequency(22, 0.7) == pytest.approx(blocks.frequency(22, 0.7), rel=1e-12)


@pytest.mark.parametrize("text", ["", "{", json.dumps({"corner": "tt_27C_1v80"})])
def test_a_missing_or_garbled_blocks_file_fails(tmp_path, text):
    path = tmp_path / "blocks.json"
    path.write_text(text)
    with pytest.raises(BlocksError):
        Blocks.load(path)
    with pytest.raises(BlocksError):
        Blocks.load(tmp_path / "none.json")


@pytest.mark.parametrize("change", [{"c1": -1e-12}, {"i_up": float("nan")}, {"curves": {}},
                                    {"vmid_frequency": [1e9] * 10},
                                    {"curves": {3: ([0.85], [1e9])}}])
def test_a_bad_block_value_fails(change):
    with pytest.raises(BlocksError):
        scratch_blocks(**change)


# PUMP AND FILTER

def test_a_known_charge_moves_vctrl_by_q_over_c1_plus_c2():
    blocks = scratch_blocks()
    model = SampledLoop(blocks, 10, 0.8)
    model.cycle(1e-9)
    model.pfd_en = False
    for _ in range(500):
        model.cycle(0.0)
    charge = 100e-6 * 1e-9
    assert model.vctrl - 0.8 == pytest.approx(charge / (86.8e-12 + 6.5e-12), rel=1e-3)
    assert model.zero == pytest.approx(model.vctrl, abs=1e-9)


def test_a_doubled_pump_current_is_seen():
    single = SampledLoop(scratch_blocks(), 10, 0.8)
    double = SampledLoop(scratch_blocks(i_up=200e-6, i_dn=200e-6), 10, 0.8)
    for model in (single, double):
        model.cycle(-0.5e-9)
        model.pfd_en = False
        for _ in range(500):
            model.cycle(0.0)
    assert (double.vctrl - 0.8) / (single.vctrl - 0.8) == pytest.approx(2, rel=1e-3)
    assert single.vctrl - 0.8 == pytest.approx(-50e-15 / 93.3e-12, rel=1e-3)


def test_fb_late_pushes_the_frequency_up_and_early_pulls_it_down():
    blocks = scratch_blocks()
    start = SampledLoop(blocks, 10, 0.8).frequency()
    late = SampledLoop(blocks, 10, 0.8)
    early = SampledLoop(blocks, 10, 0.8)
    late.cycle(0.2e-9)
    early.cycle(-0.2e-9)
    assert late.frequency() > start > early.frequency()
    assert late.vctrl > 0.8 > early.vctrl


def test_mismatch_leaves_charge_at_zero_error_for_the_reset_delay():
    blocks = scratch_blocks(i_up=101e-6, i_dn=99e-6, reset_delay=500e-12)
    pump = blocks.pump(10)
    assert loop.pump_charge(blocks, 0.0, pump) == pytest.approx(2e-6 * 500e-12)
    assert loop.pump_charge(blocks, 1e-9, pump) == pytest.approx(101e-6 * 1e-9 + 2e-6 * 500e-12)
    assert loop.pump_charge(blocks, -1e-9, pump) == pytest.approx(-99e-6 * 1e-9 + 2e-6 * 500e-12)


# PUMP CODE

# sq_cp at (6 + code) units of 15 uA, up 1% strong
UNIT = 15e-6
BY_CODE = {code: [1.01 * (6 + code) * UNIT, (6 + code) * UNIT] for code in range(4)}


def coded_blocks(measured=(0, 1, 2, 3), table=(0, 1, 2, 3), **changes):
    return scratch_blocks(i_up=None, i_dn=None, pump_table=list(table),
                          pump_currents={code: BY_CODE[code] for code in measured}, **changes)


def test_each_quarter_of_the_bank_takes_its_own_code():
    blocks = coded_blocks()
    for band, code in ((0, 0), (15, 0), (16, 1), (31, 1), (32, 2), (47, 2), (48, 3), (63, 3)):
        assert blocks.code(band) == code
        assert blocks.pump(band) == pytest.approx(BY_CODE[code], rel=1e-12)
    reversed_table = coded_blocks(table=(3, 2, 1, 0))
    assert reversed_table.pump(5) == pytest.approx(BY_CODE[3], rel=1e-12)
    assert reversed_table.pump(60) == pytest.approx(BY_CODE[0], rel=1e-12)


def test_unmeasured_codes_follow_the_units():
    # two codes measured: a straight line in units between and beyond them
    blocks = coded_blocks(measured=(0, 3))
    for code in range(4):
        assert blocks.pump_at(code) == pytest.approx(BY_CODE[code], rel=1e-12)
    blocks = coded_blocks(measured=(1, 2))
    assert blocks.pump_at(0) == pytest.approx(BY_CODE[0], rel=1e-12)
    assert blocks.pump_at(3) == pytest.approx(BY_CODE[3], rel=1e-12)
    # one code measured: in proportion to its units
    blocks = coded_blocks(measured=(2,))
    assert blocks.pump_at(0)[1] == pytest.approx(6 * UNIT, rel=1e-12)
    assert blocks.pump_at(3)[1] == pytest.approx(9 * UNIT, rel=1e-12)


def test_a_record_of_one_current_reads_as_the_reset_code(tmp_path):
    blocks = scratch_blocks(i_up=110e-6, i_dn=108e-6)
    assert blocks.pump_table is None and blocks.table == (1, 1, 1, 1)
    for band in (0, 20, 40, 63):
        assert blocks.pump(band) == (110e-6, 108e-6)
    assert blocks.pump_at(3)[0] == pytest.approx(110e-6 * 9 / 7, rel=1e-12)
    blocks.save(tmp_path / "blocks.json")
    record = json.loads((tmp_path / "blocks.json").read_text())
    assert "pump_currents" not in record and "pump_table" not in record
    assert record["i_up"] == 110e-6
    assert Blocks.load(tmp_path / "blocks.json") == blocks


def test_the_logic_bench_record_loads_as_one_code():
    blocks = Blocks.load(Path(__file__).parent / "cases" / "logic_blocks_tt.json")
    assert blocks.pump_currents is None
    assert {blocks.pump(band) for band in range(64)} == {(100e-6, 100e-6)}


def test_currents_by_code_survive_save_and_load(tmp_path):
    blocks = coded_blocks(measured=(0, 2), table=(2, 2, 0, 0))
    blocks.save(tmp_path / "blocks.json")
    record = json.loads((tmp_path / "blocks.json").read_text())
    assert "i_up" not in record and sorted(record["pump_currents"]) == ["0", "2"]
    again = Blocks.load(tmp_path / "blocks.json")
    assert again == blocks
    assert again.pump(40) == pytest.approx(BY_CODE[0], rel=1e-12)


def test_the_band_in_use_sets_the_charge():
    blocks = coded_blocks()
    for band, code in ((5, 0), (50, 3)):
        model = SampledLoop(blocks, band, 0.8)
        model.cycle(1e-9)
        model.pfd_en = False
        for _ in range(500):
            model.cycle(0.0)
        charge = BY_CODE[code][0] * 1e-9 + (BY_CODE[code][0] - BY_CODE[code][1]) * 400e-12
        assert model.vctrl - 0.8 == pytest.approx(charge / (86.8e-12 + 6.5e-12), rel=1e-3)
    # the code set by hand wins over the table, and the band changes the code as it moves
    model = SampledLoop(blocks, 5, 0.8, code=2)
    assert model.pump() == pytest.approx(BY_CODE[2], rel=1e-12)
    model.code = None
    model.band = 40
    assert model.pump() == pytest.approx(BY_CODE[2], rel=1e-12)
    model.band = 16
    assert model.pump() == pytest.approx(BY_CODE[1], rel=1e-12)


@pytest.mark.parametrize("change", [
    {"pump_currents": {}}, {"pump_currents": {4: [100e-6, 100e-6]}},
    {"pump_currents": {1: [100e-6]}}, {"pump_currents": {1: [100e-6, -1e-6]}},
    {"pump_currents": {1: [100e-6, float("nan")]}}, {"pump_currents": {"one": [1e-4, 1e-4]}},
    {"pump_currents": [[1e-4, 1e-4]]},
    {"pump_currents": {1: [1e-4, 1e-4]}, "i_up": 1e-4, "i_dn": 1e-4},
    {"pump_table": [1, 1, 1]}, {"pump_table": [1, 1, 1, 4]}, {"pump_table": [1, 1, "2", 1]},
    {"i_up": None, "i_dn": None}, {"i_dn": None}])
def test_a_garbled_pump_fails(change):
    fields = {"i_up": 100e-6, "i_dn": 100e-6, **change}
    if "pump_currents" in change and "i_up" not in change:
        fields.update(i_up=None, i_dn=None)
    with pytest.raises(BlocksError):
        scratch_blocks(**fields)


def test_a_code_outside_the_pump_fails():
    blocks = coded_blocks()
    for code in (-1, 4, 1.0, None):
        with pytest.raises(BlocksError):
            blocks.pump_at(code)
    with pytest.raises(BlocksError):
        blocks.pump(64)


def test_filter_step_follows_the_charge_and_the_r1_time_constant():
    r1, c1, c2 = 5e3, 80e-12, 8e-12
    network = loop.Filter(r1, c1, c2)
    amps, duration = 50e-6, 2e-9
    state = network.advance((0.8, 0.8, 0.0), duration, amps)
    # charge is shared by C1 and C2; the difference settles with R1 C1 C2 / (C1 + C2)
    tau = r1 * c1 * c2 / (c1 + c2)
    difference = amps * tau / c2 * (1 - math.exp(-duration / tau))
    total = amps * duration / (c1 + c2)
    assert state[0] == pytest.approx(0.8 + total + c1 / (c1 + c2) * difference, rel=1e-9)
    assert state[1] == pytest.approx(0.8 + total - c2 / (c1 + c2) * difference, rel=1e-9)


def test_no_charge_with_the_detector_off():
    model = SampledLoop(scratch_blocks(), 10, 0.8, pfd_en=False)
    for _ in range(10):
        model.cycle(2e-9)
    assert model.vctrl == pytest.approx(0.8, abs=1e-12)


def test_hold_ties_vctrl_to_vmid_and_the_c1_node_follows():
    blocks = scratch_blocks()
    model = SampledLoop(blocks, 10, 1.1, hold=True)
    model.cycle(3e-9)
    assert model.vctrl == 0.85
    assert model.frequency() == pytest.approx(blocks.frequency(10, 0.85))
    for _ in range(2000):
        model.cycle(3e-9)
    assert model.zero == pytest.approx(0.85, abs=1e-4)
    model.hold = False
    model.pfd_en = False
    model.cycle(0.0)
    assert model.vctrl == pytest.approx(0.85, abs=1e-4)


def test_loop_closed_on_the_sampled_model_locks():
    blocks = scratch_blocks()
    model = SampledLoop(blocks, 10, 0.8)
    target = 9.4 / blocks.ref_period
    error = 0.0
    for _ in range(3000):
        model.cycle(error)
        # FB advances by the frequency shortfall each cycle, in seconds
        error += (target - model.last_frequency) / target * blocks.ref_period
    assert model.last_frequency == pytest.approx(target, rel=1e-6)
    assert abs(error) < 5e-12


def test_filter_closed_form_is_the_state_space_solution():
    from scipy.linalg import expm
    r1, c1, c2 = 5.5e3, 86.8e-12, 6.5e-12
    a = np.array([[-1 / (r1 * c2), 1 / (r1 * c2), 0], [1 / (r1 * c1), -1 / (r1 * c1), 0], [1, 0, 0]])
    augmented = np.zeros((4, 4))
    augmented[:3, :3] = a
    augmented[0, 3] = 1 / c2
    start = np.array([0.9, 0.7, 1e-9, 0.0])
    for duration, amps in ((0.4e-9, 100e-6), (7e-9, -60e-6), (10e-9, 0.0)):
        expected = expm(augmented * duration) @ (start + [0, 0, 0, amps])
        state = loop.Filter(r1, c1, c2).advance(tuple(start[:3]), duration, amps)
        assert np.allclose(state, expected[:3], rtol=1e-9, atol=1e-18)


@pytest.mark.parametrize("lag", [4e-9, 12e-9, 0.4e-9])
def test_lagged_control_is_the_state_space_solution(lag):
    # VCTRL, C1 node, integral of VCTRL, the lagged control and its integral
    from scipy.linalg import expm
    r1, c1, c2 = 5.5e3, 86.8e-12, 6.5e-12
    a = np.zeros((6, 6))
    a[0, :2] = [-1 / (r1 * c2), 1 / (r1 * c2)]
    a[1, :2] = [1 / (r1 * c1), -1 / (r1 * c1)]
    a[2, 0] = 1
    a[3, 0], a[3, 3] = 1 / lag, -1 / lag
    a[4, 3] = 1
    a[0, 5] = 1 / c2
    start = np.array([0.9, 0.7, 1e-9, 0.8, 2e-9, 0.0])
    for duration, amps in ((0.4e-9, 100e-6), (7e-9, -60e-6), (10e-9, 0.0)):
        expected = expm(a * duration) @ (start + [0, 0, 0, 0, 0, amps])
        state = loop.Filter(r1, c1, c2, lag).advance(tuple(start[:5]), duration, amps)
        assert np.allclose(state, expected[:5], rtol=1e-9, atol=1e-18)


def test_a_control_lag_raises_the_overshoot_of_a_phase_step():
    runs = {}
    for lag in (None, 5e-9, 10e-9):
        times, errors, _ = loop.phase_step(scratch_blocks(control_lag=lag), 10, 9.37, 1e-9, 0.0, 400)
        runs[lag] = loop.overshoot(times, errors)
    assert runs[None] + 1 < runs[5e-9] < runs[10e-9] - 1


@pytest.mark.parametrize("lag", [0.0, -1e-9, float("nan"), "10n"])
def test_a_garbled_control_lag_fails(lag):
    with pytest.raises(BlocksError):
        scratch_blocks(control_lag=lag)


def test_blocks_keep_the_control_lag(tmp_path):
    scratch_blocks(control_lag=9e-9).save(tmp_path / "blocks.json")
    assert Blocks.load(tmp_path / "blocks.json").control_lag == 9e-9
    scratch_blocks().save(tmp_path / "old.json")
    assert "control_lag" not in json.loads((tmp_path / "old.json").read_text())


# REGULATOR

REGULATOR = {"current_slope": 0.23e-3, "vreg_sensitivity": 0.83,
             "lags": [[290.0, 160e-9], [-292.5, 50e-9]], "settled_resistance": 2.5}


def test_one_lag_sag_after_a_vctrl_step():
    # sag over cycle k: -r G dV exp(-k T / tau) (tau / T) (1 - exp(-T / tau))
    regulator = loop.Regulator({"current_slope": 2e-4, "vreg_sensitivity": 1.0,
                                "lags": [[100.0, 200e-9]]}, 0.80, 10e-9)
    sags = np.array([regulator.sag(0.85) for _ in range(40)])
    cycles = np.arange(40)
    expected = -100 * 2e-4 * 0.05 * np.exp(-cycles / 20) * 20 * (1 - np.exp(-1 / 20))
    assert np.allclose(sags, expected, rtol=1e-9, atol=0)


def test_two_lags_peak_and_recover():
    regulator = loop.Regulator(REGULATOR, 0.80, 10e-9)
    sags = np.array([regulator.sag(0.84) for _ in range(300)])
    peak = int(np.argmin(sags))
    # 9.2 uA of load: the sag peaks near 120 Ohm x 9.2 uA after about 90 ns, then recovers
    assert 5 <= peak <= 14
    assert sags[peak] == pytest.approx(-1.1e-3, rel=0.1)
    assert abs(sags[-1]) < 1e-3 * abs(sags[peak])


def test_regulator_slows_the_frequency_rise_then_lets_it_settle():
    plain = SampledLoop(scratch_blocks(), 10, 0.8)
    sagging = SampledLoop(scratch_blocks(regulator=REGULATOR), 10, 0.8)
    assert sagging.frequency() == pytest.approx(plain.frequency(), rel=1e-12)
    shortfall = []
    for model in (plain, sagging):
        # VCTRL and the C1 node stepped by 50 mV with VREG left where it was
        model.state = [0.85, 0.85]
        model.pfd_en = False
    for _ in range(300):
        plain.cycle(0.0)
        sagging.cycle(0.0)
        shortfall.append(plain.last_frequency - sagging.last_frequency)
    # about 120 Ohm x 0.23 mA/V x 50 mV at the peak, times the VREG sensitivity
    assert max(shortfall) == pytest.approx(120 * 0.23e-3 * 0.05 * 0.83 * band_frequency(10, 0.85),
                                           rel=0.1)
    assert abs(shortfall[-1]) < 1e-3 * max(shortfall)


def test_regulator_raises_the_overshoot_of_a_phase_step():
    runs = {}
    for name, regulator in (("plain", None), ("sagging", REGULATOR)):
        blocks = scratch_blocks(regulator=regulator)
        times, errors, _ = loop.phase_step(blocks, 10, 9.37, 1e-9, 0.0, 400)
        runs[name] = loop.overshoot(times, errors)
    assert runs["sagging"] > runs["plain"] + 2


def test_blocks_keep_the_regulator_and_read_records_without_it(tmp_path):
    blocks = scratch_blocks(regulator=REGULATOR)
    blocks.save(tmp_path / "blocks.json")
    assert Blocks.load(tmp_path / "blocks.json") == blocks
    scratch_blocks().save(tmp_path / "old.json")
    assert "regulator" not in json.loads((tmp_path / "old.json").read_text())
    assert Blocks.load(tmp_path / "old.json").regulator is None


@pytest.mark.parametrize("regulator", [
    {"vreg_sensitivity": 0.83, "lags": [[290.0, 160e-9]]},
    {"current_slope": 0.23e-3, "vreg_sensitivity": float("nan"), "lags": [[290.0, 160e-9]]},
    {"current_slope": 0.23e-3, "vreg_sensitivity": 0.83, "lags": [[290.0, -160e-9]]},
    {"current_slope": 0.23e-3, "vreg_sensitivity": 0.83, "lags": []},
    {"current_slope": 0.23e-3, "vreg_sensitivity": 0.83, "lags": [[290.0]]},
    {"current_slope": "0.23m", "vreg_sensitivity": 0.83, "lags": [[290.0, 160e-9]]}])
def test_a_garbled_regulator_fails(regulator):
    with pytest.raises(BlocksError):
        scratch_blocks(regulator=regulator)
