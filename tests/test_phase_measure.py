from pathlib import Path

import numpy as np
import pytest

import phase_measure as pm

VDD = 1.8
PERIOD = 4e-9
EDGE = 40e-12
GRID = 2e-12
CASES = Path(__file__).resolve().parent / "cases"


# SYNTHETIC PHASES

def wave(grid, rising, falling):
    """Rail-to-rail clock with straight EDGE-long edges centred on the given times."""
    events = sorted([(t, VDD) for t in rising] + [(t, 0.0) for t in falling])
    level = 0.0 if events[0][1] == VDD else VDD
    times, values = [grid[0]], [level]
    for t, target in events:
        times += [t - EDGE / 2, t + EDGE / 2]
        values += [level, target]
        level = target
    times.append(grid[-1])
    values.append(level)
    return np.interp(grid, times, values)


def quad_edges(count=8, offsets=(0.0, 0.0, 0.0), duty=(0.5, 0.5, 0.5, 0.5), start=1e-9,
               period=PERIOD):
    """Rising and falling edges of I, Q, IB and QB. offsets moves Q, IB and QB from
    their quarter-period places, duty sets each phase's high share."""
    base = start + period * np.arange(count)
    places = [0.0, period / 4 + offsets[0], period / 2 + offsets[1], 3 * period / 4 + offsets[2]]
    return {name: (base + place, base + place + share * period)
            for name, place, share in zip(pm.PHASES, places, duty)}


def record(edges, stop=None):
    last = max(max(rising.max(), falling.max()) for rising, falling in edges.values())
    grid = np.arange(0.0, (stop or last + 1e-9), GRID)
    return grid, {name: wave(grid, *edges[name]) for name in pm.PHASES}


def figures(edges, **options):
    grid, columns = record(edges)
    return pm.figures(grid, columns, VDD, **options)


# SPACING

def test_ideal_quadrature_has_no_error():
    result = figures(quad_edges())
    for name in pm.SPACINGS:
        assert result[f"err_{name}_ps"] == pytest.approx(0.0, abs=0.01)
    assert result["period_ps"] == pytest.approx(4000.0, abs=0.01)
    assert result["cycles"] == 7


def test_known_offsets_give_each_spacing_error_with_its_sign():
    # Q 3 ps late, IB 2 ps early, QB 5 ps late
    result = figures(quad_edges(offsets=(3e-12, -2e-12, 5e-12)))
    assert result["err_i_q_ps"] == pytest.approx(3.0, abs=0.01)
    assert result["err_q_ib_ps"] == pytest.approx(-5.0, abs=0.01)
    assert result["err_ib_qb_ps"] == pytest.approx(7.0, abs=0.01)
    assert result["err_qb_i_ps"] == pytest.approx(-5.0, abs=0.01)
    assert result["err_worst_ps"] == pytest.approx(7.0, abs=0.01)
    assert result["worst_spacing"] == "ib_qb"


def test_quarter_period_comes_from_the_record():
    # at 250 MHz the quarter period is 1 ns, at 230 MHz 1.087 ns
    slow = 1 / 230e6
    result = figures(quad_edges(offsets=(2e-12, 2e-12, 2e-12), period=slow))
    assert result["period_ps"] == pytest.approx(slow * 1e12, abs=0.01)
    assert result["err_i_q_ps"] == pytest.approx(2.0, abs=0.01)
    assert result["err_qb_i_ps"] == pytest.approx(-2.0, abs=0.01)


def test_errors_are_averaged_over_the_cycles():
    edges = quad_edges(count=9)
    rising, falling = edges["Q"]
    shifted = rising + np.where(np.arange(rising.size) % 2 == 0, 4e-12, 0.0)
    edges["Q"] = (shifted, falling)
    result = figures(edges, start=0.5e-9, stop=1e-9 + 8 * PERIOD + 0.5e-9)
    # eight cycles, four of them with Q 4 ps late
    assert result["cycles"] == 8
    assert result["err_i_q_ps"] == pytest.approx(2.0, abs=0.01)
    assert result["err_q_ib_ps"] == pytest.approx(-2.0, abs=0.01)


def test_worst_error_is_negative_when_that_is_largest():
    result = figures(quad_edges(offsets=(-6e-12, -1e-12, 0.0)))
    assert result["err_worst_ps"] == pytest.approx(-6.0, abs=0.01)
    assert result["worst_spacing"] == "i_q"


