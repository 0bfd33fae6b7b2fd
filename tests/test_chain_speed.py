import subprocess
from pathlib import Path

import numpy as np
import pytest

import chain_speed
from mash import mash11, settled

VDD = 1.8
VREG = 1.26
FREQUENCY = 2e9
PERIOD = 1 / FREQUENCY
EDGE = PERIOD / 10
LOG = ("Note: Compatibility modes selected: hs a\n"
       "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n")


# SYNTHETIC RECORDS

def clock(grid, edges, high):
    """Trapezoids rising at edges, 0 to VDD, high for high seconds or less before a close edge."""
    times, values = [grid[0]], [0.0]
    for edge, following in zip(edges, np.append(edges[1:], np.inf)):
        width = min(high, 0.6 * (following - edge))
        times += [edge - EDGE / 2, edge + EDGE / 2, edge + width - EDGE / 2, edge + width + EDGE / 2]
        values += [0.0, VDD, VDD, 0.0]
    return np.interp(grid, times, values)


def levels(grid, changes, first):
    """A logic level that starts at first and takes each (time, level) in changes."""
    times, values, level = [grid[0]], [first * VDD], first
    for time, new in changes:
        times += [time, time + EDGE]
        values += [level * VDD, new * VDD]
        level = new
    return np.interp(grid, times, values)


