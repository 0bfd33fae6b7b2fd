"""Lock measurements on a transient record of the fractional-N loop."""

import math

import numpy as np


class RecordError(ValueError):
    pass


class OffFrequency(Exception):
    pass


# WAVEFORM INPUT

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file: time and value for each name in order."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from error
    if not rows:
        raise RecordError(f"{path}: empty")
    width = 2 * len(names)
    data = []
    for number, row in enumerate(rows, 1):
        if len(row) != width:
            raise RecordError(f"{path}:{number}: {len(row)} columns, expected {width}")
        try:
            data.append([float(field) for field in row])
        except ValueError as error:
            raise RecordError(f"{path}:{number}: {error}") from error
    data = np.array(data)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: a value is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise RecordError(f"{path}: time does not increase")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def rising_edges(time, value, threshold):
    """Times at which value crosses threshold going up, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise RecordError("edge search needs matching time and value arrays")
    below = value[:-1] < threshold
    above = value[1:] >= threshold
    index = np.nonzero(below & above)[0]
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


# LOCK FIGURES

def count_difference(ref_edges, fb_edges, ref_period, cycles=200):
    """FB minus REF edge count over the last cycles, the window ending half a period after a REF edge."""
    ref_edges = np.asarray(ref_edges)
    fb_edges = np.asarray(fb_edges)
    if ref_edges.size < cycles + 1:
        raise RecordError(f"{ref_edges.size} REF edges, the count window needs {cycles + 1}")
    end = ref_edges[-2] + ref_period / 2
    start = end - cycles * ref_period

    def count(edges):
        return int(np.count_nonzero((edges >= start) & (edges < end)))

    return count(fb_edges) - count(ref_edges)


def running_mean(time, value, window, step):
    """Moving average over window seconds of value resampled every step seconds."""
    grid = np.arange(time[0], time[-1], step)
    samples = np.interp(grid, time, value)
    length = int(round(window / step))
    if length < 1 or samples.size < length:
        raise RecordError("record shorter than the averaging window")
    kernel = np.ones(length) / length
    return grid[length - 1:], np.convolve(samples, kernel, mode="valid")


def vctrl_wander(time, vctrl, ref_period, span=1e-6, cycles=16):
    """Spread of the running mean of VCTRL over the last span seconds, and its final mean."""
    step = ref_period / 50
    grid, mean = running_mean(time, vctrl, cycles * ref_period, step)
    tail = mean[grid >= grid[-1] - span]
    return float(tail.max() - tail.min()), float(tail.mean())


def divider_ratios(fb_edges, n0, ref_period):
    """Whole oscillator cycles between FB edges, from the nominal oscillator period."""
    osc_period = ref_period / n0
    ratios = np.diff(fb_edges) / osc_period
    whole = np.rint(ratios)
    if np.any(np.abs(ratios - whole) > 0.35):
        raise OffFrequency("an FB interval is not a whole number of nominal oscillator periods")
    return whole.astype(int)


def on_frequency_from(fb_edges, n0, ref_period):
    """Index of the first FB edge after which every interval is a whole number of nominal periods."""
    fb_edges = np.asarray(fb_edges)
    if fb_edges.size < 3:
        raise RecordError("too few FB edges to find where the record is on frequency")
    ratios = np.diff(fb_edges) / (ref_period / n0)
    off = np.nonzero(np.abs(ratios - np.rint(ratios)) > 0.35)[0]
    start = 0 if off.size == 0 else int(off[-1]) + 1
    if start >= fb_edges.size - 2:
        raise OffFrequency("the record never settles on the nominal oscillator period")
    return start


def sequence_match(ratios, expected, max_shift=8, likely=0):
    """Start offset into the expected sequence with the fewest mismatches, and their count.

    The measured record starts some FB cycles after the modulator's reset, so the expected
    sequence is tried from each of its first max_shift entries. A short record can match a
    pattern that recurs at two offsets; of those the one nearest likely, the count of FB
    cycles before the record, is kept.
    """
    ratios = np.asarray(ratios)
    expected = np.asarray(expected)
    if ratios.size == 0 or expected.size < ratios.size + max_shift:
        raise RecordError("the expected sequence is shorter than the record")
    misses = [int(np.count_nonzero(ratios != expected[shift:shift + ratios.size]))
              for shift in range(max_shift + 1)]
    shift = min(range(max_shift + 1), key=lambda offset: (misses[offset], abs(offset - likely)))
    return shift, misses[shift]


def sequence_errors(ratios, expected, max_shift=8):
    """Fewest mismatches of the measured ratios against the expected sequence, over start offsets."""
    return sequence_match(ratios, expected, max_shift)[1]


def phase_errors(ref_edges, fb_edges, n0, ref_period):
    """Time of each FB edge from its nearest REF edge, raw and less the MASH's accumulated error.

    Positive means FB late. The accumulated error of FB edge k is the oscillator period
    times the sum of (N - n0) over the earlier FB cycles; its mean over the record is kept
    in the corrected figure, so that a static offset still shows.
    """
    ref_edges = np.asarray(ref_edges)
    fb_edges = np.asarray(fb_edges)
    if ref_edges.size < 2:
        raise RecordError("too few REF edges for a phase error")

    # an FB edge past either end of the REF record has no REF edge of its own
    inside = (fb_edges >= ref_edges[0] - ref_period / 2) & (fb_edges < ref_edges[-1] + ref_period / 2)
    fb_edges = fb_edges[inside]
    if fb_edges.size < 2:
        raise RecordError("too few FB edges for a phase error")
    nearest = np.clip(np.searchsorted(ref_edges, fb_edges), 1, ref_edges.size - 1)
    earlier = ref_edges[nearest - 1]
    later = ref_edges[nearest]
    paired = np.where(fb_edges - earlier < later - fb_edges, earlier, later)
    raw = fb_edges - paired

    osc_period = ref_period / n0
    accumulated = np.concatenate(([0.0], np.cumsum(divider_ratios(fb_edges, n0, ref_period) - n0)))
    corrected = raw - osc_period * (accumulated - accumulated.mean())
    return fb_edges, raw, corrected


def worst_mean_phase_error(fb_edges, corrected, span=1e-6, cycles=16):
    """Largest magnitude of the cycles-long running mean of the corrected error over the last span."""
    if corrected.size < cycles:
        raise RecordError("too few FB edges for the running mean")
    kernel = np.ones(cycles) / cycles
    mean = np.convolve(corrected, kernel, mode="valid")
    ends = fb_edges[cycles - 1:]
    tail = mean[ends >= ends[-1] - span]
    return float(tail[np.argmax(np.abs(tail))])


# LOCK DECISION

LIMITS = {"count": 1, "vctrl_v": 10e-3, "phase_s": 100e-12}


def judge(time, ref, fb, vctrl, vdd, n0, ref_period=10e-9, settle=None):
    """Figures of the record and the lock decision, as a dict."""
    threshold = vdd / 2
    ref_edges = rising_edges(time, ref, threshold)
    fb_edges = rising_edges(time, fb, threshold)
    difference = count_difference(ref_edges, fb_edges, ref_period)
    if settle is not None:
        ref_edges = ref_edges[ref_edges >= settle]
        fb_edges = fb_edges[fb_edges >= settle]
    wander, vctrl_mean = vctrl_wander(time, vctrl, ref_period)
    figures = {"count_diff": difference, "vctrl_mean_v": vctrl_mean, "vctrl_wander_mv": wander * 1e3}
    try:
        edges, raw, corrected = phase_errors(ref_edges, fb_edges, n0, ref_period)
    except OffFrequency as error:
        figures["note"] = f"no phase error: {error}"
        return {"locked": 0, **figures}
    worst = worst_mean_phase_error(edges, corrected)
    locked = (abs(difference) <= LIMITS["count"] and wander <= LIMITS["vctrl_v"]
              and abs(worst) < LIMITS["phase_s"])
    figures["phase_error_ps"] = worst * 1e12
    figures["phase_error_raw_ps"] = float(raw[-100:].mean()) * 1e12
    return {"locked": int(locked), **figures}


def format_figures(figures):
    lines = []
    for name, value in figures.items():
        if name == "note":
            lines.append(f"note: {value}")
            continue
        if isinstance(value, float) and not math.isfinite(value):
            raise RecordError(f"{name} is not finite")
        lines.append(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return "\n".join(lines)


# CHECK RUN
# Ten reference cycles of the whole loop on transistors, started at its lock point with
# FB late or early, which stand beside the settling run (benches/settling.py).

def check_figures(time, ref, fb, vctrl, vdd, n0, ref_period, first, cycles, expected, target):
    """Count, divider sequence, correction and frequency error of a short run in lock.

    first: time of the first compared REF edge; cycles: REF periods compared from it.
    expected: the modulator's sequence from its reset, whose start is searched. target:
    the oscillator frequency in lock.
    Returns a dict; correction_mv (VCTRL's mean over the window's second half less its
    first) and phase_gain_ps (how much nearer REF the last FB edge is than the first) are
    positive when the loop acts against the first phase error. raw_errors (FB minus REF of
    each compared pair, s) and mash_shift (the expected sequence's entry of the first
    compared FB cycle) let a model follow the same run."""
    threshold = vdd / 2
    ref_edges = rising_edges(time, ref, threshold)
    fb_edges = rising_edges(time, fb, threshold)
    if not (np.isfinite(target) and target > 0):
        raise RecordError(f"target {target!r} is not a positive frequency")
    end = first + cycles * ref_period
    ref_edges = ref_edges[(ref_edges >= first - ref_period / 2) & (ref_edges < end + ref_period / 2)]
    if ref_edges.size != cycles + 1:
        raise RecordError(f"{ref_edges.size} REF edges from {first * 1e9:.4g} ns, "
                          f"expected {cycles + 1}")
    window = (fb_edges >= ref_edges[0] - ref_period / 2) & (fb_edges < ref_edges[-1] + ref_period / 2)
    compared = fb_edges[window]
    figures = {"count_diff": int(compared.size - ref_edges.size)}
    if compared.size < 3:
        raise RecordError(f"{compared.size} FB edges in the check window")
    try:
        ratios = divider_ratios(compared, n0, ref_period)
    except OffFrequency:
        figures["mash_errors"] = compared.size - 1
        figures["note"] = "an FB interval of the check run is not a whole number of periods"
        return figures
    earlier = int(np.count_nonzero(fb_edges < compared[0]))
    shift, figures["mash_errors"] = sequence_match(ratios, expected, max_shift=earlier + 8,
                                                    likely=earlier)

    # FB minus REF less the modulator's error accumulated since its reset, whose mean over
    # the expected sequence is kept, as phase_errors() keeps a whole record's
    osc_period = ref_period / n0
    accumulated = np.concatenate(([0.0], np.cumsum(np.asarray(expected, dtype=float) - n0)))
    _, raw, _ = phase_errors(ref_edges, compared, n0, ref_period)
    corrected = raw - osc_period * (accumulated[shift:shift + raw.size] - accumulated.mean())
    start_error = corrected[0]
    if start_error == 0:
        raise RecordError("the check run starts with no phase error")
    sign = np.sign(start_error)
    # VCTRL over the last half of the window against the first half
    middle = ref_edges[cycles // 2]
    first_half = window_mean(time, vctrl, ref_edges[0], middle)
    last_half = window_mean(time, vctrl, middle, ref_edges[-1])
    figures["correction_mv"] = float((last_half - first_half) * sign * 1e3)
    figures["phase_gain_ps"] = float((abs(start_error) - corrected[-1] * sign) * 1e12)
    figures["start_error_ps"] = float(start_error * 1e12)
    figures["raw_errors"] = raw
    figures["mash_shift"] = shift

    # the ring's mean frequency over the window, against the target
    frequency = ratios.sum() / (compared[-1] - compared[0])
    figures["frequency_error_ppm"] = float((frequency / target - 1) * 1e6)
    return figures


def window_mean(time, value, start, stop):
    """Time average of a piecewise-linear record between start and stop."""
    if not (time[0] <= start < stop <= time[-1]):
        raise RecordError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (stop - start))
