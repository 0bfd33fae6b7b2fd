import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tb"))
import logic_cases  # noqa: E402
from loop_harness import Harness  # noqa: E402
from mash import mash11  # noqa: E402

BLOCKS = ROOT / "tests" / "cases" / "logic_blocks_tt.json"


class Detector(Harness):
    """The harness's detector and records without a simulator."""

    def __init__(self):
        self.now = 0
        self.up_since = self.down_since = None
        self.net = 0.0
        self.blocks = type("B", (), {"ref_period": 10e-9})()

    def at(self, ns):
        self.now = round(ns * 1000)
        return self


# DETECTOR

def test_late_fb_pushes_up():
    detector = Detector()
    detector.at(0).detector_ref()
    detector.at(1).detector_fb()
    assert detector.at(10).close_window() == pytest.approx(1e-9)


def test_early_fb_pushes_down():
    detector = Detector()
    detector.at(8).detector_fb()
    detector.at(10).detector_ref()
    assert detector.close_window() == pytest.approx(-2e-9)


def test_slow_fb_holds_up_across_cycles():
    detector = Detector()
    detector.at(0).detector_ref()
    assert detector.at(10).close_window() == pytest.approx(10e-9 * 0.999)
    detector.detector_ref()
    detector.at(13).detector_fb()
    assert detector.at(20).close_window() == pytest.approx(3e-9)


# RECORDS

class Record:
    def __init__(self, p_values=(), frequencies=()):
        self.p_values = list(p_values)
        self.frequencies = list(frequencies)


def triangle(depth, locked=300, cycles=3500, f0=937e6):
    samples = [(edge, f0) for edge in range(locked)]
    for k in range(cycles):
        position = k % 3125
        share = min(position, 3125 - position) / 1562.5
        samples.append((locked + k, f0 * (1 - depth * share)))
    return Record(frequencies=samples), locked


def test_spread_depth_of_a_known_triangle():
    record, start = triangle(0.005)
    depth, bottom = logic_cases.spread_depth(record, start)
    assert depth == pytest.approx(0.005, rel=0.03)
    assert abs(bottom - 1562) <= 40


def test_up_spread_reads_negative():
    record, start = triangle(-0.005)
    depth, _ = logic_cases.spread_depth(record, start)
    assert depth < 0


def test_spread_record_too_short_fails():
    record, start = triangle(0.005, cycles=1000)
    with pytest.raises(AssertionError, match="too short"):
        logic_cases.spread_depth(record, start)


def test_mash_sequence_after_search():
    p_values = [7] * 50 + [ratio - 8 for ratio in mash11(9.37, 1200)]
    assert logic_cases.mash_mismatch(Record(p_values), 9.37) is None
    p_values[50 + 400] += 1
    assert logic_cases.mash_mismatch(Record(p_values), 9.37) == 400
    assert logic_cases.mash_mismatch(Record([7] * 50 + [ratio - 8 for ratio in mash11(9.38, 1200)]),
                                     9.37) is not None


def test_mash_sequence_cut_short_fails():
    with pytest.raises(AssertionError, match="only"):
        logic_cases.mash_mismatch(Record([7] * 5 + [1] * 10), 9.37)
    with pytest.raises(AssertionError, match="never left"):
        logic_cases.mash_mismatch(Record([7] * 100), 9.37)
