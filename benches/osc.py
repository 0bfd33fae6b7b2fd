import argparse
import json
import math
import os
import sys
import time
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

sys.path.insert(0, str(Path(__file__).resolve().parent))

import chain_speed  # noqa: E402
import oscillator  # noqa: E402

LOW, HIGH = 0.91e9, 1.04e9          # range the bands must cover
RANGE_LOW = 0.92e9                  # the range's own ends, which the margins are taken from
FASTEST_BAND = 0
CHAIN_FACTOR = 1.3                  # the chain-speed run starts here, times the fastest band's top
CHAIN_STEPS = 1                     # a run of 6% above or below the start; the row needs the start
VCTRL_MIN, VCTRL_MAX = 0.45, 1.25
TOP_APPROACH = 1.05                 # level run before VCTRL_MAX at the other temperature end
OFFSET = 0.053                      # gain checked this far from a band's VMID frequency
SEED_BANDS = (0, 31, 32, 63)        # ends of both B5 halves
SEED_FLOOR = {0: 0.6e9, 31: 0.4e9, 32: 0.4e9, 63: 0.25e9}   # below any corner's seed frequency
FLOOR = 0.8                         # a band's window at VMID and above, as a share of its VMID frequency
FLOOR_BELOW = 0.6                   # the same below VMID, where a band runs up to 30% slower
SLOW_RETRY = 0.5                    # window of a second try at a ring below its window
TARGETS = 27                        # targets across the range for temperature_hold


