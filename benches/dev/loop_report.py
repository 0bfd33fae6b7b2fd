"""Lock figures of the behavioural loop from its wrdata record of REF, FB and VCTRL."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import loop_measure  # noqa: E402

REF_PERIOD = 10e-9
CYCLES = 16


def settling_time(edges, error, limit):
    """Time of the last FB edge whose 16-cycle mean error is outside limit, or 0."""
    mean = np.convolve(error, np.ones(CYCLES) / CYCLES, mode="valid")
    ends = edges[CYCLES - 1:]
    outside = np.nonzero(np.abs(mean) > limit)[0]
    return float(ends[outside[-1]]) if outside.size else 0.0


def ripple(time, vctrl, span=1e-6):
    """Largest peak-to-peak VCTRL within one reference cycle over the last span."""
    worst = 0.0
    start = time[-1] - span
    while start + REF_PERIOD <= time[-1]:
        window = (time >= start) & (time < start + REF_PERIOD)
        worst = max(worst, float(np.ptp(vctrl[window])))
        start += REF_PERIOD
    return worst


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record")
    parser.add_argument("--n0", type=float, default=9.37)
    parser.add_argument("--vdd", type=float, default=1.8)
    args = parser.parse_args()

    try:
        time, columns = loop_measure.read_wrdata(args.record, ["ref", "fb", "vctrl"])
        figures = loop_measure.judge(time, columns["ref"], columns["fb"], columns["vctrl"],
                                     args.vdd, args.n0, REF_PERIOD)
    except loop_measure.RecordError as error:
        print(error, file=sys.stderr)
        return 1
    if "phase_error_ps" not in figures:
        print(loop_measure.format_figures(figures))
        return 1

    # SETTLING OF THE PHASE ERROR
    ref_edges = loop_measure.rising_edges(time, columns["ref"], args.vdd / 2)
    fb_edges = loop_measure.rising_edges(time, columns["fb"], args.vdd / 2)
    edges, raw, corrected = loop_measure.phase_errors(ref_edges, fb_edges, args.n0, REF_PERIOD)
    initial = float(np.mean(corrected[1:4]))
    figures["initial_phase_error_ps"] = initial * 1e12
    figures["phase_error_extreme_ps"] = float(corrected[np.argmax(-np.sign(initial) * corrected)]) * 1e12
    figures["settle_100ps_us"] = settling_time(edges, corrected, 100e-12) * 1e6
    figures["settle_20ps_us"] = settling_time(edges, corrected, 20e-12) * 1e6

    # VCTRL
    figures["vctrl_ripple_mv"] = ripple(time, columns["vctrl"]) * 1e3
    figures["vctrl_peak_v"] = float(columns["vctrl"].max())
    figures["vctrl_floor_v"] = float(columns["vctrl"].min())

    print(loop_measure.format_figures(figures))
    return 0 if figures["locked"] else 1


if __name__ == "__main__":
    sys.exit(main())
