import math

import numpy as np
import pytest

import loop
import model as bench
from test_model_loop import scratch_blocks


# FILTER

def admittance(frequency, r1, c1, c2):
    s = 2j * np.pi * frequency
    return s * c2 + s * c1 / (1 + s * r1 * c1)


FREQUENCY = np.logspace(3, 9, 61)


def test_filter_fit_returns_r1_c1_c2():
    r1, c1, c2 = bench.fit_filter(FREQUENCY, admittance(FREQUENCY, 5.5e3, 86.8e-12, 6.5e-12))
    assert r1 == pytest.approx(5.5e3, rel=1e-4)
    assert c1 == pytest.approx(86.8e-12, rel=1e-4)
    assert c2 == pytest.approx(6.5e-12, rel=1e-4)


def test_filter_fit_tells_c1_from_c2():
    r1, c1, c2 = bench.fit_filter(FREQUENCY, admittance(FREQUENCY, 8.4e3, 4.3e-12 * 10, 57e-12 / 10))
    assert (c1, c2) == (pytest.approx(43e-12, rel=1e-4), pytest.approx(5.7e-12, rel=1e-4))


@pytest.mark.parametrize("values", [FREQUENCY[:3], FREQUENCY[::-1]])
def test_filter_fit_refuses_too_few_or_reversed_points(values):
    with pytest.raises(bench.BenchError):
        bench.fit_filter(values, admittance(FREQUENCY, 5.5e3, 86.8e-12, 6.5e-12)[:values.size])


def test_filter_fit_refuses_a_plain_capacitor():
    with pytest.raises(bench.BenchError):
        bench.fit_filter(FREQUENCY, 2j * np.pi * FREQUENCY * 90e-12)


# START-UP

def startup_record(delay, tau, stop=12e-6):
    time_axis = np.linspace(0, stop, 6001)
    enable = np.where(time_axis >= 1.5e-6, 1.8, 0.0)
    settle = np.clip(time_axis - 1.5e-6 - delay, 0, None)
    output = 1.3 * (1 - np.exp(-settle / tau)) * (time_axis > 1.5e-6 + delay)
    return time_axis, enable, output


def test_startup_is_the_last_output_to_settle():
    time_axis, enable, slow = startup_record(1e-6, 0.5e-6)
    _, _, fast = startup_record(0.2e-6, 0.2e-6)
    expected = 1e-6 + 0.5e-6 * math.log(100)
    for outputs in ({"vreg": slow, "vref": fast}, {"vref": fast, "vreg": slow}):
        assert bench.startup_time(time_axis, enable, outputs, 1.8) == pytest.approx(expected, abs=5e-9)


def test_startup_that_never_settles_fails():
    time_axis, enable, _ = startup_record(1e-6, 0.5e-6)
    with pytest.raises(bench.BenchError):
        bench.startup_time(time_axis, enable, {"vreg": 1.3 * time_axis / time_axis[-1]}, 1.8)
    with pytest.raises(bench.BenchError):
        bench.startup_time(time_axis, np.zeros(time_axis.size), {"vreg": np.ones(time_axis.size)}, 1.8)


# BAND SEARCH

BANK = {band: 1.18e9 * 0.983 ** band for band in range(64)}


@pytest.mark.parametrize("target", [0.92e9, 0.947e9, 0.99e9, 1.04e9, 1.0123e9])
def test_search_keeps_the_nearest_band(target):
    chosen = bench.search(BANK, target)
    assert chosen == min(BANK, key=lambda band: abs(BANK[band] - target))


def test_search_asks_for_the_bands_it_visits():
    with pytest.raises(bench.Unmeasured) as first:
        bench.search({}, 1e9)
    assert first.value.band == 32
    slow_half = {32: BANK[32]}
    with pytest.raises(bench.Unmeasured) as second:
        bench.search(slow_half, 1e9)
    assert second.value.band == 16


def test_search_rounds_measure_only_visited_bands():
    calls = []

    def measure_vmid(bands):
        calls.append(bands)
        return {band: BANK[band] for band in bands}

    targets = bench.search_targets()
    measured = bench.measure_search(measure_vmid, targets)
    assert len(calls) <= 7
    assert calls[0] == [32]
    assert len(measured) < 24
    for target in targets:
        assert bench.search(measured, target) == bench.search(BANK, target)


def test_search_targets_span_a_band_step_at_both_ends():
    targets = bench.search_targets()
    assert min(targets) == pytest.approx(0.92e9)
    assert max(targets) == pytest.approx(1.04e9)
    assert sum(target < 0.96e9 for target in targets) == bench.SEARCH_TARGETS + 1


# FIGURES