def test_window_limits_the_cycles():
    result = figures(quad_edges(count=8), start=1e-9 + 3.5 * PERIOD)
    assert result["cycles"] == 3


# DUTY CYCLE

def test_duty_cycle_of_each_phase():
    result = figures(quad_edges(duty=(0.504, 0.49, 0.51, 0.5)))
    assert result["duty_i_pct"] == pytest.approx(50.4, abs=0.01)
    assert result["duty_q_pct"] == pytest.approx(49.0, abs=0.01)
    assert result["duty_ib_pct"] == pytest.approx(51.0, abs=0.01)
    assert result["duty_qb_pct"] == pytest.approx(50.0, abs=0.01)


# WORST

@pytest.mark.parametrize("values, expected", [
    ({"a": -7.0, "b": 5.0}, ("a", -7.0)),
    ({"a": 5.0, "b": -7.0}, ("b", -7.0)),
    ({"a": 7.0, "b": -5.0}, ("a", 7.0)),
    ({"a": -5.0, "b": 7.0}, ("b", 7.0)),
])
def test_worst_keeps_the_sign_in_either_order(values, expected):
    assert pm.worst(values) == expected


def test_worst_refuses_nothing_or_nan():
    with pytest.raises(pm.PhaseError):
        pm.worst({})
    with pytest.raises(pm.PhaseError):
        pm.worst({"a": 1.0, "b": float("nan")})


# JITTER

def tone(count, amplitude, edges_per_tone):
    """A cosine over an odd count of edges, symmetric about the middle one, so that
    the straight-line fit takes nothing from it and its peak-to-peak is 2 x amplitude."""
    number = np.arange(count) - count // 2
    return amplitude * np.cos(2 * np.pi * number / edges_per_tone)


def modulated(count, amplitude, edges_per_tone, period=PERIOD, start=1e-9):
    return start + np.arange(count) * period + tone(count, amplitude, edges_per_tone)


def test_jitter_of_a_tone_modulated_clock():
    assert pm.jitter_pp(modulated(161, 3e-12, 8), "I") * 1e12 == pytest.approx(6.0, abs=0.01)
    assert pm.jitter_pp(modulated(161, 6e-12, 8), "I") * 1e12 == pytest.approx(12.0, abs=0.01)


def test_jitter_takes_a_tilt_out_but_not_a_bend():
    # a sine over whole tones leaves part of itself in the fitted slope
    number = np.arange(160)
    edges = 1e-9 + number * PERIOD + 3e-12 * np.sin(2 * np.pi * number / 8)
    slope = -6 * 3e-12 / np.tan(np.pi / 8) / (160 ** 2 - 1)
    residual = 3e-12 * np.sin(2 * np.pi * number / 8) - slope * (number - 79.5)
    assert pm.jitter_pp(edges, "I") == pytest.approx(np.ptp(residual), rel=1e-6)
    assert pm.jitter_pp(edges, "I") * 1e12 > 6.2


def test_jitter_is_against_the_edges_own_frequency():
    # 0.5% off the nominal period and started late: still no jitter
    edges = 2.3e-9 + 1.005 * PERIOD * np.arange(100)
    assert pm.jitter_pp(edges, "I") == pytest.approx(0.0, abs=1e-16)


def test_jitter_refuses_a_missing_edge():
    edges = np.delete(modulated(100, 2e-12, 10), 40)
    with pytest.raises(pm.PhaseError, match="missing or extra"):
        pm.jitter_pp(edges, "Q")


@pytest.mark.parametrize("large", ["I", "QB"])
def test_jitter_figures_pick_the_worst_phase(large):
    edges = quad_edges(count=65)
    for name in pm.PHASES:
        shift = tone(65, 5e-12 if name == large else 2e-12, 16)
        rising, falling = edges[name]
        edges[name] = (rising + shift, falling + shift)
    result = figures(edges, jitter=True)
    assert result["jitter_pp_ps"] == pytest.approx(10.0, abs=0.1)
    assert result["jitter_worst_phase"] == large
    for name in pm.PHASES:
        assert result[f"jitter_{name.lower()}_pp_ps"] == pytest.approx(
            10.0 if name == large else 4.0, abs=0.1)


