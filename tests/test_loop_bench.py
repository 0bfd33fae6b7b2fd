import sys
from pathlib import Path

import pytest


import transistor_loop as loop  # noqa: E402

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


def test_two_fb_edges_are_needed(tmp_path):
    rows = [f"{t:.3e} 0 {t:.3e} {1.8 if 5e-9 < t < 6e-9 else 0} {t:.3e} 0.8" for t in
            [i * 0.2e-9 for i in range(151)]]
    (tmp_path / "loop.dat").write_text("\n".join(rows) + "\n")
    with pytest.raises(SystemExit):
        loop.first_fb_edges(tmp_path, 1.8)


def test_first_fb_edges_in_order(tmp_path):
    def fb(t):
        return 1.8 if (5e-9 < t < 6e-9 or 14e-9 < t < 15e-9) else 0.0
    rows = [f"{t:.4e} 0 {t:.4e} {fb(t)} {t:.4e} 0.8" for t in [i * 0.1e-9 for i in range(301)]]
    (tmp_path / "loop.dat").write_text("\n".join(rows) + "\n")
    first, second = loop.first_fb_edges(tmp_path, 1.8)
    assert first == pytest.approx(5.0e-9, abs=0.1e-9)
    assert second == pytest.approx(14.0e-9, abs=0.1e-9)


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
    figures, _ = loop.agreement(blocks, band, model_step(blocks, band), 1e-9, 0.0, 0)
    assert figures["overshoot_err_pct"] == pytest.approx(0, abs=1)
    assert figures["settle_err_pct"] == pytest.approx(0, abs=1)


def test_a_record_twice_as_slow_differs_by_half_in_settling():
    import loop as model
    blocks = model.Blocks.load(BLOCKS)
    band = model.nearest_band(blocks, loop.N0 / loop.REF_PERIOD)
    times, errors = model_step(blocks, band, 600)
    slow = (times[:times.size // 2 + 8] * 2, errors[:times.size // 2 + 8])
    figures, _ = loop.agreement(blocks, band, slow, 1e-9, 0.0, 0)
    assert figures["settle_err_pct"] == pytest.approx(50, abs=5)


def test_relative_difference_of_a_zero_transistor_figure_fails():
    with pytest.raises(loop.loop_measure.RecordError):
        loop.relative_difference(1.0, 0.0)
    assert loop.relative_difference(12.0, 10.0) == pytest.approx(20)
    assert loop.relative_difference(8.0, 10.0) == pytest.approx(20)


def test_deck_starts_the_regulator_at_its_running_load():
    env = {"SIGNOFF_CORNER": "tt_27C_1v80", "SIGNOFF_VDD": "1.8", "SIGNOFF_HEADER": "h.spice",
           "SIGNOFF_NETLIST": "n.spice"}
    text = loop.deck(env, {"band": 12, "vctrl": 0.859, "zero": 0.859, "vreg": 1.275,
                           "preset_current": -5.48e-4}, 100e-9, 2e-9, 10e-9)
    assert "Bpreset VREG 0 i=-0.000548*max(0, 1 - time/20p)" in text
    assert "v(VREG)=" not in text
    assert "v(xcore.xvco.na)=0 v(xcore.xvco.nb)=1.0" in text