def test_loop_figures_name_every_band_in_use():
    blocks = scratch_blocks()
    figures, notes = bench.loop_figures(blocks)
    assert len(notes) == 1 and "least phase margin on band" in notes[0]
    for band in loop.bands_in_use(blocks):
        for point in ("vmid", "low", "high"):
            assert f"crossover_mhz_b{band}_{point}" in figures
            assert f"phase_margin_deg_b{band}_{point}" in figures
    assert figures["phase_margin_deg_min"] == min(
        value for name, value in figures.items() if name.startswith("phase_margin_deg_b"))


def straddling_bank():
    """Bands 14 to 19 in use, across the step from band[5:4] = 0 to 1."""
    vctrl = [0.45, 0.65, 0.85, 1.05, 1.25]
    return {band: (vctrl, [1.04e9 * 0.975 ** (band - 14) * (1 + 0.2 * (v - 0.85)) for v in vctrl])
            for band in range(12, 22)}


def test_loop_figures_say_where_the_worst_lies():
    # the quarter at code 3 has half as much pump again as the one at code 0, so it holds
    # the greatest crossover, whichever quarter it is
    pump = {code: [(6 + code) * 15e-6] * 2 for code in range(4)}
    for table, strong in (((3, 0, 0, 0), {14, 15}), ((0, 3, 0, 0), {16, 17, 18, 19})):
        blocks = scratch_blocks(i_up=None, i_dn=None, pump_currents=pump, pump_table=list(table),
                                curves=straddling_bank())
        assert loop.bands_in_use(blocks) == [14, 15, 16, 17, 18, 19]
        figures, notes = bench.loop_figures(blocks)
        assert figures["crossover_max_code"] == 3 and figures["crossover_max_band"] in strong
        assert figures["crossover_min_code"] == 0 and figures["crossover_min_band"] not in strong
        rows, _ = loop.band_margins(blocks, bench.LOW_TARGET, bench.HIGH_TARGET)
        extremes = loop.worst_margins(rows)
        assert figures["crossover_min_point_pct"] == pytest.approx(
            loop.point_pct(extremes["crossover_min"]))
        assert figures["phase_margin_deg_min"] == pytest.approx(extremes["phase_margin_min"]["margin"])
        assert loop.where(extremes["crossover_max"]) in notes[-1]
        assert loop.where(extremes["phase_margin_min"]) in notes[-1]


def test_loop_figures_follow_the_code_of_the_band():
    pump = {code: [(6 + code) * 15e-6] * 2 for code in range(4)}
    low = scratch_blocks(i_up=None, i_dn=None, pump_currents=pump, pump_table=[0, 0, 0, 0])
    high = scratch_blocks(i_up=None, i_dn=None, pump_currents=pump, pump_table=[3, 3, 3, 3])
    slow, fast = bench.loop_figures(low)[0], bench.loop_figures(high)[0]
    # about sqrt(9/6) above the zero, less the sample-and-hold
    ratio = fast["crossover_mhz_min"] / slow["crossover_mhz_min"]
    assert 1.15 < ratio < 1.5
    assert fast["crossover_min_code"] == 3 and slow["crossover_min_code"] == 0
    assert fast["phase_margin_deg_min"] != slow["phase_margin_deg_min"]


def test_block_figures_give_each_measured_code():
    pump = {0: [90e-6, 89e-6], 3: [135e-6, 134e-6]}
    figures = bench.block_figures(scratch_blocks(i_up=None, i_dn=None, pump_currents=pump))
    assert figures["i_up_ua_code0"] == pytest.approx(90) and figures["i_dn_ua_code3"] == pytest.approx(134)
    assert "i_up_ua_code1" not in figures
    figures = bench.block_figures(scratch_blocks(i_up=101e-6, i_dn=99e-6))
    assert figures["i_up_ua_code1"] == pytest.approx(101) and figures["i_dn_ua_code1"] == pytest.approx(99)


def test_loop_figures_note_a_point_out_of_reach():
    vctrl = [0.45, 0.85, 1.25]
    curves = {band: (vctrl, [f * 0.97 ** (band - 8) for f in (0.97e9, 1.0e9, 1.02e9)])
              for band in range(6, 12)}
    figures, notes = bench.loop_figures(scratch_blocks(curves=curves))
    assert notes and "does not reach" in notes[0]
    assert not any(name.endswith("_high") for name in figures)


def test_figures_that_are_not_finite_fail():
    assert bench.format_figures({"lock_us": 12.5, "band": 10}) == "lock_us = 12.5\nband = 10"
    with pytest.raises(bench.BenchError):
        bench.format_figures({"spread_pct": float("nan")})


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(bench.BenchError):
        bench.environment()
    assert bench.main([]) == 1


