import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tb"))
import logic_cases  # noqa: E402
from loop import Blocks, SampledLoop  # noqa: E402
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


# PUMP AT THE LOGIC'S CODE

class Pin:
    def __init__(self, name, level):
        self._name = name
        self.value = level


class Outputs:
    """sq_logic's outputs as the harness reads them, without a simulator."""

    def __init__(self, **levels):
        levels = dict(dict(band=13, pc=1, hold=0, pfd_en=1, en_vco=1, en_ldo=1, lock=0, lol=0,
                           cal_fail=0, p=1), **levels)
        for name, level in levels.items():
            setattr(self, name, Pin(name, level))
        self.seq = type("Seq", (), {"state": Pin("state", 5)})()
        self.clk_ref, self.clk_fb = Pin("clk_ref", 0), Pin("clk_fb", 0)


def test_model_pump_follows_pc():
    blocks = Blocks.load(BLOCKS)
    assert blocks.pump_at(3) != blocks.pump_at(1)
    harness = Harness(Outputs(pc=3), BLOCKS, start_delay=0.0)
    assert harness.loop.code == 1
    harness.on_ref()
    assert harness.loop.code == 3 and harness.loop.pump() == blocks.pump_at(3)
    assert logic_cases.model_pump(harness, 3) == pytest.approx(sum(blocks.pump_at(3)) / 2)
    harness.dut.pc.value = 0
    harness.on_ref()
    assert harness.loop.pump() == blocks.pump_at(0)
    with pytest.raises(AssertionError, match="pc is 3"):
        logic_cases.model_pump(harness, 3)


def test_unknown_pc_fails():
    harness = Harness(Outputs(pc="x"), BLOCKS, start_delay=0.0)
    with pytest.raises(AssertionError, match="pc is x"):
        harness.on_ref()


def vctrl_step(code, error):
    blocks = Blocks.load(BLOCKS)
    loop = SampledLoop(blocks, 13, blocks.vmid, code=code)
    loop.cycle(error)
    return loop.vctrl - blocks.vmid


def test_model_charge_follows_the_code():
    # the synthetic record's one pump current is code 1's, 7 units
    late, early = vctrl_step(3, 1e-9), vctrl_step(0, -1e-9)
    assert late > 0 and early < 0
    assert late / -early == pytest.approx(9 / 6, rel=1e-6)
    assert vctrl_step(1, 1e-9) / vctrl_step(2, 1e-9) == pytest.approx(7 / 8, rel=1e-6)


def search_record(pc_events):
    harness = Harness(Outputs(pc=2, band=13), BLOCKS, start_delay=0.0)
    harness.on_ref()
    harness.events = [(0.0, "pc", 1, 0), (1e-6, "state", 4, 0), (5e-6, "state", 5, 0),
                      *((time, "pc", level, 0) for time, level in pc_events)]
    harness.last = {"band": 13, "pc": 2}
    return harness


def test_kept_code_at_the_closing_edge():
    harness = search_record([(5e-6, 2)])
    assert logic_cases.kept_code(harness, (2, 0, 3, 1), 0.5e-6) == (13, 2, 5e-6)


def test_kept_code_taken_during_the_search_fails():
    harness = search_record([(3e-6, 3), (5e-6, 2)])
    with pytest.raises(AssertionError, match="pc changed at"):
        logic_cases.kept_code(harness, (2, 0, 3, 1), 0.5e-6)


def test_kept_code_of_another_quarter_fails():
    harness = search_record([(5e-6, 2)])
    with pytest.raises(AssertionError, match="the table gives 1"):
        logic_cases.kept_code(harness, (1, 2, 2, 2), 0.5e-6)
    with pytest.raises(AssertionError, match="never closed"):
        logic_cases.kept_code(harness, (2, 0, 3, 1), 6e-6)
