from pathlib import Path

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


def test_a_clock_that_skips_cycles_fails():
    # A buffer that passes every third cycle as it starts is not a slow ring
    time_axis, ck = clock_record(1.2e9)
    _, skipping = clock_record(0.4e9)
    ck = np.where(time_axis < 14e-9, skipping, ck)
    with pytest.raises(oscillator.MeasureError, match="not steady"):
        oscillator.figures(time_axis, ck, ck, ck, ck, 1.8, settle=10e-9, cycles=4)


def test_a_slow_steady_ring_is_measured():
    time_axis, ck = clock_record(0.3e9, stop=80e-9)
    result = oscillator.figures(time_axis, ck, ck, ck, ck, 1.8, settle=24e-9, cycles=4)
    assert result["frequency"] == pytest.approx(0.3e9, rel=1e-4)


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


# LEVELS AND BAND STEPS

def test_plan_groups_levels_and_orders_bands():
    points = [(16, 1.25), (10, 0.85), (16, 0.85), (10, 0.85)]
    levels = oscillator.plan(points, expected=[1e9, 1e9, 0.5e9, 1e9], settle=10e-9,
                             step_settle=2e-9, cycles=4)
    assert [vctrl for vctrl, _ in levels] == [0.85, 1.25]
    low = levels[0][1]
    assert [segment.band for segment in low] == [10, 16]
    # band 10 settles after the operating point, band 16 after its step and
    # gets the longer window of its lower expected frequency
    assert low[0].settle == pytest.approx(10e-9)
    assert low[0].stop == pytest.approx(10e-9 + (4 + oscillator.MARGIN) / 1e9)
    assert low[1].start == pytest.approx(low[0].stop)
    # 10 to 16 turns the plates of B3 and B1 off
    wait = 2e-9 + oscillator.PLATE_SETTLE * (oscillator.PLATES[3] + oscillator.PLATES[1])
    assert low[1].stop - low[1].start == pytest.approx(wait + (4 + oscillator.MARGIN) / 0.5e9)


def test_step_that_turns_plates_off_waits_longer():
    assert oscillator.step_settle_time(16, 17) == pytest.approx(oscillator.STEP_SETTLE)
    assert oscillator.step_settle_time(17, 16) == pytest.approx(
        oscillator.STEP_SETTLE + oscillator.PLATE_SETTLE * oscillator.PLATES[0])
    # 32 to 31 turns B5's plates off, and 31 to 32 every other plate
    others = sum(oscillator.PLATES[bit] for bit in range(5))
    assert oscillator.step_settle_time(32, 31) == pytest.approx(
        oscillator.STEP_SETTLE + 0.25e-9 * oscillator.PLATES[5])
    assert oscillator.step_settle_time(31, 32) == pytest.approx(oscillator.STEP_SETTLE + 0.25e-9 * others)


BANK = """C {sky130_fd_pr/cap_mim_m3_1.sym} 0 700 0 0 {name=CB4A model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 700 0 0 {name=CB4B model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -250 0 0 {name=CDN model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 700 0 0 {name=CB3
model=cap_mim_m3_1
L=3 W=2 MF=2 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 700 0 0 {name=CB2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 700 0 0 {name=CB1 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 700 0 0 {name=CB0 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 700 0 0 {name=CB5A model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 670 0 1 {name=l1 lab=NA}
"""


def test_plates_are_summed_by_bit_from_the_schematic(tmp_path):
    path = tmp_path / "sq_vco.sch"
    path.write_text(BANK)
    # VBN's capacitor CDN is no band plate, and MF multiplies
    assert oscillator.plate_areas(path) == pytest.approx({5: 36.0, 4: 32.0, 3: 12.0, 2: 4.0, 1: 2.25, 0: 1.0})


def test_plates_refuse_a_bank_without_every_bit(tmp_path):
    path = tmp_path / "sq_vco.sch"
    path.write_text(BANK.replace("name=CB0", "name=CX0"))
    with pytest.raises(oscillator.MeasureError, match="bits"):
        oscillator.plate_areas(path)
    with pytest.raises(oscillator.MeasureError, match="no band plates"):
        oscillator.plate_areas(tmp_path / "missing.sch")


def test_plates_of_sq_vco_rise_with_the_bit():
    areas = [oscillator.PLATES[bit] for bit in range(6)]
    assert areas == sorted(areas)


