"""Random jitter of the loop by source: an estimate from simulated sensitivities and device
noise, since ngspice has no periodic noise analysis and its devices are silent in transient."""

import argparse
import json
import math
import sys

import numpy as np
from scipy.optimize import brentq

from mash import MODULUS, settled, split
from openloop import open_loop

BAND = (10e3, 50e6)                # Hz, integration band
GRID_POINTS = 2000
MASH_CYCLES = 1 << 17

# Assumed floors, flat, in dBc/Hz at the frequency named.
REFERENCE_FLOOR = (-150.0, 100e6)    # REF at the pad receiver
FEEDBACK_DIVIDER_FLOOR = (-150.0, 100e6)   # sq_fbdiv at FB, inside the loop
PHASE_DIVIDER_FLOOR = -150.0         # sq_qdiv at each phase, outside the loop

SOURCES = ("ring", "ring_bias", "regulator", "pump", "filter", "mash", "reference", "dividers")
ESTIMATES = {
    "ring": "estimate: impulse sensitivity from charge kicks, .noise at the cycle's bias points",
    "ring_bias": "estimate: .noise of the ring's bias lines referred to VCTRL, times K_vco",
    "regulator": "estimate: .noise of VREG from sq_bias and sq_ldo at the ring's mean current, "
                 "times dF/dVREG from a step of a held VREG at the lock point",
    "pump": "estimate: .noise with both pumps on, for the reset pulse and the MASH error",
    "filter": "estimate: .noise of sq_lf at VCTRL",
    "mash": "estimate: the bit-exact MASH 1-1 sequence at N0",
    "reference": "assumed: -150 dBc/Hz at 100 MHz, flat",
    "dividers": "assumed: -150 dBc/Hz at FB and at each phase, flat",
}


class NoiseModelError(ValueError):
    pass


# IMPULSE SENSITIVITY