def test_a_garbled_blocks_file_makes_the_bench_exit_nonzero(tmp_path, monkeypatch):
    for name, value in (("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"), ("SIGNOFF_DIR", str(tmp_path)),
                        ("SIGNOFF_CORNER", "tt_27C_1v80"), ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, value)
    (tmp_path / "bad.json").write_text("{")
    assert bench.main(["--blocks", str(tmp_path / "bad.json")]) == 1


def test_curve_plan_measures_the_ends_and_middle_and_every_band_at_vmid():
    table = [BANK[band] for band in range(64)]
    at_vmid = {band: BANK[band] for band in (8, 12)}
    bands, points = bench.curve_plan(table, at_vmid, 0.857)
    in_use = sorted({bench.nearest(table, target) for target in np.arange(0.92e9, 1.041e9, 1e6)})
    assert bands == [in_use[0], in_use[len(in_use) // 2], in_use[-1]]
    assert {band for band, vctrl in points if vctrl == 0.857} == set(in_use) - {8, 12}
    assert sum(1 for band, vctrl in points if vctrl != 0.857) == 3 * len(bench.CURVE_POINTS)


def slow_bank(fastest):
    vctrl = [0.45, 0.65, 0.85, 1.05, 1.25]
    return {band: (vctrl, [fastest * 0.97 ** band * (1 + 0.05 * (v - 0.85)) for v in vctrl])
            for band in range(6)}


def test_a_channel_out_of_reach_gives_a_note_and_no_worst_spread(tmp_path):
    blocks = scratch_blocks(curves=slow_bank(0.95e9))
    figures, notes = bench.spread_figures(blocks, tmp_path)
    assert "spread_pct_9v2" in figures
    assert "spread_pct" not in figures and "peak_drop_db" not in figures
    assert any("N0 = 10.4" in note for note in notes)


def test_a_step_out_of_reach_gives_a_note(tmp_path):
    figures, notes = bench.step_figures(scratch_blocks(curves=slow_bank(0.85e9)), tmp_path)
    assert figures == {}
    assert "does not reach" in notes[0]


def test_step_figures_of_the_scratch_loop(tmp_path):
    figures, notes = bench.step_figures(scratch_blocks(), tmp_path)
    assert not notes
    assert 10 < figures["step_overshoot_pct"] < 60
    assert 0.3 < figures["step_settle_us"] < 3
    assert (tmp_path / "step.png").exists()


# CONTROL LAG

@pytest.mark.parametrize("lag", [8e-9, 16e-9])
def test_control_lag_is_measured_at_the_step_channel_lock_point(monkeypatch, tmp_path, lag):
    import regulator_step
    blocks = scratch_blocks()
    band = loop.nearest_band(blocks, bench.STEP_CHANNEL / bench.REF_PERIOD)
    lock = loop.lock_vctrl(blocks, band, bench.STEP_CHANNEL / bench.REF_PERIOD)
    results = [{"band": band, "vctrl": lock - 0.2, "vreg": 1.27},
               {"band": band, "vctrl": lock + 0.01, "vreg": 1.28},
               {"band": band + 1, "vctrl": lock, "vreg": 1.29}]
    asked = {}

    def ring(folder, header, netlist, vdd, band_asked, vctrl, vreg):
        asked.update(band=band_asked, vctrl=vctrl, vreg=vreg)
        return {"control_lag": lag}

    monkeypatch.setattr(regulator_step, "ring", ring)
    env = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "vdd": 1.8}
    assert bench.control_lag(env, tmp_path, blocks, results) == lag
    assert asked == {"band": band, "vctrl": pytest.approx(lock), "vreg": 1.28}


# SEARCH ROUNDS

def test_search_round_retries_a_slow_band_with_longer_windows():
    import oscillator
    calls = []

    def measure(points, **options):
        calls.append(options.get("slowest"))
        if "slowest" not in options:
            raise oscillator.MeasureError("band 32: 4 rising CK edges, 5 needed")
        return [{"band": band, "vctrl": vctrl, "frequency": 0.41e9} for band, vctrl in points]

    results = bench.search_round(measure, [(63, 0.81)])
    assert calls == [None, bench.SEARCH_SLOWEST]
    assert results[0]["frequency"] == 0.41e9
    assert bench.SEARCH_SLOWEST < 0.41e9


def test_search_round_measures_once_when_the_window_holds():
    calls = []

    def measure(points, **options):
        calls.append(options)
        return [{"band": 0, "vctrl": 0.81, "frequency": 0.91e9}]

    assert bench.search_round(measure, [(0, 0.81)])[0]["frequency"] == 0.91e9
    assert calls == [{}]


def test_search_round_fails_when_the_retry_fails():
    import oscillator

    def measure(points, **options):
        raise oscillator.MeasureError("no edges")

    with pytest.raises(oscillator.MeasureError):
        bench.search_round(measure, [(63, 0.81)])
