import math
from pathlib import Path

import numpy as np
import pytest

import loop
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


# band 40 lies below band 32, as at ff_n40C_1v89 and -40 C with the first ring; band 56 past
# the last coarse band but one, as at ff_n40C_1v89 with the ring whose hot gain holds
@pytest.mark.parametrize("target_band", [40, 56])
def test_target_in_the_slow_half(monkeypatch, tmp_path, target_band):
    def slow_bank(band, vctrl):
        return spur.TARGET / 0.99 ** target_band * 0.99 ** band * (1 + 0.18 * (vctrl - 0.85))

    def measure(points, folder, header, netlist, vdd, temp=None, **options):
        return [{"band": b, "vctrl": v, "frequency": slow_bank(b, v), "vreg": 1.3} for b, v in points]

    monkeypatch.setattr(spur.oscillator, "measure", measure)
    monkeypatch.setattr(spur.oscillator, "vmid", lambda *args, **kwargs: 0.85)
    gain = spur.oscillator_gain(tmp_path, "header", "netlist", 1.8, None)
    assert gain["band"] == target_band
    assert slow_bank(target_band, gain["vctrl_lock"]) == pytest.approx(spur.TARGET, rel=1e-9)


# LOOP MARGINS

ICP, R1, C1, C2 = 100e-6, 6e3, 100e-12, 7e-12
RELATIVE_GAIN = 0.15                 # K_vco over f, per V
VMID = 0.85


def line(frequency, relative=RELATIVE_GAIN):
    return ([0.45, 1.25], [frequency * (1 + relative * (vctrl - VMID)) for vctrl in (0.45, 1.25)])


def known_blocks(curves=None, lag=None, **currents):
    pump_figures = {"pump_currents": {1: [ICP, ICP]}, "reset_delay": 0.5e-9, **currents}
    table = {band: 1e9 * 0.98 ** band for band in (0, 2, 4, 6)}
    curves = curves or {0: line(1e9)}
    return spur.loop_blocks(pump_figures, (R1, C1, C2), VMID, table, curves, lag, 1.8, "known")


def row(band, point, crossover, margin):
    return {"band": band, "point": point, "vctrl": VMID, "crossover": crossover, "margin": margin}


def test_worst_picked_in_both_orders():
    rows = [row(3, "vmid", 1.6e6, 49.0), row(1, "low", 2.1e6, 44.5),
            row(5, "high", 0.9e6, 56.0), row(2, "low", 2.0e6, 43.9)]
    for order in (rows, rows[::-1]):
        extremes = spur.worst(order)
        assert (extremes["crossover_min"]["band"], extremes["crossover_min"]["point"]) == (5, "high")
        assert (extremes["crossover_max"]["band"], extremes["crossover_max"]["point"]) == (1, "low")
        assert (extremes["phase_margin_min"]["band"], extremes["phase_margin_min"]["point"]) == (2, "low")
    assert spur.point_pct(extremes["crossover_min"]) == pytest.approx(5.3)
    assert spur.point_pct(extremes["crossover_max"]) == pytest.approx(-5.3)
    with pytest.raises(spur.SpurError):
        spur.worst([])


def test_crossover_of_a_known_loop():
    import openloop
    rows, notes = spur.band_margins(known_blocks())
    assert notes == []
    assert sorted({entry["band"] for entry in rows}) == [0, 1, 2, 3, 4]
    centre = next(entry for entry in rows if entry["band"] == 0 and entry["point"] == "vmid")

    # by hand, above the zero and below the C2 pole
    kvco, n = RELATIVE_GAIN * 1e9, 10.0
    hand = ICP * R1 * kvco / (2 * math.pi * n) * C1 / (C1 + C2)
    assert centre["crossover"] == pytest.approx(hand, rel=0.05)

    # the sample-and-hold's magnitude barely moves the crossover, and its phase is pi f T
    crossover, margin = openloop.crossover(ICP, R1, C1, C2, kvco, n)
    assert centre["crossover"] == pytest.approx(crossover, rel=1e-3)
    assert centre["margin"] == pytest.approx(margin - 180 * crossover * 10e-9, abs=0.05)

    # 5.3% below VMID frequency N is 5.3% less, so the loop crosses over higher
    low = next(entry for entry in rows if entry["band"] == 0 and entry["point"] == "low")
    assert low["vctrl"] == pytest.approx(VMID - 0.053 / RELATIVE_GAIN, abs=1e-6)
    assert low["crossover"] == pytest.approx(openloop.crossover(ICP, R1, C1, C2, kvco, 0.947 * n)[0],
                                             rel=1e-3)


