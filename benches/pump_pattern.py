"""Charge of sq_pfd and sq_cp against phase error under the MASH 1-1 pattern, on transistors."""

import math
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
for _folder in ("benches", "model"):
    if str(ROOT / _folder) not in sys.path:
        sys.path.insert(0, str(ROOT / _folder))

import loop  # noqa: E402
import loop_measure  # noqa: E402
import pump  # noqa: E402
import quad  # noqa: E402
from mash import LATENCY, mash11  # noqa: E402

REF_PERIOD = 10e-9
REF_START = 5e-9
CYCLES = 2000
CHANNELS = (10.001, 9.37)
SKIP = 20                     # compared edges before the detector's nodes have settled
# Each cycle's charge differed by up to 2.5 fC between 100 ps and 10 ps steps, against
# 0.03 fC between 10 ps and 5 ps. reltol 1e-4 with steps of up to 1 ns kept it within
# 0.16 fC of the 5 ps run at a ninth of its time.
RELTOL = 1e-4
MAX_STEP = 1e-9
# Each cycle's charge is taken from 3 ns before its REF edge to 7 ns after it, which holds
# a whole pulse pair for FB up to 3 ns early and closes before the next cycle's earliest FB.
WINDOW = (-3e-9, 7e-9)
LOOP_BAND = 1.5e6
CURVE_BINS = 16
EDGE_AGREEMENT = 20e-12
EDGE = 100e-12
HIGH = 4.9e-9


class PatternError(RuntimeError):
    pass


# FB EDGES

def loop_errors(blocks, band, n0, cycles=CYCLES):
    """FB minus REF of each compared edge pair with the loop locked at n0 in band, the
    MASH 1-1 sequence on the divider and the loop's own phase wander, from the model with
    the linear pump."""
    ratios = np.array(mash11(n0, LATENCY + cycles)[LATENCY:], dtype=float)
    vctrl = loop.lock_vctrl(blocks, band, n0 / blocks.ref_period)
    record = loop.run(blocks, band, ratios, vctrl)
    return record.errors


def pwl_clock(rises, vdd, edge=EDGE, high=HIGH):
    """A PWL source's points for a clock with the given rising edges, low between pulses."""
    rises = np.asarray(rises, dtype=float)
    if rises.size == 0 or np.any(np.diff(rises) <= high + 2 * edge):
        raise PatternError("FB edges overlap or are missing")
    points = ["0 0"]
    for rise in rises:
        points += [f"{rise:.10e} 0", f"{rise + edge:.10e} {vdd}",
                   f"{rise + edge + high:.10e} {vdd}", f"{rise + 2 * edge + high:.10e} 0"]
    lines, line = [], []
    for point in points:
        line.append(point)
        if len(line) == 8:
            lines.append("+ " + " ".join(line))
            line = []
    if line:
        lines.append("+ " + " ".join(line))
    return "\n".join(lines)


def deck(header, netlist, vdd, vctrl, code, errors):
    """REF a steady clock and FB late by errors[k] at the k-th REF edge."""
    errors = np.asarray(errors, dtype=float)
    stop = REF_START + errors.size * REF_PERIOD
    rises = REF_START + np.arange(errors.size) * REF_PERIOD + errors
    clocks = f"""Vref ref_src 0 PULSE(0 {vdd} {REF_START:.4e} {EDGE:.4g} {EDGE:.4g} {HIGH:.4g} {REF_PERIOD:.4g})
Rref ref_src ref_pad 50
Xref1 ref_pad 0 0 vdd vdd ref_n sky130_fd_sc_hd__inv_2
Xref2 ref_n 0 0 vdd vdd ref sky130_fd_sc_hd__inv_4
Vfb fb_src 0 pwl(
{pwl_clock(rises, vdd)} )
Rfb fb_src fb_pad 50
Xfb1 fb_pad 0 0 vdd vdd fb_n sky130_fd_sc_hd__inv_2
Xfb2 fb_n 0 0 vdd vdd fb sky130_fd_sc_hd__inv_4

* CHARGE INTO VCTRL
* The simulator integrates the pump's current itself, 1 V a pC, so that a cycle's charge
* does not depend on where the record's points fall.
Fcharge 0 charge Vset 1
Ccharge charge 0 1p
Rcharge charge 0 1e18"""
    control = f"""set numdgt=15
option method=trap reltol={RELTOL:g}
save v(ref) v(fb) v(charge)
tran 10p {stop:.6e} 0 {MAX_STEP:.4g}
wrdata pattern.dat v(ref) v(fb) v(charge)"""
    return pump.fixture("sq_pfd and sq_cp under the MASH pattern", header, netlist, vdd, "",
                        pump.code_pins(code, vdd), clocks, f"{vctrl:.5f}", control)