def test_plan_refuses_bad_expectations():
    with pytest.raises(oscillator.MeasureError):
        oscillator.plan([(1, 0.85), (2, 0.85)], expected=[1e9])
    with pytest.raises(oscillator.MeasureError):
        oscillator.plan([(1, 0.85)], expected=[0.0])


def test_band_sources_step_at_segment_starts():
    segments = [oscillator.Segment(15, 0.0, 1e-9, 5e-9), oscillator.Segment(16, 5e-9, 7e-9, 9e-9)]
    sources = {line.split()[0]: line for line in oscillator.band_sources(segments, 1.8)}
    # 15 is 001111 and 16 is 010000
    assert sources["Vb4"].endswith("pwl(0 0 5e-09 0 5.02e-09 1.8)")
    assert sources["Vb0"].endswith("pwl(0 1.8 5e-09 1.8 5.02e-09 0)")
    assert sources["Vb5"].endswith("pwl(0 0)")


def stepped_record(path, first, second, switch, stop=40e-9):
    """One level's record: a clock at first until switch, then at second."""
    time_axis, early = clock_record(first, stop=stop)
    _, late = clock_record(second, stop=stop, start=switch)
    ck = np.where(time_axis < switch, early, late)
    write_record(path, time_axis, ck)


@pytest.mark.parametrize("first, second", [(1.05e9, 0.93e9), (0.93e9, 1.05e9)])
def test_each_segment_reads_its_own_band(tmp_path, monkeypatch, first, second):
    points = [(12, 0.85), (7, 0.85)]
    levels = oscillator.plan(points, expected=[0.8e9, 0.8e9], settle=4e-9, step_settle=2e-9)
    switch = levels[0][1][1].start

    def fake_run(points, folder, *args, **options):
        stepped_record(Path(folder, "level_0.txt"), first, second, switch)
        return 1.0

    monkeypatch.setattr(oscillator, "run", fake_run)
    results = oscillator.measure(points, tmp_path, "header", "netlist", 1.8,
                                 expected=[0.8e9, 0.8e9], settle=4e-9, step_settle=2e-9)
    # results come back in the order asked, band 7 first in the level
    assert [result["band"] for result in results] == [12, 7]
    assert results[1]["frequency"] == pytest.approx(first, rel=1e-3)
    assert results[0]["frequency"] == pytest.approx(second, rel=1e-3)


def test_segment_too_short_for_its_band_fails(tmp_path, monkeypatch):
    points = [(3, 0.85), (4, 0.85)]
    levels = oscillator.plan(points, expected=[1e9, 1e9], settle=4e-9, step_settle=2e-9)

    def fake_run(points, folder, *args, **options):
        # the second band runs at a third of the frequency its window was sized for
        stepped_record(Path(folder, "level_0.txt"), 1e9, 0.33e9, levels[0][1][1].start)
        return 1.0

    monkeypatch.setattr(oscillator, "run", fake_run)
    with pytest.raises(oscillator.MeasureError, match="band 4"):
        oscillator.measure(points, tmp_path, "header", "netlist", 1.8, expected=[1e9, 1e9],
                           settle=4e-9, step_settle=2e-9)


def test_missing_level_record_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(oscillator, "run", lambda *args, **options: 1.0)
    with pytest.raises(oscillator.MeasureError, match="no record"):
        oscillator.measure([(3, 0.85)], tmp_path, "header", "netlist", 1.8)


def test_failed_operating_point_fails():
    log = ("Warning: source stepping failed\n"
           "Error: The operating point could not be simulated successfully.\n"
           "Transient solution failed -\n")
    with pytest.raises(oscillator.MeasureError):
        oscillator.check_log(log)


def test_deck_has_no_transient_fallback():
    text = oscillator.deck([(16, 0.85), (17, 0.85), (16, 1.25)], "header.spice", "netlist.spice", 1.8)
    assert "optran 1 1 1 0 " in text
    assert text.count("\ntran ") == 2 + 2       # two pre-runs, then one a level
    assert "alter @Vb0[pwl] = [ 0 0 " in text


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


def test_bands_to_add_reach_past_both_ends():
    # 0.95 to 1.02 GHz reaches neither end of 0.91 to 1.04 GHz
    curves = {10: straight(10, 0.98e9, 1.02e9), 11: straight(11, 0.95e9, 1.00e9)}
    assert osc.bands_to_add(curves, [10, 11]) == [9, 12]
    curves = {10: straight(10, 0.90e9, 1.06e9), 11: straight(11, 0.95e9, 1.00e9)}
    assert osc.bands_to_add(curves, [10, 11]) == []