def test_band_with_more_gain_is_the_worst():
    # bands 0 to 3 share band 0's shape, band 4 has a third more gain
    blocks = known_blocks(curves={0: line(1e9), 2: line(0.98 ** 2 * 1e9),
                                  4: line(0.98 ** 4 * 1e9, RELATIVE_GAIN * 4 / 3)})
    extremes = spur.worst(spur.band_margins(blocks)[0])
    assert (extremes["crossover_max"]["band"], extremes["crossover_max"]["point"]) == (4, "low")
    assert (extremes["phase_margin_min"]["band"], extremes["phase_margin_min"]["point"]) == (4, "low")
    assert extremes["crossover_min"]["point"] == "high" and extremes["crossover_min"]["band"] != 4


def test_control_lag_takes_phase():
    plain = spur.band_margins(known_blocks())[0][0]
    lagged = spur.band_margins(known_blocks(lag=7e-9))[0][0]
    expected = math.degrees(math.atan(2 * math.pi * lagged["crossover"] * 7e-9))
    assert plain["margin"] - lagged["margin"] == pytest.approx(expected, rel=0.05)


@pytest.mark.parametrize("currents", [{1: [ICP, 0.0]}, {1: [-100e-6, ICP]},
                                      {1: [ICP, float("nan")]}, {1: [None, ICP]}, {1: [ICP]},
                                      {5: [ICP, ICP]}, {}])
def test_non_positive_or_missing_current_fails(currents):
    with pytest.raises(spur.SpurError):
        known_blocks(pump_currents=currents)


def test_missing_pump_figure_fails():
    with pytest.raises(spur.SpurError):
        spur.loop_blocks({"i_up_vmid": ICP, "i_dn_vmid": ICP, "reset_delay": 0.5e-9}, (R1, C1, C2),
                         VMID, {0: 1e9, 2: 0.96e9}, {0: line(1e9)}, None, 1.8, "known")


def test_each_band_takes_its_own_pump_code(monkeypatch):
    # bands 0 to 15 at code 0 and 16 to 31 at code 3: a ninth more current in the second
    monkeypatch.setattr(spur, "PUMP_TABLE", (0, 3, 1, 1))
    flat = {band: 1e9 * 0.995 ** band for band in range(0, 32, 2)}
    blocks = spur.loop_blocks({"pump_currents": {0: [6 * ICP / 7, 6 * ICP / 7], 3: [9 * ICP / 7, 9 * ICP / 7]},
                               "reset_delay": 0.5e-9}, (R1, C1, C2), VMID, flat,
                              {0: line(1e9)}, None, 1.8, "known")
    rows, _ = spur.band_margins(blocks, 0.995 ** 31 * 1e9, 1e9)
    quarters = {}
    for entry in rows:
        if entry["point"] == "vmid":
            quarters.setdefault(entry["band"] >> 4, []).append(entry)
    assert {entry["code"] for entry in quarters[0]} == {0}
    assert {entry["code"] for entry in quarters[1]} == {3}
    low = min(entry["crossover"] for entry in quarters[0])
    high = max(entry["crossover"] for entry in quarters[1])
    import openloop
    kvco, n = RELATIVE_GAIN * 1e9, 10.0
    assert max(entry["crossover"] for entry in quarters[0]) < min(entry["crossover"] for entry in quarters[1])
    assert high / low == pytest.approx(
        openloop.crossover(9 * ICP / 7, R1, C1, C2, kvco, n)[0]
        / openloop.crossover(6 * ICP / 7, R1, C1, C2, kvco, n)[0], rel=0.02)
    extremes = spur.worst(rows)
    assert extremes["crossover_max"]["code"] == 3 and extremes["crossover_min"]["code"] == 0


@pytest.mark.parametrize("table, band, pins", [((1, 1, 1, 1), 40, (0, 1)), ((0, 3, 2, 1), 20, (1, 1)),
                                               ((0, 3, 2, 1), 40, (1, 0)), ((3, 2, 1, 0), 5, (1, 1)),
                                               ((3, 2, 1, 0), 60, (0, 0))])
def test_locked_run_drives_the_band_code(monkeypatch, tmp_path, table, band, pins):
    written = []

    def failed(*args, **kwargs):
        class Result:
            returncode = 1
        return Result()

    monkeypatch.setattr(spur, "PUMP_TABLE", table)
    monkeypatch.setattr(spur.subprocess, "run", failed)
    real = spur.deck
    monkeypatch.setattr(spur, "deck", lambda *args: written.append(real(*args)) or written[-1])
    with pytest.raises(spur.SpurError):
        spur.locked_run(tmp_path, "header", "netlist", 1.8, None, 0.85, band)
    text = written[0]
    assert f"Vpc1 pc1_src 0 {1.8 * pins[0]:g}\n" in text
    assert f"Vpc0 pc0_src 0 {1.8 * pins[1]:g}\n" in text
    assert "vmid vctrl pc1 pc0 sq_cp" in text


