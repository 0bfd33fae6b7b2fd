"""Spacing, duty cycle and edge jitter of the four quadrature phases in a transient record."""

import numpy as np

import loop_measure

PHASES = ("I", "Q", "IB", "QB")
SPACINGS = ("i_q", "q_ib", "ib_qb", "qb_i")
MIN_CYCLES = 3
UNSTEADY = 0.1                # largest departure of a period from the median


class PhaseError(ValueError):
    pass


# RECORD

def read_record(path, names=PHASES):
    """Time and one column a phase from an ngspice wrdata file, written with the
    phases in the order of names."""
    try:
        return loop_measure.read_wrdata(path, list(names))
    except loop_measure.RecordError as error:
        raise PhaseError(str(error)) from error


def crossings(time, value, threshold):
    """Rising and falling crossings of threshold, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise PhaseError("crossings need matching time and value arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise PhaseError("a time or value is not finite")
    if np.any(np.diff(time) <= 0):
        raise PhaseError("time does not increase")
    return (loop_measure.rising_edges(time, value, threshold),
            loop_measure.rising_edges(time, -value, -threshold))


def phase_edges(time, columns, threshold, start=0.0, stop=None):
    """Rising and falling edges of every phase between start and stop, as
    {phase: (rising, falling)}."""
    missing = [name for name in PHASES if name not in columns]
    if missing:
        raise PhaseError(f"no record of phase {', '.join(missing)}")
    stop = np.inf if stop is None else stop
    edges = {}
    for name in PHASES:
        rising, falling = crossings(time, columns[name], threshold)
        edges[name] = (rising[(rising >= start) & (rising <= stop)],
                       falling[(falling >= start) & (falling <= stop)])
    return edges


# CHECKS

def check_periods(edges, name, min_cycles=MIN_CYCLES):
    """Periods of one phase's rising edges, each within UNSTEADY of their median, so
    that a missing or extra edge fails."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < min_cycles + 1:
        raise PhaseError(f"{name}: {edges.size} rising edges, at least {min_cycles + 1} needed")
    periods = np.diff(edges)
    median = np.median(periods)
    off = np.nonzero(np.abs(periods / median - 1) > UNSTEADY)[0]
    if off.size:
        raise PhaseError(f"{name}: period of {periods[off[0]] * 1e12:.1f} ps from "
                         f"{edges[off[0]] * 1e9:.4f} ns against a median of {median * 1e12:.1f} ps, "
                         "a missing or extra edge or an unsteady clock")
    return periods


def cycles(edges, min_cycles=MIN_CYCLES):
    """Rising edges of I, Q, IB, QB and the next I, one row an output cycle.

    Each I cycle must hold exactly one rising edge of Q, IB and QB, in that order."""
    rising_i = np.asarray(edges["I"][0], dtype=float)
    check_periods(rising_i, "I", min_cycles)
    count = rising_i.size - 1
    rows = [rising_i[:-1]]
    for name in PHASES[1:]:
        rising = np.asarray(edges[name][0], dtype=float)
        inside = rising[(rising >= rising_i[0]) & (rising < rising_i[-1])]
        index = np.searchsorted(rising_i, inside, side="right") - 1
        found = np.bincount(index, minlength=count)
        wrong = np.nonzero(found != 1)[0]
        if wrong.size:
            cycle = wrong[0]
            raise PhaseError(f"{name}: {found[cycle]} rising edges in the I cycle from "
                             f"{rising_i[cycle] * 1e9:.4f} ns, exactly one expected")
        rows.append(inside)
    rows.append(rising_i[1:])
    table = np.column_stack(rows)
    order = np.diff(table, axis=1)
    bad = np.nonzero(np.any(order <= 0, axis=1))[0]
    if bad.size:
        found = " ".join(PHASES[index] for index in np.argsort(table[bad[0], :4]))
        raise PhaseError(f"phases rise in the order {found} in the I cycle from "
                         f"{table[bad[0], 0] * 1e9:.4f} ns, not I Q IB QB")
    return table


# FIGURES

def spacing_errors(table):
    """Mean over the cycles of each spacing less a quarter of that cycle's period (s)."""
    spacings = np.diff(table, axis=1)
    period = table[:, 4] - table[:, 0]
    errors = spacings - period[:, None] / 4
    return dict(zip(SPACINGS, errors.mean(axis=0).tolist())), float(period.mean())


def duty_cycle(rising, falling, name, min_cycles=MIN_CYCLES):
    """Mean share of each period from a rising edge to the falling edge after it."""
    rising = np.asarray(rising, dtype=float)
    falling = np.asarray(falling, dtype=float)
    periods = check_periods(rising, name, min_cycles)
    inside = falling[(falling > rising[0]) & (falling < rising[-1])]
    index = np.searchsorted(rising, inside, side="right") - 1
    found = np.bincount(index, minlength=periods.size)
    wrong = np.nonzero(found != 1)[0]
    if wrong.size:
        raise PhaseError(f"{name}: {found[wrong[0]]} falling edges in the cycle from "
                         f"{rising[wrong[0]] * 1e9:.4f} ns, exactly one expected")
    return float(np.mean((inside - rising[:-1]) / periods))


def worst(values):
    """The entry of largest magnitude, sign kept, as (name, value)."""
    if not values:
        raise PhaseError("nothing to choose from")
    for name, value in values.items():
        if not np.isfinite(value):
            raise PhaseError(f"{name} is not finite")
    name = max(values, key=lambda key: abs(values[key]))
    return name, values[name]


def jitter_pp(edges, name, min_cycles=MIN_CYCLES):
    """Peak-to-peak of the edges against a clock at their own mean frequency, from a
    straight-line fit of edge time against edge number (s)."""
    edges = np.asarray(edges, dtype=float)
    check_periods(edges, name, min_cycles)
    number = np.arange(edges.size, dtype=float)
    slope, offset = np.polyfit(number, edges - edges[0], 1)
    residual = edges - edges[0] - (offset + slope * number)
    return float(residual.max() - residual.min())


def figures(time, columns, vdd, start=0.0, stop=None, min_cycles=MIN_CYCLES, jitter=False):
    """Spacing errors (ps), duty cycles (%), the worst error and, with jitter, each
    phase's peak-to-peak jitter of its rising edges and the worst (ps), from the
    crossings of vdd / 2 between start and stop."""
    edges = phase_edges(time, columns, vdd / 2, start, stop)
    table = cycles(edges, min_cycles)
    errors, period = spacing_errors(table)
    result = {f"err_{name}_ps": value * 1e12 for name, value in errors.items()}
    name, value = worst(result)
    result["err_worst_ps"] = value
    result["worst_spacing"] = name[len("err_"):-len("_ps")]
    for phase in PHASES:
        result[f"duty_{phase.lower()}_pct"] = 100 * duty_cycle(*edges[phase], phase, min_cycles)
    result["period_ps"] = period * 1e12
    result["cycles"] = int(table.shape[0])
    if jitter:
        each = {f"jitter_{phase.lower()}_pp_ps": 1e12 * jitter_pp(edges[phase][0], phase, min_cycles)
                for phase in PHASES}
        result.update(each)
        name, value = worst(each)
        result["jitter_pp_ps"] = value
        result["jitter_worst_phase"] = name.split("_")[1].upper()
    return result
