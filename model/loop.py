import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from mash import LATENCY, mash11
from pump_code import CODES, RESET_TABLE, pump_code, units

BANDS = 64
# A record with one pump current, as saved before sq_cp had its code, reads as
# measured at the reset code.
SINGLE_CODE = 1


class BlocksError(ValueError):
    pass


# OSCILLATOR CURVE

class Curve:
    """f(VCTRL) of one band through its measured points: monotone cubic inside,
    straight lines with the end slopes outside."""

    def __init__(self, vctrl, frequency):
        vctrl = np.asarray(vctrl, dtype=float)
        frequency = np.asarray(frequency, dtype=float)
        if vctrl.ndim != 1 or vctrl.shape != frequency.shape or vctrl.size < 2:
            raise BlocksError("a curve needs at least two (VCTRL, frequency) points")
        if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(frequency))):
            raise BlocksError("a curve point is not finite")
        if np.any(frequency <= 0):
            raise BlocksError("a curve frequency is not positive")
        order = np.argsort(vctrl)
        self.vctrl = vctrl[order]
        self.frequency = frequency[order]
        if np.any(np.diff(self.vctrl) <= 0):
            raise BlocksError("a curve repeats a VCTRL point")
        if self.vctrl.size == 2:
            slope = np.diff(self.frequency) / np.diff(self.vctrl)
            self.inside = lambda v: self.frequency[0] + slope[0] * (v - self.vctrl[0])
            self.inside_slope = lambda v: np.full_like(np.asarray(v, dtype=float), slope[0])
        else:
            spline = PchipInterpolator(self.vctrl, self.frequency)
            self.inside = spline
            self.inside_slope = spline.derivative()
        self.end_slopes = (float(self.inside_slope(self.vctrl[0])),
                           float(self.inside_slope(self.vctrl[-1])))

    def __call__(self, vctrl):
        v = np.asarray(vctrl, dtype=float)
        low, high = self.vctrl[0], self.vctrl[-1]
        inside = self.inside(np.clip(v, low, high))
        below = self.frequency[0] + self.end_slopes[0] * (v - low)
        above = self.frequency[-1] + self.end_slopes[1] * (v - high)
        result = np.where(v < low, below, np.where(v > high, above, inside))
        return float(result) if result.ndim == 0 else result

    def slope(self, vctrl):
        v = np.asarray(vctrl, dtype=float)
        low, high = self.vctrl[0], self.vctrl[-1]
        result = np.where(v < low, self.end_slopes[0],
                          np.where(v > high, self.end_slopes[1],
                                   self.inside_slope(np.clip(v, low, high))))
        return float(result) if result.ndim == 0 else result


def vmid_table(measured):
    """64 VMID frequencies from the measured bands, straight in log frequency
    between them and beyond the ends."""
    if len(measured) < 2:
        raise BlocksError("at least two bands must be measured at VMID")
    bands = np.array(sorted(measured), dtype=float)
    logs = np.log([measured[band] for band in sorted(measured)])
    codes = np.arange(BANDS, dtype=float)
    table = np.interp(codes, bands, logs)
    low = (logs[1] - logs[0]) / (bands[1] - bands[0])
    high = (logs[-1] - logs[-2]) / (bands[-1] - bands[-2])
    table = np.where(codes < bands[0], logs[0] + low * (codes - bands[0]), table)
    table = np.where(codes > bands[-1], logs[-1] + high * (codes - bands[-1]), table)
    return [float(value) for value in np.exp(table)]


# PUMP BY CODE

def pump_rule(measured):
    """sq_cp's (i_up, i_dn) at every code from the codes measured.

    A measured code keeps its own currents. Any other lies on a straight line in
    units(code) through the two nearest measured codes, or with one code measured,
    in proportion to units(code)."""
    codes = sorted(measured)
    if not codes:
        raise BlocksError("no pump code measured")
    currents = {}
    for code in range(CODES):
        if code in measured:
            currents[code] = tuple(measured[code])
            continue
        if len(codes) == 1:
            share = units(code) / units(codes[0])
            currents[code] = tuple(value * share for value in measured[codes[0]])
            continue
        below = [known for known in codes if known < code]
        above = [known for known in codes if known > code]
        if below and above:
            low, high = below[-1], above[0]
        elif above:
            low, high = above[0], above[1]
        else:
            low, high = below[-2], below[-1]
        share = (units(code) - units(low)) / (units(high) - units(low))
        currents[code] = tuple(a + (b - a) * share for a, b in zip(measured[low], measured[high]))
        if min(currents[code]) <= 0:
            raise BlocksError(f"pump code {code} comes out at {currents[code]!r} A from the "
                              f"measured codes")
    return currents