def test_falling_or_flat_gain_fails():
    for relative in (-RELATIVE_GAIN, 0.0):
        blocks = known_blocks(curves={0: line(1e9, relative)})
        with pytest.raises(spur.SpurError):
            spur.band_margins(blocks)


def test_missing_curve_fails():
    results = [{"band": 6, "vctrl": 0.45, "frequency": 0.9e9}]
    with pytest.raises(spur.SpurError):
        spur.curves_from(results, [6, 8], {6: 0.95e9, 8: 0.93e9}, VMID)
    with pytest.raises(spur.SpurError):
        spur.curves_from(results, [6], {8: 0.93e9}, VMID)
    with pytest.raises(spur.SpurError):
        known_blocks(curves={0: ([0.45], [0.9e9])})


# BANDS IN USE

def halves(band):
    """Steps of 2.5% in the fast half and 1.5% in the slow one, falling across B5."""
    if band < 32:
        return 1.2e9 * 0.975 ** band
    return 1.2e9 * 0.975 ** 31 * 0.985 ** (band - 30)


def vmid_runner(bank, calls):
    def measure_vmid(bands):
        calls.append(list(bands))
        return {band: bank(band) for band in bands}
    return measure_vmid


def test_table_holds_the_bands_in_use():
    calls = []
    coarse = {band: halves(band) for band in (0, 16, 32, 48)}
    table = spur.measure_table(vmid_runner(halves, calls), coarse)
    truth = spur.in_use([halves(band) for band in range(64)])
    assert truth == [6, 7, 8, 9, 10]
    assert spur.in_use(loop.vmid_table(table)) == truth
    assert set(range(5, 12)) <= set(table)
    assert len(calls) == 1 and spur.table_plan(table) == []


def test_table_across_the_b5_step():
    # a target range in the slow half, reached from a poor first guess
    def slow(band):
        return halves(band) * 1.16e9 / halves(40)

    calls = []
    table = spur.measure_table(vmid_runner(slow, calls), {0: slow(0), 63: slow(63)})
    truth = spur.in_use([slow(band) for band in range(64)])
    assert spur.in_use(loop.vmid_table(table)) == truth
    assert truth[0] >= 32 and len(calls) > 1
    with pytest.raises(spur.SpurError):
        spur.measure_table(vmid_runner(slow, []), {0: slow(0), 63: slow(63)}, rounds=1)


# WHOLE STAGE ON A SYNTHETIC RING

def test_loop_margins_on_a_known_ring(monkeypatch, tmp_path):
    import openloop

    def bank(band, vctrl):
        return 1.2e9 * 0.975 ** band * (1 + RELATIVE_GAIN * (vctrl - VMID))

    calls, logs = [], []

    def measure(points, folder, header, netlist, vdd, temp=None, **options):
        calls.append((list(points), temp))
        return [{"band": b, "vctrl": v, "frequency": bank(b, v), "vreg": 1.3} for b, v in points]

    monkeypatch.setattr(spur.oscillator, "measure", measure)
    pump_calls = []

    def pump_measure(*args, **kwargs):
        pump_calls.append(kwargs)
        return {"pump_currents": {1: [ICP, ICP]}, "reset_delay": 0.5e-9}

    monkeypatch.setattr(spur.pump, "measure", pump_measure)
    monkeypatch.setattr(spur.model, "measure_filter", lambda env, folder, vmid: (R1, C1, C2))
    monkeypatch.setattr(spur.regulator_step, "ring", lambda *args: {"control_lag": 1e-15})
    monkeypatch.setattr(spur, "ran_at", lambda log, temp: logs.append((Path(log).name, temp)))
    gain = {"vmid": VMID, "band": 8, "vctrl_lock": 0.86, "vreg": 1.3,
            "at_vmid": {band: bank(band, VMID) for band in (0, 16, 32, 48, 7, 8, 9)}}
    blocks, rows, notes = spur.loop_margins(tmp_path, "header", "netlist", 1.8, -40.0, gain, "known")

    assert sorted({entry["band"] for entry in rows}) == [6, 7, 8, 9, 10]
    assert len(rows) == 15 and notes == []
    assert {temp for _, temp in calls} == {-40.0}
    assert sorted(logs) == [("filter.log", -40.0), ("pump.log", -40.0), ("ring.log", -40.0)]
    assert [call["codes"] for call in pump_calls] == [[1]]
    assert sorted(blocks.curves) == [6, 8, 10]
    assert (tmp_path / "blocks.json").exists()
    # K_vco over N is the same in every band, so every VMID point crosses over alike
    crossover = openloop.crossover(ICP, R1, C1, C2, RELATIVE_GAIN * 1e9, 10.0)[0]
    for entry in rows:
        if entry["point"] == "vmid":
            assert entry["crossover"] == pytest.approx(crossover, rel=1e-3)