# CHARGE AGAINST ERROR

def cycle_charges(time_axis, charge, ref_edges, window=WINDOW):
    """Charge of the pump in the window about each REF edge (C), from the integrated
    charge, which must cover every window."""
    time_axis = np.asarray(time_axis, dtype=float)
    ref_edges = np.asarray(ref_edges, dtype=float)
    starts, stops = ref_edges + window[0], ref_edges + window[1]
    if ref_edges.size == 0 or starts[0] < time_axis[0] or stops[-1] > time_axis[-1]:
        raise PatternError("the record does not cover every charge window")
    return np.interp(stops, time_axis, charge) - np.interp(starts, time_axis, charge)


def paired_errors(ref_edges, fb_edges, period=REF_PERIOD):
    """FB minus REF at the detector's inputs, for each REF edge with an FB edge within half
    a period of it."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise PatternError("no REF or FB edge in the record")
    nearest = np.searchsorted(fb_edges, ref_edges)
    errors, kept = [], []
    for index, (edge, position) in enumerate(zip(ref_edges, nearest)):
        candidates = [fb_edges[i] for i in (position - 1, position) if 0 <= i < fb_edges.size]
        fb = min(candidates, key=lambda value: abs(value - edge))
        if abs(fb - edge) < period / 2:
            errors.append(fb - edge)
            kept.append(index)
    return np.array(errors), np.array(kept, dtype=int)


def linearity(errors, charges):
    """Straight line of charge on error, its residual and the largest residual as a share
    of the line's span over the errors seen."""
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.size != charges.size or errors.size < 3:
        raise PatternError("linearity needs at least three matching errors and charges")
    span = errors.max() - errors.min()
    if span <= 0:
        raise PatternError("every phase error is the same")
    slope, offset = np.polyfit(errors, charges, 1)
    if slope <= 0:
        raise PatternError(f"charge falls as FB comes later (slope {slope:.4g} A)")
    residual = charges - (slope * errors + offset)
    return {"slope": float(slope), "offset": float(offset), "residual": residual,
            "nonlinearity": float(np.max(np.abs(residual)) / (slope * span))}


def band_rms(values, period=REF_PERIOD, band=LOOP_BAND):
    """rms of a sequence sampled once a period, over its spectrum from the first bin to band."""
    values = np.asarray(values, dtype=float)
    if values.size < 16:
        raise PatternError("too short a sequence for a spectrum")
    values = values - values.mean()
    window = np.hanning(values.size)
    spectrum = np.abs(np.fft.rfft(values * window)) ** 2 / np.sum(window ** 2)
    frequency = np.fft.rfftfreq(values.size, period)
    # one-sided power, which sums to the mean square over every bin
    power = 2 * spectrum / values.size
    power[0] /= 2
    inside = (frequency > 0) & (frequency <= band)
    return float(math.sqrt(np.sum(power[inside])))


def charge_curve(errors, charges, bins=CURVE_BINS):
    """Mean charge against mean error in bins of equal count, rising in error."""
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.size < 2 * bins:
        raise PatternError(f"{errors.size} cycles for {bins} bins")
    order = np.argsort(errors)
    groups = np.array_split(order, bins)
    curve_errors = np.array([errors[group].mean() for group in groups])
    curve_charges = np.array([charges[group].mean() for group in groups])
    if np.any(np.diff(curve_errors) <= 0):
        raise PatternError("the binned errors do not rise")
    return curve_errors, curve_charges


# RUN