def rising_edges(time_axis, value, level):
    index = np.nonzero((value[:-1] < level) & (value[1:] >= level))[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time_axis[index] + fraction * (time_axis[index + 1] - time_axis[index])


def impulse_sensitivity(time_axis, reference, kicked, kick_times, charge, level, kick_width=0.0):
    """Phase step per unit charge (rad/C) at each kick, and the kick's phase in the cycle
    (0 to 1 from the reference's rising crossing of level), sorted by phase.

    reference and kicked are the same node on one time axis, without and with the kicks.
    The step is the change of the kicked run's edge delay from the cycles before a kick to
    the cycles after it, so a kick that advances the edges gives a positive sensitivity."""
    time_axis = np.asarray(time_axis, dtype=float)
    reference_edges = rising_edges(time_axis, np.asarray(reference, dtype=float), level)
    kicked_edges = rising_edges(time_axis, np.asarray(kicked, dtype=float), level)
    if reference_edges.size < 8 or kicked_edges.size < 8:
        raise NoiseModelError("too few edges for an impulse sensitivity")
    period = float(np.median(np.diff(reference_edges)))

    # an edge at either end of the record may have no partner
    reference_edges = reference_edges[(reference_edges > kicked_edges[0] - period / 2)
                                      & (reference_edges < kicked_edges[-1] + period / 2)]
    nearest = np.clip(np.searchsorted(kicked_edges, reference_edges), 1, kicked_edges.size - 1)
    left, right = kicked_edges[nearest - 1], kicked_edges[nearest]
    paired = np.where(abs(left - reference_edges) < abs(right - reference_edges), left, right)
    delay = paired - reference_edges
    if np.any(abs(delay) > period / 4):
        raise NoiseModelError("a kicked edge is more than a quarter period from its reference")

    kick_times = np.asarray(kick_times, dtype=float)
    centres = kick_times + kick_width / 2
    bounds = np.concatenate([[centres[0] - 4 * period], centres, [time_axis[-1]]])
    phases, steps = [], []
    for index, centre in enumerate(centres):
        before = (reference_edges > bounds[index] + 1.5 * period) & (reference_edges < centre)
        after = (reference_edges > centre + 1.5 * period) & (reference_edges < bounds[index + 2])
        if np.count_nonzero(before) < 2 or np.count_nonzero(after) < 2:
            raise NoiseModelError(f"kick {index}: too few settled edges around it")
        # the cycle that holds the kick sets its phase and the scale of its step, so a
        # slow drift of the ring's frequency does not bend the result
        last = np.nonzero(reference_edges <= centre)[0]
        if last.size == 0 or last[-1] + 1 >= reference_edges.size:
            raise NoiseModelError(f"kick {index} is not inside a whole cycle")
        start = reference_edges[last[-1]]
        local = reference_edges[last[-1] + 1] - start
        shift = delay[after].mean() - delay[before].mean()
        steps.append(-2 * math.pi * shift / local)
        phases.append(((centre - start) / local) % 1.0)
    order = np.argsort(phases)
    return np.asarray(phases)[order], np.asarray(steps)[order] / charge


def periodic_interp(phase, known_phase, known_value):
    known_phase = np.asarray(known_phase, dtype=float)
    return np.interp(np.asarray(phase, dtype=float) % 1.0,
                     np.concatenate([known_phase - 1, known_phase, known_phase + 1]),
                     np.tile(np.asarray(known_value, dtype=float), 3))


# RING PHASE NOISE

def loglog_interp(frequency, known_frequency, known_value):
    floor = 1e-300
    return np.exp(np.interp(np.log(frequency), np.log(known_frequency),
                            np.log(np.maximum(known_value, floor))))


def ring_phase_noise(offset, ring_frequency, isf, bias_phases, core):
    """Free-running phase noise of the ring, S_phi one-sided in rad^2/Hz at each offset.

    core[node][k] holds the noise current (A^2/Hz) into node at bias point k, as total and
    as each device's flicker part. With s(x) the phase step per charge at cycle phase x:
    white:   S_phi = sum over nodes of mean_k(s^2 S_white) / (2 pi f)^2, S_white at the
             ring frequency, where the harmonics that fold down sit;
    flicker: S_phi = sum over devices and nodes of mean_k(s sqrt(S_flicker))^2 / (2 pi f)^2,
             each device a source of its own whose size follows the cycle."""
    offset = np.asarray(offset, dtype=float)
    omega2 = (2 * math.pi * offset) ** 2
    white = np.zeros_like(offset)
    flicker = np.zeros_like(offset)
    white_rms = {}
    for node, points in core.items():
        if len(points) != len(bias_phases):
            raise NoiseModelError(f"{node}: {len(points)} bias points, {len(bias_phases)} phases")
        sensitivity = periodic_interp(bias_phases, isf["phase"], isf[node])
        white_at_ring = []
        devices = {}
        for k, point in enumerate(points):
            total = np.asarray(point["total"], dtype=float)
            flick = {name: np.asarray(value, dtype=float) for name, value in point["flicker"].items()}
            floor = total - sum(flick.values(), np.zeros_like(total))
            white_at_ring.append(float(loglog_interp(ring_frequency, offset, np.maximum(floor, 0))))
            for name, value in flick.items():
                devices.setdefault(name, np.zeros((len(points), offset.size)))[k] = value
        white_at_ring = np.asarray(white_at_ring)
        white += np.mean(sensitivity ** 2 * white_at_ring) / omega2
        white_rms[node] = float(np.sqrt(np.mean(white_at_ring)))
        for spectra in devices.values():
            flicker += np.mean(sensitivity[:, None] * np.sqrt(spectra), axis=0) ** 2 / omega2
    total = white + flicker
    return {"white": white, "flicker": flicker, "total": total,
            "white_current_rms": white_rms}


def spot(offset, spectrum, frequency):
    return float(loglog_interp(frequency, np.asarray(offset), np.asarray(spectrum)))


def spot_figures(sources):
    offset = sources["offset"]
    ring_1m = spot(offset, sources["ring"]["total"], 1e6)
    white_1m = spot(offset, sources["ring"]["white"], 1e6)
    return {
        "ring_free_osc_dbc_1mhz": 10 * math.log10(ring_1m / 2),
        "ring_free_white_osc_dbc_1mhz": 10 * math.log10(white_1m / 2),
        "ring_flicker_corner_mhz": flicker_corner(sources) / 1e6,
        "pump_both_on_pa_rthz_1mhz": 1e12 * math.sqrt(spot(offset, sources["pump_current"], 1e6)),
        "filter_nv_rthz_1mhz": 1e9 * math.sqrt(spot(offset, sources["filter_voltage"], 1e6)),
        "ring_bias_nv_rthz_1mhz": 1e9 * math.sqrt(spot(offset, sources["ring_bias_vctrl"], 1e6)),
        "regulator_nv_rthz_1mhz": 1e9 * math.sqrt(spot(offset, sources["regulator_voltage"], 1e6)),
    }


def flicker_corner(sources):
    offset = np.asarray(sources["offset"])
    white = np.asarray(sources["ring"]["white"])
    flicker = np.asarray(sources["ring"]["flicker"])
    above = np.nonzero(flicker >= white)[0]
    return float(offset[above[-1]]) if above.size else float(offset[0])


# LOOP TRANSFERS

def lock_point(blocks, band, n0):
    """VCTRL where band gives n0 times the reference, and K_vco there (Hz/V)."""
    target = n0 / blocks.ref_period
    low, high = blocks.vctrl_min, blocks.vctrl_max
    error = lambda v: blocks.frequency(band, v) - target
    if error(low) * error(high) > 0:
        raise NoiseModelError(f"band {band} does not reach {target / 1e9:.4g} GHz "
                              f"inside VCTRL {low} to {high} V")
    vctrl = brentq(error, low, high, xtol=1e-6)
    step = 5e-3
    kvco = (blocks.frequency(band, vctrl + step) - blocks.frequency(band, vctrl - step)) / (2 * step)
    if kvco <= 0:
        raise NoiseModelError(f"K_vco {kvco} Hz/V at band {band}")
    return vctrl, kvco


def loop_gain(blocks, band, kvco, n0, frequency):
    icp = sum(blocks.pump(band)) / 2
    return open_loop(frequency, icp, blocks.r1, blocks.c1, blocks.c2, kvco, n0)


# MASH 1-1

def mash_time_error(n0, f_vco, count=MASH_CYCLES):
    """FB edge displacement (s) at each reference cycle: the running sum of N[k] less the
    ratio that the 24-bit word really sets, in oscillator periods."""
    n_int, fraction = split(n0)
    ratios = np.asarray(settled(n0, count), dtype=float)
    return np.cumsum(ratios - (n_int + fraction / MODULUS)) / f_vco


def sequence_spectrum(values, sample_period):
    """One-sided PSD (unit^2/Hz) of a sampled sequence on its own frequency bins, mean removed."""
    values = np.asarray(values, dtype=float) - np.mean(values)
    window = np.hanning(values.size)
    transform = np.fft.rfft(values * window)
    psd = 2 * sample_period * abs(transform) ** 2 / np.sum(window ** 2)
    frequency = np.fft.rfftfreq(values.size, sample_period)
    return frequency[1:], psd[1:]


# INTEGRATION

def integrated_jitter(frequency, time_psd, band=BAND):
    """rms of a one-sided time-jitter PSD (s^2/Hz) over band, trapezoidal in frequency."""
    frequency = np.asarray(frequency, dtype=float)
    time_psd = np.asarray(time_psd, dtype=float)
    if frequency.shape != time_psd.shape or frequency.size < 2:
        raise NoiseModelError("integration needs matching frequency and PSD arrays")
    if np.any(np.diff(frequency) <= 0) or np.any(time_psd < 0):
        raise NoiseModelError("integration needs rising frequency and a PSD of no negative value")
    low, high = band
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise NoiseModelError(f"spectrum from {frequency[0]:g} to {frequency[-1]:g} Hz "
                              f"does not cover {low:g} to {high:g} Hz")
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate([[low], frequency[inside], [high]])
    values = np.interp(grid, frequency, time_psd)
    return math.sqrt(np.trapezoid(values, grid))


def phase_noise_to_time(l_dbc, carrier):
    """One-sided time PSD (s^2/Hz) of a phase noise L (dBc/Hz) at a carrier (Hz)."""
    return 2 * 10 ** (np.asarray(l_dbc, dtype=float) / 10) / (2 * math.pi * carrier) ** 2


def time_to_phase_noise(time_psd, carrier):
    return 10 * np.log10(np.asarray(time_psd) * (2 * math.pi * carrier) ** 2 / 2)


# JITTER BY SOURCE

def check_sources(sources):
    needed = ("offset", "ring", "pump_current", "filter_voltage", "ring_bias_vctrl",
              "regulator_voltage", "k_vreg", "ring_frequency")
    missing = [name for name in needed if name not in sources]
    if missing:
        raise NoiseModelError(f"sources lack {', '.join(missing)}")
    offset = np.asarray(sources["offset"], dtype=float)
    for name in ("pump_current", "filter_voltage", "ring_bias_vctrl", "regulator_voltage"):
        values = np.asarray(sources[name], dtype=float)
        if values.shape != offset.shape or np.any(values < 0) or not np.all(np.isfinite(values)):
            raise NoiseModelError(f"{name} is not a spectrum on the offset points")
    if offset[0] > BAND[0] or offset[-1] < BAND[1]:
        raise NoiseModelError("the measured spectra do not cover the integration band")


def output_spectra(blocks, band, n0, sources, grid=None):
    """Time-jitter PSD (s^2/Hz, one-sided) at the output from each source, on grid."""
    check_sources(sources)
    if grid is None:
        grid = np.geomspace(BAND[0], BAND[1], GRID_POINTS)
    offset = np.asarray(sources["offset"], dtype=float)
    period = blocks.ref_period
    vctrl, kvco = lock_point(blocks, band, n0)
    f_vco = n0 / period
    icp = sum(blocks.pump(band)) / 2

    gain = loop_gain(blocks, band, kvco, n0, grid)
    follow = abs(gain / (1 + gain)) ** 2           # REF, pump and divider, in time units
    reject = abs(1 / (1 + gain)) ** 2              # inside the oscillator

    def at(name):
        return loglog_interp(grid, offset, np.asarray(sources[name], dtype=float))

    def tuning(volts2, hz_per_volt):
        # frequency noise to phase, then to time at the oscillator
        return volts2 * hz_per_volt ** 2 / grid ** 2 / (2 * math.pi * f_vco) ** 2

    # both pumps are on for the reset pulse, and one of them for the MASH's own error
    mash_error = mash_time_error(n0, f_vco)
    duty = min(1.0, (blocks.reset_delay + float(np.mean(abs(mash_error - mash_error.mean())))) / period)
    pump = np.asarray(sources["pump_current"], dtype=float)
    pump_white = float(loglog_interp(BAND[1], offset, pump))
    pump_effective = duty * pump_white + duty ** 2 * np.maximum(at("pump_current") - pump_white, 0)

    ring_free = loglog_interp(grid, offset, np.asarray(sources["ring"]["total"], dtype=float))
    spectra = {
        "ring": ring_free / (2 * math.pi * sources["ring_frequency"]) ** 2 * reject,
        "ring_bias": tuning(at("ring_bias_vctrl"), kvco) * reject,
        "regulator": tuning(at("regulator_voltage"), sources["k_vreg"]) * reject,
        "pump": pump_effective * (period / icp) ** 2 * follow,
        "filter": tuning(at("filter_voltage"), kvco) * reject,
        "reference": phase_noise_to_time(REFERENCE_FLOOR[0], REFERENCE_FLOOR[1]) * follow,
        "dividers": (phase_noise_to_time(FEEDBACK_DIVIDER_FLOOR[0], FEEDBACK_DIVIDER_FLOOR[1]) * follow
                     + phase_noise_to_time(PHASE_DIVIDER_FLOOR, f_vco / 4) * np.ones_like(grid)),
    }
    mash_frequency, mash_psd = sequence_spectrum(mash_error, period)
    mash_gain = loop_gain(blocks, band, kvco, n0, mash_frequency)
    mash_psd = mash_psd * abs(mash_gain / (1 + mash_gain)) ** 2
    context = {"vctrl": vctrl, "kvco": kvco, "f_vco": f_vco, "duty": duty,
               "mash_frequency": mash_frequency, "mash_psd": mash_psd}
    spectra["mash"] = np.interp(grid, mash_frequency, mash_psd)
    return grid, spectra, context


def jitter(blocks, band, n0, sources):
    """Integrated jitter on the phases, spread off, over 10 kHz to 50 MHz: the total and each
    source's share in ps rms. Every figure is an estimate from .noise, the ring's impulse
    sensitivity and the loop's continuous-time gain (pump, filter and K_vco of blocks at the
    lock point), with the reference and divider floors assumed."""
    grid, spectra, context = output_spectra(blocks, band, n0, sources)
    shares = {}
    for name in SOURCES:
        if name == "mash":
            # tones of the MASH sequence are summed on its own frequency bins
            frequency, psd = context["mash_frequency"], context["mash_psd"]
            inside = (frequency >= BAND[0]) & (frequency <= BAND[1])
            step = frequency[1] - frequency[0]
            shares[name] = math.sqrt(np.sum(psd[inside]) * step)
        else:
            shares[name] = integrated_jitter(grid, spectra[name])
    total = math.sqrt(sum(value ** 2 for value in shares.values()))
    gain = loop_gain(blocks, band, context["kvco"], n0, grid)
    crossing = np.nonzero(abs(gain) < 1)[0][0]
    result = {"total_ps_rms": total * 1e12, "band": band, "n0": n0,
              "vctrl": context["vctrl"], "kvco": context["kvco"], "pump_duty": context["duty"],
              "crossover_hz": float(grid[crossing]),
              "estimate": "time jitter of the phases, spread off, from .noise, the ring's impulse "
                          "sensitivity and the loop's gains, with the reference and divider "
                          "floors assumed",
              "estimates": dict(ESTIMATES)}
    result.update({f"{name}_ps_rms": value * 1e12 for name, value in shares.items()})
    return result


# PLOT

def plot_phase_noise(blocks, band, n0, sources, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    grid, spectra, context = output_spectra(blocks, band, n0, sources)
    carrier = context["f_vco"] / 4
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=72)
    total = np.zeros_like(grid)
    labels = {"ring": "ring", "ring_bias": "ring bias", "regulator": "regulator",
              "pump": "pump", "filter": "filter R1", "mash": "MASH 1-1",
              "reference": "reference (assumed)", "dividers": "dividers (assumed)"}
    for name in SOURCES:
        values = spectra[name]
        if name == "mash":
            coarse = np.geomspace(BAND[0], BAND[1], 150)
            values = loglog_interp(grid, coarse, smoothed_mash(coarse, context))
        total += values
        axes.semilogx(grid, time_to_phase_noise(np.maximum(values, 1e-60), carrier),
                      lw=0.9, label=labels[name])
    axes.semilogx(grid, time_to_phase_noise(total, carrier), color="k", lw=1.4, label="sum")
    axes.set_ylim(-190, -70)
    axes.set_xlim(*BAND)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L at a phase (dBc/Hz)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=6, ncol=2, loc="lower left")
    axes.set_title(title, fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def smoothed_mash(grid, context):
    """The MASH PSD averaged over the bins between grid points, for plotting only."""
    frequency, psd = context["mash_frequency"], context["mash_psd"]
    edges = np.sqrt(grid[:-1] * grid[1:])
    edges = np.concatenate([[grid[0]], edges, [grid[-1]]])
    cumulative = np.concatenate([[0], np.cumsum(psd)])
    low = np.searchsorted(frequency, edges[:-1])
    high = np.searchsorted(frequency, edges[1:])
    counts = np.maximum(high - low, 1)
    return np.where(high > low, (cumulative[high] - cumulative[low]) / counts,
                    np.interp(grid, frequency, psd))


def main(argv=None):
    # benches/loop.py has the same name, so it is imported here, where this folder leads
    from loop import Blocks

    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("blocks", help="Blocks JSON of the corner")
    parser.add_argument("sources", help="sources JSON from benches/noise.py")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--n0", type=float, required=True)
    parser.add_argument("--plot", help="PNG of the phase noise by source")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    try:
        blocks = Blocks.load(args.blocks)
        sources = json.loads(open(args.sources).read())
        result = jitter(blocks, args.band, args.n0, sources)
    except (OSError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        if isinstance(value, (int, float)):
            print(f"{name} = {value:.4g}")
    if args.plot:
        plot_phase_noise(blocks, args.band, args.n0, sources, args.plot, args.title)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