def test_a_lone_band_takes_its_slower_neighbour():
    # band 0 covers the whole range, as at ss_125C_1v71 and -40 C
    curves = {0: straight(0, 0.67e9, 1.14e9)}
    assert osc.bands_to_add(curves, [0]) == [1]
    curves = {63: straight(63, 0.67e9, 1.14e9)}
    assert osc.bands_to_add(curves, [63]) == [62]
    curves = {0: straight(0, 0.95e9, 1.14e9)}
    assert osc.bands_to_add(curves, [0]) == [1]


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


def test_slope_at_vmid_needs_only_its_neighbours():
    vctrl = [0.45, 0.65, 0.8574, 1.05, 1.25]
    frequency = [0.84e9, 0.87e9, 0.90e9, 0.93e9, 0.95e9]
    full = osc.gain_figures(osc.Curve(20, vctrl, frequency), 0.85737)["vmid"]
    three = osc.gain_figures(osc.Curve(20, vctrl[1:4], frequency[1:4]), 0.85737)["vmid"]
    assert three == pytest.approx(full, rel=1e-4)
    # weighted harmonic mean of 144.65 and 155.76 MHz/V, the secants either side
    assert full == pytest.approx(150.06, abs=0.05)


def test_gain_of_a_straight_curve():
    curve = osc.Curve(1, [0.45, 0.65, 0.85, 1.05, 1.25], [0.90e9, 0.93e9, 0.96e9, 0.99e9, 1.02e9])
    gains = osc.gain_figures(curve, 0.85)
    for name in ("vmid", "low", "high"):
        assert gains[name] == pytest.approx(150, rel=1e-6)
    assert gains["plus"] == pytest.approx(150, rel=1e-6)
    assert gains["minus"] == pytest.approx(150, rel=1e-6)


def test_every_band_gets_the_ends_and_vmid():
    assert osc.curve_vctrl(0.8574) == [0.45, 0.8574, 1.25]
    assert osc.gain_vctrl(0.8574) == [0.65, 1.05]
    assert osc.slope_vctrl(0.85737) == [0.65, 0.8574, 1.05]
    assert osc.gain_bands([5, 6, 7, 8, 9]) == [5, 7, 9]
    assert osc.gain_bands([9]) == [9]


def test_windows_below_vmid_hold_a_band_tuned_30_percent_down():
    vmid = 0.85737
    assert osc.floor_share(osc.VCTRL_MIN, vmid) < 0.7
    assert osc.floor_share(0.65, vmid) == osc.floor_share(osc.VCTRL_MIN, vmid)
    # a band never runs below its VMID frequency at VMID and above
    for vctrl in osc.curve_vctrl(vmid)[1:] + [1.05]:
        assert osc.floor_share(vctrl, vmid) == osc.FLOOR


def test_each_level_carries_its_own_running_load_preset(tmp_path, monkeypatch):
    points = [(12, 0.95), (12, 0.75)]

    def fake_run(points, folder, *args, **options):
        # levels run lowest VCTRL first
        for index in range(2):
            stepped_record(Path(folder, f"level_{index}.txt"), 0.9e9, 0.9e9, 40e-9)
        Path(folder, "oscillator.log").write_text(
            "running = 1.0e-03\npreset_current_0 = -5.40e-04\n"
            "running = 1.1e-03\npreset_current_1 = -5.60e-04\n")
        return 1.0

    monkeypatch.setattr(oscillator, "run", fake_run)
    results = oscillator.measure(points, tmp_path, "header", "netlist", 1.8,
                                 expected=[0.8e9, 0.8e9], settle=4e-9)
    assert [result["preset_current"] for result in results] == [-5.60e-4, -5.40e-4]


# GAIN RATIO OVER TEMPERATURE

def test_gain_ratio_of_a_known_pair():
    ratios, (worst, band) = osc.gain_ratios({10: 360.0}, {10: 150.0}, -40.0, 125.0)
    assert ratios == {10: pytest.approx(2.4)}
    assert (worst, band) == (pytest.approx(2.4), 10)