# REFUSALS

def test_missing_phase_fails():
    grid, columns = record(quad_edges())
    del columns["QB"]
    with pytest.raises(pm.PhaseError, match="QB"):
        pm.figures(grid, columns, VDD)


def test_too_few_edges_fail():
    with pytest.raises(pm.PhaseError, match="rising edges"):
        figures(quad_edges(count=3))


def test_flat_phase_fails():
    grid, columns = record(quad_edges())
    columns["IB"] = np.full(grid.size, VDD)
    with pytest.raises(pm.PhaseError, match="IB"):
        pm.figures(grid, columns, VDD)


@pytest.mark.parametrize("first, second", [("Q", "QB"), ("I", "IB"), ("I", "Q"), ("IB", "QB")])
def test_swapped_phases_fail(first, second):
    grid, columns = record(quad_edges())
    columns[first], columns[second] = columns[second], columns[first]
    with pytest.raises(pm.PhaseError, match="order"):
        pm.figures(grid, columns, VDD)


def test_phases_in_reverse_order_fail():
    edges = quad_edges()
    grid, columns = record(edges)
    columns["Q"], columns["QB"] = columns["QB"], columns["Q"]
    with pytest.raises(pm.PhaseError, match="order I QB IB Q"):
        pm.figures(grid, columns, VDD)


@pytest.mark.parametrize("name", pm.PHASES)
def test_a_missing_rising_edge_fails(name):
    edges = quad_edges()
    rising, falling = edges[name]
    # the phase stays low for one cycle
    edges[name] = (np.delete(rising, 4), np.delete(falling, 4))
    with pytest.raises(pm.PhaseError):
        figures(edges)


def test_a_missing_falling_edge_fails():
    edges = quad_edges()
    rising, falling = edges["Q"]
    # Q stays high for one cycle
    edges["Q"] = (np.delete(rising, 4), np.delete(falling, 3))
    with pytest.raises(pm.PhaseError):
        figures(edges)
    one_fall_short = quad_edges()
    rising, falling = one_fall_short["IB"]
    with pytest.raises(pm.PhaseError, match="falling"):
        pm.duty_cycle(rising, np.delete(falling, 2), "IB")


def test_crossings_refuse_garbled_arrays():
    with pytest.raises(pm.PhaseError):
        pm.crossings(np.arange(5.0), np.arange(4.0), 0.9)
    with pytest.raises(pm.PhaseError):
        pm.crossings(np.array([0.0, 1.0, 1.0, 2.0]), np.zeros(4), 0.9)
    with pytest.raises(pm.PhaseError):
        pm.crossings(np.arange(4.0), np.array([0.0, np.nan, 1.8, 0.0]), 0.9)


# RECORD FILES

def test_known_record_file():
    # tests/cases/phases_known.txt: wrdata columns of I, Q, IB and QB at a 4 ns period,
    # Q 3 ps late and QB 2 ps early, drawn with 50 ps edges
    time, columns = pm.read_record(CASES / "phases_known.txt")
    result = pm.figures(time, columns, VDD)
    assert result["err_i_q_ps"] == pytest.approx(3.0, abs=0.01)
    assert result["err_q_ib_ps"] == pytest.approx(-3.0, abs=0.01)
    assert result["err_ib_qb_ps"] == pytest.approx(-2.0, abs=0.01)
    assert result["err_qb_i_ps"] == pytest.approx(2.0, abs=0.01)
    assert result["cycles"] == 4


def test_garbled_record_file_fails():
    # tests/cases/phases_garbled.txt: the known record with a value cut short
    with pytest.raises(pm.PhaseError):
        pm.read_record(CASES / "phases_garbled.txt")


@pytest.mark.parametrize("change", ["text", "columns", "time", "empty", "missing"])
def test_damaged_record_fails(tmp_path, change):
    lines = (CASES / "phases_known.txt").read_text().splitlines()
    if change == "text":
        lines[10] = lines[10].replace(lines[10].split()[3], "nan?")
    elif change == "columns":
        lines[10] = " ".join(lines[10].split()[:-1])
    elif change == "time":
        lines[10], lines[11] = lines[11], lines[10]
    elif change == "empty":
        lines = []
    path = tmp_path / "record.txt"
    if change != "missing":
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(pm.PhaseError):
        pm.read_record(path)
