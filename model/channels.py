"""Time-domain loop over many channels at once, with the pump's measured charge curve."""

import functools
import math

import numpy as np

from loop import Filter, lock_vctrl, nearest_band
from mash import ACC1_START, ACC2_START, MODULUS, split

CYCLES = 1 << 16
SETTLE = 4000                 # cycles dropped while the loop takes its static phase offset
GRID_STEP = 0.01
# MASH 1-1 without dither is tonal near simple fractions, so each of them gets its
# neighbours as well as the 0.01 grid: every sixteenth, whose pattern repeats
# within 32 cycles and so puts lines from 3.125 MHz up where the loop passes
# them, and the thirds.
SIMPLE_FRACTIONS = (*(k / 16 for k in range(16)), 1 / 3, 2 / 3)
NEIGHBOURS = (0.0005, 0.001, 0.002, 0.005)
BAND = (10e3, 50e6)           # Hz, the jitter's integration band
SPUR_FLOOR = 10e3             # lines below this offset are the record's own length
TANGENT_STEP = 5e-3


class ChannelError(ValueError):
    pass


# CHANNELS

def channel_grid(low=9.2, high=10.4, step=GRID_STEP):
    """N0 of every channel judged: the grid and each simple fraction's neighbours."""
    if not low < high:
        raise ChannelError(f"no channels from {low} to {high}")
    count = int(round((high - low) / step))
    grid = {round(low + index * step, 6) for index in range(count + 1)}
    for whole in range(math.floor(low), math.ceil(high) + 1):
        for fraction in SIMPLE_FRACTIONS:
            centre = whole + fraction
            for offset in (0.0, *NEIGHBOURS, *(-value for value in NEIGHBOURS)):
                n0 = round(centre + offset, 6)
                if low <= n0 <= high:
                    grid.add(n0)
    return sorted(grid)


def mash_ratios(channels, count):
    """mash.settled() for every channel at once: an array of count ratios a channel."""
    words = [split(n0) for n0 in channels]
    n_int = np.array([word[0] for word in words], dtype=np.int64)
    fraction = np.array([word[1] for word in words], dtype=np.int64)
    acc1 = np.where(fraction != 0, ACC1_START, 0).astype(np.int64)
    acc2 = np.full(len(channels), ACC2_START, dtype=np.int64)
    carry2_last = np.zeros(len(channels), dtype=np.int64)
    ratios = np.empty((len(channels), count), dtype=np.int64)
    for k in range(count):
        acc1 += fraction
        carry1 = acc1 >> 24
        acc1 &= MODULUS - 1
        acc2 += acc1
        carry2 = acc2 >> 24
        acc2 &= MODULUS - 1
        ratios[:, k] = n_int + carry1 + carry2 - carry2_last
        carry2_last = carry2
    return ratios, n_int + fraction / MODULUS


# PUMP

class ChargeCurve:
    """Charge of one comparison against FB minus REF, straight beyond its end points."""

    def __init__(self, errors, charges):
        self.errors = np.asarray(errors, dtype=float)
        self.charges = np.asarray(charges, dtype=float)
        if self.errors.size < 2 or self.errors.size != self.charges.size:
            raise ChannelError("a charge curve needs at least two matching points")
        if np.any(np.diff(self.errors) <= 0):
            raise ChannelError("a charge curve's errors must rise")
        self.low_slope = (self.charges[1] - self.charges[0]) / (self.errors[1] - self.errors[0])
        self.high_slope = (self.charges[-1] - self.charges[-2]) / (self.errors[-1] - self.errors[-2])

    @classmethod
    def line(cls, slope, offset=0.0, span=5e-9):
        return cls([-span, span], [offset - slope * span, offset + slope * span])

    def __call__(self, error):
        error = np.asarray(error, dtype=float)
        charge = np.interp(error, self.errors, self.charges)
        charge = np.where(error < self.errors[0],
                          self.charges[0] + self.low_slope * (error - self.errors[0]), charge)
        return np.where(error > self.errors[-1],
                        self.charges[-1] + self.high_slope * (error - self.errors[-1]), charge)


# LOOP