class BenchError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP",
             "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"osc: {', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def curve_vctrl(vmid):
    """Every band's levels: the ends, which set reach and overlap, and VMID."""
    return sorted({VCTRL_MIN, round(vmid, 4), VCTRL_MAX})


def gain_vctrl(vmid):
    """Levels added on the bands that get gain figures."""
    return sorted({0.65, 1.05} - {round(vmid, 4)})


def slope_vctrl(vmid):
    """VMID and the gain levels either side, which alone set the spline's slope at VMID."""
    return sorted({round(vmid, 4), *gain_vctrl(vmid)})


def floor_share(vctrl, vmid):
    """Share of a band's VMID frequency that its window at vctrl is sized for."""
    return FLOOR if vctrl >= round(vmid, 4) else FLOOR_BELOW


def gain_bands(bands):
    """The fastest and slowest band in use and the one between them."""
    return sorted({bands[0], bands[len(bands) // 2], bands[-1]})


# BAND SEARCH

def predict(at_mid):
    """VMID frequency of every code, from measured codes, with the period linear in the code
    within each B5 half. Measured codes keep their own value."""
    predicted = {}
    for half in (0, 32):
        known = sorted(code for code in at_mid if half <= code < half + 32)
        if len(known) < 2:
            raise BenchError(f"fewer than two measured codes in the half from {half}")
        codes = np.array(known, dtype=float)
        periods = np.array([1 / at_mid[code] for code in known])
        for code in range(half, half + 32):
            predicted[code] = at_mid.get(code) or 1 / float(np.interp(code, codes, periods))
    return predicted


def bands_for_range(at_mid, low=LOW, high=HIGH):
    """Codes whose VMID frequency lies in the range, with the nearest code beyond each end.
    Frequency falls as the code rises, across the B5 step as well."""
    ordered = sorted(at_mid, key=lambda code: -at_mid[code])
    inside = [code for code in ordered if low <= at_mid[code] <= high]
    above = [code for code in ordered if at_mid[code] > high]
    below = [code for code in ordered if at_mid[code] < low]
    chosen = ([above[-1]] if above else []) + inside + ([below[0]] if below else [])
    if not chosen:
        raise BenchError("no band near the range")
    return chosen


def bands_to_add(curves, bands, low=LOW, high=HIGH):
    """Neighbours to measure next: one beyond each end of the range that the bands in use do
    not reach, and a lone band's slower neighbour, so that the overlap has a pair to judge."""
    wanted = []
    if max(curves[band].high for band in bands) < high and bands[0] > 0:
        wanted.append(bands[0] - 1)
    if min(curves[band].low for band in bands) > low and bands[-1] < 63:
        wanted.append(bands[-1] + 1)
    if len(bands) == 1 and not wanted:
        wanted.append(bands[0] + 1 if bands[0] < 63 else bands[0] - 1)
    return wanted


# CURVE FIGURES

class Curve:
    def __init__(self, band, vctrl, frequency):
        order = np.argsort(vctrl)
        self.band = band
        self.vctrl = np.asarray(vctrl, dtype=float)[order]
        self.frequency = np.asarray(frequency, dtype=float)[order]
        if self.vctrl.size < 3:
            raise BenchError(f"band {band}: {self.vctrl.size} points, at least 3 needed")
        if np.any(np.diff(self.frequency) <= 0):
            raise BenchError(f"band {band}: frequency does not rise with VCTRL")
        self.spline = PchipInterpolator(self.vctrl, self.frequency)
        self.slope = self.spline.derivative()

    def at(self, vctrl):
        return float(self.spline(vctrl))

    def gain(self, vctrl):
        return float(self.slope(vctrl))

    def vctrl_for(self, frequency):
        """VCTRL at which the band runs at frequency, or None outside its curve."""
        if not self.frequency[0] <= frequency <= self.frequency[-1]:
            return None
        fine = np.linspace(self.vctrl[0], self.vctrl[-1], 801)
        return float(np.interp(frequency, self.spline(fine), fine))

    @property
    def low(self):
        return self.frequency[0]

    @property
    def high(self):
        return self.frequency[-1]


def least_overlap(curves, bands, low=LOW, high=HIGH):
    """Least overlap of adjacent bands whose reach meets the range, % of frequency, with the
    pair it belongs to. Adjacent means next in frequency; a gap comes out negative."""
    ordered = sorted(bands, key=lambda band: -curves[band].at(VCTRL_MIN))
    worst = None
    for fast, slow in zip(ordered, ordered[1:]):
        if curves[fast].low > high or curves[slow].high < low:
            continue
        overlap = 100 * (curves[slow].high / curves[fast].low - 1)
        if worst is None or overlap < worst[0]:
            worst = (overlap, fast, slow)
    if worst is None:
        raise BenchError("no pair of adjacent bands inside the range")
    return worst


def coverage_gaps(curves, bands, low=LOW, high=HIGH):
    """Parts of the range that no measured band reaches, as (from, to) in Hz."""
    spans = sorted((curves[band].low, curves[band].high) for band in bands)
    gaps, reached = [], low
    for start, stop in spans:
        if start > reached and reached < high:
            gaps.append((reached, min(start, high)))
        reached = max(reached, stop)
    if reached < high:
        gaps.append((reached, high))
    return gaps


def chosen_band(at_mid, target):
    """The band the search keeps for a target: VMID frequency nearest to it."""
    return min(at_mid, key=lambda band: (abs(at_mid[band] / target - 1), band))


def hold_margin(at_mid, other, targets):
    """Worst tuning left, % of frequency, when the band chosen here for each target must
    reach it at the other temperature end inside the control range. Negative when it cannot."""
    worst = None
    for target in targets:
        band = chosen_band(at_mid, target)
        if band not in other:
            raise BenchError(f"band {band} was not measured at the other temperature")
        low, high = other[band]
        margin = 100 * min(high / target - 1, 1 - low / target)
        if worst is None or margin < worst[0]:
            worst = (margin, target, band)
    return worst


def gain_figures(curve, vmid):
    """Gains in MHz/V at VMID, at OFFSET either side of the VMID frequency and at the ends."""
    centre = curve.at(vmid)
    figures = {"vmid": curve.gain(vmid)}
    for name, factor in (("minus", 1 - OFFSET), ("plus", 1 + OFFSET)):
        vctrl = curve.vctrl_for(centre * factor)
        figures[name] = curve.gain(vctrl) if vctrl is not None else float("nan")
    # The spline's slope at an end is an extrapolation, so the ends take the
    # secant of their own interval.
    figures["low"] = (curve.frequency[1] - curve.frequency[0]) / (curve.vctrl[1] - curve.vctrl[0])
    figures["high"] = (curve.frequency[-1] - curve.frequency[-2]) / (curve.vctrl[-1] - curve.vctrl[-2])
    return {name: value / 1e6 for name, value in figures.items()}


def gain_ratios(gains, other_gains, temp, other_temp):
    """Each band's VMID gain at the cold end over its VMID gain at the hot end, from the
    gains (MHz/V by band) at this end and at the other, and the worst as (ratio, band).
    A band without a finite positive gain at either end fails."""
    if temp == other_temp:
        raise BenchError(f"both temperature ends at {temp:g} C")
    ends = sorted([(temp, gains), (other_temp, other_gains)], key=lambda end: end[0])
    (cold_temp, cold), (hot_temp, hot) = ends
    problems, ratios = [], {}
    for band in sorted(set(cold) | set(hot)):
        for end_temp, end in ((cold_temp, cold), (hot_temp, hot)):
            value = end.get(band)
            if value is None:
                problems.append(f"band {band} has no VMID gain at {end_temp:g} C")
            elif not (math.isfinite(value) and value > 0):
                problems.append(f"band {band} has a VMID gain of {value:g} MHz/V at {end_temp:g} C")
        if not problems:
            ratios[band] = cold[band] / hot[band]
    if problems:
        raise BenchError(", ".join(problems))
    if not ratios:
        raise BenchError("no band has a VMID gain")
    worst = max(ratios, key=lambda band: ratios[band])
    return ratios, (ratios[worst], worst)


def end_frequencies(results, band):
    """A band's frequency at VCTRL_MIN and at VCTRL_MAX from one run's results."""
    found = {}
    for result in results:
        if result["band"] == band:
            for vctrl in (VCTRL_MIN, VCTRL_MAX):
                if abs(result["vctrl"] - vctrl) < 1e-6:
                    found[vctrl] = result["frequency"]
    if len(found) != 2:
        raise BenchError(f"band {band} lacks a frequency at VCTRL {VCTRL_MIN} or {VCTRL_MAX} V")
    return found[VCTRL_MIN], found[VCTRL_MAX]


def range_margins(low, high, range_low=RANGE_LOW, range_high=HIGH):
    """How far the bands reach beyond each end of the range, % of that end (top, bottom)."""
    return 100 * (high / range_high - 1), 100 * (1 - low / range_low)


def chain_figures(highest, runs, fastest):
    """The chain-speed run's figures and notes. With no right run there is no figure, so
    its row fails; with no wrong run the highest is only a lower bound."""
    if highest is None:
        return {}, ["no chain_highest_ghz: the chain counted wrong at every frequency it ran"]
    notes = []
    if all(result["right"] for result in runs):
        notes.append("the chain counted right at every frequency it ran, so chain_highest_ghz "
                     "is a lower bound")
    return {"chain_highest_ghz": highest / 1e9, "chain_ratio": highest / fastest}, notes


# RUN

def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--plot", help="write the tuning curves to this PNG")
    parser.add_argument("--replot", metavar="CURVES_JSON", nargs="+",
                        help="plot the curves.json of earlier runs (one corner, either "
                             "temperature end) instead of simulating")
    args = parser.parse_args(argv)
    if args.replot:
        if not args.plot:
            parser.error("--replot needs --plot")
        runs = []
        for path in args.replot:
            saved = json.loads(Path(path).read_text())
            curves = {int(band): Curve(int(band), *values) for band, values in saved["curves"].items()}
            runs.append((saved["temp"], saved["vmid"], curves))
        plot(runs, saved["corner"], args.plot)
        return 0
    env = environment()
    started = time.monotonic()
    folder = Path(env["SIGNOFF_DIR"])
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    vdd, temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])
    other_temp = -40.0 if temp > 42.5 else 125.0
    points = 0

    def run(name, wanted, floor, **options):
        nonlocal points
        points += len(wanted)
        expected = [floor(band, vctrl) for band, vctrl in wanted]
        try:
            return oscillator.measure(wanted, folder / name, header, netlist, vdd,
                                      expected=expected, **options)
        except oscillator.MeasureError as error:
            # A ring slower than its window allows is measured once more with
            # windows for half the frequency and twice the settling, so that it
            # gets a figure. A clock that is still starting then fails on its
            # unsteady periods.
            if "rising CK edges" not in str(error):
                raise
            print(f"note: {name}: {error}; measured again with longer windows")
            points += len(wanted)
            return oscillator.measure(wanted, folder / f"{name}_long", header, netlist, vdd,
                                      expected=[SLOW_RETRY * value for value in expected],
                                      settle=2 * oscillator.SETTLE, **options)

    try:
        vmid = oscillator.vmid(folder / "vmid", header, netlist, vdd)

        # SEARCH AT VMID
        seeds = run("seed", [(band, vmid) for band in SEED_BANDS], lambda band, _: SEED_FLOOR[band])
        at_mid = {result["band"]: result["frequency"] for result in seeds}
        span = at_mid[SEED_BANDS[0]] / at_mid[SEED_BANDS[-1]]
        bands = bands_for_range(predict(at_mid))

        # CURVES OF THE BANDS IN USE
        def floor(band, vctrl):
            return floor_share(vctrl, vmid) * predict(at_mid)[band]

        vctrl_levels = curve_vctrl(vmid)
        gained = gain_bands(bands)
        wanted = [(band, v) for band in bands for v in vctrl_levels]
        wanted += [(band, v) for band in gained for v in gain_vctrl(vmid)]
        # The fastest band rides along at the top level when it is not in use.
        if FASTEST_BAND not in bands:
            wanted.append((FASTEST_BAND, VCTRL_MAX))
        results = run("curves", wanted, floor)
        fastest = next(r for r in results
                       if r["band"] == FASTEST_BAND and abs(r["vctrl"] - VCTRL_MAX) < 1e-6)
        for extra in range(3):
            curves = {band: Curve(band, *zip(*[(r["vctrl"], r["frequency"]) for r in results
                                               if r["band"] == band])) for band in bands}
            for band in bands:
                at_mid[band] = curves[band].at(vmid)
            if extra == 2:
                break
            wanted = [band for band in bands_to_add(curves, bands) if band not in bands]
            if not wanted:
                break
            results += run(f"curves_{extra + 1}", [(band, v) for band in wanted for v in vctrl_levels],
                           floor)
            bands = sorted(set(bands) | set(wanted), key=lambda band: -predict(at_mid)[band])

        # OTHER TEMPERATURE END
        # A band moves by several percent between the ends, so its window is
        # sized for a little less than at this end.
        at_mid_used = {band: at_mid[band] for band in bands}
        targets = np.linspace(LOW, HIGH, TARGETS)
        kept = sorted({chosen_band(at_mid_used, target) for target in targets})
        # The top level runs after one at 1.05 V, as in the curves, because
        # preset from the ring's current at 0.45 V the regulator starts short
        # of its load and the top reads 1.3 to 2.3% fast.
        ends = run("other_temperature",
                   [(band, v) for band in kept for v in (VCTRL_MIN, TOP_APPROACH, VCTRL_MAX)],
                   lambda band, vctrl: 0.9 * floor_share(vctrl, vmid) * at_mid[band],
                   temp=other_temp)
        other = {band: end_frequencies(ends, band) for band in kept}

        # GAIN AT THE OTHER END
        # The gain bands are run at that end's own VMID and the gain levels
        # only. The spline's slope at VMID takes nothing from the control
        # range's ends, and the 3-level curve gave the 5-level gain within
        # 40 ppm at tt. A failure here leaves only the gain ratios out.
        other_vmid, other_curves, other_error = None, {}, None
        try:
            other_vmid = oscillator.vmid(folder / "other_vmid", header, netlist, vdd, temp=other_temp)
            measured = run("other_gain", [(band, v) for band in gained for v in slope_vctrl(other_vmid)],
                           lambda band, vctrl: 0.9 * floor_share(vctrl, other_vmid) * at_mid[band],
                           temp=other_temp)
            for band in gained:
                other_curves[band] = Curve(band, *zip(*[(r["vctrl"], r["frequency"])
                                                        for r in measured if r["band"] == band]))
        except (oscillator.MeasureError, BenchError) as error:
            other_error = str(error)

        # CHAIN SPEED
        highest, chain_runs = chain_speed.highest(folder / "chain", header, netlist, vdd,
                                                  fastest["vreg"],
                                                  CHAIN_FACTOR * fastest["frequency"],
                                                  steps=CHAIN_STEPS)
    except (oscillator.MeasureError, BenchError, chain_speed.ChainError) as error:
        print(f"osc: {error}", file=sys.stderr)
        return 1

    # FIGURES
    figures = {}
    figures["f_low_ghz"] = min(curve.low for curve in curves.values()) / 1e9
    figures["f_high_ghz"] = max(curve.high for curve in curves.values()) / 1e9
    figures["range_top_margin_pct"], figures["range_bottom_margin_pct"] = range_margins(
        figures["f_low_ghz"] * 1e9, figures["f_high_ghz"] * 1e9)
    figures["f_fastest_ghz"] = fastest["frequency"] / 1e9
    # A figure that cannot be formed is left out with a note, so its row fails.
    summary = [f"{env['SIGNOFF_CORNER']} at {temp:g} C, other end {other_temp:g} C"]
    try:
        overlap, fast, slow = least_overlap(curves, bands)
        figures["overlap_pct"] = overlap
        summary.append(f"least overlap between bands {fast} and {slow}")
    except BenchError as error:
        print(f"note: no overlap_pct: {error}")
    try:
        margin, target, held = hold_margin(at_mid_used, other, targets)
        figures["temp_hold_margin_pct"] = margin
        summary.append(f"worst hold at {target / 1e9:.4f} GHz on band {held}")
    except BenchError as error:
        print(f"note: no temp_hold_margin_pct: {error}")
    mid_points = [r for r in results if abs(r["vctrl"] - round(vmid, 4)) < 1e-6]
    figures["vreg_v"] = float(np.mean([r["vreg"] for r in mid_points]))
    figures["vreg_drift_mv_per_us"] = max((abs(r["vreg_drift"]) for r in results)) * 1e3 / 1e6
    figures["vmid_v"] = vmid
    figures["span_at_vmid"] = span
    ordered = sorted(bands, key=lambda band: -at_mid[band])
    steps = [100 * (at_mid[a] / at_mid[b] - 1) for a, b in zip(ordered, ordered[1:])]
    figures["step_max_pct"] = max(steps) if steps else float("nan")
    relative, vmid_gains = [], {}
    for band in ordered:
        # Gains come only from the bands measured at five levels.
        if curves[band].vctrl.size >= 5:
            gains = gain_figures(curves[band], vmid)
            for name, value in gains.items():
                figures[f"gain_b{band}_{name}_mhz_per_v"] = value
            relative.append(gains["vmid"] * 1e6 / at_mid[band])
            vmid_gains[band] = gains["vmid"]
        figures[f"tuning_b{band}_below_pct"] = 100 * (1 - curves[band].low / at_mid[band])
        figures[f"tuning_b{band}_above_pct"] = 100 * (curves[band].high / at_mid[band] - 1)
        figures[f"f_b{band}_vmid_ghz"] = at_mid[band] / 1e9
    figures["gain_relative_spread_pct"] = 100 * (max(relative) / min(relative) - 1)

    # GAIN RATIO OVER TEMPERATURE
    other_gains = {}
    if other_vmid is not None:
        figures["other_vmid_v"] = other_vmid
    for band, curve in other_curves.items():
        other_gains[band] = gain_figures(curve, other_vmid)["vmid"]
        figures[f"gain_b{band}_other_vmid_mhz_per_v"] = other_gains[band]
    if other_error is not None:
        print(f"note: no gain ratios: at {other_temp:g} C, {other_error}")
    else:
        try:
            ratios, (ratio, band) = gain_ratios(vmid_gains, other_gains, temp, other_temp)
            for each, value in ratios.items():
                figures[f"gain_ratio_b{each}"] = value
            figures["gain_ratio_max"] = ratio
            summary.append(f"worst gain ratio on band {band}")
        except BenchError as error:
            print(f"note: no gain ratios: {error}")
    for result in chain_runs:
        print(f"# chain at {result['frequency'] / 1e9:.4f} GHz: "
              f"{'right' if result['right'] else 'wrong'}, {result['wrong']} of "
              f"{result['periods']} periods wrong{', ' + result['why'] if result['why'] else ''}")
    found, notes = chain_figures(highest, chain_runs, fastest["frequency"])
    figures.update(found)
    for note in notes:
        print(f"note: {note}")
    figures["chain_runs"] = len(chain_runs)
    figures["points"] = points
    figures["bench_minutes"] = (time.monotonic() - started) / 60

    saved = {"corner": env["SIGNOFF_CORNER"], "temp": temp, "vmid": vmid,
             "curves": {band: [curves[band].vctrl.tolist(), curves[band].frequency.tolist()]
                        for band in ordered},
             "other_temperature": {band: list(other[band]) for band in kept},
             "other_vmid": other_vmid,
             "other_gain": {band: [curve.vctrl.tolist(), curve.frequency.tolist()]
                            for band, curve in other_curves.items()},
             "figures": figures}
    (folder / "curves.json").write_text(json.dumps(saved, indent=1))
    print("# " + "; ".join(summary))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if args.plot:
        plot([(temp, vmid, curves)], env["SIGNOFF_CORNER"], args.plot)
    return 0


def plot(runs, corner, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(1, len(runs), figsize=(4.2 * len(runs), 3.4), dpi=80, squeeze=False)
    fine = np.linspace(VCTRL_MIN, VCTRL_MAX, 81)
    for axis, (temp, vmid, curves) in zip(axes[0], sorted(runs, key=lambda run: run[0])):
        for band in sorted(curves):
            curve = curves[band]
            line, = axis.plot(fine, curve.spline(fine) / 1e9, lw=1, label=f"{band}")
            axis.plot(curve.vctrl, curve.frequency / 1e9, ".", color=line.get_color())
        axis.axhspan(LOW / 1e9, HIGH / 1e9, color="0.92")
        axis.axvline(vmid, color="0.6", lw=0.8, ls="--")
        axis.set_xlabel("VCTRL (V)")
        axis.set_ylabel("frequency (GHz)")
        axis.set_title(f"{temp:g} C", fontsize=9)
        axis.legend(title="band", fontsize=6, title_fontsize=6, ncol=2)
        axis.grid(alpha=0.3)
    figure.suptitle(f"sq_vco bands in use, extracted, {corner}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    sys.exit(main())