def measured_pump(blocks):
    """{code: (i_up, i_dn)} of the codes that the record holds as measured."""
    if blocks.pump_currents is None:
        return {SINGLE_CODE: (blocks.i_up, blocks.i_dn)}
    return {code: tuple(pair) for code, pair in blocks.pump_currents.items()}


def mean_current(pump):
    i_up, i_dn = pump
    return (i_up + i_dn) / 2


# MEASURED BLOCKS

@dataclass(kw_only=True)
class Blocks:
    corner: str
    ref_period: float
    i_up: float = None            # a record of one pump current
    i_dn: float = None
    reset_delay: float
    r1: float
    c1: float
    c2: float
    vmid: float
    vctrl_min: float = 0.45
    vctrl_max: float = 1.25
    curves: dict = field(default_factory=dict)
    vmid_frequency: list = field(default_factory=list)
    vmid_measured: list = field(default_factory=list)
    startup: float = None
    vdd: float = 1.8
    regulator: dict = None
    control_lag: float = None
    pump_currents: dict = None    # code: [i_up, i_dn] at VMID
    pump_table: list = None       # code by band[5:4], the logic's reset table if None
    _curves: dict = field(default_factory=dict, init=False, repr=False, compare=False)
    _pump: dict = field(default_factory=dict, init=False, repr=False, compare=False)
    _table: tuple = field(default=RESET_TABLE, init=False, repr=False, compare=False)

    def __post_init__(self):
        for name in ("ref_period", "r1", "c1", "c2", "vmid", "vdd"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise BlocksError(f"{name} = {value!r} is not a positive number")
        self._check_pump()
        if not (math.isfinite(self.reset_delay) and 0 <= self.reset_delay < self.ref_period):
            raise BlocksError(f"reset_delay = {self.reset_delay!r} outside one reference period")
        if not self.curves:
            raise BlocksError("no measured oscillator curve")
        self.curves = {int(band): (list(map(float, vctrl)), list(map(float, frequency)))
                       for band, (vctrl, frequency) in self.curves.items()}
        for band, (vctrl, frequency) in self.curves.items():
            if not 0 <= band < BANDS:
                raise BlocksError(f"band {band} outside 0 to {BANDS - 1}")
            self._curves[band] = Curve(vctrl, frequency)
        if not self.vmid_frequency:
            self.vmid_measured = sorted(self.curves)
            self.vmid_frequency = vmid_table({band: self._curves[band](self.vmid)
                                              for band in self.vmid_measured})
        if len(self.vmid_frequency) != BANDS:
            raise BlocksError(f"{len(self.vmid_frequency)} VMID frequencies, expected {BANDS}")
        self.vmid_frequency = [float(value) for value in self.vmid_frequency]
        if not all(math.isfinite(value) and value > 0 for value in self.vmid_frequency):
            raise BlocksError("a VMID frequency is not a positive number")
        self.vmid_measured = [int(band) for band in self.vmid_measured]
        if self.startup is not None and not (math.isfinite(self.startup) and self.startup >= 0):
            raise BlocksError(f"startup = {self.startup!r}")
        if self.regulator is not None:
            Regulator.check(self.regulator)
        if self.control_lag is not None and not (isinstance(self.control_lag, (int, float))
                                                 and math.isfinite(self.control_lag)
                                                 and self.control_lag > 0):
            raise BlocksError(f"control_lag = {self.control_lag!r} is not a positive time")

    def _check_pump(self):
        def current(name, value):
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise BlocksError(f"{name} = {value!r} is not a positive number")
            return float(value)

        if self.pump_currents is None:
            measured = {SINGLE_CODE: (current("i_up", self.i_up), current("i_dn", self.i_dn))}
        else:
            if self.i_up is not None or self.i_dn is not None:
                raise BlocksError("a record carries either one pump current or currents by code")
            try:
                measured = {int(code): tuple(pair) for code, pair in self.pump_currents.items()}
            except (AttributeError, TypeError, ValueError) as error:
                raise BlocksError(f"pump currents {self.pump_currents!r}: {error}") from error
            for code, pair in measured.items():
                if not 0 <= code < CODES or len(pair) != 2:
                    raise BlocksError(f"pump code {code} with {pair!r} is not a code of 0 to "
                                      f"{CODES - 1} with an up and a down current")
                measured[code] = (current(f"i_up at code {code}", pair[0]),
                                  current(f"i_dn at code {code}", pair[1]))
            self.pump_currents = {code: list(pair) for code, pair in sorted(measured.items())}
        if self.pump_table is not None:
            try:
                self._table = tuple(self.pump_table)
                pump_code(0, self._table)
            except (TypeError, ValueError) as error:
                raise BlocksError(str(error)) from error
            self.pump_table = list(self._table)
        self._pump = pump_rule(measured)

    @property
    def table(self):
        """The pump table in use: the record's own, or the logic's reset table."""
        return self._table

    def pump_at(self, code):
        """sq_cp's (i_up, i_dn) at a pump code, A."""
        if not (isinstance(code, int) and 0 <= code < CODES):
            raise BlocksError(f"pump code {code!r} outside 0 to {CODES - 1}")
        return self._pump[code]

    def code(self, band):
        """The pump code that the logic's table sets for band."""
        try:
            return pump_code(band, self._table)
        except ValueError as error:
            raise BlocksError(str(error)) from error

    def pump(self, band):
        """sq_cp's (i_up, i_dn) in band, A."""
        return self.pump_at(self.code(band))

    def curve(self, band):
        """The measured curve of band, or the nearest measured band's."""
        if band in self._curves:
            return self._curves[band]
        nearest = min(self._curves, key=lambda measured: (abs(measured - band), measured))
        return self._curves[nearest]

    def frequency(self, band, vctrl):
        """Hz. A band with no curve of its own takes the nearest measured band's
        shape, scaled to its own VMID frequency."""
        band = int(band)
        if not 0 <= band < BANDS:
            raise BlocksError(f"band {band} outside 0 to {BANDS - 1}")
        if band in self._curves:
            return self._curves[band](vctrl)
        shape = self.curve(band)
        return self.vmid_frequency[band] * shape(vctrl) / shape(self.vmid)

    def gain(self, band, vctrl):
        """K_vco in Hz/V, the slope of the curve."""
        band = int(band)
        if band in self._curves:
            return self._curves[band].slope(vctrl)
        shape = self.curve(band)
        return self.vmid_frequency[band] * shape.slope(vctrl) / shape(self.vmid)

    def save(self, path):
        record = {name: getattr(self, name) for name in self.__dataclass_fields__
                  if not name.startswith("_")}
        record["curves"] = {str(band): {"vctrl": vctrl, "frequency": frequency}
                            for band, (vctrl, frequency) in sorted(self.curves.items())}
        if self.pump_table is None:
            del record["pump_table"]
        if self.pump_currents is None:
            del record["pump_currents"]
        else:
            del record["i_up"], record["i_dn"]
            record["pump_currents"] = {str(code): pair for code, pair in self.pump_currents.items()}
        # a record measured without the regulator reads as before
        if self.regulator is None:
            del record["regulator"]
        if self.control_lag is None:
            del record["control_lag"]
        Path(path).write_text(json.dumps(record, indent=1) + "\n")

    @classmethod
    def load(cls, path):
        try:
            record = json.loads(Path(path).read_text())
        except OSError as error:
            raise BlocksError(f"{path}: {error.strerror}") from error
        except json.JSONDecodeError as error:
            raise BlocksError(f"{path}: {error}") from error
        try:
            record["curves"] = {int(band): (curve["vctrl"], curve["frequency"])
                                for band, curve in record["curves"].items()}
            return cls(**record)
        except (KeyError, TypeError, AttributeError) as error:
            raise BlocksError(f"{path}: {error}") from error


# REGULATOR

class Regulator:
    """sq_ldo's VREG under the ring's current, less the settled part that the curve holds.

        i = G VCTRL
        tau_j ds_j/dt = i - s_j
        dVREG = -sum_j r_j (i - s_j)
        f = f(band, VCTRL) (1 + S dVREG)

    Each lag s_j is advanced exactly over a cycle of constant current, and the cycle's
    mean dVREG is returned."""

    def __init__(self, measured, vctrl, period):
        self.check(measured)
        self.slope = float(measured["current_slope"])
        self.sensitivity = float(measured["vreg_sensitivity"])
        self.lags = [(float(r), float(tau)) for r, tau in measured["lags"]]
        self.period = period
        self.lagged = [self.slope * vctrl] * len(self.lags)

    @staticmethod
    def check(measured):
        try:
            numbers = [measured["current_slope"], measured["vreg_sensitivity"]]
            lags = [(float(r), float(tau)) for r, tau in measured["lags"]]
        except (KeyError, TypeError, ValueError) as error:
            raise BlocksError(f"regulator: {error!r}") from error
        if not lags or not all(isinstance(value, (int, float)) and math.isfinite(value)
                               for value in numbers + [x for lag in lags for x in lag]):
            raise BlocksError(f"regulator: {measured!r} is not a set of finite numbers")
        if any(tau <= 0 for _, tau in lags):
            raise BlocksError("regulator: a lag's time constant is not positive")

    def sag(self, vctrl, advance=True):
        current = self.slope * vctrl
        mean, lagged = 0.0, []
        for (r, tau), held in zip(self.lags, self.lagged):
            decay = math.exp(-self.period / tau)
            mean -= r * (current - held) * tau / self.period * (1 - decay)
            lagged.append(current - (current - held) * decay)
        if advance:
            self.lagged = lagged
        return mean

    def frequency(self, settled, vctrl, advance=True):
        return settled * (1 + self.sensitivity * self.sag(vctrl, advance))


# SAMPLED LOOP

def pump_current(blocks, error, pump):
    """Net pump current against time within one comparison, as (start, end, amps)
    segments from the first of the two edges, with pump the (i_up, i_dn) in use.

    The edge that comes first turns its pump on and the second turns the other on.
    Both then stay on for the reset delay. A pulse longer than the period is cut at
    the period."""
    i_up, i_dn = pump
    late = abs(error)
    first = i_up if error >= 0 else -i_dn
    segments = [(0.0, late, first), (late, late + blocks.reset_delay, i_up - i_dn)]
    period = blocks.ref_period
    return [(start, min(end, period), amps) for start, end, amps in segments if start < period]


def pump_charge(blocks, error, pump):
    return sum((end - start) * amps for start, end, amps in pump_current(blocks, error, pump))


class Filter:
    """R1 in series with C1, both in parallel with C2, fed by the pump.

    The state is VCTRL, the C1 node and the integral of VCTRL. In the charge on the two
    capacitors and the voltage across R1 the state equations decouple, so a stretch of
    constant current is advanced exactly in closed form. Within a stretch

        VCTRL(t) = A + B t + C exp(-t / tau)

    With lag, the state goes on with the oscillator's control, VCTRL through a first-order
    lag of that time constant (sq_vco's V-to-I converter), and its integral, advanced
    exactly from the same three terms."""

    def __init__(self, r1, c1, c2, lag=None):
        self.c1 = c1
        self.c2 = c2
        self.total = c1 + c2
        self.tau = r1 * c1 * c2 / (c1 + c2)
        if lag is not None and not (math.isfinite(lag) and lag > 0):
            raise BlocksError(f"control lag {lag!r} is not a positive time")
        self.lag = lag

    def advance(self, state, duration, amps=0.0):
        vctrl, zero, integral = state[:3]
        if duration <= 0:
            return state
        charge = self.c1 * zero + self.c2 * vctrl
        across = vctrl - zero
        settled = amps * self.tau / self.c2
        decay = math.exp(-duration / self.tau)

        charge_end = charge + amps * duration
        across_end = settled + (across - settled) * decay
        integral += (charge * duration + amps * duration ** 2 / 2
                     + self.c1 * (settled * duration
                                  + (across - settled) * self.tau * (1 - decay))) / self.total
        result = ((charge_end + self.c1 * across_end) / self.total,
                  (charge_end - self.c2 * across_end) / self.total,
                  integral)
        if len(state) == 3:
            return result
        terms = ((charge + self.c1 * settled) / self.total, amps / self.total,
                 self.c1 * (across - settled) / self.total)
        return result + self._lagged(state[3], state[4], terms, duration)

    def _lagged(self, lagged, lagged_integral, terms, duration):
        """The lag's output and its integral after duration, driven by A + B t + C exp(-t / tau)."""
        a, b, c = terms
        lag, tau = self.lag, self.tau
        kept = math.exp(-duration / lag)
        gone = 1 - kept
        gone_filter = 1 - math.exp(-duration / tau)
        end = lagged * kept + a * gone + b * (duration - lag * gone)
        area = (lagged * lag * gone + a * (duration - lag * gone)
                + b * (duration ** 2 / 2 - lag * duration + lag ** 2 * gone))
        if abs(tau - lag) > 1e-6 * lag:
            share = c * tau / (tau - lag)
            end += share * ((1 - gone_filter) - kept)
            area += share * (tau * gone_filter - lag * gone)
        else:
            end += c * duration / lag * kept
            area += c * (lag * gone - duration * kept)
        return end, lagged_integral + area


class SampledLoop:
    """Pump, filter and oscillator, one sample a reference cycle.

    The pump runs at the table's code for the band, or at code when that is set."""

    def __init__(self, blocks, band, vctrl, hold=False, pfd_en=True, code=None):
        self.blocks = blocks
        self.band = band
        self.code = code
        self.hold = hold
        self.pfd_en = pfd_en
        self.filter = Filter(blocks.r1, blocks.c1, blocks.c2, blocks.control_lag)
        self.vctrl = vctrl
        self.last_vctrl = float(vctrl)    # mean VCTRL over the cycle just run
        self.last_frequency = self.frequency()

    @property
    def vctrl(self):
        return float(self.state[0])

    @vctrl.setter
    def vctrl(self, value):
        # a preset starts the filter settled, with the C1 node at VCTRL, and VREG and
        # the oscillator's lagged control settled
        self.state = [float(value), float(value)]
        self.lagged = float(value)
        self.regulator = None
        if self.blocks.regulator is not None:
            self.regulator = Regulator(self.blocks.regulator, float(value), self.blocks.ref_period)

    def pump(self):
        if self.code is None:
            return self.blocks.pump(self.band)
        return self.blocks.pump_at(self.code)

    @property
    def zero(self):
        """Voltage of the C1 node."""
        return float(self.state[1])

    def _start(self):
        if self.filter.lag is None:
            return (*self.state, 0.0)
        return (*self.state, 0.0, self.lagged, 0.0)

    def mean_control(self):
        """Mean of the oscillator's control over the coming cycle with no pump charge:
        VCTRL, or VCTRL through sq_vco's lag where it is measured."""
        if self.hold:
            return self.blocks.vmid
        period = self.blocks.ref_period
        state = self.filter.advance(self._start(), period)
        return state[2 if self.filter.lag is None else 4] / period

    def oscillator(self, vctrl, advance=True):
        """Frequency over a cycle of mean VCTRL, with VREG's unsettled sag when measured."""
        settled = self.blocks.frequency(self.band, vctrl)
        if self.regulator is None:
            return settled
        return self.regulator.frequency(settled, vctrl, advance)

    def frequency(self):
        """Oscillator frequency for the coming cycle."""
        return self.oscillator(self.mean_control(), advance=False)

    def cycle(self, error):
        """One reference cycle. error = t_fb - t_ref of the compared edges,
        positive when FB is late."""
        blocks = self.blocks
        period = blocks.ref_period

        if self.hold:
            # the C1 node follows VCTRL through R1
            decay = math.exp(-period / (blocks.r1 * blocks.c1))
            self.state = [blocks.vmid, blocks.vmid + (self.state[1] - blocks.vmid) * decay]
            self.lagged = blocks.vmid
            self.last_vctrl = blocks.vmid
            self.last_frequency = self.oscillator(blocks.vmid)
            return

        state = self._start()
        elapsed = 0.0
        if self.pfd_en:
            if not math.isfinite(error):
                raise ValueError(f"phase error {error!r}")
            for start, end, amps in pump_current(blocks, error, self.pump()):
                state = self.filter.advance(state, start - elapsed)
                state = self.filter.advance(state, end - start, amps)
                elapsed = end
        state = self.filter.advance(state, period - elapsed)

        # the pump cannot drive VCTRL past the rails
        self.state = [min(max(state[0], 0.0), blocks.vdd), state[1]]
        self.last_vctrl = float(state[2] / period)
        control = self.last_vctrl
        if self.filter.lag is not None:
            self.lagged = state[3]
            control = float(state[4] / period)
        self.last_frequency = self.oscillator(control)


# CLOSED LOOP AGAINST A DIVIDER SEQUENCE

class CycleSlip(RuntimeError):
    pass


class OutOfReach(ValueError):
    pass


@dataclass
class Record:
    """One run of the sampled loop, an entry per compared REF and FB pair."""
    ref_edges: np.ndarray
    fb_edges: np.ndarray
    errors: np.ndarray         # FB minus REF, s
    vctrl: np.ndarray          # mean over each reference cycle, V
    frequency: np.ndarray      # mean oscillator frequency over each reference cycle, Hz
    phase: np.ndarray          # oscillator cycles counted at each REF edge
    ratios: np.ndarray


def run(blocks, band, ratios, vctrl, phase_error=0.0):
    """Closes the loop over len(ratios) reference cycles from VCTRL, with the C1 node
    at the same voltage and FB phase_error late at the first compared edge.

    FB edge k+1 comes ratios[k] oscillator cycles after FB edge k. Each FB edge is
    placed by the frequency of the reference cycle before it, and the charge of its
    comparison goes into the cycle that starts at its REF edge."""
    period = blocks.ref_period
    loop = SampledLoop(blocks, band, vctrl)
    count = len(ratios)
    record = {name: np.empty(count) for name in ("fb_edges", "errors", "vctrl", "frequency")}
    phase = np.empty(count + 1)

    previous = loop.frequency()
    cycles = -phase_error * previous
    due = 0.0
    for k in range(count):
        phase[k] = cycles
        error = (due - cycles) / previous
        if abs(error) >= period:
            raise CycleSlip(f"FB is {error * 1e9:.3g} ns from REF at cycle {k}")
        loop.cycle(error)
        record["fb_edges"][k] = k * period + error
        record["errors"][k] = error
        record["vctrl"][k] = loop.last_vctrl
        record["frequency"][k] = loop.last_frequency
        previous = loop.last_frequency
        cycles += previous * period
        due += ratios[k]
    phase[count] = cycles
    return Record(ref_edges=np.arange(count) * period, phase=phase,
                  ratios=np.asarray(ratios), **record)


def lock_vctrl(blocks, band, frequency):
    """VCTRL at which band runs at frequency, searched over the rails."""
    def miss(vctrl):
        return blocks.frequency(band, vctrl) - frequency
    if miss(0.0) * miss(blocks.vdd) > 0:
        raise OutOfReach(f"band {band} does not reach {frequency / 1e9:.4f} GHz")
    return brentq(miss, 0.0, blocks.vdd, xtol=1e-7)


def nearest_band(blocks, frequency):
    """The band whose VMID frequency is nearest the target, as the search keeps."""
    logs = np.abs(np.log(np.asarray(blocks.vmid_frequency) / frequency))
    return int(np.argmin(logs))


# PHASE-STEP RESPONSE

MEAN_CYCLES = 16


def mash_corrected(errors, ratios, n0, ref_period):
    """FB minus REF less the divider's accumulated error, keeping its mean over the record,
    as benches/loop_measure.py's phase_errors() does."""
    accumulated = np.concatenate(([0.0], np.cumsum(np.asarray(ratios[:len(errors) - 1]) - n0)))
    return np.asarray(errors) - ref_period / n0 * (accumulated - accumulated.mean())


def running_mean(values, cycles=MEAN_CYCLES):
    return np.convolve(values, np.ones(cycles) / cycles, mode="valid")


def phase_step(blocks, band, n0, phase_error, vctrl_offset=0.0, cycles=300, mash_start=LATENCY):
    """Response of the loop at N0 to FB starting phase_error late, with VCTRL and the
    C1 node vctrl_offset from the lock point.

    Returns the end time of each 16-cycle window from the first compared REF edge,
    the window's mean phase error less the MASH error, and its mean VCTRL. The
    divider follows mash11(n0) from entry mash_start on, by default the first
    entry past the modulator's pipeline."""
    if cycles < 4 * MEAN_CYCLES:
        raise ValueError(f"{cycles} cycles is too short a record")
    ratios = np.array(mash11(n0, mash_start + cycles)[mash_start:], dtype=float)
    lock = lock_vctrl(blocks, band, n0 / blocks.ref_period)
    record = run(blocks, band, ratios, lock + vctrl_offset, phase_error)
    corrected = mash_corrected(record.errors, ratios, n0, blocks.ref_period)
    times = record.fb_edges[MEAN_CYCLES - 1:]
    return times, running_mean(corrected), running_mean(record.vctrl)


# OVERSHOOT AND SETTLING

TAIL = 0.25
SETTLE_BAND = 0.05


class NotSettled(ValueError):
    pass


def _response(times, errors):
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape or times.size < 8:
        raise ValueError("a response needs at least eight matching times and errors")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise ValueError("a response value is not finite")
    if np.any(np.diff(times) <= 0):
        raise ValueError("response times do not increase")
    tail = errors[times >= times[0] + (1 - TAIL) * (times[-1] - times[0])]
    final = float(tail.mean())
    deviation = errors - final
    peak = int(np.argmax(np.abs(deviation)))
    if deviation[peak] == 0:
        raise ValueError("the response does not move")
    return times, deviation, peak, tail - final


def overshoot(times, errors):
    """Largest excursion past the final value after the peak deviation, in percent of it.

    The final value is the mean of the last quarter of the record."""
    times, deviation, peak, _ = _response(times, errors)
    beyond = -deviation[peak:] * np.sign(deviation[peak])
    return float(max(beyond.max(), 0.0) / abs(deviation[peak]) * 100)


def settling(times, errors, band):
    """Time on the record's axis after which the error stays within band (a fraction
    of the peak deviation) of the final value. Raises NotSettled when the record
    is still outside the band in its last quarter."""
    if not 0 < band < 1:
        raise ValueError(f"band {band} is not a fraction of the step")
    times, deviation, peak, tail = _response(times, errors)
    limit = band * abs(deviation[peak])
    if np.max(np.abs(tail)) > limit:
        raise NotSettled(f"the last quarter of the record moves {np.max(np.abs(tail)):.3g} "
                         f"from its mean, more than {limit:.3g}")
    outside = np.nonzero(np.abs(deviation) > limit)[0]
    last = outside[-1]
    # the crossing into the band, between the last sample outside and the next
    before, after = abs(deviation[last]), abs(deviation[last + 1])
    fraction = (before - limit) / (before - after)
    return float(times[last] + fraction * (times[last + 1] - times[last]))


# LOOP GAIN

def open_loop(blocks, band, vctrl, code=None):
    """Loop gain without the sample-and-hold, as a control transfer function, and N.
    The pump runs at the table's code for band unless code is given."""
    import control
    r1, c1, c2 = blocks.r1, blocks.c1, blocks.c2
    icp = mean_current(blocks.pump(band) if code is None else blocks.pump_at(code))
    kvco = blocks.gain(band, vctrl)
    n = blocks.frequency(band, vctrl) * blocks.ref_period
    if kvco <= 0:
        raise OutOfReach(f"band {band} does not tune up at {vctrl:.3f} V")
    series = c1 * c2 / (c1 + c2)
    impedance = control.tf([r1 * c1, 1], [(c1 + c2) * r1 * series, c1 + c2, 0])
    oscillator = control.tf([2 * math.pi * kvco], [1, 0])
    if blocks.control_lag is not None:
        # sq_vco's V-to-I converter
        oscillator = oscillator * control.tf([1], [blocks.control_lag, 1])
    return icp / (2 * math.pi) * impedance * oscillator / n, n


def margins(blocks, band, vctrl, code=None):
    """0 dB crossover (Hz) and phase margin (deg) at band and VCTRL, with the
    sample-and-hold of one reference period (1 - exp(-sT)) / sT."""
    gain, _ = open_loop(blocks, band, vctrl, code)
    period = blocks.ref_period

    def loop_gain(frequency):
        s = 2j * math.pi * frequency
        return complex(gain(s)) * (1 - np.exp(-s * period)) / (s * period)

    nyquist = 0.5 / period
    if abs(loop_gain(nyquist / 10)) >= 1:
        raise ValueError("the loop gain is above 1 near a tenth of the reference")
    crossover = brentq(lambda f: abs(loop_gain(f)) - 1, 1e2, nyquist / 10, xtol=1.0)
    phase = math.degrees(np.angle(loop_gain(crossover)))
    if phase > 0:
        phase -= 360
    return crossover, 180 + phase


def sampled_open_loop(blocks, band, vctrl):
    """Loop gain of the sampled loop in z: the pump's charge each cycle is an impulse,
    so the loop is the impulse-invariant image of the continuous one."""
    import control
    gain, _ = open_loop(blocks, band, vctrl)
    return control.sample_system(gain, blocks.ref_period, method="impulse")


SPAN = 0.053


def band_points(blocks, band, span=SPAN):
    """VCTRL at VMID and where the band runs span below and above its VMID frequency;
    None where that lies outside the control range."""
    centre = blocks.frequency(band, blocks.vmid)
    points = {"vmid": blocks.vmid}
    for name, factor in (("low", 1 - span), ("high", 1 + span)):
        try:
            vctrl = lock_vctrl(blocks, band, centre * factor)
        except OutOfReach:
            vctrl = None
        if vctrl is not None and not blocks.vctrl_min <= vctrl <= blocks.vctrl_max:
            vctrl = None
        points[name] = vctrl
    return points


def bands_in_use(blocks, low=0.92e9, high=1.04e9, step=1e6):
    """Bands the search would choose for targets from low to high."""
    targets = np.arange(low, high + step / 2, step)
    return sorted({nearest_band(blocks, target) for target in targets})


def band_margins(blocks, low=0.92e9, high=1.04e9):
    """Crossover (Hz) and phase margin (deg) of every band in use at VMID and SPAN either
    side of its VMID frequency, as rows, and a note for each point outside the control
    range. A band that does not tune up, or a loop gain that does not fall, raises."""
    rows, notes = [], []
    for band in bands_in_use(blocks, low, high):
        for point, vctrl in band_points(blocks, band).items():
            if vctrl is None:
                side = "below" if point == "low" else "above"
                notes.append(f"band {band} does not reach {SPAN * 100:.1f}% {side} its VMID "
                             f"frequency inside {blocks.vctrl_min} to {blocks.vctrl_max} V")
                continue
            try:
                crossover, margin = margins(blocks, band, vctrl)
            except ValueError as error:
                raise type(error)(f"band {band} at VCTRL {vctrl:.3f} V: {error}") from error
            rows.append({"band": band, "point": point, "vctrl": vctrl, "code": blocks.code(band),
                         "icp": mean_current(blocks.pump(band)),
                         "crossover": crossover, "margin": margin})
    return rows, notes


POINT_OFFSETS = {"low": -SPAN, "vmid": 0.0, "high": SPAN}


def worst_margins(rows):
    """The least and greatest crossover and the least phase margin of band_margins'
    rows, each as its row."""
    if not rows:
        raise ValueError("no crossover to judge")
    return {"crossover_min": min(rows, key=lambda row: row["crossover"]),
            "crossover_max": max(rows, key=lambda row: row["crossover"]),
            "phase_margin_min": min(rows, key=lambda row: row["margin"])}


def point_pct(row):
    """Where a row's point lies from its band's VMID frequency, percent."""
    return POINT_OFFSETS[row["point"]] * 100


def where(row):
    if row["point"] == "vmid":
        return f"band {row['band']} at VMID"
    side = "below" if row["point"] == "low" else "above"
    return f"band {row['band']} {SPAN * 100:.1f}% {side} its VMID frequency"