def run(blocks, channels, curve, cycles=CYCLES, settle=SETTLE):
    """The loop locked at each channel in its nearest band, the pump's charge from curve.

    Each comparison's charge enters VCTRL at its REF edge, and VCTRL then moves through
    sq_lf and sq_vco's lag for the rest of the period. The oscillator runs at its
    tangent K_vco about the lock point. Returns the oscillator's time error at each REF
    edge after settle (s, an array a channel), the channels' carrier and band."""
    period = blocks.ref_period
    channels = list(channels)
    bands = [nearest_band(blocks, n0 / period) for n0 in channels]
    vctrl_lock = np.array([lock_vctrl(blocks, band, n0 / period) for band, n0 in zip(bands, channels)])
    kvco = np.array([(blocks.frequency(band, vctrl + TANGENT_STEP)
                      - blocks.frequency(band, vctrl - TANGENT_STEP)) / (2 * TANGENT_STEP)
                     for band, vctrl in zip(bands, vctrl_lock)])
    if np.any(kvco <= 0):
        raise ChannelError("a band's frequency does not rise with VCTRL at its lock point")
    ratios, exact = mash_ratios(channels, cycles)
    carrier = exact / period

    loop_filter = Filter(blocks.r1, blocks.c1, blocks.c2, blocks.control_lag)
    lagged = loop_filter.lag is not None
    vctrl = vctrl_lock.copy()
    zero = vctrl_lock.copy()
    lag_state = vctrl_lock.copy()
    frequency = carrier.copy()
    cycles_run = np.zeros(len(channels))
    due = np.zeros(len(channels))
    errors = np.empty((len(channels), cycles))
    time_error = np.empty((len(channels), cycles))
    for k in range(cycles):
        error = (due - cycles_run) / frequency
        if np.any(np.abs(error) >= period):
            worst = int(np.argmax(np.abs(error)))
            raise ChannelError(f"N0 = {channels[worst]} slips a cycle at comparison {k}")
        errors[:, k] = error
        time_error[:, k] = (cycles_run - k * exact) / carrier
        vctrl = vctrl + curve(error) / blocks.c2
        start = (vctrl, zero, 0.0) if not lagged else (vctrl, zero, 0.0, lag_state, 0.0)
        state = loop_filter.advance(start, period)
        vctrl, zero = state[0], state[1]
        control = state[2] / period
        if lagged:
            lag_state = state[3]
            control = state[4] / period
        frequency = carrier + kvco * (control - vctrl_lock)
        cycles_run = cycles_run + frequency * period
        due = due + ratios[:, k]
    return {"channels": channels, "bands": bands, "carrier": carrier,
            "time_error": time_error[:, settle:], "errors": errors[:, settle:]}


# FIGURES

def integrated(time_error, period, band=BAND):
    """rms of a time-error record over band, from its spectrum's bins, Hann window."""
    values = np.asarray(time_error, dtype=float)
    if values.size * period < 1 / band[0]:
        raise ChannelError(f"{values.size} cycles hold no bin at {band[0]:g} Hz")
    values = values - values.mean()
    window = np.hanning(values.size)
    power = 2 * period * np.abs(np.fft.rfft(values * window)) ** 2 / np.sum(window ** 2)
    frequency = np.fft.rfftfreq(values.size, period)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    return math.sqrt(np.sum(power[inside]) * (frequency[1] - frequency[0]))


def flat_top_amplitude(time_error, period):
    """Amplitude of each bin's line in a time-error record (s) and the bins' frequencies.
    A flat-top window reads a line within 0.1 dB wherever it falls between bins."""
    values = np.asarray(time_error, dtype=float)
    values = values - values.mean()
    window = flat_top(values.size)
    amplitude = 2 * np.abs(np.fft.rfft(values * window)) / np.sum(window)
    return np.fft.rfftfreq(values.size, period), amplitude


@functools.lru_cache(maxsize=4)
def flat_top(count):
    """The five-term flat-top window of SR785 and MATLAB."""
    index = np.arange(count)
    terms = (0.21557895, 0.41663158, 0.277263158, 0.083578947, 0.006947368)
    return sum((-1) ** order * weight * np.cos(2 * np.pi * order * index / (count - 1))
               for order, weight in enumerate(terms))


def sideband_dbc(amplitude, carrier):
    """A time-error line of amplitude (s) as one sideband at the carrier, dBc."""
    phase = 2 * np.pi * carrier * amplitude
    return 20 * math.log10(phase / 2) if phase > 0 else -math.inf


def largest_line(time_error, period, carrier, floor=SPUR_FLOOR, high=BAND[1]):
    """Largest line between floor and high, as (dBc, offset in Hz). The model has no
    source but the modulator, so every line it shows is a fractional spur: the
    fractional offset, its multiples and the lines of the MASH pattern's own period."""
    frequency, amplitude = flat_top_amplitude(time_error, period)
    inside = (frequency >= floor) & (frequency <= high)
    if not inside.any():
        raise ChannelError("no bin between the spur floor and the band's top")
    best = np.argmax(np.where(inside, amplitude, -1.0))
    return sideband_dbc(amplitude[best], carrier), float(frequency[best])


def figures(result, period):
    """Jitter from the sequence and the largest fractional line, by channel."""
    rows = []
    for index, n0 in enumerate(result["channels"]):
        record = result["time_error"][index]
        spur, offset = largest_line(record, period, result["carrier"][index])
        rows.append({"n0": n0, "band": result["bands"][index],
                     "mash_ps_rms": integrated(record, period) * 1e12,
                     "spur_dbc": spur, "spur_offset_hz": offset})
    return rows
