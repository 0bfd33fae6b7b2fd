import sys
from pathlib import Path

import numpy as np
import pytest


import transistor_loop as loop  # noqa: E402
from mash import LATENCY  # noqa: E402

RUSAGE = """
Total iterations = 526129
Transient analysis time = 1434.93
Transient timepoints = 109570
Transient iterations = 522601
"""


def test_transient_cost_reads_ngspice_counts(tmp_path):
    (tmp_path / "run.log").write_text(RUSAGE)
    assert loop.transient_cost(tmp_path, "run") == (1434.93, 109570)


@pytest.mark.parametrize("text", ["", "Transient timepoints = 109570\n",
                                  "Total analysis time = 12\nTransient timepoints = 5\n"])
def test_transient_cost_without_its_lines_fails(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(SystemExit):
        loop.transient_cost(tmp_path, "run")


def test_a_record_cut_short_fails(tmp_path):
    rows = [f"{t:.4e} 0 {t:.4e} 0 {t:.4e} 0.8" for t in [i * 0.1e-9 for i in range(100)]]
    (tmp_path / "loop.dat").write_text("\n".join(rows) + "\n")
    with pytest.raises(SystemExit):
        loop.read_record(tmp_path, 30e-9)
    assert loop.read_record(tmp_path, 9.9e-9)[0].size == 100


def fb_record(folder, pulses):
    def fb(t):
        return 1.8 if any(start < t < start + 1e-9 for start in pulses) else 0.0
    rows = [f"{t:.4e} 0 {t:.4e} {fb(t)} {t:.4e} 0.8" for t in [i * 0.1e-9 for i in range(601)]]
    (folder / "loop.dat").write_text("\n".join(rows) + "\n")


def test_two_fb_edges_are_needed(tmp_path):
    fb_record(tmp_path, [5e-9])
    with pytest.raises(SystemExit):
        loop.reference_timing(tmp_path, 1.8)


@pytest.mark.parametrize("after, ahead_of, enable", [(0.0, 14e-9, 9.5e-9), (20e-9, 24e-9, 19e-9),
                                                    (30e-9, 41e-9, 32.5e-9)])
def test_reference_leads_the_fb_edge_past_its_time(tmp_path, after, ahead_of, enable):
    fb_record(tmp_path, [5e-9, 14e-9, 24e-9, 41e-9, 52e-9])
    ref_delay, pfd_on = loop.reference_timing(tmp_path, 1.8, after)
    assert ref_delay == pytest.approx(ahead_of - loop.PHASE_ERROR - loop.INVERTER_DELAY, abs=0.1e-9)
    assert pfd_on == pytest.approx(enable, abs=0.1e-9)


def test_no_fb_edge_past_its_time_fails(tmp_path):
    fb_record(tmp_path, [5e-9, 14e-9])
    with pytest.raises(SystemExit):
        loop.reference_timing(tmp_path, 1.8, 20e-9)


# AGREEMENT WITH THE MODEL

BLOCKS = Path(__file__).resolve().parent / "cases" / "logic_blocks_tt.json"


def model_step(blocks, band, cycles=300):
    import loop as model
    times, errors, _ = model.phase_step(blocks, band, loop.N0, 1e-9, 0.0, cycles)
    return times, errors


def test_model_agrees_with_its_own_step():
    import loop as model
    blocks = model.Blocks.load(BLOCKS)
    band = model.nearest_band(blocks, loop.N0 / loop.REF_PERIOD)
    figures, _ = loop.agreement(blocks, band, model_step(blocks, band), 1e-9, 0.0, LATENCY)
    assert figures["overshoot_err_pct"] == pytest.approx(0, abs=1)
    assert figures["settle_err_pct"] == pytest.approx(0, abs=1)


def test_a_record_twice_as_slow_differs_by_half_in_settling():
    import loop as model
    blocks = model.Blocks.load(BLOCKS)
    band = model.nearest_band(blocks, loop.N0 / loop.REF_PERIOD)
    times, errors = model_step(blocks, band, 600)
    slow = (times[:times.size // 2 + 8] * 2, errors[:times.size // 2 + 8])
    figures, _ = loop.agreement(blocks, band, slow, 1e-9, 0.0, LATENCY)
    assert figures["settle_err_pct"] == pytest.approx(50, abs=5)


def test_relative_difference_of_a_zero_transistor_figure_fails():
    with pytest.raises(loop.loop_measure.RecordError):
        loop.relative_difference(1.0, 0.0)
    assert loop.relative_difference(12.0, 10.0) == pytest.approx(20)
    assert loop.relative_difference(8.0, 10.0) == pytest.approx(20)


def test_deck_starts_the_regulator_at_its_running_load():
    env = {"SIGNOFF_CORNER": "tt_27C_1v80", "SIGNOFF_VDD": "1.8", "SIGNOFF_HEADER": "h.spice",
           "SIGNOFF_NETLIST": "n.spice"}
    text = loop.deck(env, {"band": 12, "code": 1, "vctrl": 0.859, "zero": 0.859, "vreg": 1.275,
                           "preset_current": -5.48e-4}, 100e-9, 2e-9, 10e-9)
    assert "Bpreset VREG 0 i=-0.000548*max(0, 1 - time/20p)" in text
    assert "v(VREG)=" not in text
    assert "v(xcore.xvco.na)=0 v(xcore.xvco.nb)=1.0" in text


@pytest.mark.parametrize("code, pins", [(0, (0, 0)), (1, (0, 1)), (2, (1, 0)), (3, (1, 1))])
def test_deck_drives_the_pump_code_through_kit_buffers(code, pins):
    env = {"SIGNOFF_CORNER": "tt_27C_1v80", "SIGNOFF_VDD": "1.8", "SIGNOFF_HEADER": "h.spice",
           "SIGNOFF_NETLIST": "n.spice"}
    text = loop.deck(env, {"band": 12, "code": code, "vctrl": 0.859, "zero": 0.859, "vreg": 1.275,
                           "preset_current": -5.48e-4}, 100e-9, 2e-9, 10e-9)
    assert f"Vpc1 pc1_src 0 {1.8 * pins[0]:g}\n" in text and f"Vpc0 pc0_src 0 {1.8 * pins[1]:g}\n" in text
    assert "Xpc1 pc1_src 0 0 vdd vdd pc1 sky130_fd_sc_hd__buf_1" in text
    assert "Xpc0 pc0_src 0 0 vdd vdd pc0 sky130_fd_sc_hd__buf_1" in text
    core = [line for line in text.splitlines() if line.startswith("+ FB I Q IB QB")]
    assert core == ["+ FB I Q IB QB VCTRL VREG pc1 pc0 sq_core"]


def test_deck_without_a_code_takes_the_table_code_of_its_band(monkeypatch):
    env = {"SIGNOFF_CORNER": "tt_27C_1v80", "SIGNOFF_VDD": "1.8", "SIGNOFF_HEADER": "h.spice",
           "SIGNOFF_NETLIST": "n.spice"}
    preset = {"band": 40, "vctrl": 0.859, "zero": 0.859, "vreg": 1.275, "preset_current": -5.48e-4}
    monkeypatch.setattr(loop, "PUMP_TABLE", (0, 1, 3, 2))
    text = loop.deck(env, preset, 100e-9, 2e-9, 10e-9)
    assert "Vpc1 pc1_src 0 1.8\n" in text and "Vpc0 pc0_src 0 1.8\n" in text
    monkeypatch.setattr(loop, "PUMP_TABLE", (3, 2, 0, 1))
    text = loop.deck(env, preset, 100e-9, 2e-9, 10e-9)
    assert "Vpc1 pc1_src 0 0\n" in text and "Vpc0 pc0_src 0 0\n" in text


# COMPARISON FROM A FINISHED RUN

def model_record(folder, cycles=330, vdd=1.8, offset=0.0, regulator=None):
    """A run folder whose record is the model's own phase step, as the loop bench leaves it."""
    import dataclasses
    import loop as model
    from mash import settled
    blocks = dataclasses.replace(model.Blocks.load(BLOCKS), regulator=regulator)
    band = model.nearest_band(blocks, loop.N0 / loop.REF_PERIOD)
    lock = model.lock_vctrl(blocks, band, loop.N0 / loop.REF_PERIOD)
    start = 20e-9
    record = model.run(blocks, band, settled(loop.N0, cycles), lock + offset, 1e-9)
    ref = start + record.ref_edges
    fb = np.concatenate(([start + record.fb_edges[0] - 9 * loop.REF_PERIOD / loop.N0],
                         start + record.fb_edges))

    def pulses(edges, t):
        level = np.zeros_like(t)
        for edge in edges:
            level += np.clip((t - edge) / 100e-12 + 0.5, 0, 1) - np.clip((t - edge - 4e-9) / 100e-12 + 0.5, 0, 1)
        return level * vdd

    stop = ref[-1] + 5e-9
    corners = np.concatenate([edges + offset for edges in (ref, fb)
                              for offset in (-50e-12, 50e-12, 3.95e-9, 4.05e-9)])
    t = np.unique(np.concatenate((np.arange(0, stop, 1e-9), corners[corners < stop], [stop])))
    vctrl = np.interp(t, start + record.ref_edges, record.vctrl)
    rows = np.column_stack((t, pulses(ref, t), t, pulses(fb, t), t, vctrl))
    np.savetxt(folder / "loop.dat", rows, fmt="%.12e")
    blocks.save(folder / "blocks.json")
    (folder / "command.log").write_text(
        f"note: a record made by the model\npreset_band = {band}\npreset_vctrl_v = {lock + offset:.8f}\n"
        f"curve_vctrl_v = {lock:.8f}\nstop_us = {stop * 1e6:.8f}\n")
    return record


@pytest.mark.parametrize("offset", [0.0, -4e-3])
def test_recompare_of_the_model_own_record_agrees(tmp_path, offset):
    model_record(tmp_path, offset=offset)
    figures = loop.recompare(tmp_path)
    assert figures["agree_vctrl_offset_mv"] == pytest.approx(offset * 1e3, abs=0.1)
    assert figures["initial_phase_error_ps"] == pytest.approx(1000, abs=1)
    assert figures["mash_errors"] == 0
    assert figures["overshoot_err_pct"] < 2
    assert figures["settle_err_pct"] < 2


@pytest.mark.parametrize("missing", ["command.log", "blocks.json", "loop.dat"])
def test_recompare_without_a_record_file_fails(tmp_path, missing):
    model_record(tmp_path, cycles=80)
    (tmp_path / missing).unlink()
    with pytest.raises(SystemExit):
        loop.recompare(tmp_path)


def test_recompare_with_a_garbled_command_log_fails(tmp_path):
    model_record(tmp_path, cycles=80)
    (tmp_path / "command.log").write_text("preset_band = twelve\n")
    with pytest.raises(SystemExit):
        loop.recompare(tmp_path)


REGULATOR = {"current_slope": 0.23e-3, "vreg_sensitivity": 0.83,
             "lags": [[290.0, 160e-9], [-292.5, 50e-9]]}


def test_recompare_carries_the_regulator_of_the_record(tmp_path):
    import json
    model_record(tmp_path, regulator=REGULATOR)
    assert loop.recompare(tmp_path)["overshoot_err_pct"] < 2
    # the same record against a model without the regulator, as an older blocks.json reads
    record = json.loads((tmp_path / "blocks.json").read_text())
    del record["regulator"]
    (tmp_path / "blocks.json").write_text(json.dumps(record))
    assert loop.recompare(tmp_path)["overshoot_err_pct"] > 5


def test_a_failed_regulator_measurement_stops_the_bench(tmp_path, monkeypatch):
    import regulator_step

    def fails(env, folder, log=print):
        raise regulator_step.StepError("ngspice exited 1 on regulator/ring.spice")

    for name, value in (("SIGNOFF_HEADER", "h.spice"), ("SIGNOFF_NETLIST", "n.spice"),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_CORNER", "tt_27C_1v80"),
                        ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(loop.cosim, "stage", lambda folder: None)
    monkeypatch.setattr(loop, "measure_presets", fails)
    with pytest.raises(SystemExit, match="presets: ngspice exited 1"):
        loop.main([])


# THE CHECK RUN'S LOCK POINT

@pytest.mark.parametrize("offset", [-8e-3, 12e-3])
def test_ring_lock_point_of_a_ring_off_the_curve(offset):
    # a ring that runs as the model started offset higher reaches the target offset lower
    import dataclasses
    import loop as model
    from mash import mash11
    blocks = dataclasses.replace(model.Blocks.load(BLOCKS), control_lag=12e-9)
    band = model.nearest_band(blocks, loop.N0 / loop.REF_PERIOD)
    lock = model.lock_vctrl(blocks, band, loop.N0 / loop.REF_PERIOD)
    start, shift = lock + 6e-3, 17
    ratios = mash11(loop.N0, shift + 12)[shift:shift + 11]
    errors = model.run(blocks, band, ratios, start + offset, 1e-9).errors
    found, rms = loop.ring_lock_point(blocks, band, start, errors, shift)
    assert found == pytest.approx(lock - offset, abs=0.2e-3)
    assert rms < 1e-12


def test_ring_lock_point_needs_errors():
    import loop as model
    blocks = model.Blocks.load(BLOCKS)
    with pytest.raises(loop.loop_measure.RecordError):
        loop.ring_lock_point(blocks, 12, 0.85, [1e-9, 0.9e-9], 0)
    with pytest.raises(loop.loop_measure.RecordError):
        loop.ring_lock_point(blocks, 12, 0.85, [1e-9, float("nan"), 0.9e-9, 0.8e-9, 0.7e-9], 0)


GOOD_CHECK = {"count_diff": 0, "mash_errors": 0, "correction_mv": 30.5, "phase_gain_ps": 331.0}


@pytest.mark.parametrize("change", [{"count_diff": -1}, {"mash_errors": 2}, {"correction_mv": -30.5},
                                    {"phase_gain_ps": -331.0}])
def test_a_check_run_that_miscounts_or_corrects_the_wrong_way_fails(change):
    assert loop.check_passes(GOOD_CHECK)
    assert not loop.check_passes({**GOOD_CHECK, **change})


def test_a_check_run_without_its_correction_fails():
    # an FB interval off the oscillator period leaves no correction figures
    assert not loop.check_passes({"count_diff": 0, "mash_errors": 10})


@pytest.mark.parametrize("change", [{"count_diff": 1}, {"mash_errors": 3}])
def test_no_lock_point_from_a_check_run_that_miscounts(change):
    import loop as model
    figures = {"count_diff": 0, "mash_errors": 0, "raw_errors": [1e-9] * 11, "mash_shift": 3,
               **change}
    loop.check_lock_point(figures, model.Blocks.load(BLOCKS), 12, 0.85)
    assert "lock_vctrl_v" not in figures and "raw_errors" not in figures
    assert "no lock point" in figures["note"]


# PRE-RUN TRIM

def free_record(folder, frequency, ratio=9, count=14, start=3e-9):
    """A pre-run's FB edges at one ratio of a ring at frequency, on a 20 ps grid."""
    edges = start + ratio / frequency * np.arange(count)
    def fb(t):
        return 1.8 if np.any((edges < t) & (t < edges + 2e-9)) else 0.0
    grid = np.arange(0.0, edges[-1] + 5e-9, 20e-12)
    rows = [f"{t:.6e} 0 {t:.6e} {fb(t)} {t:.6e} 0.8" for t in grid]
    (folder / "loop.dat").write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("scale", [0.995, 1.004])
def test_trim_of_a_slow_and_a_fast_ring(tmp_path, scale):
    import loop as model
    blocks = model.Blocks.load(BLOCKS)
    target = loop.N0 / loop.REF_PERIOD
    free_record(tmp_path, target * scale)
    vctrl = model.lock_vctrl(blocks, 12, target)
    gain = (blocks.frequency(12, vctrl + 5e-3) - blocks.frequency(12, vctrl - 5e-3)) / 10e-3
    trim = loop.ring_trim(tmp_path, 1.8, blocks, 12, vctrl, after=40e-9)
    assert trim == pytest.approx(target * (1 - scale) / gain, rel=0.02)
    assert np.sign(trim) == (1 if scale < 1 else -1)


def test_trim_needs_four_edges_past_the_settling(tmp_path):
    import loop as model
    free_record(tmp_path, loop.N0 / loop.REF_PERIOD, count=6)
    with pytest.raises(SystemExit):
        loop.ring_trim(tmp_path, 1.8, model.Blocks.load(BLOCKS), 12, 0.85, after=40e-9)