def measure(folder, header, netlist, vdd, blocks, band, n0, code, cycles=CYCLES):
    """One channel's pattern on transistors. Keys: errors (s, FB minus REF as applied) and
    charges (C) of each judged cycle, slope (A), offset (C), residual (C), nonlinearity,
    residual_in_band (s rms, the residual over the slope), curve (errors, charges),
    full_charge (C), seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    applied = loop_errors(blocks, band, n0, cycles)
    if np.max(np.abs(applied)) >= -WINDOW[0]:
        raise PatternError(f"FB comes {np.max(np.abs(applied)) * 1e9:.3g} ns from REF, "
                           f"outside the charge window")
    text = deck(header, netlist, vdd, blocks.vmid, code, applied)
    seconds = quad.ngspice(folder, "pattern", text, outputs=("pattern.dat",))

    time_axis, data = loop_measure.read_wrdata(folder / "pattern.dat", ["ref", "fb", "charge"])
    threshold = vdd / 2
    ref_edges = loop_measure.rising_edges(time_axis, data["ref"], threshold)
    fb_edges = loop_measure.rising_edges(time_axis, data["fb"], threshold)
    measured, kept = paired_errors(ref_edges, fb_edges)
    if kept.size != cycles or ref_edges.size != cycles:
        raise PatternError(f"{kept.size} compared edge pairs and {ref_edges.size} REF edges "
                           f"for {cycles} cycles")
    # REF and FB pass through equal receivers, so the detector sees the applied errors
    # less a common delay
    departure = measured - applied - np.mean(measured - applied)
    if np.max(np.abs(departure)) > EDGE_AGREEMENT:
        raise PatternError(f"FB at the detector departs {np.max(np.abs(departure)) * 1e12:.3g} ps "
                           f"from its applied time")
    judged = slice(SKIP, None)
    charges = cycle_charges(time_axis, data["charge"] * 1e-12, ref_edges[judged])
    applied = applied[judged]
    fit = linearity(applied, charges)
    return {
        "n0": n0,
        "errors": applied,
        "charges": charges,
        **fit,
        "residual_in_band": band_rms(fit["residual"]) / fit["slope"],
        "curve": charge_curve(applied, charges),
        "full_charge": fit["slope"] * (applied.max() - applied.min()),
        "seconds": seconds,
    }


def main(argv=None):
    import argparse
    import model
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--n0", type=float, nargs="+", default=list(CHANNELS))
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--blocks", help="a blocks.json to use instead of measuring")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        env = model.environment()
        if args.blocks:
            blocks = loop.Blocks.load(args.blocks)
        else:
            blocks = model.measure_blocks(env, env["folder"] / "blocks")
        for n0 in args.n0:
            band = loop.nearest_band(blocks, n0 / REF_PERIOD)
            result = measure(env["folder"] / f"n{n0:g}", env["SIGNOFF_HEADER"],
                             env["SIGNOFF_NETLIST"], env["vdd"], blocks, band, n0,
                             blocks.code(band), args.cycles)
            name = f"{n0:g}".replace(".", "v")
            print(f"band_{name} = {band}")
            print(f"slope_ua_{name} = {result['slope'] * 1e6:.3f}")
            print(f"offset_fc_{name} = {result['offset'] * 1e15:.3f}")
            print(f"full_charge_fc_{name} = {result['full_charge'] * 1e15:.2f}")
            print(f"nonlinearity_pct_{name} = {result['nonlinearity'] * 100:.3f}")
            print(f"residual_in_band_fs_rms_{name} = {result['residual_in_band'] * 1e15:.1f}")
            print(f"error_span_ns_{name} = {(result['errors'].max() - result['errors'].min()) * 1e9:.3f}")
            print(f"run_minutes_{name} = {result['seconds'] / 60:.2f}")
            np.savetxt(env["folder"] / f"charge_{name}.txt",
                       np.column_stack([result["errors"], result["charges"]]),
                       header="FB minus REF (s), charge into VCTRL (C)")
    except (PatternError, model.BenchError, loop.BlocksError, loop_measure.RecordError,
            pump.PumpError, quad.BenchError, RuntimeError, ValueError, OSError) as error:
        print(f"pattern: {error}", file=sys.stderr)
        return 1
    print(f"bench_minutes = {(time.monotonic() - started) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