def record(ratios=None, frequency=FREQUENCY, stop=None, dropped_ck=None, dropped_ckfb=None,
           extra_ck=None, ck_until=None, i_step=None, longer=None, late=False, fb_until=None):
    """A chain that counts right, or with one fault: time and a dict of SIGNALS.

    The stand-in shows word k after the k-th FB edge, and the FB period that
    starts at an edge takes the word shown just before it (late takes the one
    before that)."""
    ratios = chain_speed.sequence() if ratios is None else ratios
    period = 1 / frequency
    stop = chain_speed.stop_time(frequency, ratios) if stop is None else stop
    grid = np.linspace(0, stop, int(round(stop / (period / 20))) + 1)
    count = int(stop * frequency) + 2

    ck_edges = period * (0.3 + np.arange(count))
    ckfb_edges = ck_edges + 0.2 * period
    if dropped_ck is not None:
        ck_edges = np.delete(ck_edges, dropped_ck)
    if dropped_ckfb is not None:
        ckfb_edges = np.delete(ckfb_edges, dropped_ckfb)
    if extra_ck is not None:
        ck_edges = np.sort(np.append(ck_edges, extra_ck))
    if ck_until is not None:
        ck_edges = ck_edges[ck_edges < ck_until]
    i_edges = period * (0.6 + 4 * np.arange(count // 4 + 1))
    if i_step is not None:
        index, length = i_step
        i_edges[index + 1:] += (length - 4) * period

    fb_edges = [1.3 * period]
    while fb_edges[-1] < stop:
        index = len(fb_edges) - 1
        ratio = ratios[(index - 1 if late else index) % len(ratios)]
        if index == longer:
            ratio += 1
        fb_edges.append(fb_edges[-1] + ratio * period)
    fb_edges = np.array(fb_edges)
    if fb_until is not None:
        fb_edges = fb_edges[fb_edges < fb_until]

    words = [ratio - 8 for ratio in ratios]
    shown = [(edge + chain_speed.LOGIC_DELAY, words[(index + 1) % len(words)])
             for index, edge in enumerate(fb_edges)]
    data = {"ck": clock(grid, ck_edges, period / 2), "ckfb": clock(grid, ckfb_edges, period / 2),
            "phase_i": clock(grid, i_edges, 2 * period), "fb": clock(grid, fb_edges, 3 * period)}
    for lane in (2, 1, 0):
        data[f"p{lane}"] = levels(grid, [(time, (word >> lane) & 1) for time, word in shown],
                                  (words[0] >> lane) & 1)
    return grid, data


def judge(time_axis, data, frequency=FREQUENCY, length=None, stop="run"):
    length = len(chain_speed.sequence()) if length is None else length
    if stop == "run":
        stop = chain_speed.stop_time(frequency, chain_speed.sequence())
    return chain_speed.judge(time_axis, data, VDD, frequency, length, stop)


def write_record(path, time_axis, data, names=chain_speed.SIGNALS):
    columns = []
    for name in names:
        columns += [time_axis, data[name]]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


@pytest.fixture(scope="module")
def right():
    return record()


# JUDGE

def test_a_chain_that_counts_right_passes(right):
    result = judge(*right)
    assert result["right"], result["why"]
    assert result["wrong"] == 0 and result["why"] == ""
    assert result["fb_periods"] >= len(chain_speed.sequence())
    # CK, CKFB, I and FB over about 700 input periods
    assert 1400 < result["periods"] < 1800


def test_the_check_reads_every_ratio_it_was_given(right):
    time_axis, data = right
    start = chain_speed.SETTLE / FREQUENCY
    rows = chain_speed.counted(time_axis, data["fb"], data["p2"], data["p1"], data["p0"], VDD,
                               FREQUENCY, settle=start)
    assert sorted({want for want, _ in rows}) == chain_speed.RATIOS
    assert all(abs(got - want) < 1e-6 for want, got in rows)


def test_a_dropped_ck_edge_is_caught():
    result = judge(*record(dropped_ck=300))
    assert not result["right"]
    assert result["wrong"] == 1
    assert result["why"].startswith("1 of") and result["why"].endswith(" CK periods wrong")


def test_an_extra_ck_edge_is_caught():
    result = judge(*record(extra_ck=300.9 * PERIOD))
    assert not result["right"]
    assert result["wrong"] == 2
    assert result["why"].startswith("2 of") and result["why"].endswith(" CK periods wrong")


def test_an_extra_ck_edge_while_settling_is_not_judged():
    result = judge(*record(extra_ck=(chain_speed.SETTLE - 4.1) * PERIOD))
    assert result["right"], result["why"]


def test_a_ck_that_stops_is_caught():
    stop = chain_speed.stop_time(FREQUENCY, chain_speed.sequence())
    result = judge(*record(ck_until=stop - 3 * PERIOD))
    assert not result["right"]
    assert result["wrong"] == 1
    assert result["why"].endswith(" CK periods wrong")


def test_a_dropped_ckfb_edge_is_caught():
    result = judge(*record(dropped_ckfb=500))
    assert not result["right"]
    assert result["wrong"] == 1
    assert result["why"].startswith("1 of") and result["why"].endswith(" CKFB periods wrong")


def test_an_fb_period_one_long_is_caught():
    result = judge(*record(longer=30))
    assert not result["right"]
    assert result["wrong"] == 1
    assert result["why"].endswith(" FB periods wrong")


def test_an_fb_period_one_long_while_settling_is_not_judged():
    result = judge(*record(longer=0))
    assert result["right"], result["why"]


@pytest.mark.parametrize("length", [3, 5])
def test_an_i_period_of_three_or_five_is_caught(length):
    result = judge(*record(i_step=(60, length)))
    assert not result["right"]
    assert result["wrong"] == 1
    assert result["why"].endswith(" I periods wrong")


def test_a_word_used_one_fb_period_late_is_caught():
    result = judge(*record(late=True))
    assert not result["right"]
    # every word change of the held part and most of the MASH runs
    assert result["wrong"] > 20
    assert "FB periods wrong" in result["why"]


@pytest.mark.parametrize("factor", [2, 0.5])
def test_a_record_judged_at_twice_or_half_its_frequency_fails(right, factor):
    result = judge(*right, frequency=FREQUENCY * factor, stop=None)
    assert not result["right"]
    assert "CK periods wrong" in result["why"]


def test_p2_and_p0_swapped_are_caught(right):
    time_axis, data = right
    swapped = {**data, "p2": data["p0"], "p0": data["p2"]}
    result = judge(time_axis, swapped)
    assert not result["right"]
    assert "FB periods wrong" in result["why"]


def test_fb_read_on_its_falling_edge_is_caught(right):
    # The word moves just after a rising FB edge, so a check that took the
    # falling edge would read the next word.
    time_axis, data = right
    inverted = {**data, "fb": VDD - data["fb"]}
    result = judge(time_axis, inverted)
    assert not result["right"]
    assert "FB periods wrong" in result["why"]


def test_an_fb_that_stops_is_caught():
    stop = chain_speed.stop_time(FREQUENCY, chain_speed.sequence())
    result = judge(*record(fb_until=stop / 2))
    assert not result["right"]
    assert "FB stops" in result["why"]
    assert "FB periods judged" in result["why"]


def test_too_few_fb_periods_fail(right):
    length = len(chain_speed.sequence()) + 20
    result = judge(*right, length=length)
    assert not result["right"]
    assert f"{length} needed" in result["why"]


def test_a_sequence_without_ratio_15_fails():
    ratios = [n for n in range(8, 15) for _ in range(2)] + mash11(9.37, 20)
    time_axis, data = record(ratios=ratios)
    result = chain_speed.judge(time_axis, data, VDD, FREQUENCY, len(ratios),
                               chain_speed.stop_time(FREQUENCY, ratios))
    assert not result["right"]
    assert result["wrong"] == 0
    assert result["why"] == "no FB period at ratio 15"


def test_a_record_cut_short_raises():
    stop = chain_speed.stop_time(FREQUENCY, chain_speed.sequence())
    time_axis, data = record(stop=0.8 * stop)
    with pytest.raises(chain_speed.ChainError, match="record ends at"):
        judge(time_axis, data)


def test_a_record_too_short_to_judge_raises():
    time_axis, data = record(stop=30 * PERIOD)
    with pytest.raises(chain_speed.ChainError, match="too short"):
        judge(time_axis, data, stop=None)


def test_a_record_without_a_signal_raises(right):
    time_axis, data = right
    with pytest.raises(chain_speed.ChainError, match="phase_i"):
        judge(time_axis, {name: data[name] for name in data if name != "phase_i"})


# RECORD FILE

def test_a_written_record_reads_back(tmp_path, right):
    write_record(tmp_path / "chain.dat", *right)
    time_axis, data = chain_speed.read_record(tmp_path / "chain.dat")
    assert judge(time_axis, data)["right"]


def test_a_record_with_a_missing_column_raises(tmp_path, right):
    time_axis, data = right
    write_record(tmp_path / "chain.dat", time_axis, data, chain_speed.SIGNALS[:-1])
    with pytest.raises(chain_speed.ChainError, match="columns"):
        chain_speed.read_record(tmp_path / "chain.dat")


def test_a_record_with_a_garbled_line_raises(tmp_path, right):
    path = tmp_path / "chain.dat"
    write_record(path, *right)
    lines = path.read_text().splitlines()
    lines[5000] = lines[5000].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(chain_speed.ChainError, match=":5001:"):
        chain_speed.read_record(path)


def test_an_empty_record_raises(tmp_path):
    (tmp_path / "chain.dat").write_text("")
    with pytest.raises(chain_speed.ChainError, match="empty"):
        chain_speed.read_record(tmp_path / "chain.dat")


def test_a_missing_record_raises(tmp_path):
    with pytest.raises(chain_speed.ChainError):
        chain_speed.read_record(tmp_path / "chain.dat")


# ONE RUN

def fake_ngspice(monkeypatch, code=0, log=LOG, data=None):
    """ngspice stood in by a function that writes a log and, given one, a record."""
    def fake(command, cwd, stdout, stderr):
        assert command == ["ngspice", "-b", "chain.spice"]
        stdout.write(log)
        if data is not None:
            write_record(Path(cwd) / chain_speed.RECORD, *data)
        return subprocess.CompletedProcess(command, code)
    monkeypatch.setattr(chain_speed.subprocess, "run", fake)


def run(tmp_path):
    return chain_speed.run(tmp_path / "run", tmp_path / "h.spice", tmp_path / "n.spice", VDD, VREG,
                           FREQUENCY)


def test_a_right_run_returns_its_figures(tmp_path, monkeypatch, right):
    fake_ngspice(monkeypatch, data=right)
    result = run(tmp_path)
    assert result["right"] and result["frequency"] == FREQUENCY
    assert result["wrong"] == 0 and result["seconds"] >= 0
    for key in ("periods", "why"):
        assert key in result


def test_a_wrong_run_returns_wrong(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, data=record(longer=40))
    result = run(tmp_path)
    assert not result["right"] and result["wrong"] == 1


def test_a_failed_ngspice_raises(tmp_path, monkeypatch, right):
    fake_ngspice(monkeypatch, code=1, data=right)
    with pytest.raises(chain_speed.ChainError, match="exited 1"):
        run(tmp_path)


def test_a_run_without_a_record_raises(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch)
    with pytest.raises(chain_speed.ChainError, match="no record"):
        run(tmp_path)


def test_an_old_record_is_not_read_again(tmp_path, monkeypatch, right):
    (tmp_path / "run").mkdir()
    write_record(tmp_path / "run" / chain_speed.RECORD, *right)
    fake_ngspice(monkeypatch)
    with pytest.raises(chain_speed.ChainError, match="no record"):
        run(tmp_path)


def test_a_run_stopped_by_the_simulator_raises(tmp_path, monkeypatch, right):
    fake_ngspice(monkeypatch, log=LOG + "doAnalyses: TRAN:  Timestep too small; time = 1e-07\n",
                 data=right)
    with pytest.raises(chain_speed.ChainError, match="Timestep too small"):
        run(tmp_path)


def test_a_run_cut_short_raises(tmp_path, monkeypatch):
    stop = chain_speed.stop_time(FREQUENCY, chain_speed.sequence())
    fake_ngspice(monkeypatch, data=record(stop=0.9 * stop))
    with pytest.raises(chain_speed.ChainError, match="record ends at"):
        run(tmp_path)


def test_a_run_without_the_kit_behaviour_raises(tmp_path, monkeypatch, right):
    fake_ngspice(monkeypatch, log="Note: Compatibility modes selected: ps\n", data=right)
    with pytest.raises(chain_speed.ChainError, match="ngbehavior"):
        run(tmp_path)


# DECK

def test_the_deck_drives_and_loads_the_chain(tmp_path):
    text = chain_speed.deck(tmp_path / "h.spice", tmp_path / "n.spice", 1.71, VREG, FREQUENCY,
                            chain_speed.sequence())
    assert f".include {tmp_path / 'h.spice'}\n.include {tmp_path / 'n.spice'}\n" in text
    assert "sky130_fd_sc_hd.spice" in text and "sq_fbdiv.spice" in text
    assert "Vosc osc 0 SIN(0.63 0.63 2e+09)" in text
    assert "Vdd vdd 0 1.71" in text and "Vreg vreg 0 1.26" in text and "Vrst rstb 0 1.71" in text
    assert "Xckbuf vdd vreg 0 osc ck ckb ckfb sq_ckbuf" in text
    assert "Xqdiv vddl 0 ck ckb rstb phase_i phase_q phase_ib phase_qb sq_qdiv" in text
    assert "Vddl vddl 0 1.71" in text
    assert "Xfbdiv vdd 0 ckfb p2 p1 p0 fb sq_fbdiv" in text
    for phase in ("phase_i", "phase_q", "phase_ib", "phase_qb"):
        assert f"C{phase} {phase} 0 90f" in text
    assert "Cfb fb 0 20f" in text
    for wire in ("cw_ck_60um ck 0 6f", "cw_ckb_60um ckb 0 6f", "cw_ckfb_80um ckfb 0 8f"):
        assert wire in text
    assert "set num_threads=1" in text
    stop = chain_speed.stop_time(FREQUENCY, chain_speed.sequence())
    assert f"tran 2.00000e-11 {stop:.5e} 0 2.00000e-11" in text
    assert f"clk_delay={chain_speed.LOGIC_DELAY:.4e}" in text


def test_the_run_lasts_the_sequence_and_its_margins():
    ratios = chain_speed.sequence()
    stop = chain_speed.stop_time(FREQUENCY, ratios)
    assert stop * FREQUENCY == pytest.approx(chain_speed.SETTLE + sum(ratios) + chain_speed.MARGIN)
    # every ratio held twice and two MASH runs of 20
    assert 600 < sum(ratios) < 700


def test_the_sequence_holds_every_ratio_then_runs_the_mash():
    ratios = chain_speed.sequence()
    assert ratios[:16] == [8, 8, 9, 9, 10, 10, 11, 11, 12, 12, 13, 13, 14, 14, 15, 15]
    assert ratios[16:] == settled(9.37, 20) + settled(13.37, 20)
    assert chain_speed.sequence(3, ((9.37, 4),))[:4] == [8, 8, 8, 9]


def ring_outputs(text, lane, edges):
    """r{lane}_0 after each of edges FB edges, from the ring's own lines."""
    state, source = {}, {}
    for line in text.splitlines():
        fields = line.split()
        if line.startswith(f"A{lane}_"):
            state[fields[5]] = int(fields[7][2:])
            source[fields[5]] = fields[1]
    shown = []
    for _ in range(edges):
        state = {name: state[source[name]] for name in state}
        shown.append(state[f"r{lane}_0"])
    return state, shown


def test_the_ring_shows_word_k_after_the_kth_edge():
    bits = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0]
    text = chain_speed.ring(1, bits)
    first, _ = ring_outputs(text, 1, 0)
    assert first["r1_0"] == bits[0]
    _, shown = ring_outputs(text, 1, 2 * len(bits))
    assert shown == [bits[(k + 1) % len(bits)] for k in range(2 * len(bits))]


def test_p2_carries_the_high_bit():
    text = chain_speed.stand_in([13, 9], VDD, chain_speed.LOGIC_DELAY)
    assert [ring_outputs(text, lane, 0)[0][f"r{lane}_0"] for lane in (2, 1, 0)] == [1, 0, 1]
    assert "Xb2 p2_logic 0 0 vdd vdd p2 sky130_fd_sc_hd__buf_2" in text


def test_a_ratio_outside_the_divider_is_refused():
    with pytest.raises(chain_speed.ChainError):
        chain_speed.stand_in([8, 16], VDD, chain_speed.LOGIC_DELAY)


# SEARCH

class Limit:
    """A fake chain that counts right up to limit, keeping every call."""

    def __init__(self, limit):
        self.limit, self.calls = limit, []

    def __call__(self, folder, header, netlist, vdd, vreg, frequency):
        self.calls.append((Path(folder), header, netlist, vdd, vreg, frequency))
        right = frequency <= self.limit
        return {"frequency": frequency, "right": right, "periods": 1500, "wrong": 0 if right else 3,
                "seconds": 1.0, "why": "" if right else "3 of 700 CK periods wrong"}


def search(tmp_path, runner, start, **options):
    return chain_speed.highest(tmp_path, "h.spice", "n.spice", VDD, VREG, start, runner=runner,
                               **options)


def test_right_at_start_steps_up_to_the_first_wrong(tmp_path):
    runner = Limit(1.7e9)
    found, results = search(tmp_path, runner, 1.5e9)
    frequencies = [call[-1] for call in runner.calls]
    assert frequencies == pytest.approx([1.5e9, 1.59e9, 1.6854e9, 1.786524e9])
    assert found == pytest.approx(1.6854e9)
    assert [result["right"] for result in results] == [True, True, True, False]


def test_wrong_at_start_steps_down_to_the_first_right(tmp_path):
    runner = Limit(1.7e9)
    found, results = search(tmp_path, runner, 2.0e9)
    frequencies = [call[-1] for call in runner.calls]
    assert frequencies == pytest.approx([2e9, 2e9 / 1.06, 2e9 / 1.06 ** 2, 2e9 / 1.06 ** 3])
    assert found == pytest.approx(2e9 / 1.06 ** 3)
    assert [result["right"] for result in results] == [False, False, False, True]


def test_never_right_returns_none_after_steps_runs(tmp_path):
    runner = Limit(0.0)
    found, results = search(tmp_path, runner, 2.0e9, steps=5)
    assert found is None
    assert len(results) == 6
    assert runner.calls[-1][-1] == pytest.approx(2e9 / 1.06 ** 5)


def test_always_right_stops_after_steps_runs_with_the_last(tmp_path):
    runner = Limit(1e12)
    found, results = search(tmp_path, runner, 1.5e9, steps=5)
    assert len(results) == 6
    assert found == pytest.approx(1.5e9 * 1.06 ** 5)


def test_a_right_run_above_a_wrong_one_is_not_reached(tmp_path):
    def runner(folder, header, netlist, vdd, vreg, frequency):
        right = frequency < 1.55e9 or frequency > 1.65e9
        return {"frequency": frequency, "right": right}
    found, results = search(tmp_path, runner, 1.5e9)
    assert found == pytest.approx(1.5e9)
    assert len(results) == 2


def test_each_run_has_its_own_folder_and_the_corner(tmp_path):
    runner = Limit(1.7e9)
    search(tmp_path, runner, 1.5e9, step=1.1, steps=2)
    folders = [call[0] for call in runner.calls]
    assert len(set(folders)) == len(folders) == 3
    assert all(folder.parent == tmp_path for folder in folders)
    assert all(call[1:5] == ("h.spice", "n.spice", VDD, VREG) for call in runner.calls)


def test_a_failed_run_stops_the_search_with_the_results_before_it(tmp_path):
    def runner(folder, header, netlist, vdd, vreg, frequency):
        if frequency > 1.6e9:
            raise chain_speed.ChainError("ngspice exited 1")
        return {"frequency": frequency, "right": True}
    with pytest.raises(chain_speed.ChainError) as caught:
        search(tmp_path, runner, 1.5e9)
    assert [result["frequency"] for result in caught.value.results] == pytest.approx([1.5e9, 1.59e9])


def test_a_step_that_does_not_move_is_refused(tmp_path):
    with pytest.raises(ValueError):
        search(tmp_path, Limit(1.7e9), 1.5e9, step=1.0)