def test_gain_ratio_is_cold_over_hot_at_either_end():
    cold = {7: 380.0, 14: 361.0, 20: 342.0}
    hot = {7: 200.0, 14: 190.0, 20: 180.0}
    from_cold = osc.gain_ratios(cold, hot, -40.0, 125.0)
    from_hot = osc.gain_ratios(hot, cold, 125.0, -40.0)
    assert from_cold == from_hot
    assert from_cold[0][14] == pytest.approx(1.9)


def test_worst_gain_ratio_in_both_orders():
    cold = {7: 380.0, 14: 400.0, 20: 400.0}
    hot = {7: 200.0, 14: 200.0, 20: 160.0}
    for order in ([7, 14, 20], [20, 14, 7]):
        here = {band: cold[band] for band in order}
        there = {band: hot[band] for band in order}
        for ratios, worst in (osc.gain_ratios(here, there, -40.0, 125.0),
                              osc.gain_ratios(there, here, 125.0, -40.0)):
            assert worst == (pytest.approx(2.5), 20)
            assert ratios[7] == pytest.approx(1.9)
            assert ratios[14] == pytest.approx(2.0)


@pytest.mark.parametrize("other", [{7: 200.0}, {7: 200.0, 20: 0.0}, {7: 200.0, 20: -180.0},
                                   {7: 200.0, 20: float("nan")}, {7: 200.0, 20: float("inf")}])
def test_missing_or_bad_gain_fails(other):
    with pytest.raises(osc.BenchError, match="band 20"):
        osc.gain_ratios({7: 380.0, 20: 342.0}, other, -40.0, 125.0)
    with pytest.raises(osc.BenchError, match="band 20"):
        osc.gain_ratios(other, {7: 380.0, 20: 342.0}, 125.0, -40.0)


def test_gain_ratio_needs_two_ends_and_a_band():
    with pytest.raises(osc.BenchError):
        osc.gain_ratios({7: 380.0}, {7: 200.0}, 125.0, 125.0)
    with pytest.raises(osc.BenchError):
        osc.gain_ratios({}, {}, -40.0, 125.0)


# RANGE MARGINS AND CHAIN FIGURES

def test_range_margins_at_two_percent():
    top, bottom = osc.range_margins(0.9016e9, 1.0608e9)
    assert top == pytest.approx(2.0, abs=1e-9)
    assert bottom == pytest.approx(2.0, abs=1e-9)


def test_range_margins_keep_their_ends_apart():
    top, bottom = osc.range_margins(0.86e9, 1.0443e9)
    assert top == pytest.approx(0.4135, abs=1e-3)
    assert bottom == pytest.approx(6.522, abs=1e-3)
    top, bottom = osc.range_margins(0.93e9, 1.03e9)
    assert top < 0 and bottom < 0


def test_chain_figures_from_a_search_that_turned():
    runs = [{"right": True}, {"right": True}, {"right": False}]
    found, notes = osc.chain_figures(1.6483e9, runs, 1.19615e9)
    assert found["chain_highest_ghz"] == pytest.approx(1.6483)
    assert found["chain_ratio"] == pytest.approx(1.378, abs=1e-3)
    assert notes == []
    found, _ = osc.chain_figures(1.6483e9, list(reversed(runs)), 1.19615e9)
    assert found["chain_ratio"] == pytest.approx(1.378, abs=1e-3)


def test_chain_figures_flag_a_lower_bound_and_a_miss():
    found, notes = osc.chain_figures(1.6671e9, [{"right": True}] * 4, 1.07674e9)
    assert found["chain_ratio"] == pytest.approx(1.5483, abs=1e-3)
    assert "lower bound" in notes[0]
    found, notes = osc.chain_figures(None, [{"right": False}] * 4, 1.07674e9)
    assert found == {} and "no chain_highest_ghz" in notes[0]


def test_end_frequencies_take_the_control_range_ends():
    results = [{"band": 4, "vctrl": 0.45, "frequency": 0.90e9},
               {"band": 4, "vctrl": 1.05, "frequency": 1.00e9},
               {"band": 4, "vctrl": 1.25, "frequency": 1.05e9},
               {"band": 5, "vctrl": 0.45, "frequency": 0.85e9}]
    assert osc.end_frequencies(results, 4) == (0.90e9, 1.05e9)
    with pytest.raises(osc.BenchError):
        osc.end_frequencies(results, 5)
