import sys
from pathlib import Path

import pytest


import loop  # noqa: E402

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
